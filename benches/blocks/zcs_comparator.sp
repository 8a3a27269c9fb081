zero-current comparator block testbench
* ------------------------------------------------------------------------------
* zcs_comparator.sp  Trip threshold, delay, trim step and supply currents
* ------------------------------------------------------------------------------
.include ../../cells/zero_current_comparator.spice
.include ../../cells/trim_dac.spice

.param mode=0 code=16 enable=1 start=1 slope=0.15e6 tgo=10n
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
.csparam vbatc={vbat}
.csparam vddc={vdd}

* ==============================================================================
* Supplies, bias and lx_sw
* ==============================================================================
* lx_sw is swept around the output in use, or falls from above the
* threshold at the slope of a drain (0.15 mV/ns across the rail pair, 0.073
* mV/ns across Mbat). The bias diode stands for the one in zcs_core.
vrail  rail   0 {vdd}
vbat   vbat   0 {vbat}
vctl   vctl   0 {vdd}
vlx    lx_base 0 {vdd}
vramp  lx_sw  lx_base pwl(0 0 {tgo+10n} 0 {tgo+1010n} {-slope*1u})
izcs   vctl   nb 100n
xbias1 nb nb mid 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4 ad=0.29 as=0.435
+      pd=3.16 ps=4.74
xbias2 mid nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4 ad=0.29 as=0.435
+      pd=3.16 ps=4.74

* ==============================================================================
* Enables and code bits, 1 kohm each
* ==============================================================================
* enables and drain command rise at 10 ns in the delay runs (start=0)
ven    en_s   0 pwl(0 {vbat*enable*start} 10n {vbat*enable*start}
+                   10.2n {vbat*enable})
vron   er_s   0 pwl(0 {vbat*enable*start*(1-mode)} 10n {vbat*enable*start*(1-mode)}
+                   10.2n {vbat*enable*(1-mode)})
vbon   eb_s   0 pwl(0 {vbat*enable*start*mode} 10n {vbat*enable*start*mode}
+                   10.2n {vbat*enable*mode})
ren    en_s   en 1k
rer    er_s   en_rail 1k
reb    eb_s   en_bat 1k
vb4    b4_s   0 {vbat*b4}
vb3    b3_s   0 {vbat*b3}
vb2    b2_s   0 {vbat*b2}
vb1    b1_s   0 {vbat*b1}
vb0    b0_s   0 {vbat*b0}
rb4    b4_s   b4 1k
rb3    b3_s   b3 1k
rb2    b2_s   b2 1k
rb1    b1_s   b1 1k
rb0    b0_s   b0 1k

* the drain command rises at tgo, so the inputs are switched in
vgo    go_s   0 pwl(0 {vbat*enable*start} {tgo} {vbat*enable*start}
+                   {tgo+0.2n} {vbat*enable})
vgon   gon_s  0 pwl(0 {vbat*(1-enable*start)} {tgo} {vbat*(1-enable*start)}
+                   {tgo+0.2n} {vbat*(1-enable)})
rgo    go_s   go   1k
rgon   gon_s  go_n 1k
xcmp   lx_sw rail vbat 0 nb en en_rail en_bat go go_n
+      tap_rail tap_bat trip zero_current_comparator
xdac   tap_rail tap_bat nb vbat 0 en_rail en_bat b4 b3 b2 b1 b0 b4 b3 b2 b1 b0
+      trim_dac

* next stage: the stop gate of zcs_core
ctrip  trip 0 5f

.options method=gear

.control
set num_threads=1

* results made before the first analysis outlive every plot
let half = vbatc/2
let lo = 0
let hi = 0
let v_set = 0
let rail_code0_mv = 0
let rail_code16_mv = 0
let rail_code31_mv = 0
let bat_code0_mv = 0
let bat_code16_mv = 0
let bat_code31_mv = 0
let rail_leg_ua = 0
let rail_lx_ua = 0
let rail_vbat_ua = 0
let bat_leg_ua = 0
let bat_lx_ua = 0
let idle_na = 0
let rail_step_mv = 0
let bat_step_mv = 0
let rail_delay_ns = 0
let bat_delay_ns = 0
let rail_drain_delay_ns = 0
let bat_drain_delay_ns = 0
let v_start = 0
let t_cross = 0

* ------------------------------------------------------------------------------
* Thresholds at codes 0, 16 and 31 of each leg
* ------------------------------------------------------------------------------
* The threshold is lx_sw above the output in use where trip falls.
alterparam mode = 0
alterparam code = 0
reset
let lo = vddc - 0.08
let hi = vddc + 0.08
dc vlx $&lo $&hi 0.0002
meas dc v_trip when v(trip)=$&half cross=last
let rail_code0_mv = (v_trip - vddc)*1e3

alterparam code = 16
reset
dc vlx $&lo $&hi 0.0002
meas dc v_trip when v(trip)=$&half cross=last
let rail_code16_mv = (v_trip - vddc)*1e3

alterparam code = 31
reset
dc vlx $&lo $&hi 0.0002
meas dc v_trip when v(trip)=$&half cross=last
let rail_code31_mv = (v_trip - vddc)*1e3

alterparam mode = 1
alterparam code = 0
reset
let lo = vbatc - 0.02
let hi = vbatc + 0.07
dc vlx $&lo $&hi 0.0001
meas dc v_trip when v(trip)=$&half cross=last
let bat_code0_mv = (v_trip - vbatc)*1e3

alterparam code = 16
reset
dc vlx $&lo $&hi 0.0001
meas dc v_trip when v(trip)=$&half cross=last
let bat_code16_mv = (v_trip - vbatc)*1e3

alterparam code = 31
reset
dc vlx $&lo $&hi 0.0001
meas dc v_trip when v(trip)=$&half cross=last
let bat_code31_mv = (v_trip - vbatc)*1e3

* ------------------------------------------------------------------------------
* Delay at code 16, from lx_sw crossing the threshold to trip rising
* ------------------------------------------------------------------------------
* The comparator starts idle, its drain starts at 10 ns with lx_sw 30 mV
* (rail) or 10 mV (battery) above the threshold, and lx_sw starts to fall
* at 20 ns.
alterparam mode = 0
alterparam code = 16
alterparam start = 0
alterparam slope = 0.15e6
let v_start = vddc + rail_code16_mv/1000 + 0.03
reset
alter vlx dc = $&v_start
tran 0.2n 1000n
meas tran t_trip when v(trip)=$&half rise=1
let t_cross = 20e-9 + 0.03/0.15e6
let rail_delay_ns = (t_trip - t_cross)*1e9

alterparam mode = 1
alterparam slope = 0.073e6
let v_start = vbatc + bat_code16_mv/1000 + 0.01
reset
alter vlx dc = $&v_start
tran 0.2n 800n
meas tran t_trip when v(trip)=$&half rise=1
let t_cross = 20e-9 + 0.01/0.073e6
let bat_delay_ns = (t_trip - t_cross)*1e9

* Drain delays: as above, but the drain starts 390 ns after enable, as in
* a packet, so the bias has settled and only the inputs are switched in.
alterparam tgo = 400n
alterparam mode = 0
alterparam slope = 0.15e6
let v_start = vddc + rail_code16_mv/1000 + 0.03
reset
alter vlx dc = $&v_start
tran 0.2n 1400n
meas tran t_trip when v(trip)=$&half rise=1
let t_cross = 410e-9 + 0.03/0.15e6
let rail_drain_delay_ns = (t_trip - t_cross)*1e9

alterparam mode = 1
alterparam slope = 0.073e6
let v_start = vbatc + bat_code16_mv/1000 + 0.01
reset
alter vlx dc = $&v_start
tran 0.2n 1200n
meas tran t_trip when v(trip)=$&half rise=1
let t_cross = 410e-9 + 0.01/0.073e6
let bat_drain_delay_ns = (t_trip - t_cross)*1e9
alterparam tgo = 10n
alterparam start = 1
alterparam slope = 0.15e6

* ------------------------------------------------------------------------------
* Supply currents, enabled at code 16 and lx_sw 20 mV up, then idle
* ------------------------------------------------------------------------------
alterparam mode = 0
alterparam code = 16
reset
let v_set = vddc + 0.02
alter vlx dc = $&v_set
op
let rail_leg_ua = -i(vrail)*1e6
let rail_lx_ua = -i(vlx)*1e6
let rail_vbat_ua = -i(vbat)*1e6

alterparam mode = 1
reset
let v_set = vbatc + 0.005
alter vlx dc = $&v_set
op
let bat_leg_ua = -i(vbat)*1e6
let bat_lx_ua = -i(vlx)*1e6

alterparam enable = 0
reset
op
let idle_na = (abs(i(vrail)) + abs(i(vlx)) + abs(i(vbat)))*1e9


echo "rail_code0_mv = $&rail_code0_mv"
echo "rail_code16_mv = $&rail_code16_mv"
echo "rail_code31_mv = $&rail_code31_mv"
let rail_step_mv = (rail_code0_mv - rail_code31_mv)/31
echo "rail_step_mv = $&rail_step_mv"
echo "bat_code0_mv = $&bat_code0_mv"
echo "bat_code16_mv = $&bat_code16_mv"
echo "bat_code31_mv = $&bat_code31_mv"
let bat_step_mv = (bat_code0_mv - bat_code31_mv)/31
echo "bat_step_mv = $&bat_step_mv"
echo "rail_delay_ns = $&rail_delay_ns"
echo "bat_delay_ns = $&bat_delay_ns"
echo "rail_drain_delay_ns = $&rail_drain_delay_ns"
echo "bat_drain_delay_ns = $&bat_drain_delay_ns"
echo "rail_mode_rail_ua = $&rail_leg_ua"
echo "rail_mode_lx_ua = $&rail_lx_ua"
echo "rail_mode_vbat_ua = $&rail_vbat_ua"
echo "bat_mode_vbat_ua = $&bat_leg_ua"
echo "bat_mode_lx_ua = $&bat_lx_ua"
echo "idle_na = $&idle_na"
.endc

.end
