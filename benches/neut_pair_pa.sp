biapa power pair alone, drains driven at 2.4 GHz
* ==============================================================================
* neut_pair_pa.sp: residual feedback of the power pair alone
* ==============================================================================

* The gates are held at the side current that biapa_bias sets at tt and 1.8 V
* (1.64 mA) by an ideal servo, which follows process and temperature as the
* replica does. The 1 F capacitor makes each bias node an AC ground, so the
* 0 V sources read the gate current alone.
.param idrain = 1.64m

* ------------------------------------------------------------------------------
* Differential drive
* ------------------------------------------------------------------------------

Hdm_sense  dm_sense  0  Vpa_dm_dp -1k
Edm_servo  dm_servo  0  value = {1e5*(idrain - v(dm_sense)/1k)}
Rdm_servo  dm_servo  vbpa      1k
Cdm_servo  vbpa      0         1

Vpa_dm_gp  vbpa      pa_dm_gp  0
Vpa_dm_gn  vbpa      pa_dm_gn  0
Vpa_dm_dp  pa_dm_dp  0         dc {vdd} ac 0.5
Vpa_dm_dn  pa_dm_dn  0         dc {vdd} ac 0.5 180
Xpa_dm     pa_dm_gp  pa_dm_gn  pa_dm_dp  pa_dm_dn  0 biapa_pa_pair

* ------------------------------------------------------------------------------
* Common-mode drive
* ------------------------------------------------------------------------------

Hcm_sense  cm_sense  0  Vpa_cm_dp -1k
Ecm_servo  cm_servo  0  value = {1e5*(idrain - v(cm_sense)/1k)}
Rcm_servo  cm_servo  vbpa_cm   1k
Ccm_servo  vbpa_cm   0         1

Vpa_cm_gp  vbpa_cm   pa_cm_gp  0
Vpa_cm_gn  vbpa_cm   pa_cm_gn  0
Vpa_cm_dp  pa_cm_dp  0         dc {vdd} ac 1
Vpa_cm_dn  pa_cm_dn  0         dc {vdd} ac 1
Xpa_cm     pa_cm_gp  pa_cm_gn  pa_cm_dp  pa_cm_dn  0 biapa_pa_pair

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

op
wrdata neut_op.txt v(vbpa) i(vpa_dm_dp) v(vbpa_cm) i(vpa_cm_dp)

ac lin 1 2.4g 2.4g
wrdata neut_ac.txt
+ v(pa_dm_dp) v(pa_dm_dn) i(vpa_dm_gp) i(vpa_dm_gn)
+ v(pa_cm_dp) v(pa_cm_dn) i(vpa_cm_gp) i(vpa_cm_gn)
.endc
.end
