rail_comparator block testbench
* ------------------------------------------------------------------------------
* rail_comparator.sp  Steering thresholds, decision time and current
* ------------------------------------------------------------------------------
.include ../../cells/rail_comparator.spice

.param vctl_level={vdd}
.param setpoint={vdd}
.param low={vdd-0.02}
.param high={vdd+0.02}
.csparam vctlc={vdd}
.csparam setc={vdd}

vctl  vctl 0 {vdd}

* ------------------------------------------------------------------------------
* Rail, reference and clock
* ------------------------------------------------------------------------------
* The rail rises 40 mV and falls back at 0.075 mV/us, 0.5 mV a decision
* at 150 kHz.
vrail  rail_source 0 pwl(0 {low} 10u {low} 543.3u {high} 1076.7u {low} 1096u {low})
rrail  rail_source rail 1
crail  rail 0 10u

vref   vref_source 0 {setpoint/2}
rref   vref_source vref 10k

* 1 us pulses, 150 kHz, through 1 kohm
ven    en_drive 0 {vdd}
ren    en_drive en 1k
vclk   clk_drive 0 pulse(0 {vctl_level} 5u 100p 100p 1u 6.6667u)
rclk   clk_drive clk 1k

* divider current read at the pin
vrpin  rail rail_pin 0

xrc rail_pin vref vctl 0 en clk bat rdy rail_comparator

* next gates
cbat  bat 0 5f
crdy  rdy 0 5f

* No start state is set. The rail sits 20 mV below the set point through the
* first decisions, which clear bat from either state, and the thresholds are
* read after them.

.control
set num_threads=1
save v(rail) v(clk) v(bat) v(rdy) i(vctl) i(vrpin)
tran 1n 1096u 0 5n

let half = vctlc/2

* thresholds at the decisions that flip bat
meas tran t_up when v(bat)=half rise=1 td=10u
meas tran r_up find v(rail) at=t_up
meas tran t_down when v(bat)=half fall=1 td=543.3u
meas tran r_down find v(rail) at=t_down
let thr_up_mv   = (r_up - setc)*1e3
let thr_down_mv = (r_down - setc)*1e3

* decision time, far from the threshold and at each flip
meas tran tc1 when v(clk)=half rise=1
meas tran tr1 when v(rdy)=half rise=1
let decide_ns = (tr1 - tc1)*1e9
meas tran tcu when v(clk)=half rise=1 td=t_up-2u
meas tran tru when v(rdy)=half rise=1 td=t_up-2u
let decide_flip_up_ns = (tru - tcu)*1e9
meas tran tcd when v(clk)=half rise=1 td=t_down-2u
meas tran trd when v(rdy)=half rise=1 td=t_down-2u
let decide_flip_down_ns = (trd - tcd)*1e9
let bat_flip_up_ns   = (t_up - tcu)*1e9
let bat_flip_down_ns = (t_down - tcd)*1e9
meas tran tf1 when v(clk)=half fall=1
meas tran trf1 when v(rdy)=half fall=1
let rdy_fall_ns = (trf1 - tf1)*1e9

* supply, between decisions and one decision's charge
meas tran i_quiet avg i(vctl) from=9u to=11.5u
meas tran q_cycle integ i(vctl) from=11.6u to=18.2667u
meas tran i_rail avg i(vrpin) from=9u to=11.5u
let i_static = -i_quiet
let q_decision = -q_cycle - i_static*6.6667e-6
let ivctl_static_ua = i_static*1e6
let ivctl_ua = (i_static + q_decision*60e3)*1e6
let charge_decision_fc = q_decision*1e15
let irail_ua = i_rail*1e6

echo "thr_up_mv = $&thr_up_mv"
echo "thr_down_mv = $&thr_down_mv"
echo "decide_ns = $&decide_ns"
echo "decide_flip_up_ns = $&decide_flip_up_ns"
echo "decide_flip_down_ns = $&decide_flip_down_ns"
echo "bat_flip_up_ns = $&bat_flip_up_ns"
echo "bat_flip_down_ns = $&bat_flip_down_ns"
echo "rdy_fall_ns = $&rdy_fall_ns"
echo "charge_decision_fc = $&charge_decision_fc"
echo "ivctl_static_ua = $&ivctl_static_ua"
echo "ivctl_ua = $&ivctl_ua"
echo "irail_ua = $&irail_ua"
.endc
.end
