semsol-boost zero-current trim bench
* ------------------------------------------------------------------------------
* zcs_trim.sp  Opening current and trim search of the drains
* ------------------------------------------------------------------------------
.include ../cells/power_stage.spice
.include ../cells/zcs_core.spice

* ==============================================================================
* Run parameters
* ==============================================================================
* mode 0 drains to the rail, 1 to the battery. Every trial starts idle,
* raises zen, energizes through Mgnd from lx_pv at 0.45 V and drains from
* istart; the drain command falls at tdrop if the comparator has not
* opened the switch by then.
.param mode=0 tdrop=1
.param tr4=1 tr3=0 tr2=0 tr1=0 tr0=0
.param tb4=1 tb3=0 tb2=0 tb1=0 tb0=0
.param istart={mode > 0.5 ? 8m : 5m}
.param tzen=10n
.param tgnd_on={tzen + 10n}
.param ton={istart*22u/0.45}
.param tgnd_off={tgnd_on + ton}
.csparam mismatch_run={MC_MM_SWITCH}
.csparam vbatc={vbat}
.csparam vddc={vdd}

* ==============================================================================
* Source, inductor and supplies
* ==============================================================================
vpv    pvs    0      0.45
rpv    pvs    lx_pv  10m
cpv    lx_pv  0      100n

l1     lx_pv  lxm    22u
rl1    lxm    lx_sw  2

* Each supply reaches the IP through 20 mohm of bond. A 1 nH bond on vbat
* rings the IP's vbat from 1.67 V to 1.96 V as Mbat closes, since the IP
* has no decoupling of its own, so no bond inductance is fitted here.
vrsrc  rails  0      {vdd}
rrail  rails  rail_ext 50m
crail  rail_ext 0    10u
rbr    rail_ext rail 20m

vbsrc  vbs    0      {vbat}
rbat   vbs    vbat_ext 5
cbat   vbat_ext 0    10u
rbb    vbat_ext vbat 20m

rbg    vss    0      20m

* Replicas of the comparator's leg resistors, 0.1 V across each. Their sizes
* copy xrr_* and xrb_* in the comparator cell and must change with them.
vrep_rail   rep_rail_a 0 {vdd}
vrep_rail_b rep_rail_b 0 {vdd - 0.1}
xrep_rail   rep_rail_a rep_rail_b 0 sky130_fd_pr__res_high_po w=0.69 l=66.8
vrep_bat    rep_bat_a  0 {vbat}
vrep_bat_b  rep_bat_b  0 {vbat - 0.1}
xrep_bat    rep_bat_a  rep_bat_b  0 sky130_fd_pr__res_high_po w=0.69 l=29.5

vctl   vctl   0      {vdd}
izcs   vctl   ib_zcs 100n

* ==============================================================================
* Control inputs, 1 kohm and 100 ps edges
* ==============================================================================
* The packet opens Mdamp at 2 ns, zen rises at tzen and Mgnd is commanded
* on 10 ns later. The drain enable stands for the sequencer's Mgnd-seen
* latch: it rises 100 ns later, since Mgnd's gate takes about 30 ns to rise
* at ss_cold, and falls at tdrop.
vpkt   pkt_s  0      pwl(0 0 2n 0 2.1n {vdd})
vzen   zen_s  0      pwl(0 0 {tzen} 0 {tzen+100p} {vbat})
vmode  mode_s 0      {vbat*mode}
vgnd   gnd_s  0      pwl(0 0 {tgnd_on} 0 {tgnd_on+100p} {vdd} {tgnd_off} {vdd} {tgnd_off+100p} 0)
vren   ren_s  0      pwl(0 0 {tgnd_on+100n} 0 {tgnd_on+100.1n} {vbat*(1-mode)} {tdrop} {vbat*(1-mode)} {tdrop+100p} 0)
vben   ben_s  0      pwl(0 0 {tgnd_on+100n} 0 {tgnd_on+100.1n} {vbat*mode} {tdrop} {vbat*mode} {tdrop+100p} 0)
vpvon  pvon_s 0      {vdd}
rpkt   pkt_s  packet   1k
rzen   zen_s  zen      1k
rmode  mode_s bat_mode 1k
rgnd   gnd_s  gnd_on   1k
rren   ren_s  rail_en  1k
rben   ben_s  bat_en   1k
rpvon  pvon_s pv_on    1k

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

* ==============================================================================
* Sequencer stand-ins
* ==============================================================================
* drain commands on Mgnd sensed off, as in the sequencer
xg_rgo rail_en gnd_off rgo_n   vbat vss gate_nand2 wp=1.26 wn=1.26
xi_rgo rgo_n   rail_go vbat    vss  gate_inv wp=2.52 wn=1.26
xg_bgo bat_en  gnd_off bgo_n   vbat vss gate_nand2 wp=1.26 wn=1.26
xi_bgo bgo_n   bat_go  vbat    vss  gate_inv wp=2.52 wn=1.26

* Mdamp closed while idle, open through the packet, closed again on cal_clk
xi_cal cal_clk cal_n   vctl    vss  gate_inv wp=0.84 wn=0.42
xg_dmp packet  cal_n   damp_on vctl vss gate_nand2 wp=0.84 wn=0.64

* ==============================================================================
* Device under test
* ==============================================================================
xps    lx_pv lx_pv lx_sw rail vbat vss gnd_on bat_on damp_on pv_on
+      gnd_off bat_off damp_off cal_clk zen power_stage

xzcs   lx_sw rail vbat vctl vss ib_zcs zen bat_mode rail_go bat_go bat_off
+      tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0
+      bat_on stop pair_off cal_clk cal_sample cal_battery zcs_core

* loads standing for the sequencer inputs
cstop  stop        vss 10f
cpoff  pair_off    vss 10f
ccclk  cal_clk     vss 10f
ccsmp  cal_sample  vss 10f
ccbat  cal_battery vss 10f
cdoff  damp_off    vss 10f

.control
set num_threads=1
option method=gear chgtol=1e-16

* Vectors that outlive a run are made before the first one, because a
* vector made after a tran belongs to that run's plot only. Save lists do
* not outlive a reset either, so each run repeats its own.
let half_bat = vbatc/2
let half_rail = vddc/2
let tmax = 0.5n
let t_off_rail = 20n + 5m*22u/0.45
let t_off_bat = 20n + 8m*22u/0.45
let slope_rail = (vddc - 0.45)/22u
let slope_bat = (vbatc - 0.45)/22u
let deadline_rail = t_off_rail + 6.5m/slope_rail
let deadline_bat = t_off_bat + 10m/slope_bat
let stop_rail = deadline_rail + 30n
let stop_bat = deadline_bat + 30n
let run_i = vector(32)*0
let run_s = vector(32)*0
let run_lx = vector(32)*0
let run_done = vector(32)*0
let code = 0
let weight = 16
let step = 0
let trial = 16
let ready = 0
let t_pos = 0
let t_neg = 0
let t_weak = 0
let lx_sw_max_v = 0
let lx_sw_searched_v = 0
let lx_sw_drain_start_v = 0
let lx_sw_opening_v = 0
let lx_sw_known_max_v = 0
let i_open_untrimmed_ma = 0
let i_open_ma = 0
let i_open_early_ma = 0
let i_open_late_ma = 0
let trim_rail_code = 0
let i_open_battery_untrimmed_ma = 0
let i_open_battery_ma = 0
let i_open_battery_signed_ma = 0
let trim_bat_code = 0
let sample_pos = 0
let sample_neg = 0
let sample_battery_pos = 0
let sample_battery_neg = 0
let sample_battery_weak = 0
let i_known_pos_ma = 0
let i_known_neg_ma = 0
let i_known_battery_pos_ma = 0
let i_known_battery_neg_ma = 0
let i_known_battery_weak_ma = 0
let zcs_bias_uw = 0
let zcs_bias_rail_uw = 0
let zcs_bias_lx_uw = 0
let zcs_bias_vbat_uw = 0
let zcs_bias_battery_uw = 0

* ==============================================================================
* Rail search, 5 steps from code 16, higher code opens later
* ==============================================================================
* The search ends on the last code read early; the code above it reads
* late, and both stand for the boundary that the calibration logic holds.
* Every trial is kept, and code 0 runs only if no trial read early.
alterparam mode = 0
let step = 0
while step < 6
  if step < 5
    let trial = code + weight
  else
    let trial = 0
  end
  let ready = run_done[trial]
  if ((step < 5) | (code = 0)) & (ready < 0.5)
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
    save v(lx_sw) v(vss) i(l1) v(xzcs.xrs.gate_pair) v(cal_sample) v(rail) v(vbat) @rbb[i] i(vrep_rail) v(xzcs.xcmp.feed_rail) v(xzcs.tap_rail) v(xzcs.xcmp.lx_rail) v(xzcs.xcmp.sense_rail)
    tran 0.1n $&stop_rail 0 $&tmax

    * opening: the pair gate crosses half its swing, in about 1 ns
    meas tran t_open when v(xzcs.xrs.gate_pair)=$&half_rail rise=1 td=$&t_off_rail
    meas tran i_open find i(l1) at=t_open
    let lx_ip = v(lx_sw) - v(vss)
    meas tran lx_max max lx_ip from=$&t_off_rail to=$&stop_rail
    let sample = v(cal_sample)[length(time) - 1] gt half_bat
    let run_i[trial] = i_open
    let run_s[trial] = sample
    let run_lx[trial] = lx_max
    let run_done[trial] = 1
    echo "rail step $&step code $&trial i_open_mA $&i_open sample $&sample lx_max $&lx_max"

    if step = 0
      * bias while enabled, 10 ns to 60 ns into the ramp
      let t_b0 = t_off_rail + 10n
      let t_b1 = t_off_rail + 60n
      * legs from the voltage across their resistors and the replica's
      * conductance, stages from the battery pin's whole draw, which also
      * holds the power stage's static current
      let g_rail = abs(i(vrep_rail)[0])/0.1
      let p_rail = v(rail)*g_rail*(v(xzcs.xcmp.feed_rail) - v(xzcs.tap_rail))
      let p_lx = v(lx_sw)*g_rail*(v(xzcs.xcmp.lx_rail) - v(xzcs.xcmp.sense_rail))
      let p_bat = -v(vbat)*@rbb[i]
      meas tran pr avg p_rail from=$&t_b0 to=$&t_b1
      meas tran pl avg p_lx from=$&t_b0 to=$&t_b1
      meas tran pb avg p_bat from=$&t_b0 to=$&t_b1
      let zcs_bias_uw = (abs(pr) + abs(pl) + abs(pb) + vddc*100n)*1e6
      let zcs_bias_rail_uw = abs(pr)*1e6
      let zcs_bias_lx_uw = abs(pl)*1e6
      let zcs_bias_vbat_uw = abs(pb)*1e6
    end
  end
  let sample = run_s[trial]
  if step = 0
    let i_open_untrimmed_ma = run_i[16]*1e3
  end
  if step < 5
    if sample > 0.5
      let code = trial
    end
    let weight = weight/2
  end
  let step = step + 1
end

* boundary: the last early code and the first late one
let trim_rail_code = code
let i_open_early_ma = run_i[code]*1e3
let i_open_ma = abs(run_i[code])*1e3
if code < 31
  let late = code + 1
  let i_open_late_ma = run_i[late]*1e3
  if abs(i_open_late_ma) > i_open_ma
    let i_open_ma = abs(i_open_late_ma)
  end
end

* Sample runs are judged only on the rail rows that hold samples, so they
* stop after the rail search; the known answers and the battery search run
* in the runs without mismatch.
if mismatch_run < 0.5

* ==============================================================================
* Known-answer samples, rail drain at code 31
* ==============================================================================
* Code 31 keeps the comparator's own trip later than -0.2 mA. A first run
* opened at the deadline gives the times of +0.2 mA and -0.2 mA and the
* delay from the drain command's fall to the opening; the next two drop it
* that much ahead of each time.
alterparam tr4 = 1
alterparam tr3 = 1
alterparam tr2 = 1
alterparam tr1 = 1
alterparam tr0 = 1
alterparam tdrop = $&deadline_rail
reset
save v(lx_sw) v(vss) i(l1) v(xzcs.xrs.gate_pair) v(cal_sample)
tran 0.1n $&stop_rail 0 $&tmax
meas tran t_open when v(xzcs.xrs.gate_pair)=$&half_rail rise=1 td=$&t_off_rail
meas tran t_two when i(l1)=0.2m fall=1
meas tran t_minus when i(l1)=-0.2m fall=1
let t_pos = t_two - (t_open - deadline_rail)
let t_neg = t_minus - (t_open - deadline_rail)

alterparam tdrop = $&t_pos
reset
save v(lx_sw) v(vss) i(l1) v(xzcs.xrs.gate_pair) v(cal_sample)
tran 0.1n $&stop_rail 0 $&tmax
meas tran t_open when v(xzcs.xrs.gate_pair)=$&half_rail rise=1 td=$&t_off_rail
meas tran i_open find i(l1) at=t_open
let sample_pos = v(cal_sample)[length(time) - 1] gt half_bat
let i_known_pos_ma = i_open*1e3

alterparam tdrop = $&t_neg
reset
save v(lx_sw) v(vss) i(l1) v(xzcs.xrs.gate_pair) v(cal_sample)
tran 0.1n $&stop_rail 0 $&tmax
meas tran t_open when v(xzcs.xrs.gate_pair)=$&half_rail rise=1 td=$&t_off_rail
meas tran i_open find i(l1) at=t_open
let sample_neg = v(cal_sample)[length(time) - 1] gt half_bat
let i_known_neg_ma = i_open*1e3

* ==============================================================================
* Battery search, 5 steps from code 16
* ==============================================================================
* The search ends on the first code read late. lx_sw is kept from every
* trial, since an early trial leaves current for the weak section of Mbat,
* and split at 3 ns before the opening into the drain's start, where Mbat
* closes after the dead time, and the opening.
alterparam tr4 = 1
alterparam tr3 = 0
alterparam tr2 = 0
alterparam tr1 = 0
alterparam tr0 = 0
alterparam mode = 1
let run_i = vector(32)*0
let run_s = vector(32)*0
let run_lx = vector(32)*0
let run_done = vector(32)*0
let code = 0
let weight = 16
let step = 0
while step < 7
  if step < 5
    let trial = code + weight
  end
  if step = 5
    let trial = 0
  end
  if step = 6
    let trial = code + 1
    if (code = 0) & (run_s[0] < 0.5)
      let trial = 0
    end
    if trial > 31
      let trial = 31
    end
  end
  let ready = run_done[trial]
  if ((step <> 5) | (code = 0)) & (ready < 0.5)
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
    reset
    save v(lx_sw) v(vss) i(l1) v(xps.gate_bat) v(cal_sample) v(vbat) i(vrep_bat) v(xzcs.xcmp.feed_bat) v(xzcs.tap_bat) v(xzcs.xcmp.lx_bat) v(xzcs.xcmp.sense_bat)
    tran 0.1n $&stop_bat 0 $&tmax

    * opening: the main Mbat gate crosses half its swing
    meas tran t_open when v(xps.gate_bat)=$&half_bat rise=1 td=$&t_off_bat
    meas tran i_open find i(l1) at=t_open
    let lx_ip = v(lx_sw) - v(vss)
    meas tran lx_max max lx_ip from=$&t_off_bat to=$&stop_bat
    let t_split = t_open - 3n
    meas tran lx_start max lx_ip from=$&t_off_bat to=$&t_split
    meas tran lx_end max lx_ip from=$&t_split to=$&stop_bat
    let sample = v(cal_sample)[length(time) - 1] gt half_bat
    let run_i[trial] = i_open
    let run_s[trial] = sample
    let run_lx[trial] = lx_max
    let run_done[trial] = 1
    echo "battery step $&step code $&trial i_open_mA $&i_open sample $&sample lx_max $&lx_max drain_start $&lx_start opening $&lx_end"
    if lx_max > lx_sw_max_v
      let lx_sw_max_v = lx_max
    end
    if lx_start > lx_sw_drain_start_v
      let lx_sw_drain_start_v = lx_start
    end
    if lx_end > lx_sw_opening_v
      let lx_sw_opening_v = lx_end
    end

    if step = 0
      let t_b0 = t_off_bat + 10n
      let t_b1 = t_off_bat + 40n
      * The battery pin carries the drained current here, so the stages
      * count with their draw from the rail drain, at the same vbat.
      let g_bat = abs(i(vrep_bat)[0])/0.1
      let q_ref = v(vbat)*g_bat*(v(xzcs.xcmp.feed_bat) - v(xzcs.tap_bat))
      let q_lx = v(lx_sw)*g_bat*(v(xzcs.xcmp.lx_bat) - v(xzcs.xcmp.sense_bat))
      meas tran qr avg q_ref from=$&t_b0 to=$&t_b1
      meas tran ql avg q_lx from=$&t_b0 to=$&t_b1
      let zcs_bias_battery_uw = (abs(qr) + abs(ql) + vddc*100n)*1e6 + zcs_bias_vbat_uw
    end
  end
  let sample = run_s[trial]
  if step = 0
    let i_open_battery_untrimmed_ma = run_i[16]*1e3
  end
  if step < 5
    if sample > 0.5
      let code = trial
    end
    let weight = weight/2
  end
  let step = step + 1
end

* first late code
let trim_bat_code = trial
let i_open_battery_signed_ma = run_i[trial]*1e3
let i_open_battery_ma = abs(i_open_battery_signed_ma)
let lx_sw_searched_v = run_lx[trial]

* ==============================================================================
* Known-answer samples, battery drain at code 31
* ==============================================================================
alterparam tb4 = 1
alterparam tb3 = 1
alterparam tb2 = 1
alterparam tb1 = 1
alterparam tb0 = 1
alterparam tdrop = $&deadline_bat
reset
save v(lx_sw) v(vss) i(l1) v(xps.gate_bat) v(cal_sample)
tran 0.1n $&stop_bat 0 $&tmax
meas tran t_open when v(xps.gate_bat)=$&half_bat rise=1 td=$&t_off_bat
meas tran t_two when i(l1)=0.2m fall=1
meas tran t_one when i(l1)=0.1m fall=1
meas tran t_minus when i(l1)=-0.2m fall=1
let t_pos = t_two - (t_open - deadline_bat)
let t_weak = t_one - (t_open - deadline_bat)
let t_neg = t_minus - (t_open - deadline_bat)

alterparam tdrop = $&t_pos
reset
save v(lx_sw) v(vss) i(l1) v(xps.gate_bat) v(cal_sample)
tran 0.1n $&stop_bat 0 $&tmax
meas tran t_open when v(xps.gate_bat)=$&half_bat rise=1 td=$&t_off_bat
meas tran i_open find i(l1) at=t_open
let lx_ip = v(lx_sw) - v(vss)
meas tran lx_max max lx_ip from=$&t_off_bat to=$&stop_bat
let sample_battery_pos = v(cal_sample)[length(time) - 1] gt half_bat
let i_known_battery_pos_ma = i_open*1e3
let lx_sw_known_max_v = lx_max

alterparam tdrop = $&t_weak
reset
save v(lx_sw) v(vss) i(l1) v(xps.gate_bat) v(cal_sample)
tran 0.1n $&stop_bat 0 $&tmax
meas tran t_open when v(xps.gate_bat)=$&half_bat rise=1 td=$&t_off_bat
meas tran i_open find i(l1) at=t_open
let sample_battery_weak = v(cal_sample)[length(time) - 1] gt half_bat
let i_known_battery_weak_ma = i_open*1e3

alterparam tdrop = $&t_neg
reset
save v(lx_sw) v(vss) i(l1) v(xps.gate_bat) v(cal_sample)
tran 0.1n $&stop_bat 0 $&tmax
meas tran t_open when v(xps.gate_bat)=$&half_bat rise=1 td=$&t_off_bat
meas tran i_open find i(l1) at=t_open
let sample_battery_neg = v(cal_sample)[length(time) - 1] gt half_bat
let i_known_battery_neg_ma = i_open*1e3

end

* ==============================================================================
* Figures
* ==============================================================================
echo "i_open_untrimmed_ma = $&i_open_untrimmed_ma"
echo "i_open_ma = $&i_open_ma"
echo "i_open_early_ma = $&i_open_early_ma"
echo "i_open_late_ma = $&i_open_late_ma"
echo "trim_rail_code = $&trim_rail_code"
if mismatch_run < 0.5
  echo "i_open_battery_untrimmed_ma = $&i_open_battery_untrimmed_ma"
  echo "i_open_battery_ma = $&i_open_battery_ma"
  echo "i_open_battery_signed_ma = $&i_open_battery_signed_ma"
  echo "trim_bat_code = $&trim_bat_code"
  echo "lx_sw_max_v = $&lx_sw_max_v"
  echo "lx_sw_searched_v = $&lx_sw_searched_v"
  echo "lx_sw_drain_start_v = $&lx_sw_drain_start_v"
  echo "lx_sw_opening_v = $&lx_sw_opening_v"
  echo "lx_sw_known_max_v = $&lx_sw_known_max_v"
  echo "sample_pos = $&sample_pos"
  echo "sample_neg = $&sample_neg"
  echo "sample_battery_pos = $&sample_battery_pos"
  echo "sample_battery_neg = $&sample_battery_neg"
  echo "sample_battery_weak = $&sample_battery_weak"
  echo "i_known_pos_ma = $&i_known_pos_ma"
  echo "i_known_neg_ma = $&i_known_neg_ma"
  echo "i_known_battery_pos_ma = $&i_known_battery_pos_ma"
  echo "i_known_battery_weak_ma = $&i_known_battery_weak_ma"
  echo "i_known_battery_neg_ma = $&i_known_battery_neg_ma"
  echo "zcs_bias_uw = $&zcs_bias_uw"
  echo "zcs_bias_rail_uw = $&zcs_bias_rail_uw"
  echo "zcs_bias_lx_uw = $&zcs_bias_lx_uw"
  echo "zcs_bias_vbat_uw = $&zcs_bias_vbat_uw"
  echo "zcs_bias_battery_uw = $&zcs_bias_battery_uw"
end
.endc

.end
