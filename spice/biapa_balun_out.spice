* ==============================================================================
* biapa_balun_out.spice: output balun T3 into 50 ohm
* ==============================================================================

.subckt biapa_balun_out dp dn vdd rfout vss

* T3, supply on the primary tap, single-ended secondary
Xt3 dp dn vdd rfout sret t3ct biapa_xfmr lp=5n ls=1.5n k=0.81

* Below the band rfout sees the secondary alone, so mu there is 1/|S22|. The
* 2.9 ohm poly return holds mu above 1.2 at 0.1 GHz for 0.6 dB of OCP1dB.
Xrret sret vss sky130_fd_pr__res_generic_po W=40 L=2.4

* Matching capacitors for about 170 ohm differential at the drains. Xcd
* tunes T3 above 2.4 GHz for the gain at the top of the band at ss_hot.
Xcd  dp    dn  sky130_fd_pr__cap_mim_m3_1 W=17.0 L=17.0
Xco  rfout vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16
.ends biapa_balun_out
