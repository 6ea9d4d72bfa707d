biapa gain ramp with biapa_ctrl in the loop
* ==============================================================================
* ramp.sp: controller, buffers and the transistor chain in one transient
* ==============================================================================

.include spice/biapa.spice
.include benches/chip_iref.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply feed and the chip's gated reference
Vsup  vsup  0     pwl(0 0 40n {vdd})
Lfeed vsup  vfeed 1n
Rfeed vfeed vdd   0.3
Xref  pa_en iref  vdd 0 chip_iref

* logic supply and stimulus
* The clock is 32 MHz and every request changes on a falling edge. Reset
* ends at 46.9 ns, and en rises at 109.4 ns with -6 dB requested, so the
* first cell goes out four clocks after pa_en, at 250 ns. -3 and 0 dB are
* requested at 328.1 and 421.9 ns, and -9 dB at 515.6 ns, which the
* controller reaches one cell a clock.
Vdig  vdig  0     pwl(0 0 40n {vdd})
Vclk  clk_src 0   pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
Xclk  clk_src 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
Vrst  rst_n 0     pwl(0 0 46.875n 0 46.975n {vdd})
Ven   en    0     pwl(0 0 109.375n 0 109.475n {vdd})
Vg1   gain1 0     pwl(0 0 328.125n 0 328.225n {vdd} 515.625n {vdd} 515.725n 0)
Vg0   gain0 0     pwl(0 {vdd} 328.125n {vdd} 328.225n 0 421.875n 0 421.975n {vdd}
+                     515.625n {vdd} 515.725n 0)

* controller
Ain   [clk rst_n en gain1 gain0] [dclk drst den dg1 dg0] to_logic
Actl  [dclk drst den dg1 dg0] [dpa da2 da1 da0] controller
Aout  [dpa da2 da1 da0] [pa_q att2_q att1_q att0_q] to_analog
.model to_logic   adc_bridge(in_low=0.9 in_high=0.9)
.model controller d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sim/ramp_cosim.vvp"])
.model to_analog  dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* output buffers to the bias generator and the attenuator's switches
Xbpa  pa_q   0 0 vdig vdig pa_en sky130_fd_sc_hd__buf_2
Xba2  att2_q 0 0 vdig vdig att2  sky130_fd_sc_hd__buf_2
Xba1  att1_q 0 0 vdig vdig att1  sky130_fd_sc_hd__buf_2
Xba0  att0_q 0 0 vdig vdig att0  sky130_fd_sc_hd__buf_2

* -25 dBm available from 80 ns, 50 ohm source and load
Vsrc  src   0     dc 0 sin(0 35.57m 2.4g 80n)
Rsrc  src   rfin  50
Rload rfout 0     50

Xdut rfin rfout iref pa_en att0 att1 att2 vdd 0 biapa

.save v(src) v(rfout) v(pa_en) v(att0) v(att1) v(att2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* 32 points a cycle at 2.4 GHz
tran 13p 671.875n 80n 13p
wrdata ramp.txt v(src) v(rfout) v(pa_en) v(att0) v(att1) v(att2)
.endc
.end
