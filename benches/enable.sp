semsol-boost enable bench
* ------------------------------------------------------------------------------
* enable.sp  Start from an open-circuit cell, and en falling mid-packet
* ------------------------------------------------------------------------------
.include ../cells/semsol_boost.spice
.include fixture.spice

.param iph=164.5u pload=35u prail=-0.005 en_delay=1u en_fall=1
.param code_rail=16 code_bat=16
.csparam vbatc={vbat}
.csparam vddc={vdd}

* PV at its open-circuit voltage, rail at or just outside a band edge
.ic v(railn)={vdd+prail} v(railc)={vdd+prail} v(pvn)=0.525 v(pv)=0.525

* The stuck start has en high at the operating point, where a packet that
* was set and timed out before Mgnd ever closed is a true operating point.
* The nodeset names it, but ngspice holds a nodeset only in its plain Newton
* start, so the stuck run checks the state it lands on. With en low at the
* operating point, as in every other run, the nodeset has no effect.
.nodeset v(xdut.rc_clk)={vdd} v(xdut.xseq.seen)=0 v(xdut.xseq.blank_n)={vdd}

.control
set wr_singlescale
set wr_vecnames
let half = vbatc/2
let halfc = vddc/2

* ==============================================================================
* Start at either band edge
* ==============================================================================
set runs = ( lower upper )
let index = 0
foreach run $runs
  if index = 0
    alterparam prail=-0.005
  else
    alterparam prail=0.006
  end
  alterparam en_fall=1
  reset
  save v(cal_clk) v(lx_sw) v(en) v(xdut.req) v(xdut.damp_off) v(xdut.gnd_off) i(l1) @m.xdut.xps.xmgnd.msky130_fd_pr__nfet_01v8[id]
  save v(xdut.gnd_on) v(xdut.rail_go) v(xdut.bat_go)
  tran 1n 30u 0 20n
  let energize = v(xdut.gnd_on)/vddc
  let drain = (v(xdut.rail_go) + v(xdut.bat_go))/vbatc
  let sample = v(cal_clk)/vbatc
  wrdata packets_{$run}.txt energize drain sample

  * packets until the PV request first drops
  meas tran treg_$run when v(xdut.req)=$&halfc fall=1
  let sampled = v(cal_clk) gt half
  let last = length(sampled) - 1
  let prev = last - 1
  let rising = (sampled[1,$&last] - sampled[0,$&prev]) gt 0.5
  let treg = treg_$run
  let before = time[1,$&last] le treg
  let f_count = floor(mean(rising and before)*length(rising) + 0.5)

  * idle and overlap of the first three packets
  let idle_min = 1
  let overlap_max = 0
  let extra = @m.xdut.xps.xmgnd.msky130_fd_pr__nfet_01v8[id] - i(l1)
  let cross = extra*(extra gt 0)
  let k = 1
  repeat 3
    meas tran tclose when v(xdut.damp_off)=$&half fall=$&k
    let knext = k + 1
    meas tran topen when v(xdut.damp_off)=$&half rise=$&knext
    let idle = topen - tclose
    if idle < idle_min
      let idle_min = idle
    end
    meas tran ton when v(xdut.gnd_off)=$&half fall=$&k
    meas tran toff when v(xdut.gnd_off)=$&half rise=$&k
    let toff = toff + 5n
    meas tran overlap integ cross from=$&ton to=$&toff
    if overlap > overlap_max
      let overlap_max = overlap
    end
    let k = k + 1
  end

  meas tran lxmax_$run max v(lx_sw)
  meas tran lxmin_$run min v(lx_sw)

  let f_idle = idle_min*1e9
  let f_overlap = overlap_max*1e12
  let f_lxmax = lxmax_$run
  let f_lxmin = lxmin_$run
  echo "run_packets_to_regulation__$run = $&f_count"
  echo "run_idle_min_ns__$run = $&f_idle"
  echo "run_overlap_pc__$run = $&f_overlap"
  echo "run_lx_sw_max_v__$run = $&f_lxmax"
  echo "run_lx_sw_min_v__$run = $&f_lxmin"
  let f_stress = vbatc - f_lxmin
  echo "vbat_less_lx_sw_min_v = $&f_stress"
  let index = index + 1
end

* ==============================================================================
* en falling 390 ns into a battery energize, and halfway through its drain
* ==============================================================================
alterparam prail=0.025
alterparam en_fall=1
reset
save v(cal_clk) v(lx_sw) v(en) v(xdut.req) v(xdut.damp_off) v(xdut.gnd_off) i(l1) @m.xdut.xps.xmgnd.msky130_fd_pr__nfet_01v8[id]

* ends as the drain starts, the last time it measures
stop when v(xdut.gnd_off) < $&half
tran 1n 3u 0 20n
delete all
stop when v(xdut.gnd_off) > $&half
resume
delete all
meas tran tenergize when v(xdut.gnd_off)=$&half fall=1
meas tran tdrain when v(xdut.gnd_off)=$&half rise=1
let fall_energize = tenergize + 390n
let fall_drain = tdrain + 60n
set fall_e = "$&fall_energize"
set fall_d = "$&fall_drain"

set runs = ( energize drain )
let index = 0
foreach run $runs
  if index = 0
    alterparam en_fall=$fall_e
  else
    alterparam en_fall=$fall_d
  end
  reset
  save v(cal_clk) v(lx_sw) v(en) v(xdut.req) v(xdut.damp_off) v(xdut.gnd_off) i(l1) @m.xdut.xps.xmgnd.msky130_fd_pr__nfet_01v8[id]
  save v(xdut.gnd_on) v(xdut.rail_go) v(xdut.bat_go)
  * 6 us leaves room for two more packets after the one in flight
  tran 1n 6u 0 20n
  let energize = v(xdut.gnd_on)/vddc
  let drain = (v(xdut.rail_go) + v(xdut.bat_go))/vbatc
  let sample = v(cal_clk)/vbatc
  wrdata packets_fall_{$run}.txt energize drain sample

  meas tran tfall_$run when v(en)=$&halfc fall=1
  let sampled = v(cal_clk) gt half
  let last = length(sampled) - 1
  let prev = last - 1
  let rising = (sampled[1,$&last] - sampled[0,$&prev]) gt 0.5
  let tfall = tfall_$run
  let after = time[1,$&last] ge tfall
  meas tran lxmax_$run max v(lx_sw)
  meas tran lxmin_$run min v(lx_sw)

  let f_after = floor(mean(rising and after)*length(rising) + 0.5)
  let f_lxmax = lxmax_$run
  let f_lxmin = lxmin_$run
  echo "run_packets_after_en__$run = $&f_after"
  echo "run_lx_sw_max_v__$run = $&f_lxmax"
  echo "run_lx_sw_min_v__$run = $&f_lxmin"
  let f_stress = vbatc - f_lxmin
  echo "vbat_less_lx_sw_min_v = $&f_stress"
  let index = index + 1
end

* ==============================================================================
* Start from a packet stuck before Mgnd, en low for 0.5 us, then high
* ==============================================================================
* With en high at the operating point the latches that en low or zen low
* would clear are free, and ngspice applies a nodeset only in its plain
* Newton start, which this circuit never passes: gmin and source stepping
* begin from zero and settle those latches by the path they take, so one
* corner lands on the stuck packet, another on a packet whose Mgnd-seen
* latch is set, another on no solution. Four DC iteration limits are tried
* in turn on a 2 ns run, and the run goes on from the first operating point
* that holds the stuck packet with the rail at its precharge. With none, no
* packet count is printed and the row fails. The blank latch and its ramp
* form a loop that lands in mid-swing at tt on the extracted core; en low
* clears it with the rest, so its state at the start is printed only.
alterparam prail=-0.005
alterparam en_fall=1
alterparam en_start=1
alterparam en_low=0.5u
* kept in the constants plot, which every run's plot can read
setplot const
let rail_start = vddc - 0.005

* operating point search
let attempt = 0
let found = 0
while attempt < 4
  reset
  if attempt = 0
    option itl1=100 itl2=50
  end
  if attempt = 1
    option itl1=200 itl2=200
  end
  if attempt = 2
    option itl1=400 itl2=400
  end
  if attempt = 3
    option itl1=1000 itl2=1000
  end
  save v(railn) v(xdut.rc_clk) v(xdut.xseq.seen) v(xdut.ton_done) v(xdut.gnd_on) v(xdut.xseq.blank_n)
  tran 1n 2n 0 1n
  let set_ok = v(xdut.rc_clk)[0] gt 0.9*vddc
  let done_ok = v(xdut.ton_done)[0] gt 0.9*vddc
  let unseen_ok = v(xdut.xseq.seen)[0] lt 0.1*vbatc
  let off_ok = v(xdut.gnd_on)[0] lt 0.1*vddc
  let rail_ok = abs(v(railn)[0] - rail_start) lt 1m
  let stuck = set_ok and done_ok and unseen_ok and off_ok and rail_ok
  if stuck
    let found = 1
    break
  end
  let attempt = attempt + 1
end
let blank_start = v(xdut.xseq.blank_n)[0]/vddc
echo "stuck_start_blank_cleared = $&blank_start"
echo "stuck_start_found = $&found"
echo "stuck_start_attempt = $&attempt"

* run from the stuck packet found
if found
  reset
  if attempt = 0
    option itl1=100 itl2=50
  end
  if attempt = 1
    option itl1=200 itl2=200
  end
  if attempt = 2
    option itl1=400 itl2=400
  end
  if attempt = 3
    option itl1=1000 itl2=1000
  end
  save v(cal_clk) v(en) v(xdut.rc_clk) v(xdut.gnd_on) v(xdut.rail_go) v(xdut.bat_go)

  * the first sample after en rises is the last event measured
  stop when v(cal_clk) > $&half
  tran 1n 6u 0 20n
  let stuck_at_start = v(xdut.rc_clk)[0]/vddc
  meas tran trise_stuck when v(en)=$&halfc rise=1
  let sampled = v(cal_clk) gt half
  let last = length(sampled) - 1
  let prev = last - 1
  let rising = (sampled[1,$&last] - sampled[0,$&prev]) gt 0.5
  let trise = trise_stuck
  let after = time[1,$&last] ge trise
  let f_after = floor(mean(rising and after)*length(rising) + 0.5)
  echo "packet_set_at_start = $&stuck_at_start"
  echo "packets_after_stuck = $&f_after"
  * The log starts as en rises: before it the run holds the chosen stuck
  * packet, which began before the run and reads as a drain with no energize.
  let from_rise = time ge trise
  let energize = from_rise*v(xdut.gnd_on)/vddc
  let drain = from_rise*(v(xdut.rail_go) + v(xdut.bat_go))/vbatc
  let sample = from_rise*v(cal_clk)/vbatc
  wrdata packets_stuck.txt energize drain sample
end
.endc
.end
