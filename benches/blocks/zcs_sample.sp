zcs sample latch block testbench
* ------------------------------------------------------------------------------
* zcs_sample.sp  Sample delay, known answers and idle current
* ------------------------------------------------------------------------------
.include ../../cells/sample_latch.spice

.param offset=0.05 mode=0
.csparam vbatc={vbat}
.csparam vddc={vdd}

* ==============================================================================
* Supplies and inputs
* ==============================================================================
* lx_sw sits offset above the output in use (below when negative). zen
* rises at 5 ns, the trigger at 20 ns, all through 1 kohm with 100 ps edges.
vrail  rail   0 {vdd}
vbat   vbat   0 {vbat}
vlx    lx_s   0 {mode > 0.5 ? vbat + offset : vdd + offset}
rlx    lx_s   lx_sw 10
clx    lx_sw  0 5p
vzen   zen_s  0 pwl(0 0 5n 0 5.1n {vbat})
vtrig  trig_s 0 pwl(0 0 20n 0 20.1n {vbat})
vmode  mode_s 0 {vbat*mode}
rzen   zen_s  zen 1k
rtrig  trig_s trigger 1k
rmode  mode_s bat_mode 1k

xsl    lx_sw rail vbat 0 zen bat_mode trigger cal_clk cal_sample cal_battery
+      sample_latch

* loads standing for the sequencer and the calibration logic
ccclk  cal_clk     0 10f
ccsmp  cal_sample  0 10f
ccbat  cal_battery 0 10f

.control
set num_threads=1
option method=gear

* results made before the first analysis outlive every plot
let half = vbatc/2
let sample_delay_ns = 0
let sample_lead_ns = 0
let sample_high = 0
let sample_low = 0
let battery_high = 0
let battery_flag = 0
let idle_na = 0
let energy_pj = 0
save v(cal_clk) v(cal_sample) v(cal_battery) v(trigger) i(vbat)
tran 0.01n 60n 0 0.05n
meas tran t_trig when v(trigger)=$&half rise=1
meas tran t_clk when v(cal_clk)=$&half rise=1
meas tran t_smp when v(cal_sample)=$&half rise=1
let sample_delay_ns = (t_clk - t_trig)*1e9
let sample_lead_ns = (t_clk - t_smp)*1e9
let sample_high = v(cal_sample)[length(time) - 1] gt half
meas tran q_idle integ i(vbat) from=1n to=4n
let idle_na = abs(q_idle)/3n*1e9
meas tran q_active integ i(vbat) from=18n to=40n
let energy_pj = abs(q_active)*vbatc*1e12

alterparam offset = -0.05
reset
save v(cal_clk) v(cal_sample) v(cal_battery) v(trigger)
tran 0.01n 60n 0 0.05n
let sample_low = v(cal_sample)[length(time) - 1] gt half

alterparam offset = 0.05
alterparam mode = 1
reset
save v(cal_clk) v(cal_sample) v(cal_battery) v(trigger)
tran 0.01n 60n 0 0.05n
let battery_high = v(cal_sample)[length(time) - 1] gt half
let battery_flag = v(cal_battery)[length(time) - 1] gt half

echo "sample_delay_ns = $&sample_delay_ns"
echo "sample_lead_ns = $&sample_lead_ns"
echo "sample_pos = $&sample_high"
echo "sample_neg = $&sample_low"
echo "sample_battery_pos = $&battery_high"
echo "cal_battery = $&battery_flag"
echo "idle_na = $&idle_na"
echo "sample_energy_pj = $&energy_pj"
.endc

.end
