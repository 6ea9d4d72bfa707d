biapa quiescent current and ringdown after differential and common-mode kicks
* ==============================================================================
* idle.sp: quiescent current and self-oscillation check
* ==============================================================================

.include spice/biapa.spice
.include benches/chip_iref.spice

* supply feed and reference
* The supply ramps from 0 V in 100 ns and takes a 100 mV, 100 ps common-mode
* kick at 150 ns.
Vsup  vsup  0     pwl(0 0 100n {vdd} 150n {vdd} 150.02n {vdd+0.1}
+                     150.12n {vdd+0.1} 150.14n {vdd})
Lfeed vsup  vfeed 1n
Rfeed vfeed vdd   0.3
Xref  vdd   iref  vdd 0 chip_iref

* source and load
* A 100 mV, 100 ps pulse at rfin reaches the driver gates in differential
* mode through the input balun.
Vsrc  src   0     pulse(0 0.1 150n 20p 20p 100p 1)
Rsrc  src   rfin  50
Rload rfout 0     50

Xdut rfin rfout iref vdd 0 0 0 vdd 0 biapa

.save i(vsup) v(rfout) v(xdut.ddp) v(xdut.ddn) v(xdut.dpp) v(xdut.dpn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* 5 ps steps give 20 points a period at 10 GHz
tran 5p 400n 140n 5p
wrdata idle.txt i(vsup) v(rfout) v(xdut.ddp) v(xdut.ddn) v(xdut.dpp) v(xdut.dpn)
.endc
.end
