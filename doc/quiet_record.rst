==============================================================================
biapa quiet record: oscillation under a raised Cn
==============================================================================

1. Design
---------

Each pair of biapa is neutralized by two cross-coupled cap_mim_m3_1
capacitors (Cn), sized just under the pair's own Cgd. When Cn is well above
Cgd, the pair sees a net negative gate-drain capacitance in differential mode
and oscillates. The quiet row bounds ripple_mv, the largest peak-to-peak
swing left by the end of the idle run, to 10 mV. This record shows that the
row fails when the power pair's Cn is raised.

2. Testbench
------------

The idle testbench (benches/idle.sp) runs the whole chain for 400 ns. The
supply is fed from an ideal source through 1 nH and 0.3 ohm and ramps from
0 V to vdd in 100 ns, while iref draws 50 uA from vdd from the start. At
150 ns, a 100 mV, 100 ps pulse behind 50 ohm at rfin kicks the differential
mode, and a 100 mV, 100 ps step on the supply source kicks the common mode.
rfout is loaded by 50 ohm. tcl/post_idle.tcl prints the figures below.

The figures are listed in the following table.

================== ==================================================================
Figure             Content
================== ==================================================================
iq_ma              Mean supply current from 350 to 400 ns, iref included
kick_dm_mv         Differential peak-to-peak at the driver drains, 150 to 160 ns
kick_cm_mv         Common-mode peak-to-peak at the driver drains, 150 to 160 ns
ripple_drv_dm_mv   Differential peak-to-peak at the driver drains, 380 to 400 ns
ripple_drv_cm_mv   Common-mode peak-to-peak at the driver drains, 380 to 400 ns
ripple_pa_dm_mv    Differential peak-to-peak at the power drains, 380 to 400 ns
ripple_pa_cm_mv    Common-mode peak-to-peak at the power drains, 380 to 400 ns
ripple_rfout_mv    Peak-to-peak of rfout, 380 to 400 ns
ripple_mv          Largest of the five ripple figures, judged by the quiet row
ripple_ghz         Frequency of the largest ripple, given from 1 mV upward
================== ==================================================================

The post script fails when either kick moves the driver drains by less than
1 mV, because a chain that was never excited would pass the quiet row without
having been tested. It also logs which of the five swings is the largest.

3. Planted fault
----------------

tests/cases/raised_cn.patch raises C1 and C2 of the power pair, in
xschem/biapa_pa_pair.sch and in layout/biapa_pairs.tcl, from W = L = 4.35 um
(40.5 fF) to W = L = 10 um (about 205 fF), about 4.5 times the pair's
extracted Cgd of 45.6 fF that the neut bench gives at tt. The patch is applied to a copy of the tree and never to the working
tree. The record is made with the following command from the project's root.

.. code-block:: sh

   make quiet-record

The target copies the tree without build/ and .git to build/quiet_record/,
applies the patch there, writes the netlists, draws the pairs and runs
``signoff sim signoff/biapa.toml idle --corner tt`` in the copy. It prints
the figures and signoff's own table of the run, whose status of the quiet
row is the record's verdict, and fails only when the run gives no figure.

4. Results
----------

Both runs are simulations at tt (1.80 V, 27 C) with both pairs extracted
from their layouts. The clean run is the nominal run of
``signoff sim signoff/biapa.toml neut idle --corner tt --samples 30`` on
commit fb6d926, and the raised run is ``make quiet-record`` on the circuits
of commit bca601d, whose idle bench and circuits are the same. Their figures
are compared in the following table.

================== ============ ============ =============
Figure             Clean        Raised Cn    Limit
================== ============ ============ =============
iq_ma              13.29        36.20        at most 30
kick_dm_mv         117.1        2491
kick_cm_mv         97.0         161.1
ripple_drv_dm_mv   0            2489
ripple_drv_cm_mv   1e-7         146.9
ripple_pa_dm_mv    1e-7         6697
ripple_pa_cm_mv    2e-7         527.1
ripple_rfout_mv    7.4e-11      2737
ripple_mv          2e-7         6697         at most 10
ripple_ghz         not timed    2.560
Largest swing      pa_cm        pa_dm
quiet row          met          missed
iq row             met          missed
================== ============ ============ =============

In the clean run every swing has decayed to the resolution of the written
waveforms (about 0.1 nV on a 1.8 V node), so the node named as the largest
is arbitrary. Under the raised Cn, the power pair holds a differential
oscillation at 2.56 GHz of 6.7 V peak-to-peak that reaches rfout and the
driver drains. The quiet row fails by a factor of more than 600. The
oscillation is rectified by the power pair, which also lifts the supply
current past the iq limit.
