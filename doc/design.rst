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
biapa_balun_in   spice/biapa_balun_in.spice   T1, lp 7 nH, ls 16 nH, MIM of 18 um
                                              square from rfin to vss and of 21 um
                                              square across the gates
biapa_drv_pair   xschem/biapa_drv_pair.sch,   2 x nfet_01v8 48 um / 0.15 um, Cn 11.6 fF
                 layout/biapa_pairs.tcl       crossed
biapa_interstage spice/biapa_interstage.spice T2, lp 5.7 nH, ls 12 nH, MIM tuning (Xcg
                                              8.4 um square across the gates), poly
                                              damping resistor across the driver drains
biapa_pa_pair    xschem/biapa_pa_pair.sch,    2 x nfet_01v8 160 um / 0.18 um, Cn 40.5 fF
                 layout/biapa_pairs.tcl       crossed
biapa_balun_out  spice/biapa_balun_out.spice  T3, lp 5 nH, ls 1.5 nH, about 170 ohm
                                              differential at the drains, 2.9 ohm poly in
                                              the secondary return for low-frequency
                                              stability
biapa_xfmr       spice/biapa_xfmr.spice       Lumped centre-tapped transformer, winding Q
                                              of 10 at 2.4 GHz
biapa_bias       xschem/biapa_bias.sch,       Reference mirror, pfet mirror of 7, 24 and
                 layout/biapa_bias.tcl        4 units, replica diodes, poly feed
                                              resistors, power-down switches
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
signoff/biapa.toml`` in the clean-clone ``.ci/run`` of commit 2e83046 at the
corners tt, ss_cold, ss_hot, ff_cold and ff_hot, with every transistor block
and the kit's buffer cells extracted (capacitance only) and the passives of
the top level from SPICE. That run is called the 2e83046 sign-off run below.
The figures of the drawn cells' own configurations come from the same
``.ci/run``. The 078467b sign-off run, the clean-clone run of commit 078467b
made in the same way, is the design before the input balun was retuned and
the bias point was moved (doc/failures.rst, notes 26 and 27), and its figures
are quoted only where a section compares with it.

2. Operating point
------------------

The driver pair runs class A at 4.11 mA a side by the mirror ratio, and draws
5.13 mA at vdd = 1.8 V through channel-length modulation. The power pair is
biased class AB near threshold at 1.14 mA a side by the mirror ratio (1.64 mA
at 1.8 V). There the rise of its transconductance with drive offsets the
compression of its own current, so its gain stays flat up to the knee at every
corner. The figures at 1.8 V are the side currents of the bias bench with the
drains at vdd at tt (section 6).

Before commit 69f9beb the power pair ran at 1.5 mA a side and the driver at
3.6 mA. The power pair then sat too far above threshold at the fast corners,
where its current at 1.98 V lies furthest above the ratio, and it compressed
from small signals. Together with the soft compression that the power gates'
capacitance brings about through the interstage, this held the model's
two-tone intercept only 7.69 dB above its OCP1dB at ff_cold in the 078467b
sign-off run (doc/failures.rst, note 27). The driver's current was raised to
win back the gain at the top of the band at ss_hot that the lower power
current costs.

The power pair uses L = 0.18 um, because at 0.15 um drain-induced barrier
lowering raised its idle current at 1.98 V and -40 C and the chain compressed
1 dB below 8 dBm at ff_cold (doc/failures.rst, note 5). The replicas keep the
stages' finger width and length, so the bias tracks process and temperature,
while channel-length modulation lets the idle current rise with supply.

The quiescent current at tt and 1.8 V is 14.06 mA (iq). The supply sweep was
not run again after the bias change. Before it, the quiescent current at tt
was 12.6, 13.7 and 14.6 mA at 1.62, 1.8 and 1.98 V (``signoff sim
signoff/biapa.toml idle --corner tt --at vdd=1.62,1.8,1.98`` on commit
b08a273, every transistor block extracted). The supply current at OCP1dB at
1.98 V is 37.3 mA at ff_cold and 36.5 mA at ff_hot, the supply power given by
the pae, ocp1db and icp1db figures of the pcomp bench divided by 1.98 V. The
attenuator draws no supply current but its inverters' leakage, so the supply
current is that of full gain at every setting.

The tanks are sized on the extracted pairs and tuned above 2.4 GHz, so ss_hot,
the corner whose tanks sit lowest, keeps 13.81 dB at 2.4835 GHz. A lower
damping resistor or a tank tuned higher still costs band gain or OCP1dB at
ff_cold (doc/failures.rst, note 15). The interstage's gate capacitor Xcg also
trades the two-tone margin at ff_cold against the band gain at ss_hot, and
8.4 um holds both (note 27). In the run on commit 55836cd, made before the
attenuator was added, S21 at 2.4 GHz lay within 0.7 dB of each corner's
largest S21 on the sweep of 40 points a decade, and the peaks fell at 2.37 GHz
at tt and the slow corners and at 2.51 GHz at the fast corners. The output
balun presents about 170 ohm differential to the power drains, which allows a
drain swing of about 1.4 V a side at the compression point (peak drain 3.21 V
at tt).

3. Design aims
--------------

The design aims gate nothing and are not rows. They ask for margins over the
limits at the worst corner, and for a cap on the gain at ff_cold, the corner of
the least stability margin. The aims and the figures of the 2e83046 sign-off
run are listed in the following table.

=============== ================= ============ ===========
Figure          Aim               Worst        Where
=============== ================= ============ ===========
Gain            at least 14 dB    15.96 dB     ss_hot
s21_band        at least 13 dB    13.81 dB     ss_hot
OCP1dB          at least 9 dBm    10.71 dBm    ss_hot
PAE             at least 15%      21.51%       ff_cold
S12             at most -35 dB    -116.15 dB   tt sample 15
mu              at least 1.2      1.205        ff_cold
Model error     at most 0.3 dB    0.076 dB     ff_hot
Gain at ff_cold at most 23 dB     24.12 dB     ff_cold
=============== ================= ============ ===========

Every aim is held but the cap on the gain at ff_cold, which is exceeded by
1.12 dB. The cap was already exceeded in the 078467b sign-off run (24.44 dB).
The retuned input balun raised the gain at ff_cold to 25.76 dB on commit
4016472, and the bias change brought it back to 24.12 dB (doc/failures.rst,
notes 26 and 27). mu at ff_cold is 1.205 in both sign-off runs, above its aim,
and the cap stays exceeded. In the 078467b sign-off run the model error of
0.42 dB at ff_cold missed its aim (section 5).

In the run on commit 9c9f598 the attenuator and the bias generator were
schematics with estimated wire loads, and the bias generator's pfet mirror was
of pfet_01v8. Against that run the lvt mirror raises both pairs' currents,
most at ss_cold, so the least gain rose by 0.95 dB at ss_hot, while OCP1dB
fell by 0.52 dB and PAE by 1.5 points at ff_cold (doc/failures.rst, note 20).
The attenuator's switches are drawn in wide fingers (section 6).

At OCP1dB the power pair's peak drain voltage is 2.94 to 3.41 V and its peak
drain-gate voltage 2.87 to 3.52 V over the five corners, both highest at
ff_hot (pcomp.vds_peak_v and vdg_peak_v, printed as the stretch rows
stress_vds and stress_vdg, missed at every corner against 1.95 V). In the
078467b sign-off run they were 2.81 to 3.13 V and 2.63 to 3.03 V. Their
figures at the top compression level and the bound on the input power that
follows are given in README section 4, and a load mismatch raises both peaks
further (section 8).

pcomp also prints the second and third harmonics at rfout against the
fundamental at OCP1dB (hd2_dbc and hd3_dbc), interpolated between the ladder
levels like the stress figures. They are the stretch rows hd2 (at most -40
dBc) and hd3 (at most -30 dBc). hd2 reads -81.93 to -78.13 dBc over the five
corners. hd3 reads -30.75 to -27.86 dBc and is missed at tt, ff_cold and
ff_hot (-29.07, -28.20 and -27.86 dBc). The nominal netlist is symmetric, so
the hd2 of the sign-off run shows only the imbalance of the single-ended
drive. Its spread over mismatch comes from ``make harmonics-record``, whose
record is in section 10.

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
code from the steps bench (.sp at 2.4 GHz) are listed in the following table.
Gains, steps and S11 are in dB.

======= ========== =========== =========== =========== ====== ====== ====== ===== ====== =========
Corner  0 dB (000) -3 dB (001) -6 dB (011) -9 dB (111) Step 1 Step 2 Step 3 Range S11 at Worst S11
                                                                                  0 dB
======= ========== =========== =========== =========== ====== ====== ====== ===== ====== =========
tt      19.41      16.50       13.33       10.12       2.91   3.16   3.21   9.29  -17.64 -15.77
ss_cold 19.13      16.32       13.13       9.84        2.81   3.19   3.29   9.29  -14.44 -14.44
ss_hot  15.96      13.03       10.03       6.91        2.93   3.00   3.12   9.05  -13.65 -13.65
ff_cold 24.12      21.30       17.88       14.47       2.82   3.42   3.41   9.65  -17.26 -13.31
ff_hot  19.16      16.17       13.12       10.07       2.99   3.05   3.06   9.09  -17.12 -15.14
======= ========== =========== =========== =========== ====== ====== ====== ===== ====== =========

Every step lies within 3 +- 0.75 dB and the range within 9 +- 1 dB. Steps 2
and 3 and the range are largest at ff_cold (3.42, 3.41 and 9.65 dB). T1 is
matched at full gain, but with cells in the attenuator sees it as a reactive
load, and at ff_cold the extracted attenuator alone between 50 ohm ports
already loses 9.26 dB from 000 to 111 against 8.67 dB at tt (one .sp at each
corner, doc/failures.rst, note 26). Step 1, which trades the thru switch for two bypass switches, now
spreads least over the corners (2.81 to 2.99 dB).

The chain's input match is judged at full gain by the stretch row s11 and at
every setting by the stretch row s11_steps, both at most -10 dB. S11 at full
gain is the sp bench's figure, and its worst is -13.65 dB at ss_hot. The worst
over the four settings is -13.31 dB, at -9 dB at ff_cold. Before T1 was
retuned, S11 at full gain read -7.22 dB at ff_cold and -9.12 dB at tt in the
078467b sign-off run (note 26). The attenuator alone between 50 ohm ports is
judged by its own configuration (section 6), and its steps at the crossings of
section 9 are recorded outside CI (doc/atten_record.rst). Its loss changes by
at most 0.026 dB at +3 dBm available, at every corner and crossing.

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
chain that never turns on cannot pass. The supply currents with pa_en low are
listed in the following table, with the logic at 1.62 V and at 1.98 V at every
corner. With the logic at vdd the off bench runs at tt alone, where it reads
1.39 nA.

======= ================ ================
Corner  Logic at 1.62 V  Logic at 1.98 V
        (nA)             (nA)
======= ================ ================
tt      1.39             1.39
ss_cold 0.225            0.226
ss_hot  7.25             7.25
ff_cold 0.315            0.316
ff_hot  234              233
======= ================ ================

The turn-on figures of the enable bench are listed in the following table.

======= ======= ============= =============
Corner  Turn-on Gain at -9 dB Small-signal
        (ns)    after turn-on gain at -9 dB
                (dB)          (dB)
======= ======= ============= =============
tt      88.3    10.15         10.12
ss_cold 111.7   9.71          9.84
ss_hot  113.3   6.78          6.91
ff_cold 72.5    14.54         14.47
ff_hot  71.7    10.21         10.07
======= ======= ============= =============

The rows bound the power-down current to 1 uA at tt and 20 uA at every corner,
and the turn-on to 200 ns at every corner. The pfet mirror's units are
pfet_01v8_lvt (section 6). Their leakage set most of the 131 nA at ff_hot in
the 078467b sign-off run, when the row held 21 units, and the row now holds 37.
The turn-on begins with about 20 ns in which the reference and the mirrors
start and no output appears. It then follows the centre taps, which settle through
their 4.5 kohm feed resistors and 1.8 pF capacitors, while the power pair's
gain near threshold follows its gate bias closely. The project row
turn_on_wait also bounds the turn-on to 125 ns, the controller's bias wait
(doc/failures.rst, note 18), which the slow corners meet with 11.7 ns to
spare. Starting from the powered-down point rather than from a ramped supply
reads the turn-on slower (doc/failures.rst, note 25), and in the 078467b
sign-off run the turn-on was 99.2 and 100.8 ns at ss_cold and ss_hot.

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
takes an unknown condition as false and hides most unknowns in the RTL. The
bench gave 0 failures and the reset test 0 unknowns, and the planted fault
ramp_skips_steps, which loads the requested code at once, is caught by
ctrl_bench (100 failures).

flow/flow.tcl takes biapa_ctrl through the kit's stock OpenROAD flow on
sky130hd (flow/config.mk, a 50 um by 50 um die, flow/biapa_ctrl.sdc at 32
MHz). It reads the routed database once for each library corner, with
parasitics from the kit's OpenRCX rules and a 5% derate (early 0.95, late
1.05), prints the router violations and the four slacks, and exits non-zero
only when the flow fails or a report cannot be read. The flow bench lists no
cell, and signoff judges its figures as the five flow rows (flow_violations,
flow_setup_slow, flow_hold_slow, flow_setup_fast and flow_hold_fast), which
bound the router violations to 0 and every slack to at least 0 ns. ``make
flow`` runs the script alone.

The flow bench printed the figures in the following table, and signoff gave
all five rows as met. The cell counts are those of the synthesised and routed
netlists of the same run. In the 078467b sign-off run signoff refused the
flow figures, because the bench then listed the attenuator as its cell but
read no netlist of the chain.

============================================ ======================================================
Figure                                       Value
============================================ ======================================================
Router violations                            0
Setup slack, slow corner (ss, 100 C, 1.60 V) 18.302 ns
Hold slack, slow corner                      0.8028 ns
Setup slack, fast corner (ff, -40 C, 1.95 V) 20.154 ns
Hold slack, fast corner                      0.0937 ns
Cells after synthesis                        53 (8 flip-flops), 511.7 um^2
Cells in the routed netlist                  66, with 4 clock buffers and 11 delay buffers for hold
============================================ ======================================================

The flow took 72.3 s (98 s in the 078467b sign-off run). The hold slack at
the fast corner is the smallest margin, and the delay buffers that the flow
inserted are what hold it positive.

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
to 9 +- 1 dB and each clock's change to 3.75 dB. The figures of the ramp
bench are listed in the following table. The wait is from pa_en to the
first cell out at the buffers' outputs, the gains are transient gains in dB,
and the largest step is the largest change of the gain from one clock to the
next.

======= ===== ======= ===== ===== ===== ===== ===== =======
Corner  Wait  Turn-on -6 dB -3 dB 0 dB  -9 dB Range Largest
        (ns)  (ns)                            (dB)  step
                                                    (dB)
======= ===== ======= ===== ===== ===== ===== ===== =======
tt      125.0 89.2    13.38 16.57 19.52 10.15 9.37  3.29
ss_cold 125.0 106.7   13.00 16.21 19.03 9.71  9.32  3.51
ss_hot  125.0 107.5   9.91  12.93 15.87 6.78  9.09  3.35
ff_cold 125.0 74.2    17.94 21.33 24.12 14.54 9.58  3.41
ff_hot  125.0 75.0    13.29 16.38 19.44 10.21 9.24  3.10
======= ===== ======= ===== ===== ===== ===== ===== =======

Every step of the ramp down from 0 to -9 dB is one cell. The planted fault
ramp_skips_steps_chain, which switches all three cells in on one edge, reads
9.36 dB there at tt and 9.07 to 9.57 dB over the five corners (section 7).
The largest step of the nominal ramp is 3.51 dB, at ss_cold. A ramp run at tt is plotted in README section 5.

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
The bench took 175 to 190 s a corner in the 2e83046 sign-off run, from the
times of its run folders.

The model's figures are listed in the following table. The transistor OCP1dB
is the pcomp row, and the other columns are the model rows as signoff wrote
them, with OIP3 from the model bench's log. Every OIP3 is the model's, with
two tones each 10 dB below the model's input compression point.

======= ========== ====== ===== ===== =========
Corner  Transistor Model  Error OIP3  OIP3 less
        OCP1dB     OCP1dB (dB)  (dBm) OCP1dB
        (dBm)      (dBm)              (dB)
======= ========== ====== ===== ===== =========
tt      11.66      11.61  0.048 28.08 16.47
ss_cold 11.20      11.20  0.001 20.75 9.55
ss_hot  10.71      10.71  0.002 22.46 11.75
ff_cold 12.03      12.07  0.040 22.67 10.60
ff_hot  12.00      11.93  0.076 23.71 11.78
======= ========== ====== ===== ===== =========

The model meets both model rows at every corner, and its error is within the
0.3 dB aim. At that tone level it also meets the stretch row oip3 at every
corner, with the least margin of 9.55 dB at ss_cold against the 9 dB asked.

In the 078467b sign-off run, with the power pair at 1.5 mA a side, the chain
compressed softly from small signals at ff_cold. Its gain at the -25 dBm
reference lay above that of the lowest fit level, which the model holds below
-24 dBm, so the model's compression at each ladder level read low and its 1 dB
point lay 0.42 dB up the gentle slope. OIP3 lay only 7.69 dB above OCP1dB at
ff_cold and 8.95 dB at ff_hot. Two nonlinearities of the power stage set the
two-tone intercept at the fast corners (doc/failures.rst, note 27). The power
pair's own transconductance compressed from the lowest level while it idled
well above threshold. The power gates' capacitance also changes with drive,
and the interstage, tuned above 2.4 GHz and highest at the low-capacitance
corners, turns that change into a gain that falls by about 0.5 dB between -25
and -12 dBm at the driver drains. With the power pair at 1.14 mA a side its
stage is flat to within 0.05 dB up to -12 dBm at ff_cold (pcomp on commit
69f9beb), and the interstage term is what remains.

The model is memoryless. Transistor two-tone runs at tt and ff_cold compare its
OIP3 with the chain's own at the same tone level (section 10). Below its
lowest fit level the model holds that level's gain and phase, so it gives no
third-order products there, and it does not follow the chain's intercept at
lower tone levels (section 10).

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
37 units with abutted rings, ordered as follows (A the diode M3 of seven
units, B the driver's M4 of 24 units, C the power pair's M5 of four units, D a
dummy on vdd).

::

   D B B A B B C B B A B B C B B A B B A B B A B B C B B A B B C B B A B B D

The row is symmetric about its middle unit, so the three devices share one
centroid. Dummies stand only at the ends of the row, because a dummy ties its
gate to the ring under the gate bus, and one in the middle would short the
mirror's gates to vdd (doc/failures.rst, note 27). The row of 21 units of the
078467b sign-off run held 4, 12 and 3 units. The reference mirror is D M2 M1
M2 D of an nfet unit of the same size. The replicas keep the pairs' 4 um
fingers at L = 0.15 and 0.18 um, each between two copies of itself tied to
vss, and the feed resistors and the power-down switches sit beside them.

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
In the clean-clone ``.ci/run`` of commit 2e83046 every one ended SIGNOFF PASS,
with no error in the kit's KLayout and Magic DRC decks and an LVS match. The
match holds 4 devices and 5 ports for each pair, 15 devices and 6 ports for
biapa_bias and 56 devices and 7 ports for biapa_atten, after signoff merges
parallel devices and series resistors and drops shorted dummies.

The pairs' own row is the neutralization residual, from
benches/neut_pair_drv.sp and neut_pair_pa.sp, which hold the pair alone at the
side current that biapa_bias sets at tt and 1.8 V (5.13 and 1.64 mA) through
an ideal servo. The drawn wiring adds about 1.8 fF of Cgd to the driver pair
and 6.6 fF to the power pair (neut at tt, schematic pairs of commit 3bba244
against extracted pairs of commit fb6d926). The power pair's Cn was therefore
enlarged from 4.25 to 4.35 um a side to stay about 2% under its extracted Cgd
at tt. The planted fault tests/faults/layout_uncrossed_cn.patch wires one
drawn Cn of the power pair to its own side's gate. LVS of biapa_pa_pair fails
under it, and in signoff/biapa.toml the same patch makes neut_pa read 95.8% at
ff_cold.

The bias generator's first row, bias_side, comes from benches/bias.sp, which
holds the cell with chip_iref, the centre-tap decoupling and one side of each
pair as the tap loads. It prints the worse error of the two side currents
against iref times the mirror ratios (4.11 mA for the driver side, 1.14 mA for
the power side) after pa_en rises. Each side's drain is held at its tap
voltage by an ideal follower of the bench, so that channel-length modulation
does not hide the ratio. The row reads 1.65, 5.96 and 4.00% at tt, ss_cold and
ff_hot, and with the drains at vdd the same run gives 5.13 and 1.64 mA at tt.
The drawn cell carries 230.3 fF of extracted wiring.

The 8% limit lies under one M3 unit in seven (14%) and one M5 unit in four
(25%), so the planted fault bias_missing_unit, one M5 unit left unconnected in
the layout, fails it at every corner (22.7 to 24.7%). One M4 unit in 24 (4.2%)
lies under the limit and is not caught by the row. The planted fault
slow_tap_feed_lvs lengthens the power pair's feed resistor in the schematic
alone and fails LVS. The pfet mirror is built of pfet_01v8_lvt units, because
standard pfet units left the reference mirror too little headroom at ss_cold,
where the side currents fell 21% under the ratios (doc/failures.rst, note 20).

The second row, bias_off, comes from the same run of the bench, in which pa_en
falls again at 1.2 us. It prints the current of both pairs, twice one side of
each with its drain at vdd, from 500 to 600 ns after pa_en falls, against the
chain's 1 uA power-down current at tt, so it judges the pull-downs M12 and M13
that discharge both taps. It was added after the drawn cells' review found no
row on them (doc/design_review.rst, G3), and it reads 4.3, 7.1 and 11.3 nA at
tt, ss_cold and ff_hot. The planted fault open_tap_pulldowns leaves the drains
of both pull-downs open in the layout, so the taps stay charged on their
decoupling, and the pairs then draw 28.5 to 47.1 uA at the three corners,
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

The enable and ramp decks run at 32 points a cycle (13 ps), and the step sizes
were compared outside CI by ``signoff sim signoff/biapa.toml BENCH --corner
CORNER`` on copies of commit 2e83046 with only the step changed. At ss_hot the
enable bench read a turn-on of 108.3 ns and turn_on_settled 0.021 dB at 6.5 ps
against 113.3 ns and 0.125 dB at 13 ps, and the ramp bench a gain of 15.98
against 15.87 dB and ramp_step 3.349 against 3.351 dB. The coarser step thus
reads the turn-on slower and the ramp gain lower, which is the safe side of
those rows. pcomp's OCP1dB read 12.17, 12.03 and 11.76 dBm at 96, 128 and 192
points a cycle at ff_cold, and 10.70, 10.71 and 10.72 dBm at ss_hot. At 128
points a cycle the figure at ff_cold therefore carries about 0.3 dB of step
error, while at ss_hot, the corner of the least OCP1dB, it is converged within
0.02 dB. doc/failures.rst, note 25, records what the step changes moved.

``.ci/run`` builds the netlists, the cosimulation and the layouts once, then
runs ``make check`` and ``make run`` side by side and prints its wall and CPU
time. On a clean clone of commit 2e83046 it took 1521 s wall and 7092 s CPU on
the machine's eight cores, and exited 0. The longest bench at one corner was
the model bench, at 175 to 190 s (section 5), under the budget of 4 minutes
for one bench at one corner. Within one fault signoff reruns the corners one
after another on that fault's share of the jobs, so the faults on the model
row set the wall time. Under swapped_output_balun the model bench took about
3.5 min a corner, its wait for a job included. ``signoff run`` is therefore
given six jobs a core (SIGNOFF_JOBS in the Makefile), so that each fault's
corners run side by side. With that setting the clean clone of commit
f36b8b1 took 968 s wall and 7267 s CPU. pcomp's probe ladder then started
9 dB above the reference, which places the same ladder with two probes fewer
(every post.log of pcomp was unchanged at the five corners), and the clean
clone of commit 972a243 took 946 s wall and 7162 s CPU, with 434 s in the
sign-off's spec runs and 500 s in its faults. That is 46 s over the budget of
15 minutes on eight cores, and the item stands in signoff/pending. The clean
clone of commit 21f5ec4, whose benches place the same ladders and give the
same figures, took 1880 s wall and 14253 s CPU on an eight-core machine that
needed twice the CPU time for the same work, with 826 s in the spec runs and
1035 s in the faults. On two cores of such a machine that is about two hours.
Both
phases are bound by CPU time. The largest shares are the model bench (five
runs in the spec and ten under the two faults on its row), then idle, ramp,
enable and pcomp.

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
names another configuration. They are listed in the following table with
their results.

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

The caught faults gave the following figures. Under
uncrossed_neutralization neut_pa reads 95.4 to 95.8%, and under
undamped_centre_tap quiet reads 4535 to 9328 mV. The gain under
swapped_output_balun_gain falls to 4.57 dB at ss_hot, and 4 of the 5 corners
fail. Under exchanged_return_resistor about 800 ohm lie in series with the
output winding, and the model OCP1dB reads -12.00 dBm at tt and -14.70 dBm at
ss_hot. ramp_skips_steps fails 100 checks of ctrl_bench, and
ramp_skips_steps_chain reads a clock-to-clock step of 9.07 to 9.57 dB. Under
oversized_tap_capacitor the power pair has not turned on when the enable run
ends, and turn_on_settled reads 43.0 to 55.0 dB, with a turn-on of 319 ns at
every corner. In biapa_bias.toml bias_missing_unit reads 22.7 to 24.7% and
open_tap_pulldowns 28.5 to 47.1 uA, and slow_tap_feed_lvs fails LVS on the
length of the feed resistor R2. LVS of biapa_pa_pair also fails under the
patch of uncrossed_neutralization (section 6).

Under swapped_output_balun the exchanged windings load the power drains with
about 15 ohm in place of about 170 ohm, so the chain loses gain but compresses
later, and the model's OCP1dB rises to 13.29 dBm at tt (10.97 to 14.77 dBm
over the corners) instead of falling (doc/failures.rst, note 14).

slow_tap_feed was caught by turn_on_settled while the bias generator was
simulated from its schematic (52.8 dB and a turn-on of 319 ns at tt on a
patched copy of commit 266143f). The chain now simulates the drawn bias
generator, which the patch leaves as it is, so turn_on_settled reads 0.03 to
0.14 dB as without the patch. The entry is a listed miss, and the same patch
fails LVS of biapa_bias.

8. Load mismatch
----------------

An antenna seldom presents 50 ohm, so the chain was driven into a 3:1 VSWR
load (a reflection of 0.5) at eight phases, 0 to 315 degrees in steps of 45,
and into 50 ohm, at tt and at ff_cold, the corner of the highest gain. benches/rugged.sp first finds
that corner's input compression point into 50 ohm (ICP, the available input
power at which the gain has fallen 1 dB below its value at -25 dBm), then
drives the chain at ICP and at ICP + 4 dB. The load is a lossless 50 ohm line
ahead of 150 ohm (or of 50 ohm), whose delay sets the phase at 2.4 GHz. Each
run settles 30 cycles, is measured over 30 and gates the source off at a zero
crossing, then follows the ring-down for 20 ns. tcl/post_rugged.tcl prints
each load's figures and the worst over the loads.

The ring-down is the time from drive-off until the one-cycle peak-to-peak
swing of rfout and of both power drains stays below 1% of its driven swing.
The tail is the largest swing from 17.9 to 20 ns after drive-off against the
driven swing, so an oscillation that outlives the drive reads the full span
and a tail near 0 dBc.

The figures below come from ``make ruggedness-record`` (``signoff sim
records/biapa_rugged.toml rugged --corner tt,ff_cold`` on the working tree of
commit 9d65346, whose circuit is that of the 2e83046 sign-off run, every
transistor block extracted), as signoff's spec/values.csv gives them. Every
row is a stretch row of records/biapa_rugged.toml and gates nothing. ICP was
-7.05 dBm at tt and -11.17 dBm at ff_cold. The rows are listed in the
following table.

================================== ============ ====== ======= ======= ======= ================
Row                                Limit        tt     ff_cold Worst   Where   Status
================================== ============ ====== ======= ======= ======= ================
rugged_icp_pload_min (dBm)         at least 5   8.93   9.082   8.9295  tt      met (stretch)
rugged_icp_plus4_pload_min (dBm)   at least 5   9.637  10.16   9.6366  tt      met (stretch)
rugged_icp_pload_spread (dB)       at most 3    2.604  3.225   3.2252  ff_cold missed (stretch)
rugged_icp_plus4_pload_spread (dB) at most 3    3.922  4.15    4.1498  ff_cold missed (stretch)
rugged_icp_spur_rfout (dBc)        at most -30  -63.8  -62.8   -62.797 ff_cold met (stretch)
rugged_icp_plus4_spur_rfout (dBc)  at most -30  -65.19 -64.43  -64.428 ff_cold met (stretch)
rugged_icp_spur_cm (dBc)           at most -30  -67.15 -66.87  -66.868 ff_cold met (stretch)
rugged_icp_plus4_spur_cm (dBc)     at most -30  -62.65 -63.01  -62.649 tt      met (stretch)
rugged_icp_vds (V)                 at most 1.95 3.724  3.978   3.9778  ff_cold missed (stretch)
rugged_icp_plus4_vds (V)           at most 1.95 3.992  4.32    4.32    ff_cold missed (stretch)
rugged_icp_vdg (V)                 at most 1.95 3.705  3.819   3.8194  ff_cold missed (stretch)
rugged_icp_plus4_vdg (V)           at most 1.95 4.414  4.499   4.4993  ff_cold missed (stretch)
rugged_icp_ringdown (ns)           at most 5    7.5    7.5     7.5     ff_cold missed (stretch)
rugged_icp_plus4_ringdown (ns)     at most 5    7.5    7.5     7.5     ff_cold missed (stretch)
rugged_icp_tail (dBc)              at most -60  -110.6 -105.6  -105.65 ff_cold met (stretch)
rugged_icp_plus4_tail (dBc)        at most -60  -105.7 -103.4  -103.42 ff_cold met (stretch)
================================== ============ ====== ======= ======= ======= ================

The power into the load is the least over the eight phases and the spread is
the most less the least. Every spur and tail figure is the worst over the
eight phases and 50 ohm. The per-load figures are in doc/rugged_record.rst.

The chain stays stable into every load. No non-harmonic component rose above
-62.8 dBc at rfout or -62.6 dBc at the power pair's common-mode drains, and 18
to 20 ns after drive-off every swing lay below -103 dBc. The ring-down is
longest at 0 degrees, where the chain sees 150 ohm, because the high load
raises the output tank's loaded Q. It takes 7.5 ns against 3.8 to 4.6 ns into
50 ohm, and the 5 ns rows are missed there (doc/failures.rst, note 23). The
power into the load is at least 8.93 dBm at ICP and 9.64 dBm at ICP + 4 dB at
every phase, and it spreads by 2.6 to 4.2 dB over the phases, so the 3 dB
spread rows are missed except at ICP at tt.

The stress is what limits the chain's use into a mismatch (README section 4).
At ICP + 4 dB into the 3:1 load the power pair's peak Vds reaches 4.32 V and
its peak Vdg 4.50 V at ff_cold, and into 50 ohm at ICP they are already 3.21
V at tt, against the 0 to 1.95 V range in which the kit documents nfet_01v8
(SkyWater SKY130 PDK documentation, device details, 1.8V NMOS FET). The
record of commit 078467b, before the input balun and the bias point were
changed, read ICP of -7.69 and -13.68 dBm, a spread up to 4.09 dB, and peaks
of 4.07 V Vds and 4.09 V Vdg.

9. Mismatch and crossings
-------------------------

The neut and idle benches were run once at tt with 30 mismatch samples on the
extracted pairs (``signoff sim signoff/biapa.toml neut idle --corner tt
--samples 30``, commit fb6d926). The worst residual was 3.06% for the driver
pair and 1.89% for the power pair, the worst ripple after the kicks was 1.5e-7
mV, so no sample oscillated, and iq_ma ranged from 12.5 to 13.9 mA.

Every bench was also run at four crossings by ``make crossings`` on commit
9d65346, whose circuit is that of the 2e83046 sign-off run, with every
transistor block extracted. The crossings are ss_cold, ff at 1.62 V and 85 C
with low resistance and capacitance (ff_hot_lowvdd), ss at 1.62 V and 85 C
with low resistance and capacitance (ss_lowcap), and ff at 1.98 V and -40 C
with high resistance and capacitance (ff_highcap). The last three are corners
of crossings/biapa_crossings.toml, which includes signoff/biapa.toml and lies
outside CI. Each crossing is one ``signoff sim crossings/biapa_crossings.toml
sp pcomp neut idle model off enable steps ramp --corner NAME``, so signoff
judges every row there, including iq, function_tt and the 30 mismatch samples
of s12. doc/crossings.rst is generated by ``make crossings`` from signoff's
own tables and holds every figure, status and command line.

signoff gave every binding row as met at every crossing. The least OCP1dB was
10.11 dBm, the least model OCP1dB 10.07 dBm and the least gain and in-band
gain 16.29 dB, all at ss_lowcap, and the least PAE 21.6% at ff_hot_lowvdd.
The worst residual was 20.5% (driver, ff_hot_lowvdd) and the largest model
error 0.047 dB (ff_hot_lowvdd). The gain steps lay within 2.71 to 3.54 dB and
the range within 8.80 dB (ss_lowcap) and 9.73 dB (ff_highcap), the turn-on
within 73.3 to 111.7 ns, and the power-down current under 0.21 uA. The largest
clock-to-clock step of the ramp was 3.71 dB at ff_highcap, the smallest
margin of any binding row against its 3.75 dB limit. Both stretch rows of the
specification were met at every crossing: S11 was -14.17 dB or lower at full
gain and at every setting, and oip3, the model's figure with two tones each
10 dB below its input compression point, at least 9.55 dB (ss_cold). hd3 was
missed at ff_hot_lowvdd and ss_lowcap (-26.59 and -28.28 dBc), and stress_vds
and stress_vdg at every crossing, with a peak Vds of 3.58 V and Vdg of 3.48 V
at ff_highcap.

The previous run, on commit fd5d3e3 before the input balun and the bias point
were changed, missed s11 at ff_hot_lowvdd and ss_lowcap (-7.62 and -7.23 dB)
and gave a least OCP1dB of 9.02 dBm at ss_lowcap.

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
the transformers must be drawn with the coupling from T3's secondary to T1's
primary under 0.01 (doc/failures.rst, note 13). The record couples no other
pair of windings. A coupling from T1's primary to T3's primary, the winding on
the power pair's drains, takes mu below 1 at ff_cold at couplings well under
0.01 in a run of the same coupling model outside the record, so it must be
kept lower still, and its bound is not established.

The model's OIP3 was compared with a transistor two-tone transient at tt and
ff_cold by ``make twotone-record`` (commit 9d65346, doc/twotone_record.rst).
Tones at 2.39 and 2.41 GHz, each 10 dB below the model's input compression
point (-17.12 dBm available at tt and -21.06 dBm at ff_cold), gave a
transistor OIP3 of 26.33 and 21.71 dBm, 14.67 and 9.68 dB above the
transistors' OCP1dB, against 28.08 and 22.67 dBm from the model at the same
drive. At that tone level the memoryless model is optimistic by 1.75 dB of
OIP3 at tt and 0.96 dB at ff_cold.

These intercepts hold at the record's tone level only, where the chain's
third-order products sit in a shallow minimum. At lower tone levels, where
the products rise 3 dB per dB, two-tone transients of the chain run outside
the record put its own intercept at about its OCP1dB, short of the 9 dB of
the stretch row oip3. The model, flat below its lowest fit level (section
5), does not show this.

The harmonics at OCP1dB were run over ten fixed-seed mismatch samples at tt by
``make harmonics-record`` (``signoff sim signoff/biapa.toml pcomp --corner tt
--samples 10``, commit 9d65346, doc/harmonics_record.rst). hd2 lay between
-92.0 and -71.5 dBc and hd3 between -30.4 and -27.3 dBc, with OCP1dB between
11.37 and 11.96 dBm. The lumped transformers are exactly symmetric, so the
record shows the imbalance of the drawn pairs and of the single-ended drive
alone.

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
