* ==============================================================================
* biapa_balun_in.spice: input balun T1 with matching capacitors
* ==============================================================================

.subckt biapa_balun_in rfin gp gn ct vss

* T1, single-ended primary
* The windings are sized with the attenuator's switch capacitance at rfin
* (about 0.6 pF at each of its ports at full gain) as part of the primary
* tank. The 16 nH secondary lets a small gate capacitor carry the swing.
Xt1 rfin vss t1ct gp gn ct biapa_xfmr lp=7n ls=16n k=0.75

* matching capacitors, about 0.66 pF shunt and 0.89 pF across the gates
* Both are centred between the low and high MIM corners, so S11 stays under
* -13 dB at every corner and setting. A smaller shunt capacitor widens the
* gain range towards its 10 dB bound at ff_cold, and a larger one loses match
* at ss_hot.
Xcsh1 rfin vss sky130_fd_pr__cap_mim_m3_1 W=18 L=18
Xcg1  gp   gn  sky130_fd_pr__cap_mim_m3_1 W=21 L=21
.ends biapa_balun_in
