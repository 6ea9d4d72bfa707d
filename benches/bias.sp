biapa_bias side currents set at the centre taps
* ==============================================================================
* bias.sp: side currents of both pairs after pa_en rises, and after it falls
* ==============================================================================

.include benches/chip_iref.spice

* supply and the chip's gated reference, pa_en rising at 100 ns and
* falling at 1.2 us
Vdd   vdd   0     {vdd}
Ven   pa_en 0     dc 0 pwl(0 0 100n 0 101n {vdd} 1.2u {vdd} 1.201u 0)
Xref  pa_en iref  vdd 0 chip_iref

Xdut  iref  pa_en ctd ctp vdd 0 biapa_bias

* centre-tap decoupling, damped, as in the chain
Xcdt  ctd   ndt   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xrdt  ndt   0     sky130_fd_pr__res_generic_po W=5 L=10
Xcpt  ctp   npt   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xrpt  npt   0     sky130_fd_pr__res_generic_po W=5 L=10

* ------------------------------------------------------------------------------
* One side of each pair
* ------------------------------------------------------------------------------

* Each side's drain is held at its tap's voltage, which is the replica's own
* drain voltage, so the side current reads the mirror ratio alone. The 0 V
* sources read the currents.
Edrv  edrv  0     ctd 0 1
Vdrv  edrv  ddrv  0
Xdrv  ddrv  ctd   0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=12
+ ad=6.96 as=8.12 pd=51.48 ps=60.06
Epa   epa   0     ctp 0 1
Vpa   epa   dpa   0
Xpa   dpa   ctp   0 0 sky130_fd_pr__nfet_01v8 L=0.18 W=160 nf=40
+ ad=23.2 as=24.36 pd=171.6 ps=180.18

* the same sides with drains at vdd, as the windings hold them in the chain
Vdrvv vdd   ddrvv 0
Xdrvv ddrvv ctd   0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=12
+ ad=6.96 as=8.12 pd=51.48 ps=60.06
Vpav  vdd   dpav  0
Xpav  dpav  ctp   0 0 sky130_fd_pr__nfet_01v8 L=0.18 W=160 nf=40
+ ad=23.2 as=24.36 pd=171.6 ps=180.18

.save i(vdrv) i(vpa) i(vdrvv) i(vpav) v(ctd) v(ctp)

.control
set num_threads=1

* iref times the mirror ratios, 4.11 mA and 1.14 mA
let iref = 50u
let drv_target = iref*2/7*24*12
let pa_target = iref*2/7*4*20

tran 1n 1.8u

* The on currents are averaged over the 200 ns before pa_en falls, long
* after the taps' few-ns settling, and a run that stopped early prints no
* figures.
let tend = time[length(time) - 1]
if tend < 1.799u
    echo "bias: the transient stopped at $&tend s"
    quit 1
end
linearize i(vdrv) i(vpa) i(vdrvv) i(vpav) v(ctd) v(ctp)
let first = floor(1.0u/1n + 0.5)
let last = floor(1.2u/1n + 0.5) - 1
let off_first = floor(1.7u/1n + 0.5)
let off_last = length(time) - 1

let drv_side = mean(i(vdrv)[first,last])
let pa_side = mean(i(vpa)[first,last])
let drv_error = 100*(drv_side - drv_target)/drv_target
let pa_error = 100*(pa_side - pa_target)/pa_target
let side_error = abs(drv_error)
if abs(pa_error) > side_error
    let side_error = abs(pa_error)
end

let drv_ma = drv_side*1e3
let pa_ma = pa_side*1e3
let drv_vdd_ma = mean(i(vdrvv)[first,last])*1e3
let pa_vdd_ma = mean(i(vpav)[first,last])*1e3
let ctd_v = mean(v(ctd)[first,last])
let ctp_v = mean(v(ctp)[first,last])

* 500 to 600 ns after pa_en falls: both pairs' current, twice one side of
* each with its drain at vdd, and the higher tap voltage
let off_pairs = 2*(mean(i(vdrvv)[off_first,off_last]) + mean(i(vpav)[off_first,off_last]))
let off_pairs_ua = off_pairs*1e6
let off_ctd = mean(v(ctd)[off_first,off_last])
let off_ctp = mean(v(ctp)[off_first,off_last])
let off_tap_mv = 1e3*off_ctd
if off_ctp > off_ctd
    let off_tap_mv = 1e3*off_ctp
end

echo "drv_ma = $&drv_ma"
echo "pa_ma = $&pa_ma"
echo "drv_error_pct = $&drv_error"
echo "pa_error_pct = $&pa_error"
echo "side_error_pct = $&side_error"
echo "drv_vdd_ma = $&drv_vdd_ma"
echo "pa_vdd_ma = $&pa_vdd_ma"
echo "ctd_v = $&ctd_v"
echo "ctp_v = $&ctp_v"
echo "off_pairs_ua = $&off_pairs_ua"
echo "off_tap_mv = $&off_tap_mv"
.endc
.end
