semsol-boost zero-current trim bench
* ------------------------------------------------------------------------------
* zcs_trim.sp  Opening current and trim search of the drains
* ------------------------------------------------------------------------------
.include ../cells/power_stage.spice
.include ../cells/zcs_core.spice

* ==============================================================================
* Run parameters
* ==============================================================================
* mode 0 drains to the rail, 1 to the battery. rail_go or bat_go drops at
* tdrop for the known-answer runs.
.param mode=0 tdrop=1 tramp=5n
.param tr4=1 tr3=0 tr2=0 tr1=0 tr0=0
.param tb4=1 tb3=0 tb2=0 tb1=0 tb0=0
.param istart={mode > 0.5 ? 8m : 5m}
.param vstart={mode > 0.5 ? vbat + 8m*7.9 : vdd + 5m*6.2}
.param vpv_start={vstart + 2*istart}
.csparam vbatc={vbat}
.csparam vddc={vdd}

* ==============================================================================
* Source, inductor and outputs
* ==============================================================================
* lx_pv steps from vpv_start to 0.45 V at tramp with a 1 ns time constant
vpv    pvs    0      pwl(0 {vpv_start} {tramp} {vpv_start} {tramp+100p} 0.45)
rpv    pvs    lx_pv  10m
cpv    lx_pv  0      100n

l1     lx_pv  lxm    22u
rl1    lxm    lx_sw  2

* The operating point holds lx_sw, so the inductor starts with exactly
* istart into lx_sw and the drain switch already on. vstart adds the drop
* across the switch and the source resistance of the output. zen is high
* at the operating point, as after the 400 ns of bias ahead of a drain, and
* the latches that have no set or reset input active there start cleared.
.ic v(lx_sw)={vstart}
.ic v(xzcs.stop_q)=0 v(xzcs.xsl.sample)=0 v(xzcs.xsl.clk_q)=0 v(xzcs.xsl.battery)=0

vrsrc  rails  0      {vdd}
rrail  rails  rail   50m
crail  rail   0      10u

vbsrc  vbs    0      {vbat}
rbat   vbs    vbat   5
cbat   vbat   0      10u

vctl   vctl   0      {vdd}
izcs   vctl   ib_zcs 100n

* ==============================================================================
* Control inputs, 1 kohm and 100 ps edges
* ==============================================================================
vzen   zen_s  0      {vbat}
vmode  mode_s 0      {vbat*mode}
vrgo   rgo_s  0      pwl(0 {vbat*(1-mode)} {tdrop} {vbat*(1-mode)} {tdrop+100p} 0)
vbgo   bgo_s  0      pwl(0 {vbat*mode} {tdrop} {vbat*mode} {tdrop+100p} 0)
rzen   zen_s  zen      1k
rmode  mode_s bat_mode 1k
rrgo   rgo_s  rail_go  1k
rbgo   bgo_s  bat_go   1k

vtr4   tr4_s  0 {vbat*tr4}
vtr3   tr3_s  0 {vbat*tr3}
vtr2   tr2_s  0 {vbat*tr2}
vtr1   tr1_s  0 {vbat*tr1}
vtr0   tr0_s  0 {vbat*tr0}
vtb4   tb4_s  0 {vbat*tb4}
vtb3   tb3_s  0 {vbat*tb3}
vtb2   tb2_s  0 {vbat*tb2}
vtb1   tb1_s  0 {vbat*tb1}
vtb0   tb0_s  0 {vbat*tb0}
rtr4   tr4_s  tr4 1k
rtr3   tr3_s  tr3 1k
rtr2   tr2_s  tr2 1k
rtr1   tr1_s  tr1 1k
rtr0   tr0_s  tr0 1k
rtb4   tb4_s  tb4 1k
rtb3   tb3_s  tb3 1k
rtb2   tb2_s  tb2 1k
rtb1   tb1_s  tb1 1k
rtb0   tb0_s  tb0 1k

* Mgnd held off, Mpv on and shorted by the PV source
vgnd   gnd_s  0      0
vpvon  pvon_s 0      {vdd}
rgnd   gnd_s  gnd_on 1k
rpvon  pvon_s pv_on  1k

* Mdamp closes after cal_clk, through two vctl inverters as in the sequencer
xpd1   damp_n cal_clk vctl vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd1   damp_n cal_clk 0    0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd2   damp_on damp_n vctl vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2   damp_on damp_n 0    0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* ==============================================================================
* Device under test
* ==============================================================================
xps    lx_pv lx_pv lx_sw rail vbat 0 gnd_on bat_on damp_on pv_on
+      gnd_off bat_off damp_off power_stage

xzcs   lx_sw rail vbat vctl 0 ib_zcs zen bat_mode rail_go bat_go bat_off
+      tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0
+      bat_on stop pair_off cal_clk cal_sample cal_battery zcs_core

* loads standing for the sequencer inputs
cstop  stop        0 10f
cpoff  pair_off    0 10f
ccclk  cal_clk     0 10f
ccsmp  cal_sample  0 10f
ccbat  cal_battery 0 10f
cgoff  gnd_off     0 10f
cdoff  damp_off    0 10f

.control
set num_threads=1
option method=gear

* Vectors that outlive a run are made before the first one, because a
* vector made after a tran belongs to that run's plot only. Save lists do
* not outlive a reset either, so each run repeats its own.
let half_bat = vbatc/2
let half_rail = vddc/2
let code = 0
let weight = 16
let step = 0
let trial = 16
let kept_i = 0
let t_pos = 0
let t_neg = 0
let lx_sw_max_v = 0
let i_open_untrimmed_ma = 0
let i_open_ma = 0
let i_open_signed_ma = 0
let trim_rail_code = 0
let i_open_battery_untrimmed_ma = 0
let i_open_battery_ma = 0
let i_open_battery_signed_ma = 0
let trim_bat_code = 0
let sample_pos = 0
let sample_neg = 0
let i_known_pos_ma = 0
let i_known_neg_ma = 0
let zcs_bias_uw = 0
let zcs_bias_rail_uw = 0
let zcs_bias_lx_uw = 0
let zcs_bias_vbat_uw = 0
let zcs_bias_battery_uw = 0

* ------------------------------------------------------------------------------
* Run lengths
* ------------------------------------------------------------------------------
* A run that has not tripped by the deadline is opened by the bench, so
* every run ends with an opening and a sample (5 mA rail and 8 mA battery
* starts, -1.5 mA and -2 mA deadlines).
let slope_rail = (vddc - 0.45)/22u
let slope_bat = (vbatc - 0.45)/22u
let deadline_rail = 5n + 6.5m/slope_rail
let deadline_bat = 5n + 10m/slope_bat
let stop_rail = deadline_rail + 30n
let stop_bat = deadline_bat + 30n

* ==============================================================================
* Rail search, 5 steps from code 16, higher code opens later
* ==============================================================================
* The last code that opened early is kept, as the calibration logic does.
* Its run is reused, and only code 0 needs a run of its own at the end.
alterparam mode = 0
while step < 6
  if step < 5
    let trial = code + weight
  else
    let trial = 0
  end
  let b4 = floor(trial/16)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b0 = trial - 2*floor(trial/2)
  alterparam tr4 = $&b4
  alterparam tr3 = $&b3
  alterparam tr2 = $&b2
  alterparam tr1 = $&b1
  alterparam tr0 = $&b0
  alterparam tdrop = $&deadline_rail
  if (step < 5) | (code = 0)
    reset
    save v(lx_sw) i(l1) v(xzcs.xrs.gate_pair) v(xps.gate_bat) v(stop) v(cal_sample) v(rail) v(vbat) @r.xzcs.xcmp.xrr_ref.rbody[i] @r.xzcs.xcmp.xrr_sense.rbody[i] @r.xzcs.xcmp.xrb_ref.rbody[i] @r.xzcs.xcmp.xrb_sense.rbody[i] @m.xzcs.xcmp.xp_tail.msky130_fd_pr__pfet_01v8[id] @m.xzcs.xcmp.xp_diode.msky130_fd_pr__pfet_01v8[id] @m.xzcs.xcmp.xp_stage3.msky130_fd_pr__pfet_01v8[id]
    tran 0.1n $&stop_rail 0 0.25n

    * opening: the pair gate crosses half its swing, in about 1 ns
    meas tran t_open when v(xzcs.xrs.gate_pair)=$&half_rail rise=1
    meas tran i_open find i(l1) at=t_open
    let sample = v(cal_sample)[length(time) - 1] gt half_bat
    echo "rail step $&step code $&trial i_open_mA $&i_open sample $&sample"
  end

  if step = 0
    let i_open_untrimmed_ma = i_open*1e3

    * bias while enabled, 10 ns to 60 ns into the ramp
    let p_rail = v(rail)*@r.xzcs.xcmp.xrr_ref.rbody[i]
    let p_lx = v(lx_sw)*@r.xzcs.xcmp.xrr_sense.rbody[i]
    let p_bat = v(vbat)*(@m.xzcs.xcmp.xp_tail.msky130_fd_pr__pfet_01v8[id] + @m.xzcs.xcmp.xp_diode.msky130_fd_pr__pfet_01v8[id] + @m.xzcs.xcmp.xp_stage3.msky130_fd_pr__pfet_01v8[id])
    meas tran pr avg p_rail from=15n to=65n
    meas tran pl avg p_lx from=15n to=65n
    meas tran pb avg p_bat from=15n to=65n
    let zcs_bias_uw = (abs(pr) + abs(pl) + abs(pb) + vddc*100n)*1e6
    let zcs_bias_rail_uw = abs(pr)*1e6
    let zcs_bias_lx_uw = abs(pl)*1e6
    let zcs_bias_vbat_uw = abs(pb)*1e6
  end
  if step < 5
    if sample > 0.5
      let code = trial
      let kept_i = i_open
    end
    let weight = weight/2
  else
    if code = 0
      let kept_i = i_open
    end
    let i_open_ma = abs(kept_i)*1e3
    let i_open_signed_ma = kept_i*1e3
    let trim_rail_code = code
  end
  let step = step + 1
end

* ==============================================================================
* Known-answer samples, rail drain at code 31
* ==============================================================================
* Code 31 keeps the comparator's own trip later than -0.2 mA. A first run
* opened at the deadline gives the times of +0.2 mA and -0.2 mA and the
* delay from rail_go to the opening; the next two drop rail_go that much
* ahead of each time.
let trial = 31
  let b4 = floor(trial/16)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b0 = trial - 2*floor(trial/2)
  alterparam tr4 = $&b4
  alterparam tr3 = $&b3
  alterparam tr2 = $&b2
  alterparam tr1 = $&b1
  alterparam tr0 = $&b0
alterparam tdrop = $&deadline_rail
reset
save v(lx_sw) i(l1) v(xzcs.xrs.gate_pair) v(xps.gate_bat) v(stop) v(cal_sample) v(rail) v(vbat) @r.xzcs.xcmp.xrr_ref.rbody[i] @r.xzcs.xcmp.xrr_sense.rbody[i] @r.xzcs.xcmp.xrb_ref.rbody[i] @r.xzcs.xcmp.xrb_sense.rbody[i] @m.xzcs.xcmp.xp_tail.msky130_fd_pr__pfet_01v8[id] @m.xzcs.xcmp.xp_diode.msky130_fd_pr__pfet_01v8[id] @m.xzcs.xcmp.xp_stage3.msky130_fd_pr__pfet_01v8[id]
tran 0.1n $&stop_rail 0 0.25n
meas tran t_open when v(xzcs.xrs.gate_pair)=$&half_rail rise=1
meas tran t_two when i(l1)=0.2m fall=1
meas tran t_minus when i(l1)=-0.2m fall=1
let t_pos = t_two - (t_open - deadline_rail)
let t_neg = t_minus - (t_open - deadline_rail)

alterparam tdrop = $&t_pos
reset
save v(lx_sw) i(l1) v(xzcs.xrs.gate_pair) v(xps.gate_bat) v(stop) v(cal_sample) v(rail) v(vbat) @r.xzcs.xcmp.xrr_ref.rbody[i] @r.xzcs.xcmp.xrr_sense.rbody[i] @r.xzcs.xcmp.xrb_ref.rbody[i] @r.xzcs.xcmp.xrb_sense.rbody[i] @m.xzcs.xcmp.xp_tail.msky130_fd_pr__pfet_01v8[id] @m.xzcs.xcmp.xp_diode.msky130_fd_pr__pfet_01v8[id] @m.xzcs.xcmp.xp_stage3.msky130_fd_pr__pfet_01v8[id]
tran 0.1n $&stop_rail 0 0.25n
meas tran t_open when v(xzcs.xrs.gate_pair)=$&half_rail rise=1
meas tran i_open find i(l1) at=t_open
let sample_pos = v(cal_sample)[length(time) - 1] gt half_bat
let i_known_pos_ma = i_open*1e3

alterparam tdrop = $&t_neg
reset
save v(lx_sw) i(l1) v(xzcs.xrs.gate_pair) v(xps.gate_bat) v(stop) v(cal_sample) v(rail) v(vbat) @r.xzcs.xcmp.xrr_ref.rbody[i] @r.xzcs.xcmp.xrr_sense.rbody[i] @r.xzcs.xcmp.xrb_ref.rbody[i] @r.xzcs.xcmp.xrb_sense.rbody[i] @m.xzcs.xcmp.xp_tail.msky130_fd_pr__pfet_01v8[id] @m.xzcs.xcmp.xp_diode.msky130_fd_pr__pfet_01v8[id] @m.xzcs.xcmp.xp_stage3.msky130_fd_pr__pfet_01v8[id]
tran 0.1n $&stop_rail 0 0.25n
meas tran t_open when v(xzcs.xrs.gate_pair)=$&half_rail rise=1
meas tran i_open find i(l1) at=t_open
let sample_neg = v(cal_sample)[length(time) - 1] gt half_bat
let i_known_neg_ma = i_open*1e3

* ==============================================================================
* Battery search
* ==============================================================================
* Early openings here drive lx_sw into the clamp of Mbat's drain junction,
* and the largest lx_sw of every run is kept.
alterparam mode = 1
let code = 0
let weight = 16
let step = 0
while step < 6
  if step < 5
    let trial = code + weight
  else
    let trial = 0
  end
  let b4 = floor(trial/16)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b0 = trial - 2*floor(trial/2)
  alterparam tb4 = $&b4
  alterparam tb3 = $&b3
  alterparam tb2 = $&b2
  alterparam tb1 = $&b1
  alterparam tb0 = $&b0
  alterparam tdrop = $&deadline_bat
  if (step < 5) | (code = 0)
    reset
    save v(lx_sw) i(l1) v(xzcs.xrs.gate_pair) v(xps.gate_bat) v(stop) v(cal_sample) v(rail) v(vbat) @r.xzcs.xcmp.xrr_ref.rbody[i] @r.xzcs.xcmp.xrr_sense.rbody[i] @r.xzcs.xcmp.xrb_ref.rbody[i] @r.xzcs.xcmp.xrb_sense.rbody[i] @m.xzcs.xcmp.xp_tail.msky130_fd_pr__pfet_01v8[id] @m.xzcs.xcmp.xp_diode.msky130_fd_pr__pfet_01v8[id] @m.xzcs.xcmp.xp_stage3.msky130_fd_pr__pfet_01v8[id]
    tran 0.1n $&stop_bat 0 0.25n

    * opening: the Mbat gate crosses half its swing
    meas tran t_open when v(xps.gate_bat)=$&half_bat rise=1
    meas tran i_open find i(l1) at=t_open
    meas tran lx_max max v(lx_sw)
    let sample = v(cal_sample)[length(time) - 1] gt half_bat
    echo "battery step $&step code $&trial i_open_mA $&i_open sample $&sample lx_max $&lx_max"
    if lx_max > lx_sw_max_v
      let lx_sw_max_v = lx_max
    end
  end

  if step = 0
    let i_open_battery_untrimmed_ma = i_open*1e3
    let q_ref = v(vbat)*@r.xzcs.xcmp.xrb_ref.rbody[i]
    let q_lx = v(lx_sw)*@r.xzcs.xcmp.xrb_sense.rbody[i]
    let q_bat = v(vbat)*(@m.xzcs.xcmp.xp_tail.msky130_fd_pr__pfet_01v8[id] + @m.xzcs.xcmp.xp_diode.msky130_fd_pr__pfet_01v8[id] + @m.xzcs.xcmp.xp_stage3.msky130_fd_pr__pfet_01v8[id])
    meas tran qr avg q_ref from=10n to=40n
    meas tran ql avg q_lx from=10n to=40n
    meas tran qb avg q_bat from=10n to=40n
    let zcs_bias_battery_uw = (abs(qr) + abs(ql) + abs(qb) + vddc*100n)*1e6
  end
  if step < 5
    if sample > 0.5
      let code = trial
      let kept_i = i_open
    end
    let weight = weight/2
  else
    if code = 0
      let kept_i = i_open
    end
    let i_open_battery_ma = abs(kept_i)*1e3
    let i_open_battery_signed_ma = kept_i*1e3
    let trim_bat_code = code
  end
  let step = step + 1
end

* ==============================================================================
* Figures
* ==============================================================================
echo "i_open_untrimmed_ma = $&i_open_untrimmed_ma"
echo "i_open_ma = $&i_open_ma"
echo "i_open_signed_ma = $&i_open_signed_ma"
echo "trim_rail_code = $&trim_rail_code"
echo "i_open_battery_untrimmed_ma = $&i_open_battery_untrimmed_ma"
echo "i_open_battery_ma = $&i_open_battery_ma"
echo "i_open_battery_signed_ma = $&i_open_battery_signed_ma"
echo "trim_bat_code = $&trim_bat_code"
echo "lx_sw_max_v = $&lx_sw_max_v"
echo "sample_pos = $&sample_pos"
echo "sample_neg = $&sample_neg"
echo "i_known_pos_ma = $&i_known_pos_ma"
echo "i_known_neg_ma = $&i_known_neg_ma"
echo "zcs_bias_uw = $&zcs_bias_uw"
echo "zcs_bias_rail_uw = $&zcs_bias_rail_uw"
echo "zcs_bias_lx_uw = $&zcs_bias_lx_uw"
echo "zcs_bias_vbat_uw = $&zcs_bias_vbat_uw"
echo "zcs_bias_battery_uw = $&zcs_bias_battery_uw"
.endc

.end
