semsol-boost idle current bench
* ------------------------------------------------------------------------------
* idle.sp  Supply currents with en high and no packet request
* ------------------------------------------------------------------------------
.include ../cells/semsol_boost.spice
.include fixture.spice

* no light, the cell held below vmpp, so the PV comparator never requests
.param iph=0 pload=35u en_delay=1u en_fall=1 code_rail=16 code_bat=16
.csparam vddc={vdd}
.csparam vbatc={vbat}
.ic v(railn)={vdd} v(railc)={vdd} v(pvn)=0.40 v(pv)=0.40

.control
set wr_singlescale
set wr_vecnames
save i(vrm) i(vbm) v(cal_clk) v(xdut.gnd_on) v(xdut.rail_go) v(xdut.bat_go)
tran 1n 20u 0 100n

* packet log for the wrong-packet count, which must find no packet at all
let energize = v(xdut.gnd_on)/vddc
let drain = (v(xdut.rail_go) + v(xdut.bat_go))/vbatc
let sample = v(cal_clk)/vbatc
wrdata packets_idle.txt energize drain sample

* currents into the IP's rail pin (vctl apart) and vbat pin, last 10 us
let i_rail = -i(vrm)
let i_vbat = i(vbm)
meas tran irail avg i_rail from=10u to=20u
meas tran ivbat avg i_vbat from=10u to=20u
meas tran calmax max v(cal_clk) from=1u to=20u
* magnitudes: a current out of the rail pin is vbat leaking into the rail
let f_rail = abs(irail)*1e6
let f_vbat = abs(ivbat)*1e6
echo "idle_rail_ua = $&f_rail"
echo "idle_vbat_ua = $&f_vbat"
echo "idle_cal_clk_v = $&calmax"
.endc
.end
