==============================================================================
biapa band-edge record: compression and efficiency across the band
==============================================================================

1. Design
---------

biapa is tuned for 2.4 GHz, and the specification judges OCP1dB and PAE at
that frequency alone. The 2.4 GHz ISM band spans 2.400 to 2.4835 GHz, and the
transformer tanks of biapa peak between 2.37 and 2.51 GHz over the corners,
so the gain and the compression point move across the band. This record
repeats the compression testbench at both band edges at tt, at ss_hot, the
corner with the least gain, and at ff_cold, the corner with the least OCP1dB
and PAE.

2. Testbench
------------

benches/pcomp.sp takes its frequency from the deck parameter freq, which is
2.4e9 unless a run sets it. ``.csparam`` passes freq into the control block as
fc, and the deck writes fc into freq.txt in its run folder. tcl/post_pcomp.tcl
measures at the frequency in that file, fails when the file is missing or
holds no single number, and logs the frequency as its first line. A run at tt
with the default frequency printed every figure exactly as before the change.

signoff sets freq through ``at``, so the band edges are run and judged by
signoff/biapa.toml itself. The record is made with the following command from
the project's root.

.. code-block:: sh

   make band-record

The target runs the following command and prints spec/table.md, the ocp1db
and pae lines of spec/values.csv, and the frequency logged by every run. It
fails only when a run gives no figure, because a missed row is part of the
record.

.. code-block:: sh

   signoff sim -j 2 --out build/band_record signoff/biapa.toml pcomp \
       --corner tt,ss_hot,ff_cold --at freq=2.4e9,2.4835e9

3. Results
----------

Every figure below comes from ``make band-record`` on commit 9cec9b5, with both
pairs extracted from their layouts (capacitance only) and the other cells
simulated from their schematics. The corners are tt (1.80 V, 27 C), ss_hot
(1.62 V, 85 C, high resistance and capacitance) and ff_cold (1.98 V, -40 C,
low resistance and capacitance). OCP1dB and PAE are quoted from
spec/values.csv, and the other figures from each run's post.log.

The figures of the six runs are listed in the following table. Gain is the
transient gain at the -25 dBm reference level, which the function row judges.

========= ========= =========== ======== ========= =========== ============
Corner    Frequency OCP1dB      PAE      Gain      ICP1dB      Peak Vds
          (GHz)     (dBm)       (%)      (dB)      (dBm)       (V)
========= ========= =========== ======== ========= =========== ============
tt        2.400     11.28       25.87    19.34     -7.06       3.144
tt        2.4835    11.77       27.67    18.22     -5.44       3.266
ss_hot    2.400     10.66       26.20    14.79     -3.13       2.938
ss_hot    2.4835    10.98       25.51    12.12     -0.14       3.018
ff_cold   2.400     10.21       17.70    24.40     -13.19      3.076
ff_cold   2.4835    11.34       21.89    24.31     -11.97      3.265
========= ========= =========== ======== ========= =========== ============

OCP1dB and PAE hold their limits of 8 dBm and 12% at both edges and every
corner run. The least OCP1dB (10.21 dBm) and PAE (17.7%) are those of ff_cold
at 2.400 GHz, which equal the sign-off figures at 2.4 GHz of commit bca601d.
At the upper edge both figures rise at tt and ff_cold, and at ss_hot OCP1dB
rises by 0.3 dB while PAE falls by 0.7 points.

The gain falls toward the upper edge, most at ss_hot, where the high MIM
capacitance tunes the tanks low. There the function row read 12.12 dB against
its limit of 12 dB, a margin of 0.12 dB, well short of the 2 dB aim on gain.
The gain row itself is judged on S21 at 2.4 GHz only, so this loss is not
seen by the specification. The spur row held in every run (worst -53.0 dBc,
tt at 2.400 GHz). The stretch rows stress_vds and stress_vdg were missed in
every run as at 2.4 GHz, and the peak drain voltage at OCP1dB reached
3.27 V at the upper edge at tt and ff_cold, above the 3.23 V of the sign-off
corners.

ss_cold and ff_hot, mismatch samples and the small-signal benches were not run
at the band edges.
