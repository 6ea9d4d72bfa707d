==============================================================================
biapa attenuator record: the gain step alone between 50 ohm ports
==============================================================================

1. Design
---------

biapa_atten sets the chain's gain in three 3 dB steps ahead of T1. Each cell
is a pi of res_generic_po units (2 um by 3.8 um, about 92 ohm at tt). Cells 1
and 2 have series arms of five units in parallel and shunt arms of two units
in series, each shunt arm switched to vss by a 25 um nfet_01v8. A 120 um
nfet_01v8 bypasses each series arm when its cell is out. A 280 um thru switch
from in to out is on only at full gain, so that the three bypass switches are
not the only path there, and cell 0 is built from nine units in parallel and
three in series to keep its step at 3 dB against that thru path. Every switch
gate is fed through about 28 kohm of res_high_po, so the gates follow the
signal and the off switches stay off at large drive.

The steps of the whole chain are rows of signoff/biapa.toml (steps bench).
This record gives the attenuator's own loss, match and linearity, which no
row of the chain shows.

2. Testbench
------------

benches/atten.sp holds biapa_atten between 50 ohm ports, with vdd from the
corner and the att pins from dc sources. It runs .sp at 2.4 GHz at the codes
000, 001, 011 and 111, then transients at 000 and 111 at -27 dBm and +3 dBm
available, 76 cycles to settle and 20 measured. drive_000_db and drive_111_db
are the change in loss from -27 dBm to +3 dBm (0.45 V peak at the input).
The record is made with the following command from the project's root. It
runs records/biapa_atten.toml, which includes crossings/biapa_crossings.toml
and adds the bench and two stretch rows on the linearity.

.. code-block:: sh

   make atten-record

3. Results
----------

The figures below come from ``make atten-record`` on the circuits of commit
266143f, the attenuator from its schematic. Losses and steps are positive dB.

=========== ========= ===== ===== ===== ===== ========= ========== ==========
Corner      Loss 000  Step1 Step2 Step3 Range S11 worst Drive 000  Drive 111
=========== ========= ===== ===== ===== ===== ========= ========== ==========
tt          0.93      2.75  2.96  2.98  8.69  -9.99     0.022      0.0008
ss_cold     1.04      2.73  2.96  3.00  8.70  -9.43     0.024      0.0013
ss_hot      1.18      2.85  2.81  2.86  8.51  -9.22     0.026      0.0061
ff_cold     0.71      2.77  3.19  3.17  9.12  -11.02    0.018      0.0008
ff_hot      0.81      2.77  2.92  2.91  8.60  -10.79    0.020      0.0043
ss_lowcap   1.17      2.79  2.74  2.75  8.28  -9.22     0.026      0.0030
ff_highcap  0.71      2.69  3.19  3.21  9.09  -10.99    0.018      0.0028
=========== ========= ===== ===== ===== ===== ========= ========== ==========

The loss changes by at most 0.026 dB at +3 dBm, so the attenuator is linear
to at least 4 dB above the chain's input compression point at the -9 dB
setting. The off switches' gates swing at most 0.30 V from their lower
terminal and the off shunt switches' drain junctions at most 0.44 V forward,
which the run does not show conducting. The worst match is that of the full-
gain code 000, where the thru switch's junction capacitance loads both ports,
and the chain's input match at that code is the stretch row s11 of
signoff/biapa.toml. The steps alone differ from those of the chain by up to
0.5 dB, because T1 does not present 50 ohm to the attenuator's output.
