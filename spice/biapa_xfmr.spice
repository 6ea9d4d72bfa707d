* ==============================================================================
* biapa_xfmr.spice: lumped centre-tapped transformer, winding Q of 10
* ==============================================================================

* Each winding is two equal halves coupled by kh, so a whole winding keeps its
* inductance and the cross coupling k*(1+kh)/2 between halves gives exactly k
* between windings. The coupling matrix then has eigenvalues 1-kh and
* (1+kh)*(1-k), so the model stays passive for every k up to 1.
.subckt biapa_xfmr p1 p2 pct s1 s2 sct lp=1n ls=1n k=0.8 kh=0.4 qw=10 fq=2.4e9
.param lph = {lp/(2*(1+kh))}
.param lsh = {ls/(2*(1+kh))}
.param kx  = {k*(1+kh)/2}
.param rph = {3.14159265*fq*lp/qw}
.param rsh = {3.14159265*fq*ls/qw}

* primary halves
Lp1 p1  np1 {lph}
Rp1 np1 pct {rph}
Lp2 pct np2 {lph}
Rp2 np2 p2  {rph}

* secondary halves
Ls1 s1  ns1 {lsh}
Rs1 ns1 sct {rsh}
Ls2 sct ns2 {lsh}
Rs2 ns2 s2  {rsh}

* coupling
Kp  Lp1 Lp2 {kh}
Ks  Ls1 Ls2 {kh}
K11 Lp1 Ls1 {kx}
K12 Lp1 Ls2 {kx}
K21 Lp2 Ls1 {kx}
K22 Lp2 Ls2 {kx}
.ends biapa_xfmr
