==============================================================================
biapa design failures
==============================================================================

Each note gives what was seen, the cause and the fix.

1. Driver common-mode oscillation at 10.9 GHz
---------------------------------------------

A transient of the first cut at tt with no drive (schematic, 40 ns) showed the
driver drains swinging 3.2 V peak-to-peak in common mode at 10.9 GHz, while
the .sp run still gave mu above 1. The cross-coupled Cn doubles the pair's
common-mode gate-drain capacitance, and the common-mode inductance of T1's
secondary halves resonates with the gate capacitance near 11 GHz, so the pair
formed a tuned-gate tuned-drain oscillator. The 19 ohm damper in series with
the centre-tap capacitor left that tank at a Q near 3. The dampers of the T1
and T2 secondary taps were raised to 96 ohm (res_generic_po, W = 5 um,
L = 10 um), which the taps carry no DC current through. The same run then
decayed to 0.2 uV.

2. Second transient of one ngspice session started from a wrong state
---------------------------------------------------------------------

A compression sweep that changed the source amplitude with alter between
transients gave 4 dB more gain and twice the supply current from its second
level on. Each later transient started with the driver drains at -4.5 V, so
its operating point was not the circuit's. The bench now sets the amplitude
with alterparam followed by reset, so that every level starts from a fresh
operating point.
