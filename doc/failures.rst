==============================================================================
biapa design failures
==============================================================================

Each note gives what was seen, the cause and the fix.

1. Driver common-mode oscillation at 10.9 GHz
---------------------------------------------

A transient of the first cut at tt with no drive (schematic, 40 ns) showed the
driver drains swinging 3.2 V peak-to-peak in common mode at 10.9 GHz, while
the .sp run still gave mu above 1. The cross-coupled Cn doubles the pair's
common-mode gate-drain capacitance, and the common-mode inductance of T1's
secondary halves resonates with the gate capacitance near 11 GHz, so the pair
formed a tuned-gate tuned-drain oscillator. The 19 ohm damper in series with
the centre-tap capacitor left that tank at a Q near 3. The dampers of the T1
and T2 secondary taps were raised to 96 ohm (res_generic_po, W = 5 um,
L = 10 um), which the taps carry no DC current through. The same run then
decayed to 0.2 uV.

2. Second transient of one ngspice session started from a wrong state
---------------------------------------------------------------------

A compression sweep that changed the source amplitude with alter between
transients gave 4 dB more gain and twice the supply current from its second
level on. Each later transient started with the driver drains at -4.5 V, so
its operating point was not the circuit's. The bench now sets the amplitude
with alterparam followed by reset, so that every level starts from a fresh
operating point.

3. First cut compressed at 3 dBm
--------------------------------

The first cut (driver 40 um at 2.5 mA a side, power pair 120 um at 4 mA a
side, about 100 ohm differential at the power drains) gave an OCP1dB of
3.2 dBm and a PAE of 5.5% at tt (``signoff sim signoff/biapa.toml pcomp
--corner tt``, schematic). The power pair's gain fell from the lowest level
on. Its devices are velocity-saturated at that bias, so the fundamental drain
current cannot grow much past the idle current before each side cuts off,
and 100 ohm needs 14 mA of fundamental for 10 dBm. The output balun was
changed to about 200 ohm differential (T3 lp 5 nH, ls 1.5 nH) and the bias
was swept from 0.5 to 8 mA a side. Near threshold the rise of the
transconductance with drive offsets the cut-off, and 1 mA a side gave
12.0 dBm at tt. The pair now idles at 1.5 mA a side by the mirror ratio, which keeps 19 dB of
gain at tt.

4. Chain tuned near 2.75 GHz
----------------------------

An .ac sweep of the node voltages at tt showed the interstage peaking at
2.75 GHz with a loaded Q near 9, so the gain at 2.4 GHz sat on the slope of
the tank. Its MIM capacitors had been sized for other pair loads. They were
raised to 9 by 9 um, which put the peak at 2.4 GHz, and a poly resistor
(res_high_po_0p69, L = 1.5 um) across the driver drains brought the loaded Q
near 5. The gain at tt went from 22.1 dB with a sharp peak to 18.7 dB with
the damped tank.

5. OCP1dB and PAE missed at ff_cold
-----------------------------------

``signoff run signoff/biapa.toml`` gave an OCP1dB of 7.6 dBm and a PAE of
11.8% at ff_cold, with every other corner above 11 dBm. The idle supply
current at ff_cold was 19 mA against 14 mA at tt. The replica sits at
Vds = Vgs while the power pair sits at Vds = vdd, and at L = 0.15 um and
1.98 V the barrier lowering raised the pair's current well above the mirror
ratio. Near threshold and at -40 C that shift is exponential, so the pair ran
class A and compressed early. The power pair and its replica were moved to
L = 0.18 um. The same run then gave 11.2 dBm and 21.6% at ff_cold.

6. Compression ladder below the reference level
-----------------------------------------------

With 22 dB of gain the first 1 dB compressed probe was at -16 dBm, and the
seven levels 2 dB apart below it reached down to -27 dBm, under the -25 dBm
reference. The OCP proc rightly refused input powers that do not increase.
The ladder now starts at least 2 dB above the reference and narrows its
spacing below 2 dB where the gain is that high.

7. Schematic netlists written as comments
-----------------------------------------

``make netlists`` stopped with "no .subckt biapa_drv_pair" after a second
``--tcl`` option (``set undo_type memory``) was added to the xschem call.
xschem keeps only the last ``--tcl`` option, so ``top_is_subckt`` was lost
and the subcircuit came out commented. Both settings now go in one option,
and the Makefile checks that each netlist holds its .subckt.

8. S11 above -10 dB at tt
-------------------------

S11 is -9.0 dB at tt and -7.5 dB at ff_hot (stretch row, gates nothing). T1
is matched by shunt MIM capacitors alone, at rfin and across the driver
gates. An xfmr::zin sweep of that topology at k = 0.75 found no match into
capacitive gates with more than about 0.39 V of gate swing a side per volt of
source, because the transformer's input must be both under 50 ohm and
inductive. Larger capacitors (20 by 20 um at rfin and 30 by 30 um across the
gates) gave -13.4 dB at tt but 1.9 dB less gain, which ss_hot cannot spare,
so they were not kept.

9. Least mu under its aim of 1.2
--------------------------------

The least mu was 1.095 at 0.1 GHz at every corner. Below about 1 GHz the
chain's reverse gain is negligible, so mu equals 1/\|S22\|, and rfout saw only
T3's secondary winding (1.5 nH with 2.26 ohm of series loss) to vss, which
reflects 91% of the wave. A poly resistor of 2.9 ohm (res_generic_po,
W = 40 um, L = 2.4 um) now sits in the secondary's return. It raises the least
mu to 1.205 (ff_cold, low resistance) and costs about 0.6 dB of OCP1dB, 1.7
points of PAE and 0.15 dB of gain at every corner (signoff run on a copy of
commit 497fa9d with the resistor added). A 2.5 ohm resistor left ff_cold at
1.191.

10. Gain at ss_hot after extraction
-----------------------------------

With both pairs extracted and the estimated wire loads removed, the gain at
ss_hot fell from 14.5 to 12.6 dB and rose at ff_cold from 24.0 to 24.5 dB.
The drawn wiring adds about 13 fF differential at the power gates and 17 fF
at the power drains, more than the estimates, so every tank sat lower and
the high-capacitance corners lost the most. The tuning capacitors were
swept with ``signoff sim`` (sp at ss_hot and ff_cold, pcomp at tt, ff_cold
and ss_hot) on copies of commit 8b08c03. Three attempts are recorded below.

- Uniform area reduction of Xcd and Xcg of T2 and Xcd of T3 by 4% and 6%
  restored 13.6 to 14.1 dB at ss_hot, which was short of the 2 dB aim.
- Xcg of T2 cut to 7.5 to 8.1 um raised ss_hot to 15.8 to 16.4 dB, but
  OCP1dB at ff_cold fell to 8.3 to 9.7 dB and PAE to 13 to 16%, because the
  power gates tuned high leave less drive at the top of the ladder.
- Xcd of T2 cut to 8.3 um with Xcg at 8.64 um and Xcd of T3 at 18.28 um gave
  14.7 dB at ss_hot, 10.2 dBm and 17.7% at ff_cold, every aim held. This
  is the design now.

11. No compression figures at the ff_highcap crossing
-----------------------------------------------------

At ff with high capacitance, 1.98 V and -40 C, pcomp gave no OCP1dB, PAE or
spur (``make crossings`` on commit fb6d926). The chain's gain sags softly
from small signals, by 0.33 dB at -18 dBm, and the ladder's first level,
12 dB under its top, was refused as already compressed. The first level now
sits 2 dB above the -25 dBm reference wherever the ladder would start higher,
and the six levels across the knee are unchanged. The crossing then read
12.31 dBm, 24.6% and -52.8 dBc, and OCP1dB and PAE at tt were the same to
four digits (``signoff sim`` of pcomp at ff_highcap and at tt on commit
fb6d926 with the change).

12. Neutralization fault no longer caught after extraction
----------------------------------------------------------

Once biapa.toml simulated the drawn pairs, the fault uncrossed_neutralization,
which patched the power pair's schematic, moved no figure, and ``signoff run``
failed its faults check ("no item of spec:neut_pa went from pass to fail").
The schematic is now only the LVS reference of a drawn pair. The fault now
applies tests/faults/layout_uncrossed_cn.patch, the same slip drawn, and
rebuilds the layout, so neut_pa reads 95.8% under it.

13. mu below 1 under a coupling of the output balun to the input balun
----------------------------------------------------------------------

With T3's secondary coupled to T1's primary by k = -0.02, mu at ff_cold fell
from 1.205 to 0.877 near 2.24 GHz and the mu row was missed, while S12 still
met its limit at -39.9 dB (``make coupling-record`` on commit 9cec9b5,
doc/coupling_record.rst). The coupling feeds rfout back to rfin around the
24.5 dB chain. After the tanks were retuned for the band (note 15), the same
target on commit dd853dc gave 0.811 at -0.02, 0.919 at +0.02 and 1.011 at
-0.01. No circuit change was made, because the transformers are not drawn
and the coupling is not known. Their layout must keep this coupling, from
T3's secondary to T1's primary, under 0.01 in magnitude. A coupling from
T1's primary to T3's primary must be kept lower still, and its bound is not
established (doc/coupling_record.rst).

14. Exchanged output balun windings not caught by the model's OCP1dB
---------------------------------------------------------------------

The plan expected a chain whose output balun T3 is wired with its windings
exchanged to compress below 8 dBm, so that the fault swapped_output_balun
would fail the model row model_ocp1db. Under
tests/faults/swapped_output_balun.patch the drains land on the 1.5 nH
winding and see about 15 ohm differential in place of about 170 ohm. The
chain's gain falls to 9.0 dB at tt, but the power pair now drives a low
impedance with the current it has, and the chain compresses later. In the
faults check of ``signoff run signoff/biapa.toml`` on commit 55836cd the model
bench under the patch gave a model OCP1dB of 13.01 dBm at tt, 13.22 dBm at
ss_cold, 10.79 dBm at ss_hot, 13.27 dBm at ff_cold and 11.61 dBm at ff_hot,
with a model error of 0.30 dB or less, and signoff reported that no item of
spec:model_ocp1db went from pass to fail. The fault moves the model's main
figure by up to 3.2 dB, but upwards. The entry stays as planned and is
listed in signoff/pending as a miss. The same patch is caught by the gain
row (fault swapped_output_balun_gain), the row that shows a designer this
slip.

15. Gain at the top of the band at ss_hot
-----------------------------------------

The new row s21_band read 12.09 dB at ss_hot, at 2.4835 GHz, against its
limit of 12 dB and the 13 dB aim, while the gain at 2.4 GHz was 14.73 dB
(``signoff sim signoff/biapa.toml sp --corner ss_hot`` on commit 3991081).
At the high-capacitance corners every tank sat below the band, and the
interstage peaked at 2.33 GHz, so it set most of the 2.6 dB fall across the
band. The tanks were retuned on copies of commit 3991081, with sp at ss_hot
and pcomp at ff_cold for each attempt. Three attempts are recorded below,
each as band gain at ss_hot, then OCP1dB and PAE at ff_cold (10.21 dBm and
17.7% before).

- Xcd of T2 cut to 8.0 um and Xcg to 8.4 um gave 13.33 dB, 9.60 dBm and
  16.0%. Xcd alone at 7.3 um gave 13.19 dB and 9.59 dBm. Both held every
  aim, but the tank tuned higher cost 0.6 dB of OCP1dB at ff_cold, so they
  were not kept.
- A lower loaded Q did not help. Xrd at L = 1.2 um (1.09 kohm) with the
  old capacitors lowered the band gain to 11.90 dB, because the tank is
  already broad and loses gain at every frequency. The other way, Xrd at
  L = 2.0 um (1.47 kohm) with the first attempt's capacitors gave 13.64 dB,
  9.66 dBm and 16.2%.
- Xcd of T3 cut from 18.28 to 17.0 um moves the output tank up at a small
  cost in PAE and none in OCP1dB (17.5 um alone gave 12.61 dB, 10.27 dBm and
  17.3%). With it, Xcg of T2 at 8.5 um, Xcd of T2 kept at 8.3 um and Xrd at
  L = 2.0 um gave 13.53 dB, 10.08 dBm and 16.45%. This is the design now.
  ``signoff run signoff/biapa.toml`` on commit 6adcc3b held every row and
  every aim at all five corners, with the least band gain 13.53 dB at
  ss_hot, the least gain at 2.4 GHz 15.58 dB (ss_hot) and OCP1dB, PAE and
  mu least at ff_cold (10.08 dBm, 16.45% and 1.205).

16. Full-gain loss of the gain step
-----------------------------------

The first attenuator lost 1.2 to 2.1 dB at full gain on its own between 50
ohm ports, against 0.3 to 0.6 dB in the plan, and with it in the chain the
row s21_band read 11.24 dB at ss_hot against its 12 dB limit
(``signoff sim signoff/biapa.toml sp --corner ss_hot`` on commit 3bef899).
At full gain the signal passed three 120 um bypass switches in series, each
about 5.5 ohm with its series arm at ss_hot, and a wider switch adds about
1.3 fF of junction capacitance for each um. The attempts below were run on
scratch netlists of commit 3bef899, with band gain from sp at ss_hot and the
steps from the steps bench at ss_hot and ff_cold.

- A thru switch from the attenuator's input to its output, on only at full
  gain, of 120, 240 and 480 um with cell 0 unchanged gave a band gain of
  12.46, 12.59 and 12.35 dB, but step 1 grew to 4.21 to 4.65 dB, outside its
  row, because at the -3 dB setting two bypass switches stand in the path
  again.
- With the 240 um thru switch, T1's second shunt capacitor cut from 20 to 8
  um a side gave 12.80 dB, and narrower bypass switches (60 and 80 um) with
  thru switches of 160 to 560 um gave at best 12.86 dB, while the steps
  spread further over the corners. Only the dropped shunt capacitor was
  kept.
- Cell 0 was rebuilt from nine units in parallel and three in series, which
  brought step 1 to 3.32 dB at ss_hot and 2.84 dB at ff_cold, and narrower
  shunt switches in cell 0 did not narrow that spread.
- T1's gate capacitor Xcg1 trimmed from 27 by 27 to 27 by 26.3 um raised the
  band gain at ss_hot to 13.05 dB. This is the design now (commit 84c8e37):
  a 280 um thru switch, cell 0 as above, Xcsh2 removed and Xcg1 trimmed.
  ``signoff run signoff/biapa.toml`` on commit 266143f met every binding row
  at all five corners, with a least band gain of 13.05 dB at ss_hot and steps
  of 2.74 to 3.37 dB. The loss that the first attenuator added had improved
  the chain's input match, and the stretch row s11 is missed again at tt,
  ff_cold and ff_hot (-9.47 dB at tt).

17. Reference gain of the enable bench read 10 dB low
-----------------------------------------------------

The enable bench first took its reference gain from an ac run placed after the
transient in the same control block, with pa_en set high by ``alter``. With
the supply source given only as a ramp from 0 V, the operating point of that
ac run had no supply and the gain read -99 dB. With a dc value added, it read
-5.70 dB at ss_hot, where the steps bench gave 4.73 dB at the same code
(``signoff sim signoff/biapa.toml enable --corner ss_hot`` on the working tree
of commit 3bef899). The same ac run with an ``op`` in place of the transient
gave 4.73 dB, and the cause inside ngspice was not found. The ac run now comes
first, and at every corner of the sign-off run on commit 266143f its gain
equals the steps bench's within 0.001 dB. Runs of a deck by hand also read
about 1 dB more gain than signoff's, because signoff sets ``ngbehavior=hsa``
for the kit, so a deck is only compared with signoff under that setting.

18. Turn-on slower than the controller's bias wait
--------------------------------------------------

The enable bench read 105 ns of turn-on at ss_cold and at ss_hot (working
tree of commit a981466), while the controller's three-clock bias wait is
93.75 ns. The first cell would then be
switched out with the gain still up to 1 dB low, and that ramp step would
grow past 3 dB. No output appears for about 20 ns while the reference and the
mirrors start, and the gain then follows the centre taps, which settle through
4.5 kohm and 1.8 pF while the power pair near threshold follows its gate bias
closely. The wait was lengthened to four clocks (125 ns), and the project row
turn_on_wait bounds the turn-on to 125 ns at every corner.

19. Power-down leakage with logic below vdd
-------------------------------------------

pa_en and att0 to att2 come from standard cells on the logic supply, which
may sit anywhere from 1.62 to 1.98 V while vdd sits at the other end. With
pa_en low all three cells are in, and each attenuator inverter's pfet then
saw 0.36 V of source-gate voltage at ff_hot with vdd at 1.98 V and the logic
at 1.62 V. The enable bench read 18.3 uA with pa_en low against 0.30 uA with
both at 1.98 V, next to the 20 uA row (``signoff sim signoff/biapa.toml
enable --corner ff_hot --at vlogic=1.62,1.98`` on the working tree of commit
ddc6e37). The pfets of the three inverters, of the bias generator's inverter
and of its mirror-gate switch, whose leakage would also steal mirror current
with pa_en high, became pfet_01v8_hvt with L = 0.35 um. The same run then
read 13 nA at both logic levels, and the row off_current is now judged at
both ends of the logic supply at every corner.

20. Bias mirror headroom at ss_cold
-----------------------------------

The bias generator alone (benches/bias.sp, ``signoff run
signoff/biapa_bias.toml`` on commit afda06a, layout extracted) gave side
currents 21% under iref times the mirror ratios at ss_cold, against 7% at
tt and 6% at ff_hot, and the schematic showed the same shortfall (18 to
19%). The pfet diode of pfet_01v8 units of 4 um by 1 um needed about 1.45 V
of source-gate voltage at 25 uA a unit at 1.62 V and -40 C, so pmir, the
drain of the reference mirror's output device M2, sat at only 0.17 V (0.39 V
at tt, 0.64 V at ff_hot). M2 entered triode and every ratio delivered about
0.8 of its value. The mirror units became pfet_01v8_lvt of the same size,
which keeps the layout and the ratios. The same configuration then read
1.7%, 6.7% and 2.0% at tt, ss_cold and ff_hot (commit f6917f8). The side
currents with the drains at vdd rose at tt from 4.31 to 4.53 mA for the
driver and from 1.94 to 2.06 mA for the power pair, and the pair benches now
servo to 4.5 and 2.1 mA.

21. Attenuator wiring on the extracted layout
---------------------------------------------

The extracted attenuator alone (benches/atten.sp, ``signoff run
signoff/biapa_atten.toml`` on commit 0d624ca) loses 0.1 dB more at full gain
than its schematic with estimated wire loads, its first step falls from 2.75
to 2.63 dB at tt, and its worst S11 rises from -10.0 to -8.3 dB. The four RF
nets carry 15 to 23 fF to vss, against the 4 and 8 fF estimated. About 1 fF of
each comes from every unit resistor's head on the net, which the estimate
left out, and the metal4 runs to the thru switch add 7 to 8 fF at in and
out. The thru switch's finger stripes also couple in to out by about 56 fF,
so at code 001 the off thru switch partly bypasses cell 0. Every step stays
within 0.41 dB of 3 dB at the three corners of that configuration, and the
chain's steps are judged on the extracted cell.

22. Layout construction of the bias generator and the attenuator
----------------------------------------------------------------

The first LVS of the attenuator failed because the sources of the shunt
switches and the inverters reached vss and vdd only through the substrate
and the well. A metal4 vss bus under the switch row and metal1 bars along
the inverter rings join them in metal. A layout proc named ``switch``
replaced Tcl's own command, so the kit's generator failed with "wrong # args"
and no FIXED_BBOX, and the proc is now rf_switch. Metal1 on two ring sides of
a one-finger device put overlapping contacts at the corner (mcon.1, mcon.2),
so one side only is contacted, and the unwired top gate pad of the inverter
pfet failed the metal1 area rule (met1.6) until it was enlarged.

23. Ring-down into a 150 ohm load
---------------------------------

Under the 3:1 load of the ruggedness record, the phase at which the chain
sees 150 ohm (reflection +0.5) rings longest after the drive is gated off,
7.1 to 7.5 ns to fall under 1% of the driven swing against 3.8 to 4.6 ns
into 50 ohm (``make ruggedness-record`` on commit 078467b). The high load raises
the output tank's loaded Q, and the envelope halves about every 0.8 ns. The
decay is smooth and the tail 18 to 20 ns after drive-off lies under -103 dBc,
so no oscillation is left, but the stretch rows of the ring-down (at most
5 ns) are missed at that phase.

24. Simulation time of the extracted attenuator
-----------------------------------------------

Magic extracts every gate finger as a transistor of its own, and the first
layout of the attenuator drew its switches in 190 fingers of 4 and 5 um.
Every bench of the chain then ran about 65% longer than with the schematic
(the idle bench at tt in 167 s against 100 s), and a clean-clone ``.ci/run``
of commit f5d58aa took 55 min. The thru switch is now drawn as 14 fingers
of 20 um, each bypass switch as 6 of 20 um and each shunt switch as 2 of
12.5 um, with the same widths, so the cell extracts to 50 transistors and
the idle bench at tt takes 103 s (commit 394c643). The cell grew from 92.70
by 40.32 um to 92.70 by 71.82 um, and its wiring fell from 477 to 455 fF.
Each source and drain stripe is lifted to metal2 over half its length, and
the capacitance-only extraction does not see the resistance of the metal1
along the rest of the 20 um fingers.

25. Bench time step and the soft knee at ff_cold
------------------------------------------------

To bring CI inside its time budget, the pcomp deck was run at 96 points a
cycle in place of 128, which still gives the fifth harmonic 16 points a
period. In ``signoff run signoff/biapa.toml -j 4`` on commit 7962479 the
transistor OCP1dB at ff_cold then read 10.08 dBm against 9.61 dBm at 128
points (model bench at ff_cold on the same commit), while tt moved by
0.03 dB. At ff_cold the chain compresses softly from small signals, so a gain
error of a few hundredths of a dB moves the 1 dB point by tenths. The deck is
back at 128 points. The enable and ramp decks, which measure gains and
envelopes at the fundamental to 0.5 dB and 3 dB steps, run at 32 points a
cycle, and their figures at tt moved by at most 0.01 dB (ramp gain 19.519
against 19.512 dB, turn-on unchanged at 81.7 ns).

The enable deck no longer ramps the supply and waits 250 ns with pa_en low,
because the powered-down current now has its own short off bench. It starts
from the powered-down operating point instead, which is the state after a
long off time. In the same run the turn-on read 103.3 and 105.8 ns at ss_cold
and ss_hot against 99.2 and 100.8 ns from the ramped supply, and
turn_on_settled 0.14 dB against 0.04 dB, so the slow corners keep about 19 ns
of the controller's 125 ns bias wait. After the bias change of note 27 the
clean-clone CI of commit 2e83046 read 111.7 and 113.3 ns there, 11.7 ns inside
the wait. At ss_hot the same deck at 6.5 ps read 108.3 ns and 0.021 dB, so
about 5 ns and 0.1 dB of those figures come from the coarser step, on the safe
side of both rows. At 192 points a cycle pcomp read 11.76 dBm at ff_cold
against 12.03 dBm at 128, while ss_hot, the corner of the least OCP1dB, moved
by 0.02 dB, so the ff_cold figure carries about 0.3 dB of step error.

26. S11 missed at the fast and low-capacitance corners
------------------------------------------------------

The stretch row s11 read -9.12 dB at tt, -7.22 dB at ff_cold and -7.54 dB at
ff_hot, and -7.61 dB at ff_hot_lowvdd and -7.23 dB at ss_lowcap, while the
high-capacitance corners read -11.06 to -11.29 dB (``signoff sim
signoff/biapa.toml steps`` at each corner and ``signoff sim
crossings/biapa_crossings.toml steps`` at each crossing, commit d3b6b23). At
tt the chain's S11 fell steadily from -5.1 dB at 2.0 GHz to -18.5 dB at
2.8 GHz, so the input tank sat about 15% above the band and only the high
MIM corner pulled it down far enough. The bias current does not move it.
The cause was in the matching arithmetic. T1 had been sized with match.tcl,
which left out the attenuator ahead of T1. At full gain the extracted
attenuator is close to a pi of 610 fF at rfin, 2.24 ohm in series and 553 fF
at T1 (one .sp of biapa_atten alone at tt, its Y parameters fitted), mostly
the junctions of the thru and bypass switches. match.tcl now takes that pi
and the kit's low and high MIM corners, and for the old T1 it prints -9.11,
-7.18 and -11.43 dB at the typical, low and high corner, against -9.12,
-7.22 and -11.09 dB from the chain.

lp, ls and both capacitors were swept in ngspice on the steps bench's own
deck as signoff wrote it for each corner and crossing (commit d3b6b23 with
T1 changed, alterparam and reset, S11 and S21 at all four settings and S21
at 2.4835 GHz). With lp of 3 to 5 nH, no secondary of 8 nH or less gave
better than -8.0 dB at ff_cold while ss_hot kept 13.3 dB of band gain,
because the gates then need a large capacitor across them, which narrows
the tank. A 14 to 16 nH secondary with a smaller gate capacitor held -17 dB
or lower at full gain everywhere, with more gain. Two attempts are recorded
below.

- lp 7 nH, ls 16 nH, Xcsh1 12 by 12 um and Xcg1 21 by 21 um gave a full-gain
  S11 of -17.8 dB or lower at every corner and crossing, and 17.04 dB of
  gain and 14.84 dB of band gain at ss_hot. The attenuator now sees a
  matched T1 at full gain but a reactive one with cells in, so the gain
  range grew to 9.78 dB at ff_cold (``signoff sim signoff/biapa.toml steps
  --corner ff_cold`` on the working tree of commit d3b6b23) and to 10.03 dB
  at ff_highcap in the sweep, past its 10 dB bound. A smaller shunt
  capacitor widens the range at the fast cold corners, a larger one loses
  match at ss_hot.
- The same windings with Xcsh1 at 18 by 18 um keep the range under 9.75 dB
  at every corner and crossing and S11 under -13 dB at every setting. This
  is the design now (commit 4016472). match.tcl prints -17.52 dB at the
  typical MIM corner, -15.28 dB at the low and -15.48 dB at the high.

The runs on commit 4016472 (``signoff sim signoff/biapa.toml sp steps`` and
``idle`` at the five corners, ``pcomp`` at the five corners, ``signoff sim
crossings/biapa_crossings.toml sp steps`` at the four crossings) gave the
figures below. S11 is at full gain, and its worst over the four settings is
steps.s11_worst_db, now the stretch row s11_steps.

=============  ======  ==========  =====  ======  ====================  =======  =====
Corner         S11     S11 worst   Gain   Band    Steps, range          OCP1dB   PAE
=============  ======  ==========  =====  ======  ====================  =======  =====
tt             -17.66  -15.76      20.68  19.89   2.91 3.16 3.21, 9.29  10.85    23.49
ss_cold        -14.45  -14.45      19.97  17.87   2.81 3.20 3.29, 9.29  10.71    27.06
ss_hot         -13.65  -13.65      16.92  14.65   2.93 3.00 3.12, 9.05  10.08    24.44
ff_cold        -17.28  -13.32      25.76  25.76   2.82 3.42 3.41, 9.65  10.52    17.56
ff_hot         -17.10  -15.14      20.91  20.91   2.99 3.05 3.06, 9.10  10.48    17.80
ff_hot_lowvdd  -17.16  -15.25      19.16  19.16   3.02 2.98 2.98, 8.98
ss_lowcap      -14.16  -14.16      17.78  17.78   3.01 2.88 2.91, 8.80
ff_highcap     -19.17  -17.27      23.87  22.27   2.71 3.48 3.54, 9.73
=============  ======  ==========  =====  ======  ====================  =======  =====

S11, gain and band gain are in dB, OCP1dB in dBm and PAE in percent. The
crossing ss_cold is the corner of the same name. quiet was met at every
corner (at most 2.8e-6 mV, ss_hot) and the least mu is unchanged at 1.205
(ff_cold). Against the clean-clone sign-off run of commit 078467b, OCP1dB
and PAE rose
at ff_cold from 9.61 dBm and 15.14%, and fell at ff_hot from 10.62 dBm and
18.12%, which was not investigated further. The range is now closest to its
bound at the fast cold corners, where the extracted attenuator alone between
50 ohm ports already loses 9.26 dB from 000 to 111 against 8.67 dB at tt
(one .sp at each of the two corners' headers as signoff wrote them).

On the same commit, ``signoff sim signoff/biapa.toml`` of model at tt,
ss_hot and ff_cold, ramp at tt and ff_cold, enable at tt, ss_hot and
ff_cold and neut at tt met every locked row. The model error at ff_cold fell from 0.42 to 0.29 dB, the
stretch row oip3 read 8.06 dB at ff_cold, still under its 9 dB, and the
ramp's range read 9.23 dB at tt and 9.32 dB at ff_cold.

27. Soft compression at the fast corners sets the two-tone margin
-----------------------------------------------------------------

The stretch row oip3 read 7.69 dB at ff_cold and 8.95 dB at ff_hot against
9 dB (``signoff sim signoff/biapa.toml model --corner ff_cold`` on commit
d3b6b23, every transistor block extracted). The pcomp bench at ff_cold on
the same commit showed the gain falling from the lowest level on, 0.17 dB
from -25 to -23 dBm and then about 0.09 dB for every dB up to the knee,
rather than as the square of the drive. Split by stage, the gain from the
source to the driver drains fell from 12.62 to 12.13 dB and the gain from
the power gates to rfout from 7.75 to 7.07 dB between -25 and -12 dBm. The
model's two tones sit 10 dB under its input compression point, where this
slope alone sets the third-order products (-34.3 dBc at ff_cold).

Two causes were found, both in the power pair.

- The power pair's own transconductance compresses from small signals at
  the fast corners. At 1.98 V its idle current lies well above the mirror
  ratio, because the replica sits at Vds = Vgs and the pair at vdd, and
  there the pair is too far above threshold for the rise of its
  transconductance with drive to offset its compression. Over the mirror
  current of the power side (M5 resized in a schematic bias generator, pcomp
  at ff_cold), the stage from the power gates to rfout went from compressing
  by 0.27 dB between -25 and -19 dBm at 1.5 mA to 0.15 dB at 1.2 mA, and it
  expanded by 0.28 dB between -23 and -14 dBm at 1.0 mA.
- The soft compression at the driver drains is not the driver's. Decks of
  the same netlists run by hand in ngspice (ngbehavior=hsa, ff_cold, power
  side at 1.2 mA) gave a driver gain from gate to drain falling by 0.57 dB
  from 12 to 78 mV of gate swing, but only by 0.07 dB with the power pair
  replaced by 150 fF from each gate to vss. The power gates' capacitance
  changes with drive, and the interstage, which is tuned above 2.4 GHz and
  sits highest at the low-capacitance corners, turns that change into gain.
  Xcg of T2 at 9.0 um cut that fall to 0.34 dB and at 8.0 um raised it to
  0.71 dB, while a 4.55 um Cn of the power pair gave 0.49 dB. With the
  power side at 1.5 mA (pcomp at ff_cold, layout of the bias generator
  redrawn), driver currents of 4.2 and 3.0 mA a side gave a fall from the
  source to the driver drains of 0.50 and 0.66 dB between -25 and -12 dBm,
  against 0.49 dB at 3.6 mA.

The attempts were run on copies of commit d3b6b23 with the bias generator
from its schematic, as ``signoff sim signoff/biapa.toml model --corner
ff_cold`` (and ff_hot), ``sp --corner ss_hot`` and ``pcomp --corner
ff_cold``. The schematic bias generator at the old ratios gave the same
gain and band gain at ss_hot as the extracted one (16.06 and 14.06 dB).
The results are listed in the following table. Currents are the mirror
ratios a side.

======================================== ========== ========== ===========
Change                                   Margin at  Margin at  Gain / band
                                         ff_cold    ff_hot     at ss_hot
                                         (dB)       (dB)       (dB)
======================================== ========== ========== ===========
None (1.5 mA power, 3.6 mA driver)       7.69       8.95       16.06 / 14.05
Power 1.33 mA                            8.01       9.83       15.49 / 13.48
Power 1.2 mA                             9.09       11.10      14.96 / 12.94
Power 1.0 mA                             not run    not run    13.86 / 11.82
Power 1.33 mA, Xcg 9.0 um                9.17       not run    13.87 / 11.64
Power 1.33 mA, Xcg 9.5 um                10.88      not run    not run
Power 1.2 mA, Xcd of T3 16.0 um          9.51       not run    14.45 / 12.82
Power 1.2 mA, driver 4.2 mA              9.27       not run    15.05 / 13.07
Power 1.14 mA, driver 3.77 mA            9.79       not run    not run
Power 1.14 mA, driver 4.11 mA            10.26      not run    14.80 / 12.82
Power 1.14 mA, driver 4.11 mA, Xcg 8.4   9.91       not run    15.06 / 13.18
======================================== ========== ========== ===========

A lower power current and a lower interstage tuning both cost gain at the
top of the band at ss_hot, the corner whose tanks sit lowest, and a higher
output tank did as well. A higher driver current raises the gain there and
lowers the load that the power gates present. Power currents of 1.0 and
1.8 mA gave an OCP1dB of 12.40 and 7.46 dBm at ff_cold, and 1.2 mA gave
11.42 dBm and a PAE of 20.1%.

The last row is the design now. The pfet mirror holds seven M3 units, 24 M4
units and four M5 units (4.11 and 1.14 mA a side), a row of 37 units that
is symmetric about its middle M3 unit, and Xcg of T2 is 8.4 um. A first try
that replaced one M5 unit in the middle of the row by a dummy left the
chain off at ff_cold (0.4 mW from the supply), because a dummy unit joins
its gate to the ring under the gate bus, which then shorted the mirror's
gates to vdd. Dummies stand at the row's ends only.

On commit 69f9beb (and the commits up to 9d69da9, whose circuits and
benches are the same), with every transistor block extracted, ``signoff sim
signoff/biapa.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` gave
an OIP3 of 17.07, 10.01, 12.43, 9.93 and 11.82 dB above the model's OCP1dB,
and ``signoff sim crossings/biapa_crossings.toml model --corner
ff_hot_lowvdd,ff_highcap`` gave 11.75 and 16.09 dB. The sp, pcomp, neut and idle
benches of the same commit at the five corners met every binding row, with
a least gain of 15.10 dB and a least band gain of 13.21 dB at ss_hot, a
least OCP1dB of 10.71 dBm (ss_hot), a least PAE of 21.14% (ff_cold), a
least mu of 1.205 (ff_cold) and a quiescent current of 14.06 mA at tt. The
pcomp run at ff_cold shows what remains. The stage from the power gates to
rfout stays within 0.05 dB from -25 to -12 dBm, while the gain from the
source to the driver drains still falls by 0.50 dB, so the interstage's
conversion of the power gates' capacitance sets the intercept at the fast
corners now. ``make twotone-record`` on commit d79ddc9 drove the transistor
chain itself with two tones at ff_cold, each 10 dB below the model's input
compression point, and gave an OIP3 9.47 dB above its OCP1dB at that tone
level (doc/twotone_record.rst). ``signoff run signoff/biapa_bias.toml``
on that commit passed, with side errors of 1.65, 5.96 and 4.00% at tt,
ss_cold and ff_hot.
