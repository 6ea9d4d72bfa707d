* ==============================================================================
* biapa_interstage.spice: interstage transformer T2 with tuning capacitors
* ==============================================================================

.subckt biapa_interstage dp dn vdd gp gn ct vss

* T2, supply on the primary tap, power pair bias on the secondary tap
Xt2 dp dn vdd gp gn ct biapa_xfmr lp=5.7n ls=12n k=0.86

* Tuning capacitors, sized with the extracted pairs. A smaller Xcg tunes
* the power gates higher and gains at ss_hot, but the chain then compresses
* earlier at ff_cold (doc/failures.rst, note 10).
Xcd dp dn sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xrd dp dn vss sky130_fd_pr__res_high_po_0p69 L=1.5
Xcg gp gn sky130_fd_pr__cap_mim_m3_1 W=8.64 L=8.64
.ends biapa_interstage
