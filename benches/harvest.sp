semsol-boost harvest bench
* ------------------------------------------------------------------------------
* harvest.sp  Steady-state harvest in a rail and a battery window
* ------------------------------------------------------------------------------
.include ../cells/semsol_boost.spice
.include fixture.spice

.param iph=164.5u pload=35u prail=-0.025 en_delay=10n en_fall=1 code_rail=16 code_bat=16
.csparam vbatc={vbat}
.csparam vddc={vdd}
.csparam ploadc={pload}

* precharge: rail outside the band, PV at its trip
.ic v(railn)={vdd+prail} v(railc)={vdd+prail} v(pvn)=0.462 v(pv)=0.462

* Replicas of the comparator's leg resistors, 0.1 V across each. Their sizes
* copy xrr_* and xrb_* in the comparator cell and must change with them.
vrep_rail rep_rail_a 0 {vdd}
vrep_rail_b rep_rail_b 0 {vdd - 0.1}
xrep_rail rep_rail_a rep_rail_b 0 sky130_fd_pr__res_high_po w=0.69 l=66.8
vrep_bat rep_bat_a 0 {vbat}
vrep_bat_b rep_bat_b 0 {vbat - 0.1}
xrep_bat rep_bat_a rep_bat_b 0 sky130_fd_pr__res_high_po w=0.69 l=29.5

.control
set wr_singlescale
set wr_vecnames
set wins = ( rail battery )
let half = vbatc/2
let rload = vddc*vddc/ploadc
let index = 0

* packets skipped and measured in each window; the run stops at the last
* measured sample, and tstop only bounds a run that has stopped packing
let nskip = 3
let nmeas = 8
let nlast = nskip + nmeas
let nring = nlast - 1
let tstop = 0.4m
let tmax = 20n

foreach win $wins

  * window set-up: the rail starts 25 mV below or above its set point
  if index = 0
    alterparam prail=-0.025
  else
    alterparam prail=0.025
  end
  reset
  save v(pv) i(vpvm) v(railn) i(vrm) i(vcm) v(vbat) i(vbm) v(lx_sw) v(lx_pv) v(cal_clk) v(xdut.damp_off)
  save v(xdut.gnd_on) v(xdut.rail_go) v(xdut.bat_go)
  save v(xdut.zen) i(vrep_rail) i(vrep_bat)
  save v(xdut.xzcs.xcmp.feed_rail) v(xdut.xzcs.tap_rail)
  save v(xdut.xzcs.xcmp.lx_rail) v(xdut.xzcs.xcmp.sense_rail)
  save v(xdut.xzcs.xcmp.feed_bat) v(xdut.xzcs.tap_bat)
  save v(xdut.xzcs.xcmp.lx_bat) v(xdut.xzcs.xcmp.sense_bat)
  stop when v(cal_clk) > $&half
  tran 1n $&tstop 0 $&tmax
  let count = 1
  while count < nlast
    delete all
    stop when v(cal_clk) < $&half
    resume
    delete all
    stop when v(cal_clk) > $&half
    resume
    let count = count + 1
  end
  delete all

  * packet log for the wrong-packet count
  let energize = v(xdut.gnd_on)/vddc
  let drain = (v(xdut.rail_go) + v(xdut.bat_go))/vbatc
  let sample = v(cal_clk)/vbatc
  wrdata packets_{$win}.txt energize drain sample

  * packets nskip to nlast
  meas tran ta_$win when v(cal_clk)=$&half rise=$&nskip
  meas tran tb_$win when v(cal_clk)=$&half rise=$&nlast
  let ta = ta_$win
  let tb = tb_$win
  let span = tb - ta

  * powers at the pins
  let p_pv   = v(pv)*i(vpvm)
  let p_rail = v(railn)*i(vrm)
  let p_vctl = v(railn)*i(vcm)
  let p_vbat = -v(vbat)*i(vbm)
  let p_load = v(railn)*v(railn)/rload
  meas tran ppv_$win   avg p_pv   from=$&ta to=$&tb
  meas tran prail_$win avg p_rail from=$&ta to=$&tb
  meas tran pvctl_$win avg p_vctl from=$&ta to=$&tb
  meas tran pvbat_$win avg p_vbat from=$&ta to=$&tb
  meas tran pload_$win avg p_load from=$&ta to=$&tb
  meas tran vpv_$win   avg v(pv)  from=$&ta to=$&tb

  * lx_sw excursions and time above the battery
  meas tran lxmax_$win max v(lx_sw) from=$&ta to=$&tb
  meas tran lxmin_$win min v(lx_sw) from=$&ta to=$&tb
  let above = v(lx_sw) gt v(vbat)
  meas tran tabove_$win integ above from=$&ta to=$&tb

  * charge per packet from the battery pin and the controller supply
  meas tran qvbat_$win integ i(vbm) from=$&ta to=$&tb
  meas tran qvctl_$win integ i(vcm) from=$&ta to=$&tb

  * zero-current comparator legs, from rail, lx_sw and vbat: each leg's
  * current is the voltage across its resistor times the replica's
  * conductance, since an extracted cell's devices cannot be probed
  let g_rail = abs(i(vrep_rail)[0])/0.1
  let g_bat = abs(i(vrep_bat)[0])/0.1
  let p_lrr = v(railn)*g_rail*(v(xdut.xzcs.xcmp.feed_rail) - v(xdut.xzcs.tap_rail))
  let p_lrs = v(lx_sw)*g_rail*(v(xdut.xzcs.xcmp.lx_rail) - v(xdut.xzcs.xcmp.sense_rail))
  let p_lbr = v(vbat)*g_bat*(v(xdut.xzcs.xcmp.feed_bat) - v(xdut.xzcs.tap_bat))
  let p_lbs = v(lx_sw)*g_bat*(v(xdut.xzcs.xcmp.lx_bat) - v(xdut.xzcs.xcmp.sense_bat))
  meas tran plrr_$win avg p_lrr from=$&ta to=$&tb
  meas tran plrs_$win avg p_lrs from=$&ta to=$&tb
  meas tran plbr_$win avg p_lbr from=$&ta to=$&tb
  meas tran plbs_$win avg p_lbs from=$&ta to=$&tb

  * Battery draw while the packet is armed (the comparator's stages, and
  * its sense leg held at vbat in battery packets), from the energize of
  * the last packet, where no gate moves, less the idle draw and the
  * battery reference leg counted above, times the time armed. The rail
  * sense leg held at the rail before its drain, about 0.08 uW, is not
  * counted, since no resistor carries it.
  meas tran tgon_$win when v(xdut.gnd_on)=$&half rise=$&nlast
  let en_from = tgon_$win + 100n
  let en_to = tgon_$win + 300n
  meas tran pvbaten_$win avg p_vbat from=$&en_from to=$&en_to
  meas tran plbren_$win avg p_lbr from=$&en_from to=$&en_to
  let armed = v(xdut.zen) gt half
  meas tran tarmed_$win integ armed from=$&ta to=$&tb

  * ring 200 ns after Mdamp closes on the last packet but one
  meas tran tdamp_$win when v(xdut.damp_off)=$&half fall=$&nring
  meas tran tnext_$win when v(xdut.damp_off)=$&half rise=$&nlast
  let td = tdamp_$win
  let tn = tnext_$win
  let ring_from = td + 200n
  let ring_to = td + 400n
  let ring = abs(v(lx_sw) - v(lx_pv))
  meas tran ring_$win max ring from=$&ring_from to=$&ring_to

  * static battery draw in the idle before the last packet
  let idle_from = td + 2u
  let idle_to = tn - 100n
  meas tran pvbatidle_$win avg p_vbat from=$&idle_from to=$&idle_to

  * window figures for the combination
  let f_ppv = ppv_$win*1e6
  let f_prail = prail_$win*1e6
  let f_pvctl = pvctl_$win*1e6
  let f_pvbat = pvbat_$win*1e6
  let f_pload = pload_$win*1e6
  let f_vpv = vpv_$win
  let f_fpv = nmeas/span/1e3
  let f_lxmax = lxmax_$win
  let f_lxmin = lxmin_$win
  let f_above = tabove_$win/nmeas*1e9
  let f_qvbat = qvbat_$win/nmeas*1e12
  let f_qvctl = qvctl_$win/nmeas*1e12
  let f_ring = ring_$win*1e3
  let f_static = -pvbatidle_$win*1e6
  let f_armed = (pvbatidle_$win - pvbaten_$win - abs(plbren_$win))*tarmed_$win/span*1e6
  let f_legs = (abs(plrr_$win) + abs(plrs_$win) + abs(plbr_$win) + abs(plbs_$win))*1e6 + f_armed
  echo "win_ppv_uw_$win = $&f_ppv"
  echo "win_prail_uw_$win = $&f_prail"
  echo "win_pvctl_uw_$win = $&f_pvctl"
  echo "win_pvbat_uw_$win = $&f_pvbat"
  echo "win_pload_uw_$win = $&f_pload"
  echo "win_vpv_v_$win = $&f_vpv"
  echo "win_fpv_khz_$win = $&f_fpv"
  echo "win_lxmax_v_$win = $&f_lxmax"
  echo "win_lxmin_v_$win = $&f_lxmin"
  let f_stress = vbatc - lxmin_$win
  echo "vbat_less_lx_sw_min_v = $&f_stress"
  echo "win_above_ns_$win = $&f_above"
  echo "win_qvbat_pc_$win = $&f_qvbat"
  echo "win_qvctl_pc_$win = $&f_qvctl"
  echo "win_ring_mv_$win = $&f_ring"
  echo "win_pstatic_uw_$win = $&f_static"
  echo "win_plegs_uw_$win = $&f_legs"

  let index = index + 1
end
.endc
.end
