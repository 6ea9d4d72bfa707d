==============================================================================
biapa design report
==============================================================================

1. Blocks
---------

biapa is a 2.4 GHz transmit driver of two pseudo-differential common-source
nfet_01v8 stages coupled by three lumped transformers. Each stage is
neutralized by two cross-coupled cap_mim_m3_1 capacitors (Cn), each from one
drain to the opposite gate and sized against the pair's own Cgd, so that the
gate-drain feedback no longer sets reverse isolation and stability. A
replica-mirror bias generator sets both stages' currents from a 50 uA
reference and reaches the gates through the transformers' centre taps. A
three-cell attenuator at rfin sets the gain, and the controller biapa_ctrl
sequences the enable and the gain. The block diagram and the pins are given in
README sections 1 and 2.

The blocks are listed in the following table.

================ ============================ ===========================================
Block            File                         Content
================ ============================ ===========================================
biapa            spice/biapa.spice            Top level, damped centre-tap and supply
                                              decoupling
biapa_atten      xschem/biapa_atten.sch,      Three switched 3 dB pi cells of
                 layout/biapa_atten.tcl       res_generic_po units, nfet_01v8 bypass,
                                              shunt and thru switches
biapa_balun_in   spice/biapa_balun_in.spice   T1, lp 7 nH, ls 16 nH, MIM matching
                                              capacitors
biapa_drv_pair   xschem/biapa_drv_pair.sch,   2 x nfet_01v8 48 um / 0.15 um, Cn 11.6 fF
                 layout/biapa_pairs.tcl       crossed
biapa_interstage spice/biapa_interstage.spice T2, lp 5.7 nH, ls 12 nH, MIM tuning, poly
                                              damping resistor across the driver drains
biapa_pa_pair    xschem/biapa_pa_pair.sch,    2 x nfet_01v8 160 um / 0.18 um, Cn 40.5 fF
                 layout/biapa_pairs.tcl       crossed
biapa_balun_out  spice/biapa_balun_out.spice  T3, lp 5 nH, ls 1.5 nH, about 170 ohm
                                              differential at the drains, 2.9 ohm poly in
                                              the secondary return for low-frequency
                                              stability
biapa_xfmr       spice/biapa_xfmr.spice       Lumped centre-tapped transformer, winding Q
                                              of 10 at 2.4 GHz
biapa_bias       xschem/biapa_bias.sch,       Reference mirror, pfet mirrors, replica
                 layout/biapa_bias.tcl        diodes, poly feed resistors, power-down
                                              switches
biapa_ctrl       rtl/biapa_ctrl.sv            Enable and gain-ramp sequencer, synthesised
                                              on sky130hd
biapa_model      model/biapa_model.sv         Real-number model of the chain on the
                                              complex envelope, AM-AM and AM-PM read from
                                              a table, gain step and turn-on
================ ============================ ===========================================

Every transistor block (both pairs, the bias generator and the attenuator) is
drawn in Magic and passes DRC and LVS (section 6). Every row of the
specification is judged on their capacitance-only extraction, while the
transformers, the matching capacitors and the decoupling of the top level are
simulated from SPICE. A real-number SystemVerilog model of the chain, fitted
from the transistors at each corner, gives the system view (section 5).

Unless a figure names another run, it comes from ``signoff run
signoff/biapa.toml`` in the clean-clone ``.ci/run`` of commit 078467b at the
corners tt, ss_cold, ss_hot, ff_cold and ff_hot, with every transistor block
and the kit's buffer cells extracted (capacitance only) and the passives of
the top level from SPICE. That run is called the 078467b sign-off run below.

2. Operating point
------------------

The driver pair runs class A at 3.6 mA a side by the mirror ratio, and draws
4.5 mA at vdd = 1.8 V through channel-length modulation. The power pair is
biased class AB near threshold at 1.5 mA a side by the mirror ratio (2.1 mA at
1.8 V). There the rise of its transconductance with drive offsets the
compression of the driver and of its own current, so the chain's gain stays
flat up to the knee. The power pair uses L = 0.18 um, because at 0.15 um
drain-induced barrier lowering raised its idle current at 1.98 V and -40 C and
the chain compressed 1 dB below 8 dBm at ff_cold (doc/failures.rst, note 5).
The replicas keep the stages' finger width and length, so the bias tracks
process and temperature, while channel-length modulation lets the idle current
rise with supply.

The quiescent current at tt is 12.6, 13.7 and 14.6 mA at 1.62, 1.8 and 1.98 V
(``signoff sim signoff/biapa.toml idle --corner tt --at vdd=1.62,1.8,1.98`` on
commit b08a273, every transistor block extracted). The supply current at
OCP1dB at 1.98 V is 30.4 mA at ff_cold and 31.7 mA at ff_hot, the supply power
given by the pae, ocp1db and icp1db figures of the pcomp bench in the 078467b
sign-off run, divided by 1.98 V. The attenuator draws no supply current but
its inverters' leakage, so the supply current is that of full gain at every
setting.

The tanks are sized on the extracted pairs and tuned above 2.4 GHz, so the
slow corners, whose tanks sit lowest, keep 13.5 dB at 2.4835 GHz. A lower
damping resistor or a tank tuned higher still costs band gain or OCP1dB at
ff_cold (doc/failures.rst, note 15). In the run on commit 55836cd, made before
the attenuator was added, S21 at 2.4 GHz lay within 0.7 dB of each corner's
largest S21 on the sweep of 40 points a decade, and the peaks fell at 2.37 GHz
at tt and the slow corners and at 2.51 GHz at the fast corners. The output
balun presents about 170 ohm differential to the power drains, which allows a
drain swing of about 1.3 V a side at the compression point (peak drain 3.08 V
at tt in the same run).

3. Design aims
--------------

The design aims above the limits gate nothing and are not rows. They are 2 dB
on gain, 1 dB on s21_band, 1 dB on OCP1dB, 3 points on PAE, 10 dB on S12, a
least mu of 1.2 and a model error of 0.3 dB. The 078467b sign-off run holds
every aim but the model error. Its least gain is 16.06 dB and its least
s21_band 14.05 dB, both at ss_hot, its OCP1dB 9.61 dBm, its PAE 15.14% and its
mu 1.205, all at ff_cold, and its worst S12 sample -117.9 dB. The model error
is 0.42 dB at ff_cold, above its aim (section 5).

In the run on commit 9c9f598 the attenuator and the bias generator were
schematics with estimated wire loads, and the bias generator's pfet mirror was
of pfet_01v8. Against that run the lvt mirror raises both pairs' currents,
most at ss_cold, so the least gain rose by 0.95 dB at ss_hot, while OCP1dB
fell by 0.52 dB and PAE by 1.5 points at ff_cold (doc/failures.rst, note 20).
The attenuator's switches are drawn in wide fingers (section 6).

At OCP1dB the power pair's peak drain voltage is 2.81 to 3.13 V and its peak
drain-gate voltage 2.63 to 3.03 V over the five corners (pcomp.vds_peak_v and
vdg_peak_v, printed as the stretch rows stress_vds and stress_vdg). Their
figures at the top compression level and the bound on the input power that
follows are given in README section 4, and a load mismatch raises both peaks
further (section 8).

4. Gain step, enable and controller
-----------------------------------

4.1 Gain step
~~~~~~~~~~~~~

biapa_atten sets the gain in three steps of 3 dB ahead of T1, so that each
step is a ratio of like resistors and does not depend on the tanks. Each of
its three cells is a pi of res_generic_po units (2 um by 3.8 um, about 92 ohm
at tt), built as separate instances in series and parallel. Cells 1 and 2 have
series arms of five units in parallel and shunt arms of two units in series,
and each shunt arm is switched to vss by a 25 um nfet_01v8. A 120 um nfet_01v8
bypasses each series arm while its cell is out. A 280 um nfet_01v8 from the
attenuator's input to its output is on only at full gain, so the three bypass
switches are not the only path there. Cell 0 is built from nine units in
parallel and three in series to keep its step at 3 dB against that thru path.
Every switch gate is fed from its cell's own inverter through about 28 kohm of
res_high_po, so the gates follow the signal and the off switches stay off at
large drive. rfin sits at 0 V through T1, so the switches are fully on at vdd
and off at 0 V.

att[k] high switches cell k in. The codes and the gain of the chain at each
code from the steps bench of the 078467b sign-off run (.sp at 2.4 GHz) are
listed in the following table. Gains, steps and S11 are in dB.

======= ========== =========== =========== =========== ====== ====== ====== ===== =========
Corner  0 dB (000) -3 dB (001) -6 dB (011) -9 dB (111) Step 1 Step 2 Step 3 Range Worst S11
======= ========== =========== =========== =========== ====== ====== ====== ===== =========
tt      19.56      16.56       13.55       10.51       3.00   3.02   3.03   9.04  -9.12
ss_cold 19.12      16.08       12.95       9.77        3.04   3.13   3.17   9.34  -11.09
ss_hot  16.06      12.78       9.81        6.80        3.28   2.98   3.01   9.26  -11.29
ff_cold 24.44      21.80       18.62       15.42       2.64   3.18   3.20   9.02  -7.22
ff_hot  19.55      16.61       13.77       10.94       2.95   2.84   2.83   8.62  -7.54
======= ========== =========== =========== =========== ====== ====== ====== ===== =========

Every step lies within 3 +- 0.75 dB and the range within 9 +- 1 dB. Step 1
spreads most over the corners (2.64 to 3.28 dB), because it trades the thru
switch for two bypass switches, whose on-resistance follows the transistors
and not the poly. The chain's input match is judged at full gain by the
stretch row s11 and at every setting by the stretch row s11_steps. The attenuator alone between 50 ohm
ports is judged by its own configuration (section 6), and its steps at the
crossings of section 9 are recorded outside CI (doc/atten_record.rst). Its
loss changes by at most 0.026 dB at +3 dBm available, at every corner and
crossing.

4.2 Enable
~~~~~~~~~~

pa_en low powers the chain down. In biapa_bias a pfet then holds the gate of
the pfet mirrors at vdd, an nfet holds the reference diode at vss, and one
nfet on each of vb_drv and vb_pa pulls both centre taps to vss, driven by a
local inverter. The pfets of that inverter and of the mirror-gate switch, and
those of the attenuator's inverters, are pfet_01v8_hvt, so that logic below
vdd neither leaks nor steals mirror current (doc/failures.rst, note 19). The
reference current comes from the chip, which must meet the timing of the iref
pin (README section 2). Every bench models that source as chip_iref (section
7), which starts within about 7 ns.

The off bench ramps vdd from 0 V with pa_en low and counts every vdd current
once the supply is up. The enable bench starts from that powered-down
operating point and times the turn-on after pa_en rises at the -9 dB setting
against the small-signal gain of the same deck with pa_en high, so that a
chain that never turns on cannot pass. Its figures in the 078467b sign-off run are listed in the following
table. The supply currents with pa_en low are given with the logic at vdd, at
1.62 V and at 1.98 V.

======= ======== ======== ======== ======= ============= =============
Corner  Logic at Logic at Logic at Turn-on Gain at -9 dB Small-signal
        vdd (nA) 1.62 V   1.98 V   (ns)    after turn-on gain at -9 dB
                 (nA)     (nA)             (dB)          (dB)
======= ======== ======== ======== ======= ============= =============
tt      0.91     0.91     0.92     81.7    10.51         10.51
ss_cold 0.205    0.205    0.205    99.2    9.73          9.77
ss_hot  4.92     4.92     4.92     100.8   6.77          6.80
ff_cold 0.275    0.273    0.275    67.5    15.39         15.42
ff_hot  131      131      131      68.3    10.97         10.94
======= ======== ======== ======== ======= ============= =============

The rows bound the power-down current to 1 uA at tt and 20 uA at every corner,
and the turn-on to 200 ns at every corner. The pfet mirror's units are
pfet_01v8_lvt (section 6), and their leakage sets most of the 131 nA at
ff_hot. The turn-on begins with about 20 ns in which the reference and the
mirrors start and no output appears. It then follows the centre taps, which
settle through their 4.5 kohm feed resistors and 1.8 pF capacitors, while the
power pair's gain near threshold follows its gate bias closely. The project
row turn_on_wait also bounds the turn-on to 125 ns, the controller's bias wait
(doc/failures.rst, note 18).

4.3 Controller
~~~~~~~~~~~~~~

biapa_ctrl (rtl/biapa_ctrl.sv) is synthesisable SystemVerilog clocked at 32
MHz from the radio's reference. Its ports are listed in README section 2.
Under reset pa_en is low and all three cells are in. When en rises, pa_en
rises at the next clock edge, the bias settles for four clocks (125 ns) with
every cell in, and then one cell is switched out a clock until the requested
setting is reached. A change of gain while en is high moves one cell a clock.
When en falls, the cells are switched in one a clock and pa_en falls one clock
after the last. en rising again while the cells are being switched in finds
pa_en still high, so the ramp turns round at the next edge with no second
wait. Every output comes straight from a flip-flop, so each step of the output
envelope is about 3 dB, which limits spectral splatter at turn-on.

The turn-off is abrupt by design. After the ramp down has taken 9 dB off in 3
dB steps, pa_en falls and the output drops to the off gain within a few
nanoseconds.

The controller is judged by two locked rows from the ctrl command bench
(benches/ctrl.tcl). It first simulates the transistor chain at tt through
signoff's header and netlist, running the steps deck with one more point with
pa_en low, and the enable deck. From them it writes the model's settings
table, with an AM-AM table flat at the small-signal gain, because the benches
drive the model at -30 dBm. It then runs rtl/biapa_ctrl_tb.sv, which clocks
biapa_ctrl around biapa_model and checks every output after every clock edge
against a reference of the sequence written in the bench. It also checks the
output power step from clock to clock (at most 3.75 dB once the turn-on has
settled), the settled gain at each setting (within 0.1 dB of the table) and
the powered-down output. The sequences are reset, en rising at each setting,
gain changes of one and of three settings both ways, en falling, en rising
again during the switch-in, and 400 clocks of random requests from a fixed
seed.

rtl/biapa_ctrl_reset_tb.sv drives en and gain unknown and random during reset,
asserts rst_n between clock edges, and tests pa_en and each bit of att on its
own for an unknown value during reset, at its release and after it. Both
benches run on the RTL and on the gates that Yosys makes of it, because Icarus
takes an unknown condition as false and hides most unknowns in the RTL. In the
078467b sign-off run the bench gave 0 failures and the reset test 0 unknowns,
and the planted fault ramp_skips_steps, which loads the requested code at
once, is caught by ctrl_bench.

flow/flow.tcl takes biapa_ctrl through the kit's stock OpenROAD flow on
sky130hd (flow/config.mk, a 50 um by 50 um die, flow/biapa_ctrl.sdc at 32
MHz). It reads the routed database once for each library corner, with
parasitics from the kit's OpenRCX rules and a 5% derate (early 0.95, late
1.05), prints the router violations and the four slacks, and exits non-zero
when the flow fails or a figure cannot be read. signoff judges its figures as the
five flow rows (flow_violations, flow_setup_slow, flow_hold_slow,
flow_setup_fast and flow_hold_fast), which bound the router violations to 0
and every slack to at least 0 ns. ``make flow`` runs the script alone.

The flow bench of the 078467b sign-off run printed the figures in the
following table. signoff refused them in that run, because the bench then read
no netlist of the chain, so they carry no status of signoff's. The cell counts
are those of the synthesised and routed netlists.

============================================ ======================================================
Figure                                       Value
============================================ ======================================================
Router violations                            0
Setup slack, slow corner (ss, 100 C, 1.60 V) 18.30 ns
Hold slack, slow corner                      0.803 ns
Setup slack, fast corner (ff, -40 C, 1.95 V) 20.15 ns
Hold slack, fast corner                      0.094 ns
Cells after synthesis                        53 (8 flip-flops), 511.7 um^2
Cells in the routed netlist                  66, with 4 clock buffers and 11 delay buffers for hold
============================================ ======================================================

The flow took 98 s in that run. The hold slack at the fast corner is the
smallest margin, and the delay buffers that the flow inserted are what hold it
positive.

The ramp bench (benches/ramp.sp) runs the whole circuit with its logic in
ngspice at every corner. biapa_ctrl runs in Icarus through d_cosim
(benches/ramp_cosim.sv gives it one input and one output vector), and the 32
MHz clock passes through a sky130_fd_sc_hd__buf_2. pa_en and att[2:0] reach
the bias generator and the attenuator through four sky130_fd_sc_hd__buf_2
cells, simulated from the kit's layout as extracted, on a logic supply at vdd.
With -25 dBm available at rfin, en rises at 109 ns with -6 dB requested, so
the chain turns on at -9 dB and the first cell goes out when the bias wait
ends, four clocks after pa_en. -3 and 0 dB are requested at 328 and 422 ns,
and -9 dB at 516 ns, which the controller reaches one cell a clock, and each
setting is held at least two clocks after the ramp reaches it.

The gain of each setting is taken over the 24 cycles before the next request
or the end of the run. The turn-on is taken from pa_en to the first cell out
against the -9 dB gain at the end, and the clock-to-clock change over the 24
cycles before each rising clock edge from the end of the wait. The ramp rows
bound the turn-on to 200 ns, the full-gain transient gain to 12 dB, the range
to 9 +- 1 dB and each clock's change to 3.75 dB. The figures of the 078467b
sign-off run are listed in the following table. The wait is from pa_en to the
first cell out at the buffers' outputs, the gains are transient gains in dB,
and the largest step is the largest change of the gain from one clock to the
next.

======= ===== ======= ===== ===== ===== ===== ===== =======
Corner  Wait  Turn-on -6 dB -3 dB 0 dB  -9 dB Range Largest
        (ns)  (ns)                            (dB)  step
                                                    (dB)
======= ===== ======= ===== ===== ===== ===== ===== =======
tt      125.0 81.7    13.53 16.54 19.51 10.51 9.00  3.05
ss_cold 125.0 97.5    12.89 16.01 19.02 9.74  9.28  3.27
ss_hot  125.0 99.2    9.77  12.74 16.00 6.77  9.24  3.26
ff_cold 125.0 66.7    18.54 21.62 24.15 15.39 8.75  3.15
ff_hot  125.0 68.3    13.79 16.63 19.57 10.97 8.61  2.94
======= ===== ======= ===== ===== ===== ===== ===== =======

Every step of the ramp down from 0 to -9 dB is one cell, so the planted fault
ramp_skips_steps, which switches all three cells in on one edge, reads 8.89 dB
there at tt (section 7). A ramp run at tt is plotted in README section 5.

5. Real-number model
--------------------

model/biapa_model.sv is a SystemVerilog real-number model of the chain at one
corner, written on the complex envelope at 2.4 GHz. Its input is the available
input wave at rfin, a (peak volts into 50 ohm, so that the available power is
``|a|^2/100`` ohm), and its output is b, the envelope of v(rfout) across the
50 ohm load. For an input of available power P (dBm) the model gives the
following output.

::

   b = 10^(G(P)/20) exp(j Phi(P)) a

G is the transducer gain in dB and Phi the phase shift. Both are piecewise
cubic Hermite curves through the fitted points, so they pass through every
point with a continuous slope. Each interior slope is the weighted harmonic
mean of the two neighbouring secants, or zero where they differ in sign, so
the curves never overshoot the points. Below the lowest point the gain and
phase of that point hold. Above the highest point both follow the last secant
in dB, with the first slope zero and the last equal to that secant so that the
slope stays continuous there too. The ports are listed in the following table.

============== ============ =================================================
Port           Direction    Description
============== ============ =================================================
in_re, in_im   input, real  Available input wave at rfin, peak volts
out_re, out_im output, real Envelope of v(rfout), peak volts
pa_en          input, logic Enable of the chain
att[2:0]       input, logic Attenuator cells switched in
TABLE          parameter    Path of the corner's AM-AM and AM-PM table
SETTINGS       parameter    Path of the corner's settings table, or empty for
                            full gain at every code with no turn-on
============== ============ =================================================

The table is read when the model starts. It holds comment lines starting with
#, the number of rows, then one row a line of pin_dbm, gain_db, phase_deg,
gain_slope and phase_slope by rising pin_dbm. The model stops with an error on
a missing file, a short or garbled row, or a pin that does not rise.

The settings table holds one ``off`` line with the chain's gain and phase with
pa_en low, and four ``setting`` lines with the small-signal gain and phase of
the codes 0, 1, 3 and 7 relative to code 0. Its ``turnon`` lines give the time
after pa_en rises (ns) and the gain relative to the settled gain at code 7,
the last at 0 dB. With pa_en high the input is first multiplied by the complex
gain of each cell that is in (cell 0 is setting 1 over setting 0, cell 1
setting 3 over setting 1, cell 2 setting 7 over setting 3). Then the curves
apply, then the turn-on gain interpolated linearly in time since pa_en last
rose. With pa_en low the output is the input times the off gain. The ctrl
bench writes the table at tt from the transistor chain (section 4.3), and the
model stops with an error on a missing line, a garbled number or turn-on times
that do not rise.

The AM-AM table of each corner is written by the model bench
(benches/model.tcl, the command bench ``model`` of signoff/biapa.toml), which
simulates the chain through signoff's header and netlist of that corner, so
the pairs are extracted as in every other bench. It runs pcomp's own deck with
its adaptive ladder for the transistor OCP1dB, then eight fit levels, one 1 dB
above the -25 dBm reference and one half a ladder step above each of the seven
other levels, so that the highest lies past that corner's knee. Each fit level
settles 20 cycles and is measured over 30. The gain and phase are those of the
rfout fundamental against half the open-circuit source, and amfit::fit
(tcl/amfit.tcl) computes the slopes. No fit level may lie within 0.05 dB of a
ladder level.

The model then runs in Icarus at the ladder's eight levels, and the same
rfmeas::compression that pcomp uses gives model.ocp1db_dbm, with
model.error_db the absolute difference from the transistors. Two equal tones
each 10 dB below the model's own input compression point drive it over 256
samples of one beat period. The third-order products at three times the tone
offset give OIP3 = P_tone + (P_tone - P_IM3)/2, from the weaker tone and the
stronger product, and model.oip3_margin_db is OIP3 less the model's OCP1dB.
The bench takes about 95 s at one corner.

The model's figures of the 078467b sign-off run are listed in the following
table. The transistor OCP1dB is the pcomp row, and the other columns are the
model rows as signoff wrote them, with OIP3 from the model bench's log.

======= ========== ====== ===== ===== =========
Corner  Transistor Model  Error OIP3  OIP3 less
        OCP1dB     OCP1dB (dB)  (dBm) OCP1dB
        (dBm)      (dBm)              (dB)
======= ========== ====== ===== ===== =========
tt      10.92      10.85  0.066 22.64 11.79
ss_cold 10.75      10.75  0.004 25.29 14.54
ss_hot  10.08      10.08  0.005 27.69 17.60
ff_cold 9.61       10.04  0.421 17.73 7.69
ff_hot  10.62      10.47  0.146 19.42 8.95
======= ========== ====== ===== ===== =========

The model meets both model rows at every corner, and its error is within the
0.3 dB aim except at ff_cold. There the chain compresses softly from small
signals, and its gain at the -25 dBm reference lies above that of the lowest
fit level, which the model holds below -24 dBm. The model's compression at
each ladder level therefore reads low, which moves its 1 dB point 0.42 dB up
the gentle slope. The stretch row oip3 is missed at ff_cold and ff_hot, where
OIP3 lies 7.69 and 8.95 dB above OCP1dB against the 9 dB asked.

The model is memoryless. A transistor two-tone run at tt compares its OIP3
with the chain's own (section 10).

6. Layout
---------

Every transistor block is drawn in Magic by one Tcl script of its own in
layout/, which places the kit's device generator cells and paints the wiring
by hand. ``make layout`` runs every script and writes the cells into
build/layout/. The transformers, the matching capacitors and the centre-tap
and supply decoupling of the top level are not drawn, and they are simulated
from SPICE. The drawn cells, their sizes and the figures of their own
configurations are listed in README section 6.

The pairs are drawn by layout/biapa_pairs.tcl. Each pair is one row of units
with their own tap rings, which overlap exactly so that together they form one
p+ tap ring to vss around every unit. The units of the two sides alternate (A
B A B), and a two-finger dummy unit with gate, source and drain on vss closes
each end of the row. Every shape of the gp and dp side is painted again turned
by 180 degrees about the centre, where it becomes the gn and dn side, so both
Cn sit mirror-symmetric outside the row ends and both cross-coupling wires
have the same length.

The bias generator is drawn by layout/biapa_bias.tcl. Every ratio of the pfet
mirror is built from one pfet_01v8_lvt unit of 4 um by 1 um in a single row of
21 units with abutted rings, ordered D B B A B B C B A B C B A B C B B A B B D
(A the diode M3, B the driver's M4, C the power pair's M5, D a dummy on vdd).
The row is symmetric about its middle unit, so the three devices share one
centroid. The reference mirror is D M2 M1 M2 D of an nfet unit of the same
size. The replicas keep the pairs' 4 um fingers at L = 0.15 and 0.18 um, each
between two copies of itself tied to vss, and the feed resistors and the
power-down switches sit beside them.

The attenuator is drawn by layout/biapa_atten.tcl. Each pi cell is one row of
identical res_generic_po units (2 by 3.8 um) in one guard ring, ordered dummy,
input shunt arm, series arm, output shunt arm, dummy, so each step is a ratio
of like resistors of one row and follows the resistance corners. The three
cells lie in a row with each bypass switch under its series arm and the shunt
switches under their arms, and the thru switch lies under the middle of the
row. The end dummies are tied to the ring on vss. The switches are drawn in
wide fingers, the thru switch as 14 of 20 um, each bypass switch as 6 of 20 um
and each shunt switch as 2 of 12.5 um. The extracted cell then has 50
transistors, and the chain's benches run in about the time that the schematic
took (doc/failures.rst, note 24).

Each cell has an analog configuration in signoff/ at tt, ss_cold and ff_hot.
In the clean-clone ``.ci/run`` of commit 078467b every one ended SIGNOFF PASS,
with no error in the kit's KLayout and Magic DRC decks and an LVS match. The
match holds 4 devices and 5 ports for each pair, 15 devices and 6 ports for
biapa_bias and 56 devices and 7 ports for biapa_atten, after signoff merges
parallel devices and series resistors and drops shorted dummies.

The pairs' own row is the neutralization residual, from
benches/neut_pair_drv.sp and neut_pair_pa.sp, which hold the pair alone at the
side current that biapa_bias sets at tt (4.5 and 2.1 mA) through an ideal
servo. The drawn wiring adds about 1.8 fF of Cgd to the driver pair and 6.6 fF
to the power pair (neut at tt, schematic pairs of commit 3bba244 against
extracted pairs of commit fb6d926). The power pair's Cn was therefore enlarged
from 4.25 to 4.35 um a side to stay about 2% under its extracted Cgd at tt.
The planted fault tests/faults/layout_uncrossed_cn.patch wires one drawn Cn of
the power pair to its own side's gate. LVS of biapa_pa_pair fails under it,
and in signoff/biapa.toml the same patch makes neut_pa read 95.8% at ff_cold.

The bias generator's first row, bias_side, comes from benches/bias.sp, which
holds the cell with chip_iref, the centre-tap decoupling and one side of each
pair as the tap loads. It prints the worse error of the two side currents
against iref times the mirror ratios (3.6 mA for the driver side, 1.5 mA for
the power side) after pa_en rises. Each side's drain is held at its tap
voltage by an ideal follower of the bench, so that channel-length modulation
does not hide the ratio. With the drains at vdd the same run gives 4.53 and
2.06 mA at tt. The limit lies just under one M4 unit in twelve (8.3%), the
smallest step of the ratios, and the planted fault bias_missing_unit, one M5
unit left unconnected in the layout, fails it at every corner (32.7 to 34.1%).
The planted fault slow_tap_feed_lvs lengthens the power pair's feed resistor
in the schematic alone and fails LVS. The pfet mirror is built of
pfet_01v8_lvt units, because standard pfet units left the reference mirror too
little headroom at ss_cold, where the side currents fell 21% under the ratios
(doc/failures.rst, note 20).

The second row, bias_off, comes from the same run of the bench, in which pa_en
falls again at 1.2 us. It prints the current of both pairs, twice one side of
each with its drain at vdd, from 500 to 600 ns after pa_en falls, against the
chain's 1 uA power-down current at tt, so it judges the pull-downs M12 and M13
that discharge both taps. It was added after the drawn cells' review found no
row on them (doc/design_review.rst, G3), and its figures are from ``signoff
run signoff/biapa_bias.toml`` on commit a9d802c, whose other figures are those
of the 078467b run. The planted fault open_tap_pulldowns leaves the drains of
both pull-downs open in the layout, so the taps stay charged on their
decoupling, and the pairs then draw 28.3 to 41.9 uA at the three corners,
which fails the row.

The attenuator's row, atten_step, is the largest departure of its three steps
from 3 dB, alone between 50 ohm ports (benches/atten.sp). With its first
layout of 4 um fingers, its four RF nets carried 15 to 23 fF each and its
first step read about 0.12 dB less than on the schematic (doc/failures.rst,
note 21).

7. Testbenches
--------------

The testbenches are plain ngspice decks in benches/, and their post scripts in
tcl/ print the figures. Every bench of the chain drives rfin from a 50 ohm
source, loads rfout with 50 ohm, and feeds vdd through 1 nH and 0.3 ohm. iref
comes from chip_iref (benches/chip_iref.spice), a model of the chip's
reference, which is a 50 uA source switched by pa_en into a pfet mirror from
vdd, so that its current is counted in every supply figure. Unless a bench
sets them, pa_en is tied to vdd and att0 to att2 to vss (full gain). The
benches are listed in the following table.

=========================== ======================================== ==============================
Bench                       Run                                      Figures
=========================== ======================================== ==============================
sp                          .sp from 0.1 to 10 GHz, a point at 2.4   s21_db, s12_db, s11_db,
                            GHz, and 11 points from 2.400 to 2.4835  s22_db, s21_band_db,
                            GHz                                      s21_band_ghz, mu_min,
                                                                     mu_min_ghz
neut                        .ac at 2.4 GHz of each pair alone at its drv_residual_pct,
                            bias, drains driven differentially and   pa_residual_pct, drv_cgd_ff,
                            in common mode                           pa_cgd_ff, drv_cn_ff, pa_cn_ff
pcomp                       Transients at -25 dBm and seven levels   gain_db, ocp1db_dbm,
                            at most 2 dB apart across the knee, 20   icp1db_dbm, pae_pct,
                            cycles to settle and 30 measured at 128  pout_max_dbm, vds_peak_v,
                            points a cycle, placed by probes of 10   vdg_peak_v, drv_vds_peak_v,
                            measured cycles                          drv_compression_db, spur_dbc,
                                                                     hd2_dbc, hd3_dbc, per-level
                                                                     fundamentals
idle                        400 ns transient at a 5 ps step, vdd     iq_ma, ripple_mv and its five
                            ramped from 0 V, differential and        parts
                            common-mode kicks at 150 ns
model                       Command bench: pcomp's ladder and eight  ocp1db_dbm, error_db,
                            fit levels on the transistors, then the  oip3_margin_db,
                            fitted model in Icarus over the ladder   transistor_ocp1db_dbm,
                            and with two tones (section 5)           icp1db_dbm, oip3_dbm,
                                                                     tone_dbm, im3_dbc, per-level
                                                                     outputs
neut_pair_drv, neut_pair_pa neut of one pair alone, gates servoed to drv_residual_pct or
                            its tt side current (analog              pa_residual_pct, with Cgd and
                            configurations)                          Cn
steps                       .sp at 2.4 GHz at the codes 000, 001,    gain and s11 at each code,
                            011 and 111                              step1_db, step2_db, step3_db,
                                                                     range_db, s11_worst_db
off                         300 ns transient, vdd ramped from 0 V in off_ua
                            100 ns with pa_en low, logic at vdd,
                            1.62 V or 1.98 V, all cells in
enable                      .ac at 2.4 GHz with pa_en high, then a   ton_ns, gain_db, gain_ac_db,
                            380 ns transient at 32 points a cycle    settled_db
                            from the powered-down operating point,
                            -25 dBm from 10 ns, pa_en through a
                            standard-cell buffer at 60 ns, all cells
                            in
ramp                        672 ns transient at 32 points a cycle    gain at each setting, step1_db
                            with biapa_ctrl in ngspice through       to step3_db, range_db, ton_ns
                            d_cosim and Icarus, its outputs through
                            sky130_fd_sc_hd__buf_2
                            cells, a 32 MHz clock through a buffer,
                            -25 dBm on, each setting requested in
                            turn (section 4.3)
ctrl                        Command bench at tt: the steps deck with failures, reset_unknowns
                            one more point powered down and the
                            enable deck on the transistors, then the
                            controller's Icarus benches around the
                            model, on the RTL and on its Yosys gates
                            (section 4.3)
flow                        Command bench: flow/flow.tcl, the stock  violations, setup and hold
                            OpenROAD flow of biapa_ctrl on sky130hd  slack at both corners
                            (section 4.3)
bias                        The bias generator alone with chip_iref, side_error_pct, side currents
                            the centre-tap decoupling and one side   with drains at the tap voltage
                            of each pair on its taps, transient past and at vdd
                            pa_en rising (signoff/biapa_bias.toml)
atten                       The attenuator alone between 50 ohm      step_error_db, loss_db,
                            ports, .sp at the four codes and         step1_db to step3_db,
                            transients at -27 and +3 dBm             range_db, s11_db,
                            (signoff/biapa_atten.toml, and           drive_000_db, drive_111_db
                            records/biapa_atten.toml outside CI)
twotone                     Recorded run outside CI: two tones at    tone_in_dbm, tone_dbm,
                            2.39 and 2.41 GHz, 30 ns to settle and   im3_dbc, oip3_dbm
                            100 ns measured
                            (records/biapa_twotone.toml)
rugged                      Recorded run outside CI: the input       icp_dbm, and at each drive
                            compression point found at 50 ohm, then  pload_min_dbm,
                            transients at it and 4 dB above into 50  pload_spread_db,
                            ohm and a 3:1 load at eight phases, the  spur_rfout_dbc, spur_cm_dbc,
                            drive gated off after 60 cycles and 20   vds_v, vdg_v, ringdown_ns,
                            ns observed (records/biapa_rugged.toml,  tail_dbc
                            section 8)
=========================== ======================================== ==============================

In the 078467b sign-off run the four drawn cells' configurations and the flow
ran beside it on the machine's eight cores. The longest single runs took 170 s
(ramp at tt), 162 s (model at ff_hot), 142 s (pcomp at tt), 121 s (idle at
ss_hot and enable at ff_cold), 118 s (ctrl) and 60 s (flow), each under the
4-minute budget of one bench at one corner, from the times of their run
folders. That ``.ci/run``, on a clean clone of commit 078467b with an empty
HOME, took 29 min 34 s. The faults take about half of it, because each fault
reruns its row at every corner on one core, and the two faults on the model
row rerun the model bench five times.

The crossings run every bench once more at four corners outside the
specification's set (``make crossings``, section 9). ``make results`` prints
the table of README section 3 from the spec/values.csv and spec/table.md of
the last ``signoff run signoff/biapa.toml``. Both targets write through
tcl/quote_table.tcl, which quotes signoff's figures and statuses and judges
nothing itself.

The measurement procs are in tcl/rfmeas.tcl (Fourier over whole cycles, OCP1dB
interpolation, PAE, Edwards-Sinsky mu, neutralization capacitances, ripple,
least in-band gain, gain steps, envelopes, edges and settling time). The steps
shared by the command benches are in tcl/bench.tcl, the model's curve fit in
tcl/amfit.tcl, the two-tone intercept in tcl/twotone.tcl, the Touchstone
writer in tcl/touchstone.tcl, and the loaded-transformer equation with the
netlist reader in tcl/xfmr.tcl. Each has tcltests in tests/, and
tests/model.test runs the SystemVerilog model in Icarus against the Tcl
curves.

The planted faults are patches in tests/faults/ that signoff applies to a copy
of the project, each as a [[fault]] of signoff/biapa.toml unless the table
names another configuration. They are listed in the following table with the
result of the 078467b sign-off run.

========================= ========================================== =============== ==================
Fault                     Slip                                       Row             Result
========================= ========================================== =============== ==================
uncrossed_neutralization  One drawn Cn of the power pair wired to    neut_pa         caught
                          its own side's gate (layout patch)
undamped_centre_tap       The power pair's centre tap decoupled by a quiet           caught
                          bare MIM capacitor, its damping resistor
                          left out
swapped_output_balun      T3's windings exchanged                    model_ocp1db    not caught, listed
                                                                                     in signoff/pending
exchanged_return_resistor T3's return resistor drawn with W and L    model_ocp1db    caught
                          exchanged, about 800 ohm in place of 2.9
                          ohm
swapped_output_balun_gain The same patch as swapped_output_balun     gain            caught
ramp_skips_steps          The controller loads the requested code at ctrl_bench      caught
                          once instead of one cell a clock
ramp_skips_steps_chain    The same patch, in the ramp bench with the ramp_step       caught
                          transistor chain
slow_tap_feed             The power pair's tap feed resistor drawn   turn_on_settled not caught, listed
                          100 times too long in the bias generator's                 in signoff/pending
                          schematic
oversized_tap_capacitor   The power pair's tap decoupling capacitor  turn_on_settled caught
                          drawn at 300 um a side in place of 30 um
bias_missing_unit         One M5 unit of the bias generator left     bias_side       caught
                          unconnected in the layout
                          (signoff/biapa_bias.toml)
open_tap_pulldowns        The drains of both tap pull-downs M12 and  bias_off        caught
                          M13 left open in the bias generator's
                          layout (signoff/biapa_bias.toml)
slow_tap_feed_lvs         The patch of slow_tap_feed                 lvs             caught
                          (signoff/biapa_bias.toml)
========================= ========================================== =============== ==================

The exchanged windings load the power drains with about 15 ohm in place of
about 170 ohm, so the chain loses gain but compresses later, and the model's
OCP1dB rises to 13.05 dBm at tt instead of falling (doc/failures.rst, note
14). LVS of biapa_pa_pair also fails under the layout patch (section 6).

slow_tap_feed was caught by turn_on_settled while the bias generator was
simulated from its schematic (52.8 dB and a turn-on of 319 ns at tt on a
patched copy of commit 266143f). The chain now simulates the drawn bias
generator, which the patch leaves as it is, so the entry is a listed miss, and
the same patch fails LVS of biapa_bias. Under oversized_tap_capacitor the
power pair has not turned on when the enable run ends, and on a patched copy
of commit b08a273 ``signoff sim signoff/biapa.toml enable --corner tt`` read
turn_on_settled 55.2 dB and turn_on 319 ns. Under exchanged_return_resistor
about 800 ohm lie in series with the output winding, and on a patched copy of
commit bded466 the model bench read a model OCP1dB of -12.3 dBm at tt.

8. Load mismatch
----------------

An antenna seldom presents 50 ohm, so the chain was driven into a 3:1 VSWR
load (a reflection of 0.5) at eight phases, 0 to 315 degrees in steps of 45,
and into 50 ohm, at tt and at ff_cold, the corner of the highest gain and the
lowest OCP1dB. benches/rugged.sp first finds that corner's input compression
point into 50 ohm (ICP, the available input power at which the gain has fallen
1 dB below its value at -25 dBm), then drives the chain at ICP and at ICP + 4
dB. The load is a lossless 50 ohm line ahead of 150 ohm (or of 50 ohm), whose
delay sets the phase at 2.4 GHz. Each run settles 30 cycles, is measured over
30 and gates the source off at a zero crossing, then follows the ring-down for
20 ns. tcl/post_rugged.tcl prints each load's figures and the worst over the
loads.

The ring-down is the time from drive-off until the one-cycle peak-to-peak
swing of rfout and of both power drains stays below 1% of its driven swing.
The tail is the largest swing from 17.9 to 20 ns after drive-off against the
driven swing, so an oscillation that outlives the drive reads the full span
and a tail near 0 dBc.

The figures below come from ``make ruggedness-record`` (``signoff sim
records/biapa_rugged.toml rugged --corner tt,ff_cold``, commit 078467b, with
every transistor block extracted as in the 078467b sign-off run), as signoff's
spec/values.csv and table.md give them through tcl/quote_table.tcl. Every row
is a stretch row of records/biapa_rugged.toml and gates nothing. ICP was -7.69
dBm at tt and -13.68 dBm at ff_cold. The rows are listed in the following
table.

================================== ============ ====== ======= ======= ======= ================
Row                                Limit        tt     ff_cold Worst   Where   Status
================================== ============ ====== ======= ======= ======= ================
rugged_icp_pload_min (dBm)         at least 5   8.163  6.202   6.2021  ff_cold met (stretch)
rugged_icp_plus4_pload_min (dBm)   at least 5   9.429  9.591   9.4292  tt      met (stretch)
rugged_icp_pload_spread (dB)       at most 3    2.703  4.089   4.0885  ff_cold missed (stretch)
rugged_icp_plus4_pload_spread (dB) at most 3    3.406  3.017   3.4062  tt      missed (stretch)
rugged_icp_spur_rfout (dBc)        at most -30  -61.82 -60.41  -60.407 ff_cold met (stretch)
rugged_icp_plus4_spur_rfout (dBc)  at most -30  -62.18 -59.87  -59.871 ff_cold met (stretch)
rugged_icp_spur_cm (dBc)           at most -30  -67.89 -68.93  -67.887 tt      met (stretch)
rugged_icp_plus4_spur_cm (dBc)     at most -30  -62.9  -64.04  -62.901 tt      met (stretch)
rugged_icp_vds (V)                 at most 1.95 3.627  3.711   3.711   ff_cold missed (stretch)
rugged_icp_plus4_vds (V)           at most 1.95 3.906  4.072   4.0718  ff_cold missed (stretch)
rugged_icp_vdg (V)                 at most 1.95 3.452  3.35    3.4524  tt      missed (stretch)
rugged_icp_plus4_vdg (V)           at most 1.95 4.089  3.928   4.0894  tt      missed (stretch)
rugged_icp_ringdown (ns)           at most 5    7.083  7.5     7.5     ff_cold missed (stretch)
rugged_icp_plus4_ringdown (ns)     at most 5    7.5    7.5     7.5     tt      missed (stretch)
rugged_icp_tail (dBc)              at most -60  -107.1 -104.5  -104.55 ff_cold met (stretch)
rugged_icp_plus4_tail (dBc)        at most -60  -105.5 -103    -103.03 ff_cold met (stretch)
================================== ============ ====== ======= ======= ======= ================

The power into the load is the least over the eight phases and the spread is
the most less the least. Every spur and tail figure is the worst over the
eight phases and 50 ohm. The per-load figures are in doc/rugged_record.rst.

The chain stays stable into every load. No non-harmonic component rose above
-59.8 dBc at rfout or -62.9 dBc at the power pair's common-mode drains, and 18
to 20 ns after drive-off every swing lay below -103 dBc. The ring-down is
longest at 0 degrees, where the chain sees 150 ohm, because the high load
raises the output tank's loaded Q. It takes 7.1 to 7.5 ns against 3.8 to 4.6
ns into 50 ohm, and the 5 ns rows are missed there (doc/failures.rst, note
23). The power into the load is at least 6.20 dBm at ICP and 9.43 dBm at ICP +
4 dB at every phase, and it spreads by 2.7 to 4.1 dB over the phases, so the 3
dB spread rows are missed.

The stress is what limits the chain's use into a mismatch (README section 4).
At ICP + 4 dB into the 3:1 load the power pair's peak Vds reaches 4.07 V and
its peak Vdg 4.09 V, and into 50 ohm at ICP they are already 3.05 and 2.90 V
at tt, against the 0 to 1.95 V range in which the kit documents nfet_01v8
(SkyWater SKY130 PDK documentation, device details, 1.8V NMOS FET).

9. Mismatch and crossings
-------------------------

The neut and idle benches were run once at tt with 30 mismatch samples on the
extracted pairs (``signoff sim signoff/biapa.toml neut idle --corner tt
--samples 30``, commit fb6d926). The worst residual was 3.06% for the driver
pair and 1.89% for the power pair, the worst ripple after the kicks was 1.5e-7
mV, so no sample oscillated, and iq_ma ranged from 12.5 to 13.9 mA.

Every bench was also run at four crossings by ``make crossings`` on commit
fd5d3e3, with every transistor block extracted as in the 078467b sign-off run.
The crossings are ss_cold, ff at 1.62 V and 85 C with low resistance and
capacitance (ff_hot_lowvdd), ss at 1.62 V and 85 C with low resistance and
capacitance (ss_lowcap), and ff at 1.98 V and -40 C with high resistance and
capacitance (ff_highcap). The last three are corners of
crossings/biapa_crossings.toml, which includes signoff/biapa.toml and lies
outside CI. Each crossing is one ``signoff sim crossings/biapa_crossings.toml
sp pcomp neut idle model enable steps ramp --corner NAME``, so signoff judges
every row there, including iq, function_tt and the 30 mismatch samples of s12.
doc/crossings.rst is generated by ``make crossings`` from signoff's own tables
and holds every figure, status and command line.

signoff gave every binding row as met at every crossing. The least OCP1dB was
9.02 dBm, the least model OCP1dB 8.95 dBm, the least gain and in-band gain
16.37 dB and the least PAE 19.4%, all at ss_lowcap. The worst residual was
20.4% (driver, ff_hot_lowvdd) and the largest model error 0.094 dB
(ff_highcap). The gain steps lay within 2.67 to 3.45 dB and the range within
8.38 dB (ss_lowcap) and 9.66 dB (ff_highcap), the turn-on within 69.2 to 99.2
ns, and the power-down current under 0.12 uA. The stretch row s11 was missed
at ff_hot_lowvdd and ss_lowcap (-7.62 and -7.23 dB), oip3 was met at every
crossing (at least 9.46 dB, ff_highcap), and stress_vds and stress_vdg were
missed at every crossing, with a peak Vds of 3.39 V and Vdg of 3.15 V at
ff_highcap.

The first run of the crossings gave no compression figures at ff_highcap, and
the pcomp ladder was mended (doc/failures.rst, note 11). The previous run, on
commit 0bc778c with the bias generator and the attenuator as schematics with
estimated wire loads, gave a least OCP1dB of 9.71 dBm and a least gain of
15.46 dB at ss_lowcap, so the drawn cells cost about 0.7 dB of OCP1dB at that
crossing and added about 0.9 dB of gain. The first try of the present run on
commit b2f2365 gave no ramp figures at ff_highcap, because ``make crossings``
did not build the controller's cosimulation, and the target now builds it.

10. Recorded runs
-----------------

The runs below are made outside CI on request, each as a make target that runs
signoff on a configuration that signoff judges. Their documents give the
commands, corners and commits.

OCP1dB and PAE were run at both edges of the 2.400 to 2.4835 GHz band by
``make band-record`` (``signoff sim signoff/biapa.toml pcomp --corner
tt,ss_hot,ff_cold --at freq=2.4e9,2.4835e9``, commit db2eb78, pairs
extracted). The pcomp bench takes its frequency from the deck parameter freq,
2.4 GHz by default. The figures are listed in the following table
(doc/band_record.rst).

======= =============== ============ ======= ====================
Corner  Frequency (GHz) OCP1dB (dBm) PAE (%) Gain at -25 dBm (dB)
======= =============== ============ ======= ====================
tt      2.400           11.11        24.47   19.60
tt      2.4835          11.59        26.89   18.96
ss_hot  2.400           10.45        26.10   15.66
ss_hot  2.4835          10.64        26.25   13.57
ff_cold 2.400           10.08        16.45   24.26
ff_cold 2.4835          11.28        20.80   24.64
======= =============== ============ ======= ====================

Every row held at both edges, and OCP1dB rose toward the upper edge at every
corner run.

A magnetic coupling k between T3's secondary and T1's primary was added to a
copy of the sp bench by ``make coupling-record``
(tests/cases/coupled_baluns.patch, ``signoff sim signoff/biapa.toml sp
--corner ff_cold --at kpar=...``, commit dd853dc). Both signs were run, and
the worst sign of each coupling is listed in the following table
(doc/coupling_record.rst).

===== ====================== ======== =========
k     S12, worst sample (dB) Least mu Rows
===== ====================== ======== =========
0     -81.92                 1.205    met
0.005 -48.67                 1.142    met
0.01  -42.64                 1.011    met
0.02  -36.68                 0.811    mu missed
===== ====================== ======== =========

Any coupling of 0.005 or more sets the isolation in place of the pairs, so
only about 49, 43 and 37 dB of the simulated 82 dB survive couplings of 0.005,
0.01 and 0.02. The s12 limit still holds at 0.02, but stability does not, so
the transformers must be drawn with this coupling under 0.01
(doc/failures.rst, note 13).

The model's OIP3 was compared with a transistor two-tone transient at tt by
``make twotone-record`` (commit db2eb78, doc/twotone_record.rst). Tones at
2.39 and 2.41 GHz, each -17.57 dBm available and 10 dB below the model's input
compression point, gave an OIP3 of 22.07 dBm and third-order products of -40.5
dBc at rfout, against 23.75 dBm and -43.8 dBc from the model at the same
drive. The memoryless model is optimistic by about 1.7 dB of OIP3 at tt.

The attenuator alone between 50 ohm ports was run at the five corners and at
the crossings ss_lowcap and ff_highcap by ``make atten-record``
(records/biapa_atten.toml, circuits of commit 266143f with the attenuator from
its schematic and estimated wire loads, doc/atten_record.rst). Its loss at
full gain is 0.71 to 1.18 dB, its worst S11 at full gain -9.2 to -11.0 dB, and
its loss changes by at most 0.026 dB from -27 to +3 dBm available at every
setting, so it adds no compression of its own ahead of the chain's. The drawn
attenuator alone, as its own configuration runs it (``signoff run
signoff/biapa_atten.toml``, commit 6bb354a, extracted), loses 1.03, 1.14 and
0.90 dB at full gain at tt, ss_cold and ff_hot, with a full-gain S11 of -8.31,
-7.82 and -8.98 dB, and its loss changes by at most 0.022 dB at +3 dBm.

``make touchstone`` writes build/touchstone/biapa_CORNER.s2p for tt, ss_cold,
ss_hot, ff_cold and ff_hot. They are Touchstone version 1 files (``# GHZ S RI
R 50``, 0.1 to 10 GHz at 40 points a decade) converted by tcl/touchstone.tcl
from the sweep of ``signoff sim signoff/biapa.toml sp --corner CORNER
--samples 0``, and a comment line in each names the corner, the commit and the
command. The files are not committed.
