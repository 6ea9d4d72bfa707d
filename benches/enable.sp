biapa turn-on at the -9 dB setting
* ==============================================================================
* enable.sp: gain settling after pa_en rises
* ==============================================================================

.include spice/biapa.spice
.include benches/chip_iref.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply feed and the chip's gated reference
* The supply is up from the start and the run begins at the powered-down
* operating point, which off.sp reaches by ramping the supply.
Vsup  vsup  0     dc {vdd}
Lfeed vsup  vfeed 1n
Rfeed vfeed vdd   0.3
Xref  pa_en iref  vdd 0 chip_iref

* enable through a standard-cell buffer on the logic supply, at vdd unless
* a run sets vlogic
.param vlogic = {vdd}
Vdig  vdig  0     {vlogic}
Ven   en    0     dc 0 pwl(0 0 60n 0 60.1n {vdd})
Xbuf  en    0     0 vdig vdig pa_en sky130_fd_sc_hd__buf_2

* all three cells in, -9 dB
Vatt  att   0     {vlogic}

* -25 dBm available from 10 ns, 50 ohm source and load
Vsrc  src   0     dc 0 ac 1 sin(0 35.57m 2.4g 10n)
Rsrc  src   rfin  50
Rload rfout 0     50

Xdut rfin rfout iref pa_en att att att vdd 0 biapa

.save v(src) v(rfout) v(pa_en)

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* The settled gain is first taken at the operating point with pa_en high,
* so that a chain which settles slowly, or never turns on, is measured
* against where it should end and not against where the run ends. The
* operating point takes the sources' dc values, and the transient starts
* from their values at time zero.
alter ven dc = $&supply
ac lin 1 2.4g 2.4g
let gain_ac = 2*v(rfout)/v(src)
wrdata enable_ac.txt gain_ac
alter ven dc = 0

* 32 points a cycle at 2.4 GHz, 320 ns after pa_en
tran 13p 380n 30n 13p
wrdata enable.txt v(src) v(rfout) v(pa_en)
.endc
.end
