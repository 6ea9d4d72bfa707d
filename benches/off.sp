biapa supply current with pa_en low
* ==============================================================================
* off.sp: supply current of the powered-down chain
* ==============================================================================

.include spice/biapa.spice
.include benches/chip_iref.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply feed and the chip's gated reference
* The supply ramps from 0 V in 100 ns with pa_en low. Every vdd current,
* the reference's included, flows through Vsup.
Vsup  vsup  0     dc {vdd} pwl(0 0 100n {vdd})
Lfeed vsup  vfeed 1n
Rfeed vfeed vdd   0.3
Xref  pa_en iref  vdd 0 chip_iref

* enable held low through a standard-cell buffer on the logic supply, at
* vdd unless a run sets vlogic
.param vlogic = {vdd}
Vdig  vdig  0     {vlogic}
Ven   en    0     0
Xbuf  en    0     0 vdig vdig pa_en sky130_fd_sc_hd__buf_2

* all three cells in, -9 dB
Vatt  att   0     {vlogic}

* no drive, 50 ohm source and load
Rsrc  rfin  0     50
Rload rfout 0     50

Xdut rfin rfout iref pa_en att att att vdd 0 biapa

.save i(vsup) v(pa_en)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* Nothing switches after the ramp, so the step only has to resolve it.
tran 0.1n 300n 0 0.5n
wrdata off.txt i(vsup) v(pa_en)
.endc
.end
