* ==============================================================================
* biapa.spice: biapa transmit driver top level
* ==============================================================================

.include biapa_xfmr.spice
.include biapa_balun_in.spice
.include biapa_interstage.spice
.include biapa_balun_out.spice

.subckt biapa rfin rfout iref pa_en att0 att1 att2 vdd vss

* gain step and signal path
Xatt  rfin rfa  att0 att1 att2 vdd vss    biapa_atten
Xbin  rfa  gdp gdn ctd vss                biapa_balun_in
Xdrv  gdp  gdn ddp ddn vss                biapa_drv_pair
Xist  ddp  ddn vdd gpp gpn ctp vss        biapa_interstage
Xpa   gpp  gpn dpp dpn vss                biapa_pa_pair
Xbout dpp  dpn vdd rfout vss              biapa_balun_out

* bias
Xbias iref pa_en ctd ctp vdd vss          biapa_bias

* centre-tap decoupling, damped
Xcdt  ctd  ndt sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xrdt  ndt  vss sky130_fd_pr__res_generic_po W=5 L=10
Xcpt  ctp  npt sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xrpt  npt  vss sky130_fd_pr__res_generic_po W=5 L=10

* supply decoupling, damped
Xcvd1 vdd  nvd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcvd2 vdd  nvd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcvd3 vdd  nvd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcvd4 vdd  nvd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcvd5 vdd  nvd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcvd6 vdd  nvd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcvd7 vdd  nvd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcvd8 vdd  nvd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xrvd  nvd  vss sky130_fd_pr__res_generic_po W=20 L=2
.ends biapa
