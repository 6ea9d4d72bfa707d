biapa small-signal S-parameters from 0.1 to 10 GHz
* ==============================================================================
* sp.sp: S-parameters and stability of the whole chain
* ==============================================================================

.include spice/biapa.spice
.include benches/chip_iref.spice

* supply feed and reference
Vsup  vsup  0     {vdd}
Lfeed vsup  vfeed 1n
Rfeed vfeed vdd   0.3
Xref  vdd   iref  vdd 0 chip_iref

* ports
Vin   rfin  0 dc 0 ac 1 portnum 1 z0 50
Vout  rfout 0 dc 0 ac 0 portnum 2 z0 50

Xdut rfin rfout iref vdd 0 0 0 vdd 0 biapa

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

sp lin 1 2.4g 2.4g
wrdata sp_point.txt S_1_1 S_1_2 S_2_1 S_2_2

sp lin 11 2.4g 2.4835g
wrdata sp_band.txt S_2_1

sp dec 40 0.1g 10g
wrdata sp_sweep.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
