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
``signoff run signoff/biapa.toml`` on schematic netlists.

+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| Id | Failing case                     | Severity    | Fix                               | Test or run                       |
+====+==================================+=============+===================================+===================================+
| R1 | S12 through two stages reads     | blocks CI   | neut bench measures each pair's   | neut at every corner; the fault   |
|    | about -58 dB with no Cn, so an   | and the     | residual from differential and    | uncrossed_neutralization fails    |
|    | S12 row cannot see a missing or  | technique   | common-mode gate current, bound   | neut_pa (residual 100%) while s12 |
|    | uncrossed Cn                     |             | by rows neut_drv and neut_pa      | still reads -86.9 dB at tt        |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| R2 | The operating point's cgd leaves | blocks the  | Cgd = (C_dm + C_cm)/2 from the    | neut prints drv_cgd_ff, pa_cgd_ff,|
|    | out the overlap, so a Cn copied  | technique   | neut bench                        | drv_cn_ff and pa_cn_ff at every   |
|    | from it is far too small         |             |                                   | corner (39.0 fF power pair at tt) |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| R3 | MIM moves +17% and -15% at the   | costs       | Cn set about 2% under Cgd at tt   | neut at all five corners, worst   |
|    | capacitance corners while Cgd    | margin      | to centre the spread              | 23.0% driver, 22.4% power pair;   |
|    | moves 3.5%                       |             |                                   | crossings not run yet             |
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
|    | it can give                      |             | resistive across the power gates  | OCP1dB 0.61 dB or less            |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| R7 | Temperature, slow oxide and MIM  | costs       | tt target of 18.5 dB, tanks at    | sp: 19.2 dB at tt, 15.0 dB at     |
|    | detuning take up to 6 dB at      | margin      | loaded Q of 5 or less             | ss_hot, 23.8 dB at ff_cold        |
|    | ss_hot                           |             |                                   |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| R8 | The power drain reaches 2.8 V at | reliability | pcomp prints peak Vds and Vdg at  | stretch rows stress_vds and       |
|    | OCP1dB with the gate near 0 V    |             | OCP1dB and at the top level,      | stress_vdg at every corner: 2.90  |
|    |                                  |             | held against the kit's documented | to 3.28 V Vds at OCP1dB, missed   |
|    |                                  |             | 1.95 V; README states the stress  | (signoff/pending)                 |
|    |                                  |             | and a maximum input               |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
| R9 | PAE near 12% at the 1.98 V       | costs       | PAE budgeted at each corner's own | pcomp: 21.6% at ff_cold, 23.7% at |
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
|    | current under drive, so a pair   | function    | spectrum between the harmonics at | at every corner; worst -57.9 dBc  |
|    | that is quiet at idle can        |             | both pairs' common-mode drains    | at ff_cold                        |
|    | oscillate in common mode at high |             | and at rfout, and the largest     |                                   |
|    | input, which the output balun    |             | component against the fundamental |                                   |
|    | hides from rfout and no row sees |             | of the same stage is the figure   |                                   |
|    |                                  |             | pcomp.spur_dbc                    |                                   |
+----+----------------------------------+-------------+-----------------------------------+-----------------------------------+
