* ==============================================================================
* chip_iref.spice: the chip's gated 50 uA reference, for the benches
* ==============================================================================

* The chip supplies iref from its own bandgap current through a pfet mirror
* from vdd, and switches it off with pa_en so that the block can power down.
* The bandgap current is the one ideal element here, a 50 uA sink turned on
* by pa_en around mid-supply within about 0.1 V.
.subckt chip_iref pa_en iref vdd vss
Bgap  nref vss  I = 50u/(1 + exp(-(v(pa_en, vss) - 0.9)/0.02))

* mirror, long devices for a 1:1 ratio at 0.8 to 1.2 V of Vsd
Xdio  nref nref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
Xout  iref nref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* off switch, holds the mirror gate at vdd while pa_en is low
Xoff  nref pa_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends chip_iref
