level_shifter block testbench
* ------------------------------------------------------------------------------
* level_shifter.sp  Shifter delays and static current
* ------------------------------------------------------------------------------
.include ../../cells/level_shifter.spice

.param vctl_level={vdd}
.csparam vctlc={vdd}
.csparam vbatc={vbat}

vctl  vctl 0 {vdd}
vbat  vbat 0 {vbat}

* input, 1 kohm source, 100 ps edges
vsrc  drive 0 pulse(0 {vctl_level} 20n 100p 100p 40n 100n)
rsrc  drive in 1k

xshift in out outb vctl vbat 0 level_shifter

* next stage, about 20 fF each
cout   out  0 20f
coutb  outb 0 20f

.control
set num_threads=1
save v(in) v(out) v(outb) i(vbat) i(vctl)
tran 5p 100n 0 20p

let vin_half  = vctlc/2
let vout_half = vbatc/2
meas tran t_in_rise  when v(in)=vin_half  rise=1
meas tran t_in_fall  when v(in)=vin_half  fall=1
meas tran t_out_rise when v(out)=vout_half rise=1
meas tran t_out_fall when v(out)=vout_half fall=1
meas tran t_outb_fall when v(outb)=vout_half fall=1
meas tran t_outb_rise when v(outb)=vout_half rise=1
meas tran out_rise_10 when v(out)='0.1*vbatc' rise=1
meas tran out_rise_90 when v(out)='0.9*vbatc' rise=1
meas tran out_fall_90 when v(out)='0.9*vbatc' fall=1
meas tran out_fall_10 when v(out)='0.1*vbatc' fall=1
meas tran ibat_high avg i(vbat) from=50n to=58n
meas tran ibat_low  avg i(vbat) from=90n to=98n
meas tran ictl_high avg i(vctl) from=50n to=58n
meas tran ictl_low  avg i(vctl) from=90n to=98n
meas tran qbat integ i(vbat) from=10n to=100n

let delay_rise_ns  = (t_out_rise - t_in_rise)*1e9
let delay_fall_ns  = (t_out_fall - t_in_fall)*1e9
let delay_outb_fall_ns = (t_outb_fall - t_in_rise)*1e9
let delay_outb_rise_ns = (t_outb_rise - t_in_fall)*1e9
let out_rise_time_ns = (out_rise_90 - out_rise_10)*1e9
let out_fall_time_ns = (out_fall_10 - out_fall_90)*1e9
let ivbat_static_high_na = -ibat_high*1e9
let ivbat_static_low_na  = -ibat_low*1e9
let ivctl_static_high_na = -ictl_high*1e9
let ivctl_static_low_na  = -ictl_low*1e9
let charge_vbat_cycle_fc = -qbat*1e15
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_outb_fall_ns = $&delay_outb_fall_ns"
echo "delay_outb_rise_ns = $&delay_outb_rise_ns"
echo "out_rise_time_ns = $&out_rise_time_ns"
echo "out_fall_time_ns = $&out_fall_time_ns"
echo "ivbat_static_high_na = $&ivbat_static_high_na"
echo "ivbat_static_low_na = $&ivbat_static_low_na"
echo "ivctl_static_high_na = $&ivctl_static_high_na"
echo "ivctl_static_low_na = $&ivctl_static_low_na"
echo "charge_vbat_cycle_fc = $&charge_vbat_cycle_fc"
.endc
.end
