semsol-boost load-step bench
* ------------------------------------------------------------------------------
* loadstep.sp  Rail error across a 10 uW to 60 uW load step
* ------------------------------------------------------------------------------
.include ../cells/semsol_boost.spice
.include fixture.spice

* 130 uW at 0.45 V: photocurrent = 130 uW / 0.45 V plus the diode's 8.93 uA
.param iph=297.8u pload=10u prail=-0.0048 steer=1 pstep=50u
.param en_delay=10n en_fall=1 code_rail=16 code_bat=16
.csparam vddc={vdd}
.csparam halfc={vdd/2}
.csparam halfb={vbat/2}

* load step, 100 ns edge at 5 us
rstep railn nstep {vdd*vdd/pstep}
sstep nstep 0 stepc 0 step_switch
vstepc stepc 0 pwl(0 0 5u 0 5.1u 1)
.model step_switch sw (vt=0.5 vh=0 ron=1 roff=1e12)

* precharge near one band edge with the steering held from before
.ic v(railn)={vdd+prail} v(railc)={vdd+prail} v(pvn)=0.462 v(pv)=0.462
.ic v(xdut.xrc.held)={steer*vdd} v(xdut.xrc.held_n)={(1-steer)*vdd}
.ic v(xdut.rc_clk)=0 v(xdut.damp_on)={vdd} v(xdut.xseq.energize_done)=0 v(xdut.blank_start)=0

.control
set runs = ( lower upper )
let index = 0

foreach run $runs

  * lower edge: battery steering, load steps up; upper edge: rail steering, 10 uW
  if index = 0
    alterparam prail=-0.0048
    alterparam steer=1
    alterparam pstep=50u
  else
    alterparam prail=0.0048
    alterparam steer=0
    alterparam pstep=1e-12
  end
  reset
  save v(railn) v(lx_sw) v(lx_pv) v(vbat) v(cal_clk) v(xdut.bat) v(xdut.damp_off)

  * run until the steering changes, then 100 us more
  if index = 0
    stop when v(xdut.bat) < $&halfc
  else
    stop when v(xdut.bat) > $&halfc
  end
  tran 1n 0.4m 0 20n
  meas tran tchange_$run when v(xdut.bat)=$&halfc cross=1
  let tend = tchange_$run + 100u
  delete all
  stop when time > $&tend
  resume
  delete all

  let error = abs(v(railn) - vddc)
  meas tran error_$run max error from=0 to=$&tend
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
  let f_above = tabove_$run/npk*1e9
  let f_ring = ring_$run*1e3
  echo "run_packets__$run = $&npk"
  echo "run_above_vbat_ns__$run = $&f_above"
  echo "run_ring_mv__$run = $&f_ring"

  let index = index + 1
end
.endc
.end
