==============================================================================
biapa load mismatch record: the chain into a 3:1 load
==============================================================================

1. Run
------

``make ruggedness-record`` runs ``signoff sim -j 2 --out build/rugged_record
records/biapa_rugged.toml rugged --corner tt,ff_cold`` on the working tree of
commit 36623bd, with both pairs, the bias generator, the attenuator and the
kit's buffer extracted from their layouts (capacitance only) and the passives
of the top level from SPICE. benches/rugged.sp finds the corner's input
compression point into 50 ohm (ICP), then drives the chain at ICP and 4 dB
above it into 50 ohm and into 150 ohm behind a lossless 50 ohm line, whose
delay puts the reflection 0.5 at rfout at 0 to 315 degrees at 2.4 GHz. The
source is gated off after 60 cycles and the chain is followed for 20 ns.
The tables below are the per-load lines that tcl/post_rugged.tcl printed in
the run's post.log. The stretch rows of records/biapa_rugged.toml and their
figures are quoted in README section 10.

The columns are the available input power, the fundamental power into the
load, the transducer gain to the load, the largest non-harmonic component at
rfout and at the power pair's common-mode drains against the fundamental of
the same node, the power pair's peak drain-source and drain-gate voltages,
the ring-down to 1% of the driven swing, and the largest swing 17.9 to 20 ns
after drive-off against the driven swing.

2. tt
-----

ICP was -7.71 dBm, with a gain of 19.63 dB at -25 dBm.

=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========
Drive    Load     Pin (dBm)  Pload (dBm)  Gain (dB)  Spur rfout (dBc)  Spur cm (dBc)  Vds (V)  Vdg (V)  Ring-down (ns)  Tail (dBc)
=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========
ICP      50 ohm   -7.71      10.93        18.64      -63.91            -72.83         3.048    2.898    4.583           -111.7
ICP      0 deg    -7.71      9.06         16.77      -64.22            -68.95         3.627    3.452    7.083           -111.8
ICP      45 deg   -7.71      8.58         16.29      -62.13            -67.88         3.460    3.262    5.833           -112.0
ICP      90 deg   -7.71      8.41         16.11      -62.68            -71.01         3.055    2.857    5.417           -112.1
ICP      135 deg  -7.71      8.16         15.87      -61.92            -74.94         2.663    2.461    4.583           -109.8
ICP      180 deg  -7.71      8.51         16.22      -62.15            -74.99         2.373    2.231    4.167           -107.1
ICP      225 deg  -7.71      9.64         17.35      -61.87            -78.73         2.689    2.404    4.167           -109.0
ICP      270 deg  -7.71      10.86        18.57      -65.68            -74.08         3.282    3.016    5.000           -112.5
ICP      315 deg  -7.71      10.08        17.79      -67.05            -71.08         3.609    3.415    6.250           -111.3
ICP + 4  50 ohm   -3.71      12.42        16.13      -64.09            -63.97         3.461    3.650    4.583           -106.0
ICP + 4  0 deg    -3.71      9.72         13.43      -65.07            -64.08         3.905    4.089    7.500           -106.6
ICP + 4  45 deg   -3.71      9.43         13.14      -63.76            -63.45         3.825    3.978    6.250           -107.3
ICP + 4  90 deg   -3.71      9.96         13.66      -62.23            -62.95         3.521    3.656    5.833           -106.9
ICP + 4  135 deg  -3.71      10.90        14.60      -62.59            -63.47         3.134    3.289    5.000           -106.7
ICP + 4  180 deg  -3.71      11.97        15.67      -62.54            -66.87         2.710    2.920    4.583           -105.5
ICP + 4  225 deg  -3.71      12.83        16.54      -63.47            -69.33         3.054    3.156    4.167           -106.3
ICP + 4  270 deg  -3.71      12.30        16.01      -67.70            -67.66         3.694    3.780    5.417           -106.6
ICP + 4  315 deg  -3.71      10.81        14.52      -66.91            -65.98         3.869    4.031    6.667           -106.2
=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========

3. ff_cold
----------

ICP was -13.68 dBm, with a gain of 24.25 dB at -25 dBm.

=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========
Drive    Load     Pin (dBm)  Pload (dBm)  Gain (dB)  Spur rfout (dBc)  Spur cm (dBc)  Vds (V)  Vdg (V)  Ring-down (ns)  Tail (dBc)
=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========
ICP      50 ohm   -13.68     9.59         23.27      -60.52            -77.67         2.974    2.618    3.750           -110.1
ICP      0 deg    -13.68     9.06         22.74      -60.56            -69.04         3.669    3.313    7.500           -105.2
ICP      45 deg   -13.67     7.70         21.37      -60.90            -75.50         3.375    2.951    5.833           -112.3
ICP      90 deg   -13.67     6.53         20.21      -60.81            -77.42         3.060    2.548    4.167           -110.6
ICP      135 deg  -13.67     6.19         19.87      -60.62            -76.11         2.729    2.239    4.167           -107.7
ICP      180 deg  -13.68     6.76         20.44      -60.58            -74.99         2.415    2.045    4.167           -104.4
ICP      225 deg  -13.67     8.23         21.90      -61.25            -79.07         2.697    2.236    5.000           -107.5
ICP      270 deg  -13.67     10.20        23.87      -61.79            -82.42         3.282    2.849    5.833           -112.3
ICP      315 deg  -13.68     10.29        23.96      -63.56            -71.94         3.709    3.348    6.667           -112.0
ICP + 4  50 ohm   -9.68      12.48        22.15      -61.80            -66.15         3.473    3.346    3.750           -107.1
ICP + 4  0 deg    -9.68      10.02        19.69      -63.85            -64.78         4.070    3.926    7.500           -103.1
ICP + 4  45 deg   -9.67      9.59         19.26      -61.39            -63.96         3.935    3.751    5.833           -108.0
ICP + 4  90 deg   -9.67      9.74         19.41      -60.45            -65.72         3.544    3.309    4.167           -108.0
ICP + 4  135 deg  -9.68      9.84         19.52      -60.17            -72.25         3.136    2.830    4.167           -107.1
ICP + 4  180 deg  -9.68      10.50        20.18      -59.90            -73.18         2.647    2.513    4.167           -104.0
ICP + 4  225 deg  -9.67      11.88        21.56      -60.33            -77.13         3.064    2.797    5.000           -106.7
ICP + 4  270 deg  -9.67      12.60        22.28      -66.03            -69.37         3.807    3.595    5.833           -108.5
ICP + 4  315 deg  -9.68      11.21        20.88      -66.03            -66.18         4.046    3.899    6.667           -107.1
ICP      50 ohm   -7.71      10.93        18.64      -63.91            -72.83         3.048    2.898    4.583           -111.7
ICP      0 deg    -7.71      9.06         16.77      -64.22            -68.95         3.627    3.452    7.083           -111.8
ICP      45 deg   -7.71      8.58         16.29      -62.13            -67.88         3.460    3.262    5.833           -112.0
ICP      90 deg   -7.71      8.41         16.11      -62.68            -71.01         3.055    2.857    5.417           -112.1
ICP      135 deg  -7.71      8.16         15.87      -61.92            -74.94         2.663    2.461    4.583           -109.8
ICP      180 deg  -7.71      8.51         16.22      -62.15            -74.99         2.373    2.231    4.167           -107.1
ICP      225 deg  -7.71      9.64         17.35      -61.87            -78.73         2.689    2.404    4.167           -109.0
ICP      270 deg  -7.71      10.86        18.57      -65.68            -74.08         3.282    3.016    5.000           -112.5
ICP      315 deg  -7.71      10.08        17.79      -67.05            -71.08         3.609    3.415    6.250           -111.3
ICP + 4  50 ohm   -3.71      12.42        16.13      -64.09            -63.97         3.461    3.650    4.583           -106.0
ICP + 4  0 deg    -3.71      9.72         13.43      -65.07            -64.08         3.905    4.089    7.500           -106.6
ICP + 4  45 deg   -3.71      9.43         13.14      -63.76            -63.45         3.825    3.978    6.250           -107.3
ICP + 4  90 deg   -3.71      9.96         13.66      -62.23            -62.95         3.521    3.656    5.833           -106.9
ICP + 4  135 deg  -3.71      10.90        14.60      -62.59            -63.47         3.134    3.289    5.000           -106.7
ICP + 4  180 deg  -3.71      11.97        15.67      -62.54            -66.87         2.710    2.920    4.583           -105.5
ICP + 4  225 deg  -3.71      12.83        16.54      -63.47            -69.33         3.054    3.156    4.167           -106.3
ICP + 4  270 deg  -3.71      12.30        16.01      -67.70            -67.66         3.694    3.780    5.417           -106.6
ICP + 4  315 deg  -3.71      10.81        14.52      -66.91            -65.98         3.869    4.031    6.667           -106.2
=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========

4. Reading
----------

The phase of 0 degrees, where the chain sees 150 ohm, gives the highest peak
voltages and the longest ring-down, and the phases of 45 to 135 degrees give the
least power into the load. No load gives a spur above -59.9 dBc or a tail
above -103 dBc, so the chain is stable into every load of the record.
