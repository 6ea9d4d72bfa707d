* ==============================================================================
* biapa_balun_out.spice: output balun T3 into 50 ohm
* ==============================================================================

.subckt biapa_balun_out dp dn vdd rfout vss

* T3, supply on the primary tap, single-ended secondary
Xt3 dp dn vdd rfout vss t3ct biapa_xfmr lp=3.2n ls=1.6n k=0.81

* matching capacitors for 100 ohm differential at the drains
Xcd  dp    dn  sky130_fd_pr__cap_mim_m3_1 W=19 L=19
Xco1 rfout vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
Xco2 rfout vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends biapa_balun_out
