bias_mirror block testbench
* ------------------------------------------------------------------------------
* bias_mirror.sp  Output currents across pin voltage
* ------------------------------------------------------------------------------
.include ../../cells/bias_mirror.spice

.param vctl_level={vdd}
.param vtop={vdd-0.35}
.csparam vctlc={vdd}

vctl  vctl 0 {vdd}

* ------------------------------------------------------------------------------
* Reference current and output pins
* ------------------------------------------------------------------------------
iref  vctl ibias 100n

* pins stepped through 0, 0.3, 0.45, 0.6 V and vctl - 0.35 V, 20 us each
vpin  pin 0 pwl(0 0 20u 0 20.1u 0.3 40u 0.3 40.1u 0.45 60u 0.45 60.1u 0.6
+                80u 0.6 80.1u {vtop} 100u {vtop})
vzcs  ib_zcs pin 0
vpvc  ib_pvc pin 0
vrc   ib_rc  pin 0
vota  ib_ota pin 0
votb  ib_otb pin 0

xbias ibias vctl 0 ib_pvc ib_rc ib_ota ib_otb ib_zcs bias_mirror

.control
set num_threads=1
save i(vctl) i(vzcs) i(vpvc) i(vrc) i(vota) i(votb) v(ibias)
tran 100n 100u 0 500n

* each step measured over its last 5 us
meas tran zcs_0   avg i(vzcs) from=15u to=20u
meas tran zcs_30  avg i(vzcs) from=35u to=40u
meas tran zcs_45  avg i(vzcs) from=55u to=60u
meas tran zcs_60  avg i(vzcs) from=75u to=80u
meas tran zcs_top avg i(vzcs) from=95u to=100u
meas tran pvc_0   avg i(vpvc) from=15u to=20u
meas tran pvc_45  avg i(vpvc) from=55u to=60u
meas tran pvc_top avg i(vpvc) from=95u to=100u
meas tran ota_0   avg i(vota) from=15u to=20u
meas tran ota_45  avg i(vota) from=55u to=60u
meas tran ota_top avg i(vota) from=95u to=100u
meas tran otb_45  avg i(votb) from=55u to=60u
meas tran rc_45   avg i(vrc)  from=55u to=60u
meas tran ictl_45 avg i(vctl) from=55u to=60u

let ib_zcs_na      = zcs_45*1e9
let ib_zcs_min_na  = min(vecmin(zcs_30), vecmin(zcs_60))*1e9
let ib_zcs_max_na  = max(vecmax(zcs_30), vecmax(zcs_60))*1e9
let ib_zcs_at0_na  = zcs_0*1e9
let ib_zcs_top_na  = zcs_top*1e9
let ib_pvc_na      = pvc_45*1e9
let ib_pvc_at0_na  = pvc_0*1e9
let ib_pvc_top_na  = pvc_top*1e9
let ib_ota_na      = ota_45*1e9
let ib_ota_at0_na  = ota_0*1e9
let ib_ota_top_na  = ota_top*1e9
let ib_otb_na      = otb_45*1e9
let ib_rc_na       = rc_45*1e9
let ivctl_total_ua = -ictl_45*1e6
let ivctl_own_ua   = (-ictl_45 - zcs_45 - pvc_45 - ota_45 - otb_45 - rc_45)*1e6
echo "ib_zcs_na = $&ib_zcs_na"
echo "ib_zcs_min_na = $&ib_zcs_min_na"
echo "ib_zcs_max_na = $&ib_zcs_max_na"
echo "ib_zcs_at0_na = $&ib_zcs_at0_na"
echo "ib_zcs_top_na = $&ib_zcs_top_na"
echo "ib_pvc_na = $&ib_pvc_na"
echo "ib_pvc_at0_na = $&ib_pvc_at0_na"
echo "ib_pvc_top_na = $&ib_pvc_top_na"
echo "ib_ota_na = $&ib_ota_na"
echo "ib_ota_at0_na = $&ib_ota_at0_na"
echo "ib_ota_top_na = $&ib_ota_top_na"
echo "ib_otb_na = $&ib_otb_na"
echo "ib_rc_na = $&ib_rc_na"
echo "ivctl_total_ua = $&ivctl_total_ua"
echo "ivctl_own_ua = $&ivctl_own_ua"
.endc
.end
