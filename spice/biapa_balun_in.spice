* ==============================================================================
* biapa_balun_in.spice: input balun T1 with matching capacitors
* ==============================================================================

.subckt biapa_balun_in rfin gp gn ct vss

* T1, single-ended primary
Xt1 rfin vss t1ct gp gn ct biapa_xfmr lp=5n ls=8n k=0.75

* matching capacitors, about 0.84 pF shunt and 1.46 pF across the gates
* The attenuator's switch junctions at rfin and rfa take the place of a second
* 0.84 pF shunt capacitor. The gate capacitor is 3% below its first size,
* which tunes the gates up and holds the in-band gain at ss_hot.
Xcsh1 rfin vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
Xcg1  gp   gn  sky130_fd_pr__cap_mim_m3_1 W=27 L=26.3
.ends biapa_balun_in
