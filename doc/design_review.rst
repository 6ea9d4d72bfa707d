==============================================================================
biapa design review
==============================================================================

1. Plan review
--------------

The plan was reviewed before design work by reviewers who were given only the
specification and the plan. They worked concrete cases through it by hand and
ran no simulation. Every finding was accepted, the plan was fixed, and no
limit was eased. The findings, their fixes and the runs that now cover them
are listed in the following table. The runs are those of
``signoff run signoff/biapa.toml`` on commit bca601d, with both pairs
extracted from their layouts, unless a row names another run.

+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| Id | Failing case                     | Severity    | Fix                               | Test or run                       |
+====+==================================+=============+===================================+===================================+
| R1 | S12 through two stages reads     | blocks CI   | neut bench measures each pair's   | neut at every corner; the fault   |
|    | about -58 dB with no Cn, so an   | and the     | residual from differential and    | uncrossed_neutralization, a       |
|    | S12 row cannot see a missing or  | technique   | common-mode gate current, bound   | layout patch that leaves one      |
|    | uncrossed Cn                     |             | by rows neut_drv and neut_pa      | drawn Cn of the power pair        |
|    |                                  |             |                                   | uncrossed, fails neut_pa (95.8%   |
|    |                                  |             |                                   | at ff_cold), while s12 read -87.0 |
|    |                                  |             |                                   | dB at worst over 30 samples at tt |
|    |                                  |             |                                   | with the same fault in the        |
|    |                                  |             |                                   | schematic (patched copy of commit |
|    |                                  |             |                                   | 9c0b8d1, signoff sim sp and neut) |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| R2 | The operating point's cgd leaves | blocks the  | Cgd = (C_dm + C_cm)/2 from the    | neut prints drv_cgd_ff,           |
|    | out the overlap, so a Cn copied  | technique   | neut bench                        | pa_cgd_ff, drv_cn_ff and pa_cn_ff |
|    | from it is far too small         |             |                                   | at every corner (45.6 fF power    |
|    |                                  |             |                                   | pair at tt, extracted)            |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| R3 | MIM moves +17% and -15% at the   | costs       | Cn set about 2% under Cgd at tt   | neut at all five corners, worst   |
|    | capacitance corners while Cgd    | margin      | to centre the spread              | 20.6% driver and 18.5% power      |
|    | moves 3.5%                       |             |                                   | pair; the pairs alone in their    |
|    |                                  |             |                                   | analog configurations 20.3% and   |
|    |                                  |             |                                   | 18.5%; at the crossings 20.4% and |
|    |                                  |             |                                   | 18.5% at worst                    |
|    |                                  |             |                                   | (doc/crossings.rst)               |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| R4 | A 4 dB level grid reads OCP1dB   | blocks      | seven levels at most 2 dB apart   | tcltest compression-rapp (knee    |
|    | up to 0.9 dB low                 | ocp1db, pae | across the knee, quadratic        | moved across one interval, within |
|    |                                  |             | interpolation, no value when 1 dB | 0.2 dB); pcomp at every corner    |
|    |                                  |             | is not reached or the second      |                                   |
|    |                                  |             | level is 0.3 dB compressed        |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| R5 | Idle excites only common mode,   | blocks      | differential and common-mode      | idle at every corner; quiet       |
|    | an undamped centre tap           | quiet, mu   | kicks at 150 ns; damped centre    | record (doc/quiet_record.rst)     |
|    | oscillates near 8 GHz, and a     |             | taps; transformer halves with a   | fails quiet under a raised Cn;    |
|    | literal centre-tap model is not  |             | positive semidefinite coupling    | tests/xfmr_spice.test matches     |
|    | passive                          |             | matrix                            | xfmr::zin within 1% and prints    |
|    |                                  |             |                                   | the tap impedance at 4.8 GHz      |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| R6 | The interstage budget asked the  | blocks      | interstage budgeted by the power  | pcomp prints both fundamentals at |
|    | driver for three times the power | ocp1db      | pair's gate voltage, nothing      | each level; driver compression at |
|    | it can give                      |             | resistive across the power gates  | OCP1dB 0.48 dB or less            |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| R7 | Temperature, slow oxide and MIM  | costs       | tt target of 18.5 dB, tanks at    | sp: 19.3 dB at tt, 14.7 dB at     |
|    | detuning take up to 6 dB at      | margin      | loaded Q of 5 or less             | ss_hot, 24.5 dB at ff_cold, tanks |
|    | ss_hot                           |             |                                   | retuned on the extracted pairs    |
|    |                                  |             |                                   | (doc/failures.rst, note 10)       |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| R8 | The power drain reaches 2.8 V at | reliability | pcomp prints peak Vds and Vdg at  | stretch rows stress_vds and       |
|    | OCP1dB with the gate near 0 V    |             | OCP1dB and at the top level, held | stress_vdg at every corner: 2.94  |
|    |                                  |             | against the kit's documented 1.95 | to 3.23 V Vds at OCP1dB, missed   |
|    |                                  |             | V; README states the stress and a | (signoff/pending)                 |
|    |                                  |             | maximum input                     |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| R9 | PAE near 12% at the 1.98 V       | costs       | PAE budgeted at each corner's own | pcomp: 17.7% at ff_cold, 20.8% at |
|    | corners                          | margin      | vdd                               | ff_hot                            |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+

Two minor findings were also fixed. The CPU budget now names idle and the
model bench as the longest runs (idle takes about 8 s of ngspice at one
corner). Each planted fault names one row.

2. Second plan review
---------------------

A second review of the plan, by reading only, gave the case below. It held
for the plan and was fixed as shown.

+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| Id | Failing case                     | Severity    | Fix                               | Test or run                       |
+====+==================================+=============+===================================+===================================+
| S1 | The power pair draws more        | blocks the  | pcomp searches every level's      | project row spur, at most -30 dBc |
|    | current under drive, so a pair   | function    | spectrum between the harmonics at | at every corner; worst -58.1 dBc  |
|    | that is quiet at idle can        |             | both pairs' common-mode drains    | at ff_cold                        |
|    | oscillate in common mode at high |             | and at rfout, and the largest     |                                   |
|    | input, which the output balun    |             | component against the fundamental |                                   |
|    | hides from rfout and no row sees |             | of the same stage is the figure   |                                   |
|    |                                  |             | pcomp.spur_dbc                    |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+

3. Review of the changed operating point
----------------------------------------

The first transistor-level cut changed the plan's operating point: the power
pair went to 160 um at L = 0.18 um, biased class AB near threshold at 1.5 mA
a side by the mirror ratio, the output balun to about 200 ohm differential,
the driver pair to 48 um, and a poly resistor now damps the interstage. The
changed plan was reviewed in the same way, by a reviewer given only the
specification and the changed plan. The reviewer checked cases in ngspice on
a model built from the plan's values, with ideal drive at the driver gates
and without the input balun or the bias generator's circuit. The findings and
their disposition, against the project's own runs
(``signoff run signoff/biapa.toml``, schematic, commit 3bba244), are listed in the following
table.

+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| Id | Failing case                     | Severity    | Fix or disposition                | Test or run                       |
+====+==================================+=============+===================================+===================================+
| C1 | One level grid for all corners,  | blocks      | Already handled: pcomp probes the | pcomp gives OCP1dB at all five    |
|    | topped 4 dB past the ICP of the  | ocp1db, pae | knee of each run and ends its own | corners; top levels from -9 dBm   |
|    | highest-gain corner, never       |             | ladder 1 dB past it, so every     | (ff_cold) to 0 dBm (ss_hot)       |
|    | compresses ss_hot, whose ICP is  |             | corner has its own grid           |                                   |
|    | 10 dB higher                     |             |                                   |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| C2 | The stage runs at 1.2 to 1.8     | blocks      | Did not hold on the full chain:   | pcomp at ff_cold: OCP1dB          |
|    | times the mirror ratio, so at    | ocp1db, pae | the reviewer's model lacked the   | 11.4 dBm, PAE 22.5%; idle iq      |
|    | ff_cold the pair idles at 2.6 mA |             | input balun and the bias circuit. | 16.1 mA at ff_cold against 12.9   |
|    | a side and compresses softly,    |             | The drift of the idle current     | mA at tt                          |
|    | OCP1dB near 8 dBm                |             | with vdd is real and stays a      |                                   |
|    |                                  |             | margin item for closing corners   |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| C3 | A tt gain of 18.5 dB leaves      | costs       | The chain gives 19.1 dB at tt     | sp: 19.1 dB tt, 14.5 dB ss_hot,   |
|    | ss_hot near 13.3 dB, MIM         | margin      |                                   | 24.0 dB ff_cold                   |
|    | detuning of the interstage       |             |                                   |                                   |
|    | included                         |             |                                   |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| C4 | Power pair peaks near 3.3 V Vds  | reliability | Stress held against the kit's     | stretch rows stress_vds and       |
|    | and Vdg at OCP1dB, the driver    |             | 1.95 V in stretch rows, stated in | stress_vdg, missed; pcomp prints  |
|    | drains at vdd + 0.42 V, none of  |             | the README with a maximum input;  | drv_vds_peak_v (2.17 V at tt)     |
|    | it printed for the driver        |             | pcomp now prints the driver's     |                                   |
|    |                                  |             | peak drain voltage at OCP1dB      |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| C5 | The output budget left out T3's  | minor       | The design report gives the       | biapa design report, section 2    |
|    | 1.7 dB loss, so 10 mA a side     |             | operating point without that      |                                   |
|    | gives 8.3 dBm, not 10 dBm        |             | sentence                          |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+

The reviewer's cases that held were the quiescent current, the 200 ohm load,
the damping resistor and T2's tuning, neutralization at the corners and at
the crossings of its model, driver headroom and driver compression. Common-mode
stability and mu were not checked in that review.

4. Review of the model, gain step and controller plan
-----------------------------------------------------

The plan of the model, the gain step, the enable and the controller was
reviewed by one reviewer given only the specification and the whole plan,
who worked by reading and hand calculation. The premise of M1 that one
ladder serves every corner does not hold for the built pcomp bench, whose
ladder is found at each corner, but the case holds for the fit levels. Every
finding was accepted, and no limit was eased. The findings are listed in the
following table, with the runs that now cover them.

+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| Id | Failing case                     | Severity    | Fix or disposition                | Test or run                       |
+====+==================================+=============+===================================+===================================+
| M1 | With the fit levels half a step  | blocks      | Eight fit levels, 1 dB above the  | model bench at all five corners   |
|    | under the ladder's, the highest  | model_error | reference and half a step above   | in signoff run signoff/biapa.toml |
|    | fit point lies 1 dB under the    |             | each ladder level, so the highest | on commit 55836cd: model_error    |
|    | top level, and at a corner whose |             | lies half a step past the top of  | 0.059 (tt), 0.013 (ss_cold),      |
|    | knee lies near the top the model |             | the ladder. Above the last point  | 0.0002 (ss_hot), 0.389 (ff_cold)  |
|    | holds its output there and reads |             | the model follows the last secant | and 0.117 dB (ff_hot); tcltests   |
|    | OCP1dB 0.95 to 1.24 dB low       |             | in dB, below the first it holds   | fit-ends, fit-rapp and fit-slope- |
|    |                                  |             | the small-signal gain and phase   | continuous in tests/amfit.test    |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| M2 | The 50 uA reference flows from   | blocks the  | The chip switches the reference   | enable bench, rows off_current_tt |
|    | outside the block, so cutting    | power-down  | off with pa_en, and every bench   | and off_current: 1.6 nA at tt and |
|    | its mirrors cannot bring the     | row         | models its source as chip_iref, a | 0.30 uA at ff_hot (signoff run    |
|    | supply current under 1 uA        |             | pfet mirror from vdd gated by     | signoff/biapa.toml on commit      |
|    |                                  |             | pa_en, counted in the supply      | 266143f)                          |
|    |                                  |             | current                           |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| M3 | An eight-clock bias wait and a   | blocks the  | Turn-on timed from pa_en at the   | enable and ramp benches at every  |
|    | 400 ns ramp run leave the chain  | turn-on row | -9 dB setting, each setting held  | corner: turn-on 70 to 105 ns,     |
|    | 9 dB low at 200 ns and 25 ns at  |             | at least two clocks in a 641 ns   | ramp_turn_on 69 to 104 ns; ctrl   |
|    | full gain                        |             | ramp run. The wait is four        | bench checks the sequence after   |
|    |                                  |             | clocks, not three, because the    | every clock edge (commit 266143f) |
|    |                                  |             | slow corners turn on in 105 ns    |                                   |
|    |                                  |             | (section 6, E3)                   |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| M4 | Off switches across a tank add 4 | costs       | The attenuator sits at rfin. Its  | sp and steps at every corner:     |
|    | to 6.5% to its conductance and   | margin      | full-gain loss, 0.71 to 1.18 dB   | least gain 15.11 dB and least     |
|    | swing 0.55 V past their gate     |             | alone, is carried in the gain     | band gain 13.05 dB at ss_hot;     |
|    |                                  |             | budget, with a thru switch at     | make atten-record: loss change at |
|    |                                  |             | full gain (doc/failures.rst, note | +3 dBm at most 0.026 dB           |
|    |                                  |             | 16)                               |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| M5 | A shunt across a tank reads      | blocks the  | Three switched 3 dB pi cells of   | steps bench at every corner:      |
|    | about 2.16 dB for a 3 dB step at | step row    | res_generic_po units at rfin,     | steps 2.74 to 3.37 dB, range 8.50 |
|    | ss_hot, because its step follows |             | ahead of T1, so each step is a    | to 9.19 dB (commit 266143f); make |
|    | the tank's loaded Q and detuning |             | ratio of like resistors           | crossings for ss_lowcap and       |
|    |                                  |             |                                   | ff_highcap                        |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+


M1 to M5 are covered. The runs of M2 to M5 are those of ``signoff run
signoff/biapa.toml`` on commit 266143f. M1's fix leaves the model's gain below
the lowest fit level, 1 dB above the reference, held at that level's gain. At
ff_cold the chain compresses softly from small signals, and its gain at the
reference lies 0.08 dB above the held gain, so the model error there (0.39 dB)
is above the 0.3 dB aim and within the 1 dB limit.

5. Cases from the corners and layout landing
--------------------------------------------

The landed netlists, testbenches, scripts and sign-off logs of the corners
and layout step were read, and runs were made on them. The cases found, with
one more that the model step showed (L6), are listed in the following table.

+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| Id | Failing case                     | Severity    | Fix or disposition                | Test or run                       |
+====+==================================+=============+===================================+===================================+
| L1 | tcl/crossings.tcl and            | breaks the  | Fixed. Both scripts and their     | tests/quote_table.test; make      |
|    | tcl/results.tcl read signoff's   | sign-off    | tests were removed. The crossings | crossings (doc/crossings.rst);    |
|    | configuration with their own     |             | ss_lowcap, ff_highcap and         | make results (README section 3)   |
|    | TOML reader, parsed the row      |             | ff_hot_lowvdd are corners of      |                                   |
|    | lines that signoff sim prints    |             | crossings/biapa_crossings.toml    |                                   |
|    | and compared figures with        |             | and signoff sim judges every row  |                                   |
|    | limits, so the project judged    |             | there. tcl/quote_table.tcl reads  |                                   |
|    | what signoff checks              |             | only a run's spec/table.md and    |                                   |
|    |                                  |             | spec/values.csv and judges        |                                   |
|    |                                  |             | nothing                           |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| L2 | signoff labels every row of      | misleads    | Fixed. Every quoted table and the | README section 3,                 |
|    | biapa.toml as met on the         | the reader  | datasheet say that both pairs are | doc/crossings.rst                 |
|    | schematic, because biapa_bias    |             | extracted with capacitance only   |                                   |
|    | has no layout, while the         |             | and that the bias generator and   |                                   |
|    | datasheet's source column said   |             | the passives are simulated from   |                                   |
|    | extracted                        |             | their schematics                  |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| L3 | S21 at ss_hot fell from 14.73 dB | costs       | Fixed. sp prints s21_band_db, the | sp at every corner: least         |
|    | at 2.400 GHz to 12.09 dB at      | margin on   | least S21 from 2.400 to 2.4835    | s21_band 13.53 dB at ss_hot,      |
|    | 2.4835 GHz, 0.09 dB from the     | gain        | GHz, bound by the binding project | 2.4835 GHz (signoff run           |
|    | specification's 12 dB, and no    |             | row s21_band (at least 12 dB)     | signoff/biapa.toml, commit        |
|    | row saw it                       |             | with an aim of 1 dB. The          | 55836cd)                          |
|    |                                  |             | interstage and output tanks were  |                                   |
|    |                                  |             | retuned in three recorded         |                                   |
|    |                                  |             | attempts (doc/failures.rst, note  |                                   |
|    |                                  |             | 15)                               |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| L4 | signoff/pending did not list the | hides open  | Fixed. The controller's locked    | CI prints signoff/pending         |
|    | parts of the specification that  | work        | rows stand there as not built,    |                                   |
|    | nothing builds yet               |             | and the gain step, the enable,    |                                   |
|    |                                  |             | the controller and its fault      |                                   |
|    |                                  |             | under keys with no colon          |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| L5 | The only circuit fault besides   | fault       | Fixed. undamped_centre_tap leaves | faults check of signoff run:      |
|    | the layout fault reused the      | coverage    | out the power pair's centre-tap   | undamped_centre_tap caught by     |
|    | layout patch                     |             | damping resistor and fails quiet. | quiet, swapped_output_balun_gain  |
|    |                                  |             | swapped_output_balun exchanges    | by gain (commit 55836cd)          |
|    |                                  |             | T3's windings (see L6)            |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| L6 | The plan expected                | fault       | Still open. The entry stays as    | faults check of signoff run:      |
|    | swapped_output_balun to fail     | premise     | planned and stands in             | swapped_output_balun not caught:  |
|    | model_ocp1db. The exchanged      |             | signoff/pending as a miss. The    | model OCP1dB 13.01 dBm at tt,     |
|    | windings load the drains with a  |             | same patch has a second entry,    | 10.79 dBm at ss_hot (commit       |
|    | much lower impedance, so the     |             | swapped_output_balun_gain, which  | 55836cd)                          |
|    | chain loses gain but compresses  |             | the gain row catches              |                                   |
|    | later and the model's OCP1dB     |             | (doc/failures.rst, note 14)       |                                   |
|    | rises                            |             |                                   |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+


6. Review of the gain step, enable and reference as built
---------------------------------------------------------

The built gain step, enable and chip reference changed section 9 of the plan:
the attenuator gained a supply pin and local inverters, the bias generator
its power-down switches, and the benches a model of the chip's gated
reference. The change was reviewed by one reviewer given only the
specification, the plan and the change, who worked by hand calculation with
the kit's device parameters and ran no simulation of the circuit. The
findings, and the runs that then tested them, are listed in the following
table.

+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| Id | Failing case                     | Severity    | Fix or disposition                | Test or run                       |
+====+==================================+=============+===================================+===================================+
| E1 | With about 450 ohm um of on-     | blocks the  | Confirmed by simulation: the      | steps at every corner: steps 2.74 |
|    | resistance and 0.44 fF/um of     | step rows   | first attenuator lost 1.2 to 2.1  | to 3.37 dB, range 8.50 to 9.19    |
|    | junction, the three bypass       |             | dB, and the band gain at ss_hot   | dB; sp: band gain 13.05 dB at     |
|    | switches cost 0.9 to 1.9 dB at   |             | fell to 11.24 dB. A thru switch   | ss_hot (commit 266143f); make     |
|    | full gain, and at ss_hot the     |             | on at full gain, cell 0 resized,  | crossings                         |
|    | range falls to 7.0 to 7.9 dB and |             | T1 retuned (doc/failures.rst,     |                                   |
|    | step 1 to 2.22 dB                |             | note 16). The gates are fed       |                                   |
|    |                                  |             | through 28 kohm, so they follow   |                                   |
|    |                                  |             | the signal                        |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| E2 | The enable bench took its final  | blocks the  | Fixed. The reference gain is an   | fault slow_tap_feed (feed         |
|    | value from the end of its own    | turn-on row | .ac at the operating point with   | resistor 100 times too long):     |
|    | run, so a chain that never turns |             | pa_en high in the same deck, and  | turn_on_settled 52.8 dB and       |
|    | on (a 450 kohm feed resistor)    |             | the row turn_on_settled bounds    | turn_on 319 ns at tt on a patched |
|    | reads a turn-on of 0 ns and      |             | the end of the transient to 0.5   | copy of commit 266143f, and a     |
|    | passes                           |             | dB from it                        | [[fault]] of signoff/biapa.toml   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| E3 | A three-clock wait (93.75 ns) is | costs       | Confirmed: 105 ns at ss_cold and  | enable at every corner: 70 to 105 |
|    | shorter than the turn-on at the  | margin      | ss_hot. The wait is four clocks   | ns; ctrl bench at tt with the     |
|    | slow corners, so the first cell  |             | (125 ns), and the row             | four-clock reference; make ctrl-  |
|    | goes out with the gain low and   |             | turn_on_wait bounds the turn-on   | fault                             |
|    | the ramp step exceeds 3 dB       |             | to 125 ns (doc/failures.rst, note |                                   |
|    |                                  |             | 18)                               |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| E4 | With the gates held at RF        | minor       | Not met in the built cell: each   | make atten-record at the five     |
|    | ground, an off bypass switch at  |             | gate is fed through 28 kohm and   | corners and two crossings         |
|    | the -9 dB setting sees 0.34 V    |             | follows the signal, and the       | (doc/atten_record.rst, circuits   |
|    | gate-source on negative peaks at |             | attenuator's loss changes by at   | of commit 266143f)                |
|    | the chain's input compression    |             | most 0.026 dB at +3 dBm available |                                   |
|    | point, near its threshold at     |             |                                   |                                   |
|    | ff_hot                           |             |                                   |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+

The reviewer did not check the mirror and inverter sizes, the leakage
figures, the controller's behaviour when en rises during the switch-in, or
the CPU time of the runs.


7. Review of the built gain step, enable and controller
-------------------------------------------------------

After the attenuator gained its thru switch and the bias wait its fourth
clock, the whole of section 9 as built was reviewed again by one reviewer
given only the specification, the plan and a description of the change with
the built chain's figures. The reviewer worked by hand calculation and by
single kit devices run alone in ngspice, and ran no simulation of the circuit.
The findings are listed in the following table with their disposition.

+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| Id | Failing case                     | Severity    | Fix or disposition                | Test or run                       |
+====+==================================+=============+===================================+===================================+
| F1 | pa_en and att come from logic    | costs       | Confirmed: 18.3 uA. The inverter  | enable at ff_hot with vlogic 1.62 |
|    | that may sit at 1.62 V while vdd | margin      | and enable pfets became           | and 1.98 V: 13 nA at both after   |
|    | is 1.98 V. With every cell in,   |             | pfet_01v8_hvt, L = 0.35 um, and   | the change; off_current at every  |
|    | each attenuator inverter's pfet  |             | off_current is judged with the    | corner with both logic levels     |
|    | leaks about 5 uA, about 16 uA in |             | logic at 1.62 and 1.98 V          |                                   |
|    | all at ff_hot, against the 20 uA |             | (doc/failures.rst, note 19)       |                                   |
|    | power-down row                   |             |                                   |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| F2 | en high at edge E, low at E+1    | minor       | Does not hold for the built       | ctrl bench (rtl/biapa_ctrl_tb.sv, |
|    | and high at E+2 could let the    |             | controller: with every cell in,   | the sequence en down during the   |
|    | first cell out before the four-  |             | pa_en falls at E+1, so en at E+2  | wait and up again, on the RTL and |
|    | clock wait ends                  |             | starts a full wait. The bench's   | the gates)                        |
|    |                                  |             | reference of the sequence covers  |                                   |
|    |                                  |             | en falling and rising within the  |                                   |
|    |                                  |             | wait                              |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| F3 | When en falls, the last cell     | minor       | The turn-off is abrupt by design, | biapa design report, section 4.3  |
|    | goes in and pa_en falls one      |             | after the ramp down has taken 9   |                                   |
|    | clock later, and the output      |             | dB off in 3 dB steps. The design  |                                   |
|    | drops from the -9 dB gain to the |             | report states it, and the bench's |                                   |
|    | off gain within about a          |             | step check runs while pa_en is    |                                   |
|    | nanosecond, a step that no row   |             | high                              |                                   |
|    | bounds                           |             |                                   |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| F4 | The model bench at every corner  | blocks a    | Does not hold: an empty SETTINGS  | model bench at all five corners   |
|    | has no settings table, so the    | row         | gives full gain at every code and | in signoff run signoff/biapa.toml |
|    | model could not start            |             | no turn-on, and the model bench   | on commit 9c9f598;                |
|    |                                  |             | runs without it                   | tests/model.test                  |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| F5 | The ramp run requested one       | minor       | Fixed. en rises with -6 dB        | ramp at every corner; the fault   |
|    | setting at a time, each one cell |             | requested, so the first cell goes | ramp_skips_steps_chain (8.89 dB   |
|    | away, so neither the bias wait   |             | out when the wait ends, and -9 dB | at tt on a patched copy) fails    |
|    | against the real turn-on nor a   |             | is later requested from 0 dB in   | ramp_step                         |
|    | multi-cell ramp was run with the |             | one change. The row ramp_step     |                                   |
|    | transistors, and a controller    |             | bounds the gain's change from one |                                   |
|    | that loads the code at once      |             | clock to the next to 3.75 dB      |                                   |
|    | passed                           |             |                                   |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| F6 | The enable and ctrl benches were | costs       | Measured against the budget of 4  | run times of each sign-off run,   |
|    | not in the CPU budget, and the   | margin      | minutes at one corner             | for commit 078467b in biapa       |
|    | ctrl bench runs the enable deck  |             |                                   | design report, section 7          |
|    | and five sp runs                 |             |                                   |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| F7 | The measured turn-on assumes     | minor       | The datasheet asks the chip for   | README section 2                  |
|    | that the chip's reference starts |             | its reference within 10 ns of     |                                   |
|    | within a few nanoseconds of      |             | pa_en rising. Not simulated with  |                                   |
|    | pa_en. A reference that takes 25 |             | a slower reference                |                                   |
|    | ns more would push the slow      |             |                                   |                                   |
|    | corners past the 125 ns wait     |             |                                   |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+

The reviewer's own network model put the steps at 2.53 to 3.38 dB and the
range at 8.55 to 9.34 dB at the five corners and both crossings, and found
that the off thru switch carries at most 0.22 mA at +6 dBm at code 111. The
reviewer did not see T1's real input impedance, the mirror sizes behind the
turn-on, the measured run times, the flow or the layouts.


8. Review of the drawn bias generator and attenuator
----------------------------------------------------

After the bias generator and the attenuator were drawn and the chain moved
onto their extracted layouts, with the bias generator's pfet mirror on
pfet_01v8_lvt, the kit's buffer extracted, the fault exchanged_return_resistor
and the load mismatch record, the change was reviewed by one reviewer given
the specification, the plan and a copy of the project. The reviewer ran the
drawn cells' configurations, the enable, idle and faulted model benches on
patched copies, and the bias bench at the crossings, and did not run sp,
pcomp, neut, steps, ramp, the unpatched model or the load mismatch record.
The findings are listed in the following table with their disposition.

+------+------------------------------------+---------------+-------------------------------------+-------------------------------------+
| Id   | Failing case                       | Severity      | Fix or disposition                  | Test or run                         |
+======+====================================+===============+=====================================+=====================================+
| G1   | slow_tap_feed lengthens R2 in the  | fails a fault | Confirmed. The entry stays as a     | faults of signoff/biapa.toml and    |
|      | bias generator's schematic, which  |               | listed miss in signoff/pending. The | signoff/biapa_bias.toml             |
|      | the chain no longer simulates, so  |               | same patch fails LVS of biapa_bias  |                                     |
|      | turn_on_settled is met under it    |               | (slow_tap_feed_lvs), and            |                                     |
|      | (0.0048 to 0.040 dB over the       |               | oversized_tap_capacitor plants a    |                                     |
|      | corners) and the fault is not      |               | slip of the same kind in a          |                                     |
|      | caught                             |               | simulated level                     |                                     |
+------+------------------------------------+---------------+-------------------------------------+-------------------------------------+
| G2   | bias_side at 25% misses one M4     | weakens a row | Confirmed. With the lvt mirror the  | signoff/biapa_bias.toml             |
|      | unit left out, the smallest step   |               | row reads at most 6.66%, and its    |                                     |
|      | of the ratios (8.3%): the row read |               | limit is now 8%, which fails that   |                                     |
|      | 9.78, 14.18 and 6.47% at tt,       |               | case at tt and ss_cold. LVS also    |                                     |
|      | ss_cold and ff_hot under it        |               | refuses it                          |                                     |
+------+------------------------------------+---------------+-------------------------------------+-------------------------------------+
| G3   | The pull-downs M12 and M13 that    | leaves a      | Fixed later: row bias_off bounds    | signoff/biapa_bias.toml,            |
|      | hold both taps at vss with pa_en   | function      | both pairs' current 500 ns after    | tests/faults/                       |
|      | low are judged by no row: with     | unjudged      | pa_en falls at 1 uA, and the        | open_tap_pulldowns.patch            |
|      | both drains left open every enable |               | planted open_tap_pulldowns (both    |                                     |
|      | row still passed at tt and ff_hot  |               | drains open in the layout) reads    |                                     |
|      |                                    |               | 28.3 to 41.9 uA under it, caught    |                                     |
+------+------------------------------------+---------------+-------------------------------------+-------------------------------------+
| G4   | The README's layout section and    | wrong         | Fixed: the figures of the lvt       | README section 6, biapa design      |
|      | the comment of                     | document      | mirror are quoted                   | report, section 6                   |
|      | signoff/biapa_bias.toml quoted the |               |                                     |                                     |
|      | bias figures of the pfet_01v8      |               |                                     |                                     |
|      | mirror                             |               |                                     |                                     |
+------+------------------------------------+---------------+-------------------------------------+-------------------------------------+
| G5   | The datasheet had no load mismatch | missing       | The section is written from the     | biapa design report, section 8,     |
|      | section, and the record leaves out | document      | record at tt and ff_cold, the       | doc/rugged_record.rst               |
|      | ff_hot, the corner of the largest  |               | corners of the highest gain and the |                                     |
|      | stress into 50 ohm                 |               | lowest OCP1dB. ff_hot is not run,   |                                     |
|      |                                    |               | and its stress into 50 ohm is the   |                                     |
|      |                                    |               | stress_vds row (3.13 V)             |                                     |
+------+------------------------------------+---------------+-------------------------------------+-------------------------------------+
| G6   | The README's operating point held  | wrong         | Fixed from an idle run at three     | biapa design report, section 2      |
|      | unfilled quiescent-current figures | document      | supplies                            |                                     |
+------+------------------------------------+---------------+-------------------------------------+-------------------------------------+
| G7   | The README's recorded runs quoted  | wrong         | Fixed: the record is named as a     | biapa design report, section 10     |
|      | the attenuator's full-gain S11 of  | document      | schematic run, and the extracted    |                                     |
|      | its schematic without saying so    |               | cell's figures are added            |                                     |
+------+------------------------------------+---------------+-------------------------------------+-------------------------------------+

The reviewer also found sound: both drawn cells' configurations and their
LVS, which refuses a dangling series unit of the attenuator; the bias row at
the crossings (at most 5.0%); the fault exchanged_return_resistor, whose
model OCP1dB read -12.51 dBm at tt; the extracted buffer; the removal of the
wire loads; and the load and ring-down arithmetic of the record.

9. Review of the input match, bias point and bench changes
----------------------------------------------------------

The T1 retune for S11, the bias point and interstage change for the two-tone
margin, the harmonic rows and the bench changes for CI time were reviewed by
one reviewer given only the specification, the plan and a description of the
changes with their figures. The reviewer ran no simulation. The findings are
listed in the following table with their disposition and the runs made for
them.

+--------+--------------------------------------+-----------------+---------------------------------------+---------------------------------------+
| Id     | Failing case                         | Severity        | Fix or disposition                    | Test or run                           |
+========+======================================+=================+=======================================+=======================================+
| H1     | After the T1 retune the gain at      | medium          | Confirmed in part. The merged design  | clean-clone CI of 2e83046 (sp,        |
|        | ff_cold reads 25.76 dB in its own    |                 | reads 24.12 dB at ff_cold (24.44 dB   | model), make crossings                |
|        | runs, above the plan's 23 dB budget  |                 | before both changes) with mu 1.205    |                                       |
|        | for the corner with the least        |                 | there, unchanged, and oip3 10.6 dB at |                                       |
|        | stability margin, and the oip3       |                 | ff_cold and 9.55 dB at ss_cold, the   |                                       |
|        | margin was taken before the retune   |                 | least. The budget stays exceeded and  |                                       |
|        |                                      |                 | is stated in the design report        |                                       |
+--------+--------------------------------------+-----------------+---------------------------------------+---------------------------------------+
| H2     | The plan says S11 is no worse at the | medium          | Fixed in the documents: the stretch   | s11_steps, -13.31 dB worst at ff_cold |
|        | lower settings, but at ff_cold the   |                 | row s11_steps bounds the worst        |                                       |
|        | worst setting reads -13.32 dB        |                 | setting, and the design report no     |                                       |
|        | against -17.28 dB at full gain       |                 | longer claims the lower settings are  |                                       |
|        |                                      |                 | better                                |                                       |
+--------+--------------------------------------+-----------------+---------------------------------------+---------------------------------------+
| H3     | pcomp's step is not shown to be      | medium          | Run. At ff_cold OCP1dB read 12.17,    | signoff sim pcomp at ff_cold and      |
|        | converged: 96 to 128 points a cycle  |                 | 12.03 and 11.76 dBm at 96, 128 and    | ss_hot on copies of 2e83046           |
|        | moved OCP1dB at ff_cold by 0.46 dB   |                 | 192 points a cycle, at ss_hot 10.70,  |                                       |
|        |                                      |                 | 10.71 and 10.72 dBm. The least OCP1dB |                                       |
|        |                                      |                 | (ss_hot) is converged, ff_cold        |                                       |
|        |                                      |                 | carries about 0.3 dB of step error,   |                                       |
|        |                                      |                 | and the deck stays at 128 points, as  |                                       |
|        |                                      |                 | stated in the design report           |                                       |
+--------+--------------------------------------+-----------------+---------------------------------------+---------------------------------------+
| H4     | At 13 ps the trapezoidal rule warps  | low             | Run. At ss_hot the enable bench read  | signoff sim enable and ramp at ss_hot |
|        | the tanks' frequency by 0.32%, and   |                 | 108.3 ns and 0.021 dB at 6.5 ps       | on a copy of 2e83046                  |
|        | the step change was compared at tt   |                 | against 113.3 ns and 0.125 dB at 13   |                                       |
|        | alone                                |                 | ps, and the ramp gain 15.98 against   |                                       |
|        |                                      |                 | 15.87 dB. The coarser step reads on   |                                       |
|        |                                      |                 | the safe side of those rows and is    |                                       |
|        |                                      |                 | kept                                  |                                       |
+--------+--------------------------------------+-----------------+---------------------------------------+---------------------------------------+
| H5     | The larger mirror and the lower      | medium          | Run. The merged design turns on in    | turn_on_wait in the clean-clone CI of |
|        | power replica current may slow the   |                 | 111.7 and 113.3 ns at ss_cold and     | 2e83046, make crossings               |
|        | turn-on past the controller's 125 ns |                 | ss_hot, met with 11.7 ns to spare     |                                       |
|        | wait at the slow corners             |                 |                                       |                                       |
+--------+--------------------------------------+-----------------+---------------------------------------+---------------------------------------+
| H6     | With 4 power units the two-thirds    | medium          | Open for the low-current mode, whose  | architecture section 12, next step    |
|        | power current of the planned low-    |                 | split is chosen from its own sp runs. |                                       |
|        | current mode cannot be built, a      |                 | The 7, 24 and 4 units allow the       |                                       |
|        | three-quarter setting needs the      |                 | driver in steps of 1/24 and the power |                                       |
|        | switched unit at the row's centre,   |                 | pair in quarters, and the row's order |                                       |
|        | and 16 driver units switch at one    |                 | is to be chosen with that split       |                                       |
|        | third                                |                 |                                       |                                       |
+--------+--------------------------------------+-----------------+---------------------------------------+---------------------------------------+
| H7     | The CI netlist has no mismatch and a | medium          | Confirmed. The datasheet states hd2   | make harmonics-record                 |
|        | symmetric balun, so hd2 stays near   |                 | from the worst sample of make         |                                       |
|        | -80 dBc and the row cannot fail      |                 | harmonics-record and gives the CI     |                                       |
|        |                                      |                 | figure as nominal                     |                                       |
+--------+--------------------------------------+-----------------+---------------------------------------+---------------------------------------+

The reviewer also found sound: the mirror arithmetic (4.114 and 1.143 mA, one
M4 unit 4.17% and one M5 unit 25%), the quiescent current against the ratios,
the margins of OCP1dB, PAE, S12 and bias_side, the capacitor values against one
MIM density, and the off bench's averaging window.
