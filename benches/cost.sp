semsol-boost packet cost bench
* ------------------------------------------------------------------------------
* cost.sp  Time points, iterations and transistors a packet, rail window
* ------------------------------------------------------------------------------
.include ../cells/semsol_boost.spice
.include fixture.spice

.param iph=164.5u pload=35u prail=-0.025 en_delay=10n en_fall=1 code_rail=16 code_bat=16
.csparam vbatc={vbat}
.csparam vddc={vdd}

* precharge: rail below the band, PV at its trip
.ic v(railn)={vdd+prail} v(railc)={vdd+prail} v(pvn)=0.462 v(pv)=0.462

.control
let half = vbatc/2
let npackets = 4
save v(cal_clk) v(xdut.gnd_on) v(xdut.rail_go) v(xdut.bat_go)

* packet 1 carries the start; the counters are read at its sample and at
* the sample of the last packet
stop when v(cal_clk) > $&half
tran 1n 0.2m 0 20n
echo "cost_mark first"
rusage traniter tranpoints accept rejected
let count = 1
while count < npackets
  delete all
  stop when v(cal_clk) < $&half
  resume
  delete all
  stop when v(cal_clk) > $&half
  resume
  let count = count + 1
end
echo "cost_mark last"
rusage traniter tranpoints accept rejected
let f_packets = npackets - 1
echo "cost_packets = $&f_packets"

* packet log for the wrong-packet count
set wr_singlescale
set wr_vecnames
let energize = v(xdut.gnd_on)/vddc
let drain = (v(xdut.rail_go) + v(xdut.bat_go))/vbatc
let sample = v(cal_clk)/vbatc
wrdata packets_rail.txt energize drain sample
.endc
.end
