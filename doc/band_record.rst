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

Every figure below comes from ``make band-record`` on commit dd853dc, with both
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
tt        2.400     11.11       24.47    19.60     -7.49       3.081
tt        2.4835    11.59       26.89    18.96     -6.37       3.192
ss_hot    2.400     10.45       26.10    15.66     -4.21       2.874
ss_hot    2.4835    10.64       26.25    13.57     -1.93       2.927
ff_cold   2.400     10.08       16.45    24.26     -13.19      3.030
ff_cold   2.4835    11.28       20.80    24.64     -12.36      3.214
========= ========= =========== ======== ========= =========== ============

OCP1dB and PAE hold their limits of 8 dBm and 12% at both edges and every
corner run. The least OCP1dB (10.08 dBm) and PAE (16.45%) are those of
ff_cold at 2.400 GHz, which equal the sign-off figures at 2.4 GHz. At the
upper edge OCP1dB rises at every corner run, and PAE rises too.

The gain falls toward the upper edge at tt and ss_hot, most at ss_hot, where
the high MIM capacitance tunes the tanks low. There the function row read
13.57 dB against its limit of 12 dB. The sp bench bounds the same loss in
small signal through the project row s21_band (13.53 dB at ss_hot in the
sign-off run). The spur row held in every run (worst -51.8 dBc, tt at
2.400 GHz). The stretch rows stress_vds and stress_vdg were missed in every
run as at 2.4 GHz, and the peak drain voltage at OCP1dB reached 3.21 V at the
upper edge at ff_cold.

An earlier run of the same target on commit 9cec9b5, before the interstage
and output tanks were retuned for the band (doc/failures.rst, note 15), read
12.12 dB of gain at ss_hot at 2.4835 GHz.

ss_cold and ff_hot, mismatch samples and the small-signal benches were not run
at the band edges.
