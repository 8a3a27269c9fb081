semsol-boost idle current bench
* ------------------------------------------------------------------------------
* idle.sp  Supply currents with en high and no packet request
* ------------------------------------------------------------------------------
.include ../cells/semsol_boost.spice
.include fixture.spice

* no light, the cell held below vmpp, so the PV comparator never requests
.param iph=0 pload=35u en_delay=1u en_fall=1 code_rail=16 code_bat=16
.ic v(railn)={vdd} v(railc)={vdd} v(pvn)=0.40 v(pv)=0.40

.control
save i(vrm) i(vbm) v(cal_clk)
tran 1n 20u 0 100n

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
