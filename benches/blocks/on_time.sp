on_time block testbench
* ------------------------------------------------------------------------------
* on_time.sp  One-shot interval, recharge and supply current
* ------------------------------------------------------------------------------
.include ../../cells/on_time.spice

.param vctl_level={vdd}
.csparam vctlc={vdd}

vctl  vctl 0 {vdd}

* ideal source standing for the bias_mirror output, drawn from vctl
ibias vctl ib_ot 60n

* ------------------------------------------------------------------------------
* Start pulses through 1 kohm, 100 ps edges
* ------------------------------------------------------------------------------
* 750 ns high, then 100 ns low before a second pulse to check the recharge,
* then one pulse in a 60 kHz period and a long one for the held state.
vstart drive 0 pwl(0 0 1u 0 1.0001u {vctl_level} 1.75u {vctl_level} 1.7501u 0
+                  1.85u 0 1.8501u {vctl_level} 2.6u {vctl_level} 2.6001u 0
+                  18.333u 0 18.3331u {vctl_level} 19.083u {vctl_level} 19.0831u 0
+                  35u 0 35.0001u {vctl_level} 40u {vctl_level} 40.0001u 0)
rstart drive start 1k

xshot start done vctl 0 ib_ot on_time

* next gate
cload done 0 5f

.control
set num_threads=1
save v(start) v(done) v(xshot.ramp) v(xshot.level) i(vctl)
tran 1n 41u 0 5n

let half = vctlc/2

* interval, first pulse, after a 100 ns gap, and in a normal period
meas tran ts1 when v(start)=half rise=1
meas tran td1 when v(done)=half rise=1
meas tran ts2 when v(start)=half rise=2
meas tran td2 when v(done)=half rise=2
meas tran ts3 when v(start)=half rise=3
meas tran td3 when v(done)=half rise=3
let ton_first_ns = (td1 - ts1)*1e9
let ton_gap_ns   = (td2 - ts2)*1e9
let ton_ns       = (td3 - ts3)*1e9

* reset after a normal pulse: done low and the capacitor back to 95 %
let level95 = 0.95*vctlc
meas tran tf3 when v(start)=half fall=3
meas tran tdf3 when v(done)=half fall=3
meas tran tr3 when v(xshot.ramp)=level95 rise=1 td=19.084u
let done_fall_ns = (tdf3 - tf3)*1e9
let reset_ns     = (tr3 - tf3)*1e9

* threshold at rest before the first start, from the operating point
meas tran level_rest find v(xshot.level) at=0.9u
let level_idle_mv = level_rest*1e3

* supply, idle, held and one 60 kHz period
meas tran i_idle avg i(vctl) from=10u to=17u
meas tran i_held avg i(vctl) from=37u to=39.5u
meas tran i_period avg i(vctl) from=18u to=34.667u
let ivctl_idle_ua = -i_idle*1e6
let ivctl_held_ua = -i_held*1e6
let ivctl_ua      = -i_period*1e6

echo "ton_ns = $&ton_ns"
echo "ton_first_ns = $&ton_first_ns"
echo "ton_gap_ns = $&ton_gap_ns"
echo "done_fall_ns = $&done_fall_ns"
echo "reset_ns = $&reset_ns"
echo "level_idle_mv = $&level_idle_mv"
echo "ivctl_idle_ua = $&ivctl_idle_ua"
echo "ivctl_held_ua = $&ivctl_held_ua"
echo "ivctl_ua = $&ivctl_ua"
.endc
.end
