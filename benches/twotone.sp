biapa two-tone intermodulation at 2.39 and 2.41 GHz
* ==============================================================================
* twotone.sp: two-tone transient of the whole chain
* ==============================================================================

.include spice/biapa.spice
.include benches/chip_iref.spice

* open-circuit peak amplitude of each tone, 89.3 mV for -17 dBm available
.param tone_amp = 89.3m

* supply feed and reference
Vsup  vsup  0     {vdd}
Lfeed vsup  vfeed 1n
Rfeed vfeed vdd   0.3
Xref  vdd   iref  vdd 0 chip_iref

* two tones in series behind 50 ohm, and the load
Vlow  src   mid   dc 0 sin(0 {tone_amp} 2.39g)
Vhigh mid   0     dc 0 sin(0 {tone_amp} 2.41g)
Rsrc  src   rfin  50
Rload rfout 0     50

Xdut rfin rfout iref vdd 0 0 0 vdd 0 biapa

.save v(src) v(rfout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* 30 ns to settle, then one whole 100 ns period of the 10 MHz grid that
* holds both tones and both third-order products
tran 3.2552p 130.5n 29n 3.2552p
wrdata twotone.txt v(src) v(rfout)
.endc
.end
