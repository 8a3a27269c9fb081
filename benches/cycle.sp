semsol-boost whole-cycle harvest bench
* ------------------------------------------------------------------------------
* cycle.sp  One whole rail cycle at 70 uW PV and 35 uW load
* ------------------------------------------------------------------------------
.include ../cells/semsol_boost.spice
.include fixture.spice

.param iph=164.5u pload=35u prail=0.0045 en_delay=10n en_fall=1
.param code_rail=16 code_bat=16
.csparam vbatc={vbat}
.csparam vddc={vdd}
.csparam halfc={vdd/2}
.csparam ploadc={pload}

* rail just under the upper threshold, rail steering from en
.ic v(railn)={vdd+prail} v(railc)={vdd+prail} v(pvn)=0.462 v(pv)=0.462

.control
save v(pv) i(vpvm) v(railn) i(vrm) i(vcm) v(vbat) i(vbm) v(cal_clk) v(xdut.bat) v(xdut.gnd_on) v(xdut.rail_go) v(xdut.bat_go)
let half = vbatc/2
let rload = vddc*vddc/ploadc

* to the battery, back to the rail, and to the battery again
stop when v(xdut.bat) > $&halfc
tran 1n 30m 0 20n
delete all
stop when v(xdut.bat) < $&halfc
resume
delete all
stop when v(xdut.bat) > $&halfc
resume
delete all

* packet log for the wrong-packet count
set wr_singlescale
set wr_vecnames
let energize = v(xdut.gnd_on)/vddc
let drain = (v(xdut.rail_go) + v(xdut.bat_go))/vbatc
let sample = v(cal_clk)/vbatc
wrdata packets_cycle.txt energize drain sample

meas tran tstart when v(xdut.bat)=$&halfc rise=1
meas tran tend when v(xdut.bat)=$&halfc rise=2

let p_pv   = v(pv)*i(vpvm)
let p_rail = v(railn)*i(vrm)
let p_vctl = v(railn)*i(vcm)
let p_vbat = -v(vbat)*i(vbm)
let p_out  = p_rail - p_vctl + p_vbat
meas tran ppv  avg p_pv   from=$&tstart to=$&tend
meas tran pout avg p_out  from=$&tstart to=$&tend
meas tran pbat avg p_vbat from=$&tstart to=$&tend
meas tran vpv  avg v(pv)  from=$&tstart to=$&tend

let sampled = v(cal_clk) gt half
let last = length(sampled) - 1
let prev = last - 1
let rising = (sampled[1,$&last] - sampled[0,$&prev]) gt 0.5
let inside = (time[1,$&last] gt tstart) and (time[1,$&last] le tend)
let packets = mean(rising and inside)*length(rising)

let f_efficiency = 100*pout/ppv
let f_battery = pbat*1e6
let f_vpv = vpv
let f_cycle = (tend - tstart)*1e3
let f_packets = floor(packets + 0.5)
echo "cycle_efficiency_pct = $&f_efficiency"
echo "cycle_battery_power_uw = $&f_battery"
echo "cycle_vpv_avg_v = $&f_vpv"
echo "cycle_ms = $&f_cycle"
echo "cycle_packets = $&f_packets"
.endc
.end
