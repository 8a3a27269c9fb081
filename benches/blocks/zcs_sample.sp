zcs sample latch block testbench
* ------------------------------------------------------------------------------
* zcs_sample.sp  Sample timing, known answers, clearing and idle current
* ------------------------------------------------------------------------------
.include ../../cells/sample_latch.spice

.param offset=0.05 mode=0 twidth=2n
.csparam vbatc={vbat}
.csparam vddc={vdd}

* ==============================================================================
* Supplies and inputs
* ==============================================================================
* lx_sw sits offset above the output in use (below when negative). zen
* rises at 5 ns and falls at 50 ns. The trigger is a 2 ns pulse at 20 ns,
* shorter than the packet's, so the sample clock must hold on its own; a
* last run sends a 50 ps pulse, which must not start a sample.
vrail  rail   0 {vdd}
vbat   vbs    0 {vbat}
vbm    vbs    vbat 0
vlx    lx_s   0 {mode > 0.5 ? vbat + offset : vdd + offset}
rlx    lx_s   lx_sw 50
clx    lx_sw  0 5p
vzen   zen_s  0 pwl(0 0 5n 0 5.1n {vbat} 50n {vbat} 50.1n 0)
vtrig  trig_s 0 pwl(0 0 20n 0 20.1n {vbat} {20n+twidth} {vbat} {20.1n+twidth} 0)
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
let clock_delay_ns = 0
let sample_lead_ns = 0
let sample_high = 0
let sample_low = 0
let battery_high = 0
let battery_low = 0
let battery_flag = 0
let rail_flag = 0
let held = 0
let cleared = 0
let idle_na = 0
let energy_pj = 0
let dip_v = 0
let glitch = 0

* rail drain, lx_sw above the rail
save v(cal_clk) v(cal_sample) v(cal_battery) v(trigger) i(vbm) v(xsl.clk) v(xsl.out_p) v(xsl.out_n)
tran 0.01n 70n 0 0.05n
meas tran t_trig when v(trigger)=$&half rise=1
meas tran t_sclk when v(xsl.clk)=$&half rise=1
meas tran t_clk when v(cal_clk)=$&half rise=1
meas tran t_smp when v(cal_sample)=$&half rise=1
meas tran dip min v(xsl.out_p) from=20n to=45n
let clock_delay_ns = (t_sclk - t_trig)*1e9
let sample_delay_ns = (t_clk - t_trig)*1e9
let sample_lead_ns = (t_clk - t_smp)*1e9
let dip_v = dip
meas tran smp_end find v(cal_sample) at=45n
meas tran clk_end find v(cal_clk) at=45n
let sample_high = smp_end gt half
let held = clk_end gt half
meas tran clk_clear find v(cal_clk) at=65n
meas tran smp_clear find v(cal_sample) at=65n
let cleared = (clk_clear lt half) & (smp_clear lt half)
meas tran bat_rail find v(cal_battery) at=45n
let rail_flag = bat_rail gt half
meas tran q_idle integ i(vbm) from=1n to=4n
let idle_na = q_idle/3n*1e9
meas tran q_active integ i(vbm) from=18n to=48n
let energy_pj = q_active*vbatc*1e12

* rail drain, lx_sw below the rail
alterparam offset = -0.05
reset
save v(cal_clk) v(cal_sample) v(cal_battery)
tran 0.01n 70n 0 0.05n
meas tran smp_end find v(cal_sample) at=45n
meas tran clk_end find v(cal_clk) at=45n
let sample_low = (smp_end gt half) | (clk_end lt half)

* battery drain, 25 mV either side of the trip, which is set about 20 mV
* under vbat
alterparam offset = 0.005
alterparam mode = 1
reset
save v(cal_clk) v(cal_sample) v(cal_battery)
tran 0.01n 70n 0 0.05n
meas tran smp_end find v(cal_sample) at=45n
meas tran bat_end find v(cal_battery) at=45n
let battery_high = smp_end gt half
let battery_flag = bat_end gt half

alterparam offset = -0.045
reset
save v(cal_clk) v(cal_sample) v(cal_battery)
tran 0.01n 70n 0 0.05n
meas tran smp_end find v(cal_sample) at=45n
meas tran clk_end find v(cal_clk) at=45n
let battery_low = (smp_end gt half) | (clk_end lt half)

* a 50 ps trigger pulse, as the zcs glue makes when a drain starts
alterparam twidth = 0.05n
alterparam mode = 0
alterparam offset = 0.05
reset
save v(cal_clk) v(cal_sample) v(cal_battery)
tran 0.01n 70n 0 0.05n
meas tran clk_end find v(cal_clk) at=45n
let glitch = clk_end gt half

echo "clock_delay_ns = $&clock_delay_ns"
echo "sample_delay_ns = $&sample_delay_ns"
echo "sample_lead_ns = $&sample_lead_ns"
echo "losing_side_min_v = $&dip_v"
echo "sample_pos = $&sample_high"
echo "sample_neg = $&sample_low"
echo "sample_battery_pos = $&battery_high"
echo "sample_battery_neg = $&battery_low"
echo "cal_battery = $&battery_flag"
echo "cal_battery_rail = $&rail_flag"
echo "clock_held = $&held"
echo "cleared = $&cleared"
echo "glitch_sampled = $&glitch"
echo "idle_na = $&idle_na"
echo "sample_energy_pj = $&energy_pj"
.endc

.end
