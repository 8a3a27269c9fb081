power_stage block testbench
* ------------------------------------------------------------------------------
* power_stage.sp  One battery packet through the power stage
* ------------------------------------------------------------------------------
.include ../../cells/level_shifter.spice
.include ../../cells/power_stage.spice

.param tgnd_on   = 100n
.param ton       = 400n
.param tgnd_off  = {tgnd_on + ton}
.param tbat_on   = {tgnd_off + 5n}
.param tbat_off  = 700n
.param tlogic    = 150p
.param tlead     = 500p
.param tdamp_on  = {tbat_off + 10n}
.param vctl_level = {vdd}
.param vbat_level = {vbat}
.csparam vbatc  = {vbat}
.csparam vddc   = {vdd}
.csparam tgndc  = {tgnd_off}
.csparam tlogicc = {tlogic}
.csparam tleadc  = {tlead}

* ------------------------------------------------------------------------------
* Supplies and tank
* ------------------------------------------------------------------------------
vrail   rail      0 {vdd}
vbsrc   vbat_src  0 {vbat}
rbat    vbat_src  vbat 5
cbat    vbat      0 10u
vmbat   vbat      vbat_pin 0
vpvsrc  pv_src    0 0.45
rpvsrc  pv_src    pv 3
cpv     pv        0 100n
l1      lx_pv     lmid 22u
rl1     lmid      lx_sw 2

* pin ammeters for the stage's own loss
vmpv    pv        pv_pin    0
vmlxpv  lx_pv     lx_pv_pin 0
vmlxsw  lx_sw     lx_sw_pin 0

* rail pair drains and comparator input, estimate
crail_switch lx_sw 0 1.5p

* ------------------------------------------------------------------------------
* Controls, 1 kohm sources with 100 ps edges
* ------------------------------------------------------------------------------
vpvon   pv_on_src   0 {vctl_level}
rpvon   pv_on_src   pv_on 1k
vdamp   damp_on_src 0 pwl(0 {vctl_level} 50n {vctl_level} 50.1n 0 {tdamp_on} 0 {tdamp_on+100p} {vctl_level})
rdamp   damp_on_src damp_on 1k
vgnd    gnd_on_src  0 pwl(0 0 {tgnd_on} 0 {tgnd_on+100p} {vctl_level} {tgnd_off} {vctl_level} {tgnd_off+100p} 0)
rgnd    gnd_on_src  gnd_on 1k
vbaton  bat_on_src  0 pwl(0 0 {tbat_on} 0 {tbat_on+100p} {vbat_level} {tbat_off} {vbat_level} {tbat_off+100p} 0)
rbaton  bat_on_src  bat_on 1k
* zen high through the packet, cal_clk idle: zen's fall closes Mdamp
vzen    zen_src     0 pwl(0 0 40n 0 40.1n {vbat_level} {tdamp_on} {vbat_level} {tdamp_on+100p} 0)
rzen    zen_src     zen 1k
vcal    cal_src     0 0
rcal    cal_src     cal_clk 1k

xstage  pv_pin lx_pv_pin lx_sw_pin rail vbat_pin 0 gnd_on bat_on damp_on pv_on gnd_off bat_off damp_off cal_clk zen power_stage

* sequencer inputs, estimate
cgnd_off  gnd_off  0 10f
cbat_off  bat_off  0 10f
cdamp_off damp_off 0 10f

.control
set num_threads=1
save v(rail) i(vmpv) i(vmlxpv) i(vmlxsw) v(pv) v(lx_pv) v(lx_sw) v(vbat) v(gnd_on) i(l1) i(vrail) i(vmbat) v(gnd_off) v(bat_off) v(damp_off) v(xstage.gate_gnd) v(xstage.gate_bat) v(xstage.gate_damp) @m.xstage.xmbat.msky130_fd_pr__pfet_01v8_hvt[id] @m.xstage.xpb3.msky130_fd_pr__pfet_01v8[id]

* bat_on follows gnd_off after the drain logic, as the sequencer does
tran 20p 1000n 0 50p
meas tran t_sense when v(gnd_off)={vbatc/2} rise=1 td=400n
let tstart_bat = t_sense + tlogicc
set tstart_bat = "$&tstart_bat"
alterparam tbat_on = $tstart_bat
reset
save v(rail) i(vmpv) i(vmlxpv) i(vmlxsw) v(pv) v(lx_pv) v(lx_sw) v(vbat) v(gnd_on) i(l1) i(vrail) i(vmbat) v(gnd_off) v(bat_off) v(damp_off) v(xstage.gate_gnd) v(xstage.gate_bat) v(xstage.gate_damp) @m.xstage.xmbat.msky130_fd_pr__pfet_01v8_hvt[id] @m.xstage.xpb3.msky130_fd_pr__pfet_01v8[id]

* bat_on ends ahead of zero current by the driver delay, as the trimmed
* zero-current comparator would
tran 20p 1000n 0 50p
meas tran t_zero when i(l1)=0 fall=1 td=500n
let tstop_bat = t_zero - tleadc
set tstop_bat = "$&tstop_bat"
set t_zero = "$&t_zero"
alterparam tbat_off = $tstop_bat
reset
save v(rail) i(vmpv) i(vmlxpv) i(vmlxsw) v(pv) v(lx_pv) v(lx_sw) v(vbat) v(gnd_on) i(l1) i(vrail) i(vmbat) v(gnd_off) v(bat_off) v(damp_off) v(xstage.gate_gnd) v(xstage.gate_bat) v(xstage.gate_damp) @m.xstage.xmbat.msky130_fd_pr__pfet_01v8_hvt[id] @m.xstage.xpb3.msky130_fd_pr__pfet_01v8[id]
tran 20p 1200n 0 50p
let t_zero = $t_zero

* ------------------------------------------------------------------------------
* Switch resistances
* ------------------------------------------------------------------------------
meas tran ipeak max i(l1)
meas tran i_gnd  find i(l1)     at=480n
meas tran v_gnd  find v(lx_sw)  at=480n
meas tran v_pv   find v(pv)     at=480n
meas tran v_lxpv find v(lx_pv)  at=480n
let ron_gnd_ohm = v_gnd/i_gnd
let ron_pv_ohm  = (v_pv - v_lxpv)/i_gnd
let t_mid_bat = tgndc + 20n
meas tran i_bat  find i(l1)    at=$&t_mid_bat
meas tran v_sw_b find v(lx_sw) at=$&t_mid_bat
meas tran v_bt_b find v(vbat)  at=$&t_mid_bat
let ron_bat_ohm = (v_sw_b - v_bt_b)/i_bat

* ------------------------------------------------------------------------------
* Switching node and dead time
* ------------------------------------------------------------------------------
meas tran lx_sw_max_v max v(lx_sw) from=100n to=1200n
let t_end_window = t_zero - 5n
meas tran lx_sw_max_start_v max v(lx_sw) from=400n to=$&t_end_window
meas tran lx_sw_max_end_v max v(lx_sw) from=$&t_end_window to=1200n
meas tran lx_sw_min_v min v(lx_sw) from=100n to=1200n
let vhalf = vbatc/2
let vrail_half = vddc/2
meas tran t_gate_03  when v(xstage.gate_gnd)=0.3 fall=1 td=400n
meas tran t_gate_half when v(xstage.gate_gnd)=vrail_half fall=1 td=400n
meas tran t_gnd_off  when v(gnd_off)=vhalf rise=1 td=400n
let gnd_off_delay_ps = (t_gnd_off - t_gate_03)*1e12
meas tran gnd_off_gate_v find v(xstage.gate_gnd) at=$&t_gnd_off
let gnd_off_delay_half_ps = (t_gnd_off - t_gate_half)*1e12
meas tran t_gnd_in   when v(gnd_on)=vrail_half fall=1 td=400n
let gnd_turnoff_ps = (t_gate_half - t_gnd_in)*1e12
meas tran t_sw_lo when v(lx_sw)=0.3 rise=1 td=400n
meas tran t_sw_hi when v(lx_sw)=1.2 rise=1 td=400n
meas tran i_slew find i(l1) at=$&t_sw_lo
let lx_sw_slew_v_ns = 0.9/((t_sw_hi - t_sw_lo)*1e9)
let lx_sw_cap_pf = i_slew*1e3/lx_sw_slew_v_ns
meas tran t_bat_gate when v(xstage.gate_bat)=vhalf rise=1 td=500n
meas tran t_bat_off  when v(bat_off)=vhalf rise=1 td=500n
let bat_off_delay_ps = (t_bat_off - t_bat_gate)*1e12
meas tran bat_off_gate_v find v(xstage.gate_bat) at=$&t_bat_off
let vbat_open = vbatc - 0.5
meas tran t_bat_open when v(xstage.gate_bat)=vbat_open rise=1 td=500n
meas tran i_open find i(l1) at=$&t_bat_open
let i_open_ma = i_open*1e3
meas tran t_bat_close when v(xstage.gate_bat)=vbat_open fall=1 td=500n
meas tran lx_sw_at_close find v(lx_sw) at=$&t_bat_close
let lx_high = v(lx_sw) gt (vbatc + 0.1)
meas tran t_high integ lx_high from=100n to=1190n
let time_above_vbat_ns = t_high*1e9
let t_damp_start = tgndc - 480n
meas tran t_damp_gate when v(xstage.gate_damp)=vhalf fall=1 td=$&t_damp_start
meas tran t_damp_off  when v(damp_off)=vhalf rise=1 td=$&t_damp_start
let damp_off_delay_ps = (t_damp_off - t_damp_gate)*1e12

* ------------------------------------------------------------------------------
* Supply charge and loss per packet
* ------------------------------------------------------------------------------
* q_vbat_pc is the vbat pin charge less Mbat channel charge, which leaves out
* displacement current through Mbat's drain. e_stage_pj sums v*i over every pin.
meas tran q_rail  integ i(vrail) from=90n to=1190n
meas tran q_vbat  integ i(vmbat) from=90n to=1190n
let id_gate_bat = @m.xstage.xpb3.msky130_fd_pr__pfet_01v8[id]
meas tran q_gate_bat integ id_gate_bat from=90n to=1190n
let q_gate_bat_pc = abs(q_gate_bat)*1e12
let p_stage = v(pv)*i(vmpv) + v(lx_pv)*i(vmlxpv) + v(lx_sw)*i(vmlxsw) - v(rail)*i(vrail) + v(vbat)*i(vmbat)
let p_rail = -v(rail)*i(vrail)
meas tran e_stage integ p_stage from=90n to=1190n
meas tran e_rail  integ p_rail  from=90n to=1190n
let e_stage_pj = e_stage*1e12
let e_rail_pj  = e_rail*1e12

* conduction of each switch, the rest is drive, damper and switching
let p_gnd = v(lx_sw)*i(l1)
let p_pv  = (v(pv) - v(lx_pv))*i(vmpv)
let p_bat = (v(lx_sw) - v(vbat))*i(l1)
let t_energize = tgndc - 400n
meas tran e_gnd integ p_gnd from=$&t_energize to=$&tgndc
meas tran e_pv  integ p_pv  from=90n to=1190n
meas tran t_drain when v(lx_sw)=vbatc rise=1 td=500n
meas tran e_bat integ p_bat from=$&t_drain to=$&t_zero
let e_cond_gnd_pj = e_gnd*1e12
let e_cond_pv_pj  = e_pv*1e12
let e_cond_bat_pj = e_bat*1e12
let e_other_pj = e_stage_pj - e_rail_pj - e_cond_gnd_pj - e_cond_pv_pj - e_cond_bat_pj
let id_bat = @m.xstage.xmbat.msky130_fd_pr__pfet_01v8_hvt[id]
meas tran q_mbat  integ id_bat from=90n to=1190n
* idle ends as zen rises at 40 ns and opens Mdamp
meas tran i_rail_idle avg i(vrail) from=10n to=38n
meas tran i_vbat_idle avg i(vmbat) from=10n to=38n
let idle_rail_na = -i_rail_idle*1e9
let idle_vbat_na = i_vbat_idle*1e9
let q_rail_pc = -q_rail*1e12
let q_vbat_pc = (q_vbat + q_mbat)*1e12
let q_delivered_pc = q_mbat*1e12

* ------------------------------------------------------------------------------
* Ring after the damper closes
* ------------------------------------------------------------------------------
meas tran t_damp_close when v(xstage.gate_damp)=vhalf rise=1 td=600n
let t_ring_start = t_damp_close + 200n
let t_ring_stop  = t_damp_close + 280n
let lx_diff = v(lx_sw) - v(lx_pv)
meas tran ring_max max lx_diff from=$&t_ring_start to=$&t_ring_stop
meas tran ring_min min lx_diff from=$&t_ring_start to=$&t_ring_stop
let ring_mv = max(abs(ring_max), abs(ring_min))*1e3

let ipeak_ma = ipeak*1e3
let drain_ns = (t_zero - tgndc)*1e9
echo "ron_gnd_ohm = $&ron_gnd_ohm"
echo "ron_bat_ohm = $&ron_bat_ohm"
echo "ron_pv_ohm = $&ron_pv_ohm"
echo "ipeak_ma = $&ipeak_ma"
echo "drain_ns = $&drain_ns"
echo "lx_sw_max_v = $&lx_sw_max_v"
echo "lx_sw_max_start_v = $&lx_sw_max_start_v"
echo "lx_sw_max_end_v = $&lx_sw_max_end_v"
echo "time_above_vbat_ns = $&time_above_vbat_ns"
echo "lx_sw_min_v = $&lx_sw_min_v"
echo "lx_sw_slew_v_ns = $&lx_sw_slew_v_ns"
echo "lx_sw_cap_pf = $&lx_sw_cap_pf"
echo "gnd_turnoff_ps = $&gnd_turnoff_ps"
echo "gnd_off_delay_ps = $&gnd_off_delay_ps"
echo "gnd_off_delay_half_ps = $&gnd_off_delay_half_ps"
echo "gnd_off_gate_v = $&gnd_off_gate_v"
echo "bat_off_delay_ps = $&bat_off_delay_ps"
echo "bat_off_gate_v = $&bat_off_gate_v"
echo "i_open_ma = $&i_open_ma"
echo "lx_sw_at_close_v = $&lx_sw_at_close"
echo "damp_off_delay_ps = $&damp_off_delay_ps"
echo "idle_rail_na = $&idle_rail_na"
echo "idle_vbat_na = $&idle_vbat_na"
echo "q_rail_pc = $&q_rail_pc"
echo "q_vbat_pc = $&q_vbat_pc"
echo "q_delivered_pc = $&q_delivered_pc"
echo "q_gate_bat_pc = $&q_gate_bat_pc"
echo "e_stage_pj = $&e_stage_pj"
echo "e_rail_pj = $&e_rail_pj"
echo "e_cond_gnd_pj = $&e_cond_gnd_pj"
echo "e_cond_pv_pj = $&e_cond_pv_pj"
echo "e_cond_bat_pj = $&e_cond_bat_pj"
echo "e_other_pj = $&e_other_pj"
echo "ring_mv = $&ring_mv"
.endc
.end
