==============================================================================
biapa load mismatch record: the chain into a 3:1 load
==============================================================================

1. Run
------

``make ruggedness-record`` runs ``signoff sim -j 2 --out build/rugged_record
records/biapa_rugged.toml rugged --corner tt,ff_cold`` on the working tree of
commit 078467b, with both pairs, the bias generator, the attenuator and the
kit's buffer extracted from their layouts (capacitance only) and the passives
of the top level from SPICE. benches/rugged.sp finds the corner's input
compression point into 50 ohm (ICP), then drives the chain at ICP and 4 dB
above it into 50 ohm and into 150 ohm behind a lossless 50 ohm line, whose
delay puts the reflection 0.5 at rfout at 0 to 315 degrees at 2.4 GHz. The
source is gated off after 60 cycles and the chain is followed for 20 ns.
The tables below are the per-load lines that tcl/post_rugged.tcl printed in
the run's post.log. The stretch rows of records/biapa_rugged.toml and their
figures are quoted in the biapa design report, section 8.

The columns are the available input power, the fundamental power into the
load, the transducer gain to the load, the largest non-harmonic component at
rfout and at the power pair's common-mode drains against the fundamental of
the same node, the power pair's peak drain-source and drain-gate voltages,
the ring-down to 1% of the driven swing, and the largest swing 17.9 to 20 ns
after drive-off against the driven swing.

2. tt
-----

ICP was -7.69 dBm, with a gain of 19.62 dB at -25 dBm.

=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========
Drive    Load     Pin (dBm)  Pload (dBm)  Gain (dB)  Spur rfout (dBc)  Spur cm (dBc)  Vds (V)  Vdg (V)  Ring-down (ns)  Tail (dBc)
=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========
ICP      50 ohm   -7.69      10.94        18.63      -63.56            -72.51         3.049    2.899    4.583           -111.6
ICP      0 deg    -7.69      9.06         16.75      -64.20            -68.92         3.627    3.452    7.083           -111.8
ICP      45 deg   -7.69      8.58         16.28      -62.14            -67.89         3.460    3.263    5.833           -112.0
ICP      90 deg   -7.69      8.41         16.10      -62.66            -70.98         3.055    2.858    5.417           -112.1
ICP      135 deg  -7.69      8.16         15.86      -61.93            -74.95         2.664    2.462    4.583           -109.8
ICP      180 deg  -7.69      8.52         16.21      -62.14            -75.01         2.373    2.232    4.167           -107.1
ICP      225 deg  -7.69      9.64         17.34      -61.82            -78.70         2.689    2.405    4.167           -109.0
ICP      270 deg  -7.69      10.87        18.56      -65.57            -73.97         3.283    3.017    5.000           -112.5
ICP      315 deg  -7.69      10.09        17.78      -67.12            -71.12         3.609    3.415    6.250           -111.3
ICP + 4  50 ohm   -3.69      12.43        16.12      -64.08            -63.99         3.461    3.651    4.583           -106.0
ICP + 4  0 deg    -3.69      9.73         13.42      -65.12            -64.11         3.906    4.089    7.500           -106.7
ICP + 4  45 deg   -3.69      9.43         13.12      -63.69            -63.36         3.826    3.979    6.250           -107.3
ICP + 4  90 deg   -3.69      9.96         13.65      -62.18            -62.90         3.522    3.657    5.833           -106.9
ICP + 4  135 deg  -3.69      10.90        14.59      -62.58            -63.45         3.135    3.290    5.000           -106.7
ICP + 4  180 deg  -3.69      11.97        15.66      -62.28            -66.61         2.711    2.921    4.583           -105.5
ICP + 4  225 deg  -3.69      12.84        16.53      -63.50            -69.39         3.055    3.157    4.167           -106.4
ICP + 4  270 deg  -3.69      12.31        16.00      -67.68            -67.63         3.695    3.781    5.417           -106.6
ICP + 4  315 deg  -3.69      10.81        14.51      -66.92            -65.96         3.869    4.032    6.667           -106.1
=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========

3. ff_cold
----------

ICP was -13.68 dBm, with a gain of 24.27 dB at -25 dBm.

=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========
Drive    Load     Pin (dBm)  Pload (dBm)  Gain (dB)  Spur rfout (dBc)  Spur cm (dBc)  Vds (V)  Vdg (V)  Ring-down (ns)  Tail (dBc)
=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========
ICP      50 ohm   -13.69     9.60         23.29      -60.41            -77.56         2.975    2.620    3.750           -110.0
ICP      0 deg    -13.69     9.07         22.75      -60.51            -68.93         3.671    3.315    7.500           -105.2
ICP      45 deg   -13.68     7.71         21.39      -60.88            -75.42         3.377    2.953    5.833           -112.3
ICP      90 deg   -13.68     6.54         20.23      -60.80            -77.40         3.062    2.550    4.167           -110.6
ICP      135 deg  -13.68     6.20         19.89      -60.62            -76.11         2.730    2.241    4.167           -107.8
ICP      180 deg  -13.68     6.77         20.46      -60.97            -75.39         2.416    2.046    4.167           -104.6
ICP      225 deg  -13.68     8.24         21.92      -61.24            -79.03         2.698    2.237    5.000           -107.5
ICP      270 deg  -13.68     10.21        23.90      -61.54            -82.14         3.284    2.851    5.833           -112.1
ICP      315 deg  -13.69     10.29        23.98      -63.37            -71.66         3.711    3.350    6.667           -112.0
ICP + 4  50 ohm   -9.69      12.48        22.17      -61.85            -66.16         3.475    3.349    3.750           -107.1
ICP + 4  0 deg    -9.69      10.02        19.70      -63.81            -64.73         4.072    3.928    7.500           -103.0
ICP + 4  45 deg   -9.68      9.59         19.28      -61.50            -64.04         3.936    3.753    5.833           -108.0
ICP + 4  90 deg   -9.68      9.75         19.43      -60.45            -65.75         3.545    3.312    4.167           -107.9
ICP + 4  135 deg  -9.68      9.85         19.54      -60.19            -72.27         3.138    2.833    4.167           -107.1
ICP + 4  180 deg  -9.68      10.51        20.20      -59.87            -73.11         2.647    2.515    4.167           -104.0
ICP + 4  225 deg  -9.68      11.90        21.58      -60.26            -76.98         3.065    2.799    5.000           -106.6
ICP + 4  270 deg  -9.68      12.61        22.29      -66.03            -69.32         3.808    3.597    5.833           -108.4
ICP + 4  315 deg  -9.69      11.21        20.90      -66.03            -66.15         4.047    3.901    6.667           -107.1
ICP      50 ohm   -7.69      10.94        18.63      -63.56            -72.51         3.049    2.899    4.583           -111.6
ICP      0 deg    -7.69      9.06         16.75      -64.20            -68.92         3.627    3.452    7.083           -111.8
ICP      45 deg   -7.69      8.58         16.28      -62.14            -67.89         3.460    3.263    5.833           -112.0
ICP      90 deg   -7.69      8.41         16.10      -62.66            -70.98         3.055    2.858    5.417           -112.1
ICP      135 deg  -7.69      8.16         15.86      -61.93            -74.95         2.664    2.462    4.583           -109.8
ICP      180 deg  -7.69      8.52         16.21      -62.14            -75.01         2.373    2.232    4.167           -107.1
ICP      225 deg  -7.69      9.64         17.34      -61.82            -78.70         2.689    2.405    4.167           -109.0
ICP      270 deg  -7.69      10.87        18.56      -65.57            -73.97         3.283    3.017    5.000           -112.5
ICP      315 deg  -7.69      10.09        17.78      -67.12            -71.12         3.609    3.415    6.250           -111.3
ICP + 4  50 ohm   -3.69      12.43        16.12      -64.08            -63.99         3.461    3.651    4.583           -106.0
ICP + 4  0 deg    -3.69      9.73         13.42      -65.12            -64.11         3.906    4.089    7.500           -106.7
ICP + 4  45 deg   -3.69      9.43         13.12      -63.69            -63.36         3.826    3.979    6.250           -107.3
ICP + 4  90 deg   -3.69      9.96         13.65      -62.18            -62.90         3.522    3.657    5.833           -106.9
ICP + 4  135 deg  -3.69      10.90        14.59      -62.58            -63.45         3.135    3.290    5.000           -106.7
ICP + 4  180 deg  -3.69      11.97        15.66      -62.28            -66.61         2.711    2.921    4.583           -105.5
ICP + 4  225 deg  -3.69      12.84        16.53      -63.50            -69.39         3.055    3.157    4.167           -106.4
ICP + 4  270 deg  -3.69      12.31        16.00      -67.68            -67.63         3.695    3.781    5.417           -106.6
ICP + 4  315 deg  -3.69      10.81        14.51      -66.92            -65.96         3.869    4.032    6.667           -106.1
=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========

4. Reading
----------

The phase of 0 degrees, where the chain sees 150 ohm, gives the highest peak
voltages and the longest ring-down, and the phases of 45 to 135 degrees give the
least power into the load. No load gives a spur above -59.8 dBc or a tail
above -103 dBc, so the chain is stable into every load of the record.
