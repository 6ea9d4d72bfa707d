* ==============================================================================
* biapa_balun_in.spice: input balun T1 with matching capacitors
* ==============================================================================

.subckt biapa_balun_in rfin gp gn ct vss

* T1, single-ended primary
Xt1 rfin vss t1ct gp gn ct biapa_xfmr lp=5n ls=8n k=0.75

* matching capacitors, about 1.68 pF shunt and 1.5 pF across the gates
Xcsh1 rfin vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
Xcsh2 rfin vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
Xcg1  gp   gn  sky130_fd_pr__cap_mim_m3_1 W=27 L=27
.ends biapa_balun_in
