trim DAC block testbench
* ------------------------------------------------------------------------------
* trim_dac.sp  Sink current of every code, step and leg isolation
* ------------------------------------------------------------------------------
.include ../../cells/trim_dac.spice

.param mode=0 rcode=16 bcode=15
.param r4={floor(rcode/16)} r3={floor(rcode/8)-2*floor(rcode/16)}
.param r2={floor(rcode/4)-2*floor(rcode/8)} r1={floor(rcode/2)-2*floor(rcode/4)}
.param r0={rcode-2*floor(rcode/2)}
.param c4={floor(bcode/16)} c3={floor(bcode/8)-2*floor(bcode/16)}
.param c2={floor(bcode/4)-2*floor(bcode/8)} c1={floor(bcode/2)-2*floor(bcode/4)}
.param c0={bcode-2*floor(bcode/2)}

* ==============================================================================
* Supplies, bias and taps
* ==============================================================================
* Each tap sits where the comparator holds it: about 60 mV under the rail
* and 30 mV under vbat. The bias diode is the one of zcs_core.
vbat   vbat   0 {vbat}
vctl   vctl   0 {vdd}
vtr    tap_rail 0 {vdd-0.06}
vtb    tap_bat  0 {vbat-0.03}
izcs   vctl   nb 100n
xbias1 nb nb mid 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4 ad=0.29 as=0.435
+      pd=3.16 ps=4.74
xbias2 mid nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4 ad=0.29 as=0.435
+      pd=3.16 ps=4.74

* ==============================================================================
* Enables and codes, 1 kohm each
* ==============================================================================
* The leg that is off carries the complement of the code, so any path
* between the legs shows up as current in its tap.
vron   er_s   0 {vbat*(1-mode)}
vbon   eb_s   0 {vbat*mode}
rer    er_s   en_rail 1k
reb    eb_s   en_bat  1k
vr4    r4_s   0 {vbat*r4}
vr3    r3_s   0 {vbat*r3}
vr2    r2_s   0 {vbat*r2}
vr1    r1_s   0 {vbat*r1}
vr0    r0_s   0 {vbat*r0}
rr4    r4_s   tr4 1k
rr3    r3_s   tr3 1k
rr2    r2_s   tr2 1k
rr1    r1_s   tr1 1k
rr0    r0_s   tr0 1k
vc4    c4_s   0 {vbat*c4}
vc3    c3_s   0 {vbat*c3}
vc2    c2_s   0 {vbat*c2}
vc1    c1_s   0 {vbat*c1}
vc0    c0_s   0 {vbat*c0}
rc4    c4_s   tb4 1k
rc3    c3_s   tb3 1k
rc2    c2_s   tb2 1k
rc1    c1_s   tb1 1k
rc0    c0_s   tb0 1k

xdac   tap_rail tap_bat nb vbat 0 en_rail en_bat tr4 tr3 tr2 tr1 tr0
+      tb4 tb3 tb2 tb1 tb0 trim_dac

.control
set num_threads=1

* results made before the first analysis outlive every plot
let rail_na = vector(32)
let bat_na = vector(32)
let rail_cross_na = 0
let bat_cross_na = 0
let code = 0
let other = 0
let lsb = 0
let step = 0
let worst = 0

* ------------------------------------------------------------------------------
* Every code of the rail leg, battery leg off
* ------------------------------------------------------------------------------
alterparam mode = 0
let code = 0
while code < 32
  let other = 31 - code
  alterparam rcode = $&code
  alterparam bcode = $&other
  reset
  op
  let rail_na[code] = -i(vtr)*1e9
  if abs(i(vtb))*1e9 > rail_cross_na
    let rail_cross_na = abs(i(vtb))*1e9
  end
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Every code of the battery leg, rail leg off
* ------------------------------------------------------------------------------
alterparam mode = 1
let code = 0
while code < 32
  let other = 31 - code
  alterparam bcode = $&code
  alterparam rcode = $&other
  reset
  op
  let bat_na[code] = -i(vtb)*1e9
  if abs(i(vtr))*1e9 > bat_cross_na
    let bat_cross_na = abs(i(vtr))*1e9
  end
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Step and mid-scale steps, in LSB of the end-point line
* ------------------------------------------------------------------------------
let lsb = (rail_na[31] - rail_na[0])/31
let rail_step15_lsb = (rail_na[16] - rail_na[15])/lsb
let rail_step16_lsb = (rail_na[17] - rail_na[16])/lsb
let worst = 1e9
let code = 1
while code < 32
  let step = (rail_na[code] - rail_na[code-1])/lsb
  if step < worst
    let worst = step
  end
  let code = code + 1
end
let rail_step_min_lsb = worst
let rail_lsb_na = lsb
let rail_code16_na = rail_na[16]

let lsb = (bat_na[31] - bat_na[0])/31
let bat_step15_lsb = (bat_na[16] - bat_na[15])/lsb
let bat_step16_lsb = (bat_na[17] - bat_na[16])/lsb
let worst = 1e9
let code = 1
while code < 32
  let step = (bat_na[code] - bat_na[code-1])/lsb
  if step < worst
    let worst = step
  end
  let code = code + 1
end
let bat_step_min_lsb = worst
let bat_lsb_na = lsb
let bat_code16_na = bat_na[16]

echo "rail_lsb_na = $&rail_lsb_na"
echo "rail_code16_na = $&rail_code16_na"
echo "rail_step15_lsb = $&rail_step15_lsb"
echo "rail_step16_lsb = $&rail_step16_lsb"
echo "rail_step_min_lsb = $&rail_step_min_lsb"
echo "rail_cross_na = $&rail_cross_na"
echo "bat_lsb_na = $&bat_lsb_na"
echo "bat_code16_na = $&bat_code16_na"
echo "bat_step15_lsb = $&bat_step15_lsb"
echo "bat_step16_lsb = $&bat_step16_lsb"
echo "bat_step_min_lsb = $&bat_step_min_lsb"
echo "bat_cross_na = $&bat_cross_na"
.endc

.end
