==============================================================================
biapa harmonics record: second and third harmonics over mismatch
==============================================================================

1. Run
------

``make harmonics-record`` runs ``signoff sim -j 2 --out
build/harmonics_record signoff/biapa.toml pcomp --corner tt --samples 10`` on
the working tree of commit 9d65346, whose circuit is that of the clean-clone
sign-off run of commit 2e83046. Every transistor block is extracted from its
layout (capacitance only) and the passives of the top level come from SPICE.
Each sample draws the kit's device mismatch with its own fixed seed. pcomp
prints hd2_dbc and hd3_dbc, the second and third harmonics at rfout against
the fundamental at OCP1dB, interpolated linearly in input power between the
levels around it. The figures below are those of each sample's post.log.

2. Results
----------

The figures of the nominal run and of the ten samples are listed in the
following table.

======== =========== ======== ========= ========== ==========
Run      OCP1dB      PAE (%)  Gain (dB) hd2 (dBc)  hd3 (dBc)
         (dBm)
======== =========== ======== ========= ========== ==========
nominal  11.66       25.29    19.67     -81.85     -29.07
1        11.40       24.12    20.13     -88.73     -30.18
2        11.66       24.96    19.73     -79.37     -29.04
3        11.37       24.05    20.21     -76.13     -30.37
4        11.64       24.80    19.55     -71.49     -28.95
5        11.57       25.19    19.85     -92.02     -29.52
6        11.50       24.89    19.95     -74.99     -29.87
7        11.67       25.22    19.50     -83.85     -28.84
8        11.96       25.98    19.03     -78.37     -27.34
9        11.48       24.53    19.93     -88.07     -29.95
10       11.56       25.19    19.80     -80.64     -29.53
======== =========== ======== ========= ========== ==========

3. Reading
----------

The second harmonic stays between -92.0 and -71.5 dBc over the samples, far
under the -40 dBc of the stretch row hd2, because both halves of each stage
drive the balanced windings and their even harmonics cancel but for the
mismatch of the pairs. The lumped transformers are exactly symmetric, so the
record leaves out the imbalance that drawn baluns and their interwinding
capacitance would add. The third harmonic, which the balanced chain does not
cancel, lies between -30.4 and -27.3 dBc and misses the -30 dBc of the
stretch row hd3 in eight of the ten samples, as it does in the nominal run.
Other corners were not run over mismatch.
