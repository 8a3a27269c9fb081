semsol-boost load-step bench
* ------------------------------------------------------------------------------
* loadstep.sp  Rail error across a 10 uW to 60 uW load step
* ------------------------------------------------------------------------------
.include ../cells/semsol_boost.spice
.include fixture.spice

* 130 uW at 0.45 V: photocurrent = 130 uW / 0.45 V plus the diode's 8.93 uA
.param iph=297.8u pload=10u prail=0.0052 pstep=50u ppull=0
.param en_delay=10n en_fall=1 code_rail=16 code_bat=16
.csparam vddc={vdd}
.csparam halfc={vdd/2}
.csparam halfb={vbat/2}
.csparam vbatc={vbat}

* load step, 100 ns edge at 15 us
rstep railn nstep {vdd*vdd/pstep}
sstep nstep 0 stepc 0 step_switch
vstepc stepc 0 pwl(0 0 15u 0 15.1u 1)
.model step_switch sw (vt=0.5 vh=0 ron=1 roff=1e12)

* Lower edge: the rail starts above the band, so the first packet steers to
* the battery, and 10 mA for 10 us, with 100 ns edges, then takes it to
* 0.2 mV above the nominal lower threshold. en clears the steering to the
* rail, so no start inside the band can hold the battery steering otherwise.
* After the 10 mA, 0.5 mA more takes the rail down 50 uV a microsecond, so
* each sample meets its own lower threshold within tens of microseconds,
* where the load alone (6.3 uV a microsecond) left a low threshold unmet.
* The 10 mA starts at pull_from, 1 us or the battery steering if later.
.param pseek=500u ppush_from=1u
bpull railn 0 i={ppull}*v(pull_hold)*(10m*(min(1, uramp((time - v(pull_from))/100n))
+     - min(1, uramp((time - v(pull_from) - 10u)/100n)))
+     + {pseek}*min(1, uramp((time - v(pull_from) - 10u)/100n)))

* Push: 0.5 mA into the rail from ppush_from lifts a sample whose upper
* threshold sits above the start until the steering reaches the battery.
* The upper edge pushes only from 40 us, so a sample that the harvest alone
* takes across its threshold (20 to 30 us at tt) rises as before.
vpush_shape push_shape 0 pwl(0 0 {ppush_from} 0 {ppush_from+100n} {pseek})
bpush 0 railn i=v(push_shape)*v(push_hold)

* The control section sets each hold: the push ends and the pull starts at
* the battery steering, and the pull ends at the steering change.
vpull_hold pull_hold 0 dc 0
vpull_from pull_from 0 dc 1u
vpush_hold push_hold 0 dc 1

* precharge near one band edge
.ic v(railn)={vdd+prail} v(railc)={vdd+prail} v(pvn)=0.462 v(pv)=0.462

.control
set wr_singlescale
set wr_vecnames
set runs = ( lower upper )
let index = 0

foreach run $runs

  * lower edge: battery steering, load steps up; upper edge: rail steering, 10 uW
  if index = 0
    alterparam prail=0.0052
    alterparam ppull=1
    alterparam pstep=50u
    alterparam ppush_from=1u
  else
    alterparam prail=0.0048
    alterparam ppull=0
    alterparam pstep=1e-12
    alterparam ppush_from=40u
  end
  reset
  alter vpull_hold dc=0
  alter vpull_from dc=1u
  alter vpush_hold dc=1
  save v(railn) v(lx_sw) v(lx_pv) v(vbat) v(cal_clk) v(xdut.bat) v(xdut.damp_off)
  save v(xdut.gnd_on) v(xdut.rail_go) v(xdut.bat_go)

  * run until the steering changes, then 100 us more; the lower edge first
  * waits for the steering to reach the battery. A run that reaches 0.4 ms
  * without its change ends there, and its failed measure voids it.
  stop when v(xdut.bat) > $&halfc
  tran 1n 0.4m 0 20n
  let tstop = time[length(time) - 1]
  if index = 0
    if tstop < 399.9u

      * pull from the battery steering to the change
      let pull_from = tstop
      if pull_from < 1u
        let pull_from = 1u
      end
      alter vpull_from dc=$&pull_from
      alter vpush_hold dc=0
      alter vpull_hold dc=1
      delete all
      stop when v(xdut.bat) < $&halfc
      resume
      let tstop = time[length(time) - 1]
      alter vpull_hold dc=0
    end
    meas tran tchange_$run when v(xdut.bat)=$&halfc fall=1
  else
    alter vpush_hold dc=0
    meas tran tchange_$run when v(xdut.bat)=$&halfc rise=1
  end
  let tend = tchange_$run + 100u
  delete all
  if tstop < 399.9u
    stop when time > $&tend
    resume
    delete all
  end

  * packet log for the wrong-packet count
  let energize = v(xdut.gnd_on)/vddc
  let drain = (v(xdut.rail_go) + v(xdut.bat_go))/vbatc
  let sample = v(cal_clk)/vbatc
  wrdata packets_{$run}.txt energize drain sample

  * rail error from the end of the pull on the lower edge
  let error = abs(v(railn) - vddc)
  meas tran error_$run max error from=12u to=$&tend
  meas tran lxmax_$run max v(lx_sw) from=0 to=$&tend
  meas tran lxmin_$run min v(lx_sw) from=0 to=$&tend

  * packets, time above the battery a packet, ring after the last damp
  let sampled = v(cal_clk) gt halfb
  let last = length(sampled) - 1
  let prev = last - 1
  let rising = (sampled[1,$&last] - sampled[0,$&prev]) gt 0.5
  let npk = floor(mean(rising)*length(rising) + 0.5)
  let above = v(lx_sw) gt v(vbat)
  meas tran tabove_$run integ above from=0 to=$&tend
  let nring = npk - 1
  meas tran tdamp_$run when v(xdut.damp_off)=$&halfb fall=$&nring
  let ring_from = tdamp_$run + 200n
  let ring_to = tdamp_$run + 400n
  let ring = abs(v(lx_sw) - v(lx_pv))
  meas tran ring_$run max ring from=$&ring_from to=$&ring_to

  let f_error = error_$run*1e3
  let f_lxmax = lxmax_$run
  let f_lxmin = lxmin_$run
  echo "run_rail_error_mv__$run = $&f_error"
  echo "run_lx_sw_max_v__$run = $&f_lxmax"
  echo "run_lx_sw_min_v__$run = $&f_lxmin"
  let f_stress = vbatc - f_lxmin
  echo "vbat_less_lx_sw_min_v = $&f_stress"
  let f_above = tabove_$run/npk*1e9
  let f_ring = ring_$run*1e3
  echo "run_packets__$run = $&npk"
  echo "run_above_vbat_ns__$run = $&f_above"
  echo "run_ring_mv__$run = $&f_ring"

  * cost of the run, which reset clears
  rusage time traniter tranpoints accept rejected

  let index = index + 1
end
.endc
.end
