==============================================================================
biapa coupling record: isolation under balun coupling
==============================================================================

1. Design
---------

The reverse isolation of biapa is set by its two neutralized pairs, and the
sp testbench gives S12 of -82.0 dB at ff_cold. In the netlist the three
transformers couple to nothing but themselves. Once they are drawn, the
output balun T3 and the input balun T1 share the die, and any magnetic
coupling from T3's secondary (rfout) to T1's primary (rfin) feeds the output
back to the input around both pairs. This record adds such a coupling k of
0.005, 0.01 and 0.02 in both signs and compares it with the uncoupled
chain. ff_cold is used because it has the most gain (24.5 dB) and the least
margin on mu.

2. Coupling model
-----------------

Each winding of spice/biapa_xfmr.spice is two equal halves coupled by
kh = 0.4. A coupling k between two whole windings is therefore given as four
K elements, one between each half of T1's primary and each half of T3's
secondary, each of value k(1 + kh)/2. A K element at the top of the deck
reaches the halves by their flattened names, which are listed in the
following table.

======== =========================== ===========================
Element  T1 primary half             T3 secondary half
======== =========================== ===========================
Kio11    L.xdut.xbin.xt1.lp1 (rfin)  L.xdut.xbout.xt3.ls1 (rfout)
Kio12    L.xdut.xbin.xt1.lp1 (rfin)  L.xdut.xbout.xt3.ls2 (sret)
Kio21    L.xdut.xbin.xt1.lp2 (vss)   L.xdut.xbout.xt3.ls1 (rfout)
Kio22    L.xdut.xbin.xt1.lp2 (vss)   L.xdut.xbout.xt3.ls2 (sret)
======== =========================== ===========================

A positive k places the dots at rfin and rfout. The transformers are not
drawn, so the sign is not known and both signs are run. ngspice stops with an
error when a K element names an inductor that does not exist, so a renamed
winding cannot leave the chain silently uncoupled.

tests/cases/coupled_baluns.patch adds the deck parameter kpar (0 by default)
and the four K elements to benches/sp.sp. It is applied to a copy of the tree
in build/coupling_record/ and never to the working tree, so the product
netlists and benches stay as they are. The record is made with the following
command from the project's root.

.. code-block:: sh

   make coupling-record

The target copies the tree without build/ and .git, applies the patch, writes
the netlists, draws the pairs and runs the following command in the copy. It
prints spec/table.md and fails only when a run gives no figure, because a
missed row is part of the record.

.. code-block:: sh

   signoff sim -j 2 signoff/biapa.toml sp --corner ff_cold \
       --at kpar=-0.02,-0.01,-0.005,0,0.005,0.01,0.02

3. Results
----------

Every figure below comes from ``make coupling-record`` on commit dd853dc at
ff_cold (1.98 V, -40 C, low resistance and capacitance), with both pairs
extracted from their layouts (capacitance only) and the other cells simulated
from their schematics. The nominal figures are quoted from each run's
post.log, and the worst S12 over the 30 mismatch samples of the s12 row from
spec/values.csv. S21, S11 and S12 are taken at 2.4 GHz, and mu over the sweep
from 0.1 to 10 GHz at 40 points a decade.

The figures at every coupling are listed in the following table.

======== ======== ======== ============== ======== ======== ==========
k        S21      S12      S12 worst      S11      mu       mu at
         (dB)     (dB)     sample (dB)    (dB)              (GHz)
======== ======== ======== ============== ======== ======== ==========
0        24.42    -82.09   -81.92         -7.58    1.205    0.10
+0.005   24.45    -48.78   -48.67         -6.54    1.205    0.10
-0.005   24.37    -48.81   -48.67         -8.75    1.142    2.24
+0.01    24.46    -42.75   -42.64         -5.63    1.199    1.19
-0.01    24.29    -42.89   -42.73         -10.09   1.011    2.24
+0.02    24.40    -36.78   -36.68         -4.11    0.919    2.51
-0.02    24.07    -37.10   -36.90         -13.36   0.811    2.24
======== ======== ======== ============== ======== ======== ==========

The worst sign of each coupling is listed in the following table against the
limits of the s12 and mu rows.

======== ========================= ======================== ==============
k        Worst S12 (dB)            Least mu                 Rows
======== ========================= ======================== ==============
0        -81.92                    1.205                    met
0.005    -48.67 (either sign)      1.142 (negative)         met
0.01     -42.64 (positive)         1.011 (negative)         met
0.02     -36.68 (positive)         0.811 (negative)         mu missed
======== ========================= ======================== ==============

The coupled windings, not the pairs, set the isolation at every coupling run.
A coupling of 0.005 already takes S12 from -82 dB to -49 dB, and S12 then
rises by 6 dB for each doubling of k, so only about 49, 43 and 37 dB of the
simulated 82 dB survive couplings of 0.005, 0.01 and 0.02. The s12 row holds
with 11.7 dB to spare even at 0.02.

Stability is the binding limit. With the negative sign, the loop closed by
the coupling around the 24.4 dB chain lowers mu near 2.24 GHz, to 1.011 at
0.01 and to 0.811 at 0.02, and with the positive sign to 0.919 near
2.51 GHz at 0.02, so the mu row is missed at 0.02 in both signs
(doc/failures.rst, note 13). Interpolated between the negative runs, mu
reaches 1 at a coupling of about 0.0106. The positive sign worsens S11 from
-7.6 to -4.1 dB, while the negative sign improves it. The sweep has 40
points a decade, so a narrower dip of mu between its points is not seen.

An earlier run of the same target on commit 9cec9b5, before the interstage
and output tanks were retuned for the band, gave mu of 1.078 at -0.01 and
0.877 at -0.02. The retuned chain has more gain at the top of the band and
less margin under coupling.

The record couples T3's secondary alone, so its bound of 0.01 holds for that
winding only. The coupling from T1's primary to T3's primary, the winding on
the power pair's drains, was not run by this record. A run of the same
coupling model on that pair of windings, outside the record, took mu below 1
at ff_cold at couplings well under 0.01, so that coupling must be kept lower
still, and its bound is not established. Other corners, pcomp under coupling,
and the coupling of T2 to either balun were not run.
