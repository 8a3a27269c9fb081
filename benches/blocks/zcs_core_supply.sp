zcs core supply testbench
* ------------------------------------------------------------------------------
* zcs_core_supply.sp  Idle, enabled and switching supply currents
* ------------------------------------------------------------------------------
.include ../../cells/zcs_core.spice

.csparam vbatc={vbat}
.csparam vddc={vdd}

* ==============================================================================
* Supplies, each through its own meter
* ==============================================================================
* lx_sw is held at the rail through 1 ohm, so the pair carries no current
* and the rail meter sees only the gate charge of the pair.
vrail  rails  0      {vdd}
vrm    rails  rail   0
crail  rail   0      1n
vbat   vbs    0      {vbat}
vbm    vbs    vbat   0
cbat   vbat   0      1n
vctl   vctl   0      {vdd}
izcs   vctl   ib_zcs 100n
vlx    lxs    0      {vdd}
rlx    lxs    lx_sw  1

* ==============================================================================
* Controls, 1 kohm and 100 ps edges
* ==============================================================================
* zen rises at 1 us, rail_go at 1.4 us and falls at 1.6 us, zen falls at
* 1.8 us. The battery switch is not fitted, so bat_off is held high.
vzen   zen_s  0 pwl(0 0 1u 0 1.0001u {vbat} 1.8u {vbat} 1.8001u 0)
vrgo   rgo_s  0 pwl(0 0 1.4u 0 1.4001u {vbat} 1.6u {vbat} 1.6001u 0)
vbgo   bgo_s  0 0
vmode  mode_s 0 0
vboff  boff_s 0 {vbat}
rzen   zen_s  zen      1k
rrgo   rgo_s  rail_go  1k
rbgo   bgo_s  bat_go   1k
rmode  mode_s bat_mode 1k
rboff  boff_s bat_off  1k
vt4    t4 0 {vbat}
vt0    t0 0 0

xzcs   lx_sw rail vbat vctl 0 ib_zcs zen bat_mode rail_go bat_go bat_off
+      t4 t0 t0 t0 t0 t4 t0 t0 t0 t0
+      bat_on stop pair_off cal_clk cal_sample cal_battery zcs_core

* loads standing for the power stage and the sequencer
cbon   bat_on      0 20f
cstop  stop        0 10f
cpoff  pair_off    0 10f
ccclk  cal_clk     0 10f
ccsmp  cal_sample  0 10f
ccbat  cal_battery 0 10f


.control
set num_threads=1
option method=gear
save i(vrm) i(vbm) i(vctl) i(vlx) v(pair_off)
tran 0.1n 2.2u 0 1n

* idle, zen low
meas tran q_bat_idle integ i(vbm) from=0.5u to=0.9u
meas tran q_rail_idle integ i(vrm) from=0.5u to=0.9u
meas tran q_lx_idle integ i(vlx) from=0.5u to=0.9u
let idle_vbat_na = abs(q_bat_idle)/0.4u*1e9
let idle_rail_na = abs(q_rail_idle)/0.4u*1e9
let idle_lx_na = abs(q_lx_idle)/0.4u*1e9

* enabled, comparator biased, pair off
meas tran q_bat_on integ i(vbm) from=1.2u to=1.38u
meas tran q_rail_on integ i(vrm) from=1.2u to=1.38u
meas tran q_lx_on integ i(vlx) from=1.2u to=1.38u
let enabled_vbat_ua = abs(q_bat_on)/0.18u*1e6
let enabled_rail_ua = q_rail_on/0.18u*1e6
let enabled_lx_ua = -q_lx_on/0.18u*1e6

* pair on and off once: gate charge from rail and vbat
meas tran q_bat_sw integ i(vbm) from=1.39u to=1.78u
meas tran q_rail_sw integ i(vrm) from=1.59u to=1.7u
let switching_vbat_pc = (abs(q_bat_sw) - enabled_vbat_ua*1e-6*0.39u)*1e12
let switching_rail_pc = (q_rail_sw - enabled_rail_ua*1e-6*0.11u)*1e12

echo "idle_vbat_na = $&idle_vbat_na"
echo "idle_rail_na = $&idle_rail_na"
echo "idle_lx_na = $&idle_lx_na"
echo "enabled_vbat_ua = $&enabled_vbat_ua"
echo "enabled_rail_ua = $&enabled_rail_ua"
echo "enabled_lx_ua = $&enabled_lx_ua"
echo "switching_vbat_pc = $&switching_vbat_pc"
echo "switching_rail_pc = $&switching_rail_pc"
.endc

.end
