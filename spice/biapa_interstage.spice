* ==============================================================================
* biapa_interstage.spice: interstage transformer T2 with tuning capacitors
* ==============================================================================

.subckt biapa_interstage dp dn vdd gp gn ct vss

* T2, supply on the primary tap, power pair bias on the secondary tap
Xt2 dp dn vdd gp gn ct biapa_xfmr lp=5.7n ls=12n k=0.86

* tuning capacitors
Xcd dp dn sky130_fd_pr__cap_mim_m3_1 W=9 L=9
Xrd dp dn vss sky130_fd_pr__res_high_po_0p69 L=1.5
Xcg gp gn sky130_fd_pr__cap_mim_m3_1 W=9 L=9
.ends biapa_interstage
