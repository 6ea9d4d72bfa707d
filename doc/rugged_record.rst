==============================================================================
biapa load mismatch record: the chain into a 3:1 load
==============================================================================

1. Run
------

``make ruggedness-record`` runs ``signoff sim -j 2 --out build/rugged_record
records/biapa_rugged.toml rugged --corner tt,ff_cold`` on the working tree of
commit 9d65346, whose circuit is that of commit 2e83046, with both pairs, the bias generator, the attenuator and the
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

ICP was -7.05 dBm, with a gain of 19.67 dB at -25 dBm.

=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========
Drive    Load     Pin (dBm)  Pload (dBm)  Gain (dB)  Spur rfout (dBc)  Spur cm (dBc)  Vds (V)  Vdg (V)  Ring-down (ns)  Tail (dBc)
=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========
ICP      50 ohm   -7.05      11.62        18.68      -64.52            -68.91         3.212    3.207    4.583           -111.6
ICP      0 deg    -7.05      9.32         16.37      -64.89            -67.15         3.724    3.705    7.500           -110.8
ICP      45 deg   -7.06      8.93         15.98      -63.80            -67.32         3.586    3.545    6.250           -112.8
ICP      90 deg   -7.05      9.14         16.19      -64.44            -69.19         3.235    3.182    5.833           -113.9
ICP      135 deg  -7.05      9.37         16.43      -65.84            -75.18         2.792    2.754    5.000           -114.0
ICP      180 deg  -7.05      9.84         16.89      -65.58            -77.89         2.465    2.480    4.583           -111.6
ICP      225 deg  -7.05      10.93        17.98      -65.36            -81.27         2.826    2.682    4.583           -113.2
ICP      270 deg  -7.05      11.53        18.59      -67.03            -70.96         3.452    3.333    5.000           -112.1
ICP      315 deg  -7.05      10.38        17.43      -67.33            -68.86         3.709    3.669    6.250           -110.6
ICP + 4  50 ohm   -3.05      12.76        15.81      -65.19            -62.65         3.580    4.002    4.583           -105.8
ICP + 4  0 deg    -3.05      9.91         12.97      -67.25            -63.72         3.992    4.414    7.500           -106.9
ICP + 4  45 deg   -3.06      9.64         12.69      -67.11            -64.21         3.930    4.317    6.667           -108.7
ICP + 4  90 deg   -3.05      10.26        13.31      -66.17            -64.46         3.632    4.001    5.833           -109.0
ICP + 4  135 deg  -3.05      11.40        14.46      -65.93            -64.18         3.295    3.681    5.000           -108.9
ICP + 4  180 deg  -3.05      12.80        15.86      -66.14            -65.77         2.876    3.310    4.583           -108.0
ICP + 4  225 deg  -3.05      13.56        16.61      -66.02            -67.34         3.217    3.553    5.000           -107.4
ICP + 4  270 deg  -3.05      12.64        15.70      -68.16            -65.62         3.828    4.153    5.417           -106.2
ICP + 4  315 deg  -3.05      11.02        14.07      -67.89            -64.64         3.954    4.356    6.667           -105.7
=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========

3. ff_cold
----------

ICP was -11.17 dBm, with a gain of 24.20 dB at -25 dBm.

=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========
Drive    Load     Pin (dBm)  Pload (dBm)  Gain (dB)  Spur rfout (dBc)  Spur cm (dBc)  Vds (V)  Vdg (V)  Ring-down (ns)  Tail (dBc)
=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========
ICP      50 ohm   -11.17     12.04        23.21      -62.80            -70.77         3.342    3.205    3.750           -111.3
ICP      0 deg    -11.17     9.85         21.02      -64.54            -66.87         3.978    3.819    7.500           -105.6
ICP      45 deg   -11.17     9.34         20.52      -63.25            -67.30         3.801    3.610    5.833           -112.3
ICP      90 deg   -11.17     9.18         20.36      -63.66            -72.93         3.448    3.135    4.167           -113.5
ICP      135 deg  -11.17     9.08         20.26      -63.23            -77.70         3.039    2.705    4.167           -111.8
ICP      180 deg  -11.17     9.72         20.89      -63.23            -77.81         2.575    2.427    4.167           -108.5
ICP      225 deg  -11.17     11.15        22.33      -63.16            -81.70         2.989    2.701    5.000           -110.9
ICP      270 deg  -11.17     12.31        23.48      -65.13            -71.61         3.711    3.482    5.833           -111.0
ICP      315 deg  -11.17     11.05        22.22      -65.87            -67.25         3.975    3.812    6.250           -109.4
ICP + 4  50 ohm   -7.17      13.44        20.62      -66.14            -63.01         3.836    4.017    3.750           -105.6
ICP + 4  0 deg    -7.17      10.47        17.65      -67.68            -64.54         4.320    4.499    7.500           -103.4
ICP + 4  45 deg   -7.17      10.16        17.34      -70.51            -66.54         4.265    4.392    6.250           -110.1
ICP + 4  90 deg   -7.17      10.81        17.98      -66.58            -66.20         3.894    4.013    4.583           -109.7
ICP + 4  135 deg  -7.17      11.92        19.09      -66.82            -66.24         3.469    3.612    4.167           -109.5
ICP + 4  180 deg  -7.17      13.24        20.42      -65.69            -71.09         2.934    3.138    4.167           -108.8
ICP + 4  225 deg  -7.17      14.31        21.49      -64.43            -68.83         3.421    3.517    5.000           -107.3
ICP + 4  270 deg  -7.17      13.42        20.59      -66.42            -63.05         4.152    4.267    5.833           -104.5
ICP + 4  315 deg  -7.17      11.67        18.85      -68.24            -63.63         4.265    4.437    6.667           -105.0
=======  =======  =========  ===========  =========  ================  =============  =======  =======  ==============  ==========

4. Reading
----------

The phase of 0 degrees, where the chain sees 150 ohm, gives the highest peak
voltages and the longest ring-down, and the phases of 45 to 135 degrees give the
least power into the load. No load gives a spur above -62.6 dBc or a tail
above -103 dBc, so the chain is stable into every load of the record.

The record of commit 078467b, before the input match and the bias point were
changed, read ICP -7.69 dBm at tt and -13.68 dBm at ff_cold, a spread of the
load power up to 4.09 dB, peak Vds and Vdg up to 4.07 and 4.09 V, ring-down up
to 7.5 ns and spurs up to -59.8 dBc. The higher OCP1dB of the present bias
raises the peak voltages, to 4.32 V Vds and 4.50 V Vdg at ICP + 4 dB at
ff_cold.
