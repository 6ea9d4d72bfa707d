biapa driver pair alone, drains driven at 2.4 GHz
* ==============================================================================
* neut_pair_drv.sp: residual feedback of the driver pair alone
* ==============================================================================

* The gates are held at the side current that biapa_bias sets at tt and 1.8 V
* (5.13 mA) by an ideal servo, which follows process and temperature as the
* replica does. The 1 F capacitor makes each bias node an AC ground, so the
* 0 V sources read the gate current alone.
.param idrain = 5.13m

* ------------------------------------------------------------------------------
* Differential drive
* ------------------------------------------------------------------------------

Hdm_sense  dm_sense  0  Vdrv_dm_dp -1k
Edm_servo  dm_servo  0  value = {1e5*(idrain - v(dm_sense)/1k)}
Rdm_servo  dm_servo  vbdrv     1k
Cdm_servo  vbdrv     0         1

Vdrv_dm_gp vbdrv     drv_dm_gp 0
Vdrv_dm_gn vbdrv     drv_dm_gn 0
Vdrv_dm_dp drv_dm_dp 0         dc {vdd} ac 0.5
Vdrv_dm_dn drv_dm_dn 0         dc {vdd} ac 0.5 180
Xdrv_dm    drv_dm_gp drv_dm_gn drv_dm_dp drv_dm_dn 0 biapa_drv_pair

* ------------------------------------------------------------------------------
* Common-mode drive
* ------------------------------------------------------------------------------

Hcm_sense  cm_sense  0  Vdrv_cm_dp -1k
Ecm_servo  cm_servo  0  value = {1e5*(idrain - v(cm_sense)/1k)}
Rcm_servo  cm_servo  vbdrv_cm  1k
Ccm_servo  vbdrv_cm  0         1

Vdrv_cm_gp vbdrv_cm  drv_cm_gp 0
Vdrv_cm_gn vbdrv_cm  drv_cm_gn 0
Vdrv_cm_dp drv_cm_dp 0         dc {vdd} ac 1
Vdrv_cm_dn drv_cm_dn 0         dc {vdd} ac 1
Xdrv_cm    drv_cm_gp drv_cm_gn drv_cm_dp drv_cm_dn 0 biapa_drv_pair

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

op
wrdata neut_op.txt v(vbdrv) i(vdrv_dm_dp) v(vbdrv_cm) i(vdrv_cm_dp)

ac lin 1 2.4g 2.4g
wrdata neut_ac.txt
+ v(drv_dm_dp) v(drv_dm_dn) i(vdrv_dm_gp) i(vdrv_dm_gn)
+ v(drv_cm_dp) v(drv_cm_dn) i(vdrv_cm_gp) i(vdrv_cm_gn)
.endc
.end
