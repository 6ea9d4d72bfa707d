* ==============================================================================
* biapa_interstage.spice: interstage transformer T2 with tuning capacitors
* ==============================================================================

.subckt biapa_interstage dp dn vdd gp gn ct vss

* T2, supply on the primary tap, power pair bias on the secondary tap
Xt2 dp dn vdd gp gn ct biapa_xfmr lp=5.7n ls=12n k=0.86

* Tuning capacitors, sized with the extracted pairs. The tank is centred
* above 2.4 GHz so that ss_hot keeps its gain at 2.4835 GHz. A lower Xrd
* costs gain across the band (doc/failures.rst, notes 10 and 15). The power
* gates' capacitance falls with drive, so at the fast corners, where the
* tank sits highest, Xcg converts it into soft compression. Xcg trades the
* two-tone margin at ff_cold against band gain at ss_hot, 10.26 against
* 12.82 dB at 8.5 um and 9.91 against 13.18 dB at 8.4 um (doc/failures.rst,
* note 27).
Xcd dp dn sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xrd dp dn vss sky130_fd_pr__res_high_po_0p69 L=2.0
Xcg gp gn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
.ends biapa_interstage
