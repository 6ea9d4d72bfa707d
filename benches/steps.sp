biapa gain at each attenuator setting, 2.4 GHz
* ==============================================================================
* steps.sp: S21 and S11 of the whole chain at the four settings
* ==============================================================================

.include spice/biapa.spice
.include benches/chip_iref.spice

* supply feed and reference
Vsup  vsup  0     {vdd}
Lfeed vsup  vfeed 1n
Rfeed vfeed vdd   0.3
Vpa   pa_en 0     {vdd}
Xref  pa_en iref  vdd 0 chip_iref

* attenuator cells, all out to start
Vatt0 att0  0     dc 0
Vatt1 att1  0     dc 0
Vatt2 att2  0     dc 0

* ports
Vin   rfin  0 dc 0 ac 1 portnum 1 z0 50
Vout  rfout 0 dc 0 ac 0 portnum 2 z0 50

Xdut rfin rfout iref pa_en att0 att1 att2 vdd 0 biapa

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
let high = @vsup[dc]

* thermometer codes 000, 001, 011 and 111
sp lin 1 2.4g 2.4g
wrdata steps_000.txt S_1_1 S_2_1
alter vatt0 dc = $&high
sp lin 1 2.4g 2.4g
wrdata steps_001.txt S_1_1 S_2_1
alter vatt1 dc = $&high
sp lin 1 2.4g 2.4g
wrdata steps_011.txt S_1_1 S_2_1
alter vatt2 dc = $&high
sp lin 1 2.4g 2.4g
wrdata steps_111.txt S_1_1 S_2_1
.endc
.end
