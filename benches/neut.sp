biapa neutralization of both pairs, drains driven at 2.4 GHz
* ==============================================================================
* neut.sp: gate current of each pair with driven drains
* ==============================================================================

.include benches/chip_iref.spice

* supply and reference
Vdd   vdd   0     {vdd}
Xref  vdd   iref  vdd   0    chip_iref
Xbias iref  vdd   vbdrv vbpa vdd 0 biapa_bias

* The bias nodes carry no RF, so each pair sees its own bias at DC and its
* gates at AC ground through the 0 V sources that read the gate current.
Cbdrv vbdrv 0 1u
Cbpa  vbpa  0 1u

* ------------------------------------------------------------------------------
* Driver pair
* ------------------------------------------------------------------------------

* differential drive
Vdrv_dm_gp vbdrv     drv_dm_gp 0
Vdrv_dm_gn vbdrv     drv_dm_gn 0
Vdrv_dm_dp drv_dm_dp 0         dc {vdd} ac 0.5
Vdrv_dm_dn drv_dm_dn 0         dc {vdd} ac 0.5 180
Xdrv_dm    drv_dm_gp drv_dm_gn drv_dm_dp drv_dm_dn 0 biapa_drv_pair

* common-mode drive
Vdrv_cm_gp vbdrv     drv_cm_gp 0
Vdrv_cm_gn vbdrv     drv_cm_gn 0
Vdrv_cm_dp drv_cm_dp 0         dc {vdd} ac 1
Vdrv_cm_dn drv_cm_dn 0         dc {vdd} ac 1
Xdrv_cm    drv_cm_gp drv_cm_gn drv_cm_dp drv_cm_dn 0 biapa_drv_pair

* ------------------------------------------------------------------------------
* Power pair
* ------------------------------------------------------------------------------

* differential drive
Vpa_dm_gp  vbpa      pa_dm_gp  0
Vpa_dm_gn  vbpa      pa_dm_gn  0
Vpa_dm_dp  pa_dm_dp  0         dc {vdd} ac 0.5
Vpa_dm_dn  pa_dm_dn  0         dc {vdd} ac 0.5 180
Xpa_dm     pa_dm_gp  pa_dm_gn  pa_dm_dp  pa_dm_dn  0 biapa_pa_pair

* common-mode drive
Vpa_cm_gp  vbpa      pa_cm_gp  0
Vpa_cm_gn  vbpa      pa_cm_gn  0
Vpa_cm_dp  pa_cm_dp  0         dc {vdd} ac 1
Vpa_cm_dn  pa_cm_dn  0         dc {vdd} ac 1
Xpa_cm     pa_cm_gp  pa_cm_gn  pa_cm_dp  pa_cm_dn  0 biapa_pa_pair

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* bias, for the log
op
wrdata neut_op.txt v(vbdrv) v(vbpa) i(vdrv_dm_dp) i(vpa_dm_dp)

* Each source's current flows from its first node through the source, so
* the gate sources read the current into the gates.
ac lin 1 2.4g 2.4g
wrdata neut_ac.txt
+ v(drv_dm_dp) v(drv_dm_dn) i(vdrv_dm_gp) i(vdrv_dm_gn)
+ v(drv_cm_dp) v(drv_cm_dn) i(vdrv_cm_gp) i(vdrv_cm_gn)
+ v(pa_dm_dp)  v(pa_dm_dn)  i(vpa_dm_gp)  i(vpa_dm_gn)
+ v(pa_cm_dp)  v(pa_cm_dn)  i(vpa_cm_gp)  i(vpa_cm_gn)
.endc
.end
