pv_comparator block testbench
* ------------------------------------------------------------------------------
* pv_comparator.sp  Request thresholds on the PV saw-tooth
* ------------------------------------------------------------------------------
.include ../../cells/pv_comparator.spice

.csparam vctlc={vdd}

vctl  vctl 0 {vdd}

* ------------------------------------------------------------------------------
* Bias and reference
* ------------------------------------------------------------------------------
* ideal source standing for the bias_mirror output, drawn from vctl
ibias  vctl ib_pvc 40n
vmref  vmpp_source 0 0.45
rmpp   vmpp_source vmpp 10k

* ------------------------------------------------------------------------------
* PV node
* ------------------------------------------------------------------------------
* Static thresholds first, on a 0.05 mV/us ramp up and down. Then the
* saw-tooth, a 1.5 mV/us rise and a 28 mV drop in 0.7 us, twice. The 100 nF
* node is driven through 1 ohm, and every threshold is read at the pin.
vpv   pv_source 0 pwl(0 0.455 160u 0.463 320u 0.455 340u 0.440
+                     360u 0.470 360.7u 0.442 380.7u 0.472 381.4u 0.444
+                     386u 0.4509)
rpv   pv_source pv 1
cpv   pv 0 100n

xcomp pv vmpp vctl 0 ib_pvc req pv_comparator

* next gate
cload req 0 5f

.control
set num_threads=1
save v(pv) v(vmpp) v(req) i(vctl)
tran 10n 386u 0 50n

let half = vctlc/2

* static thresholds
meas tran t_up when v(req)=half rise=1
meas tran v_up find v(pv) at=t_up
meas tran t_down when v(req)=half fall=1
meas tran v_down find v(pv) at=t_down
let thr_up_static_mv   = (v_up - 0.45)*1e3
let thr_down_static_mv = (v_down - 0.45)*1e3
let hysteresis_mv      = thr_up_static_mv - thr_down_static_mv

* rising trip after a drop, and its delay from the static threshold
meas tran t_rise when v(req)=half rise=1 td=361u
meas tran v_rise find v(pv) at=t_rise
meas tran m_rise find v(vmpp) at=t_rise
meas tran t_cross when v(pv)=v_up rise=1 td=361u
let trip_rise_mv = (v_rise - m_rise)*1e3
let delay_us     = (t_rise - t_cross)*1e6

* falling trip in the fast drop
meas tran t_fall when v(req)=half fall=1 td=360u
meas tran v_fall find v(pv) at=t_fall
meas tran m_fall find v(vmpp) at=t_fall
meas tran t_cross_down when v(pv)=v_down fall=1 td=360u
let trip_fall_mv  = (v_fall - m_fall)*1e3
let fall_delay_ns = (t_fall - t_cross_down)*1e9

meas tran ictl avg i(vctl) from=340u to=386u
let ivctl_ua = -ictl*1e6

echo "thr_up_static_mv = $&thr_up_static_mv"
echo "thr_down_static_mv = $&thr_down_static_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "delay_us = $&delay_us"
echo "fall_delay_ns = $&fall_delay_ns"
echo "ivctl_ua = $&ivctl_ua"
.endc
.end
