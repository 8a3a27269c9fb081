rail switch block testbench
* ------------------------------------------------------------------------------
* rail_switch.sp  Idle leakage, resistance and edges of the rail pair
* ------------------------------------------------------------------------------
.include ../../cells/rail_switch.spice

.csparam vbatc={vbat}
.csparam vddc={vdd}

* ==============================================================================
* Supplies, each through its own meter
* ==============================================================================
* lx_sw sits at the PV voltage while idle and armed, and 30 mV above the
* rail for the drain, so the pair's current gives its resistance.
vrail  rails  0      {vdd}
vrm    rails  rail   0
vbat   vbs    0      {vbat}
vbm    vbs    vbat   0
vlx    lxs    0      pwl(0 0.45 3.5u 0.45 3.5001u {vdd+0.03} 3.8u {vdd+0.03} 3.8001u 0.45)
vlm    lxs    lx_sw  0

* ==============================================================================
* Controls, 1 kohm and 100 ps edges
* ==============================================================================
* arm_rail rises at 3 us and falls at 3.85 us, pair_on is high from 3.55 us
* to 3.75 us.
varm   arm_s  0 pwl(0 0 3u 0 3.0001u {vbat} 3.85u {vbat} 3.8501u 0)
von    on_s   0 pwl(0 0 3.55u 0 3.5501u {vbat} 3.75u {vbat} 3.7501u 0)
rarm   arm_s  arm_rail 1k
ron    on_s   pair_on  1k

xrs    lx_sw rail vbat 0 pair_on arm_rail pair_off rail_switch

* zcs_core logic standing for the next stage
cpoff  pair_off 0 10f

.control
set num_threads=1
option method=gear
save i(vrm) i(vbm) i(vlm) v(pair_on) v(arm_rail) v(pair_off) v(xrs.gate_pair) v(lx_sw)
tran 0.1n 8u 0 1n

let half_bat = vbatc/2
let half_rail = vddc/2

* idle, arm_rail low, before the packet and 3 us after it
meas tran q_bat_idle integ i(vbm) from=1u to=2.9u
meas tran q_rail_idle integ i(vrm) from=1u to=2.9u
meas tran q_lx_idle integ i(vlm) from=1u to=2.9u
meas tran q_bat_after integ i(vbm) from=7u to=8u
meas tran q_rail_after integ i(vrm) from=7u to=8u
let idle_vbat_na = q_bat_idle/1.9u*1e9
let idle_rail_na = q_rail_idle/1.9u*1e9
let idle_lx_na = q_lx_idle/1.9u*1e9
let after_vbat_na = q_bat_after/1u*1e9
let after_rail_na = q_rail_after/1u*1e9

* armed with lx_sw at the PV voltage, gate at the rail
meas tran q_rail_armed integ i(vrm) from=3.3u to=3.5u
meas tran gate_armed_v find v(xrs.gate_pair) at=3.5u
let armed_rail_ua = q_rail_armed/0.2u*1e6

* resistance, 30 mV across the pair
meas tran i_pair find i(vlm) at=3.7u
let pair_ohm = 0.03/i_pair

* closing and opening edges
meas tran t_on when v(pair_on)=$&half_bat rise=1
meas tran t_gate_low when v(xrs.gate_pair)=$&half_rail fall=1 td=3.5u
meas tran t_off when v(pair_on)=$&half_bat fall=1
meas tran t_gate_high when v(xrs.gate_pair)=$&half_rail rise=1 td=3.7u
meas tran t_gate_90 when v(xrs.gate_pair)='0.9*vddc' rise=1 td=3.7u
meas tran t_pair_off when v(pair_off)=$&half_bat rise=1 td=3.7u
meas tran t_pair_on when v(pair_off)=$&half_bat fall=1 td=3.5u
let closing_ns = (t_gate_low - t_on)*1e9
let opening_ns = (t_gate_high - t_off)*1e9
let opening_90_ns = (t_gate_90 - t_off)*1e9
let pair_off_ns = (t_pair_off - t_off)*1e9
let pair_on_sense_ns = (t_pair_on - t_on)*1e9

* park after the sample
meas tran t_disarm when v(arm_rail)=$&half_bat fall=1
let park_level = vbatc - 0.1
meas tran t_park when v(xrs.gate_pair)=$&park_level rise=1 td=3.8u
let park_ns = (t_park - t_disarm)*1e9
meas tran pair_off_after find v(pair_off) at=7.9u
meas tran gate_after find v(xrs.gate_pair) at=7.9u

echo "idle_vbat_na = $&idle_vbat_na"
echo "idle_rail_na = $&idle_rail_na"
echo "idle_lx_na = $&idle_lx_na"
echo "after_vbat_na = $&after_vbat_na"
echo "after_rail_na = $&after_rail_na"
echo "armed_rail_ua = $&armed_rail_ua"
echo "gate_armed_v = $&gate_armed_v"
echo "pair_ohm = $&pair_ohm"
echo "closing_ns = $&closing_ns"
echo "opening_ns = $&opening_ns"
echo "opening_90_ns = $&opening_90_ns"
echo "pair_off_ns = $&pair_off_ns"
echo "pair_on_sense_ns = $&pair_on_sense_ns"
echo "park_ns = $&park_ns"
echo "pair_off_after = $&pair_off_after"
echo "gate_after_v = $&gate_after"
.endc

.end
