* ------------------------------------------------------------------------------
* fixture.spice  PV cell, inductor, rail, battery and references
* ------------------------------------------------------------------------------

* ==============================================================================
* Simulator
* ==============================================================================
* Gear integration with ngspice's own charge tolerance and trtol 3. Every
* latch of the IP holds its state whatever the step, so the tight charge
* tolerance of the first cut is no longer needed. trtol 7 shortened the
* packet period of the rail window by 7 %; trtol 3 kept it within 0.2 % of
* trtol 2 with a charge tolerance of 1e-16 C, at a third of the iterations.
* reltol 2e-3 sets the accuracy of v(pv), and so of the packet times. Each
* deck sets TMAX 20 ns on its transient. The operating point skips the plain
* Newton start and begins with gmin stepping, because the plain start swung
* some res_xhigh_po bodies far enough to overflow their model's power term
* (enable at ss_cold and ff_hot), which ngspice reports as an error.
.option method=gear trtol=3 reltol=2e-3 klu noopiter

* ==============================================================================
* PV cell
* ==============================================================================
* The diode is held at 27 C by its instance temperature, so the cell gives
* 70 uW at 0.45 V (164.5 uA) at every corner.
iph   0     pvn   {iph}
dpv   pvn   0     pv_cell temp=27
.model pv_cell d (is=2.46e-13 n=1)
cpv   pvn   0     100n
vpvm  pvn   pv    0

* ==============================================================================
* Inductor, 22 uH with 2 ohm (Q 69 at 1 MHz)
* ==============================================================================
l1    lx_pv lxm   22u
rl1   lxm   lx_sw 2

* ==============================================================================
* Rail: 10 uF with its ESR, resistive load, controller supply tied by the host
* ==============================================================================
vrm   rail  railn 0
rcesr railn railc 20m
crail railc 0     10u
rload railn 0     {vdd*vdd/pload}
vcm   railn vctl  0
ibias vctl  ibias 100n

* ==============================================================================
* Battery: source behind 5 ohm, 1 uF board decoupling at the pin
* ==============================================================================
vbsrc vbs   0     {vbat}
rbat  vbs   vbn   5
cbdec vbn   vbdc  1u
rbesr vbdc  0     50m
vbm   vbn   vbat  0

* ==============================================================================
* References, enable and trim codes through their source impedances
* ==============================================================================
vrefs vrs   0     {0.5*vdd}
rref  vrs   vref  10k
vmpps vms   0     0.45
rmpp  vms   vmpp  10k
* en starts at en_start, is low from en_low, rises at en_delay, falls at en_fall
.param en_start=0 en_low=1n
vens  ens   0     pwl(0 {en_start*vdd} {en_low} {en_start*vdd} {en_low+1n} 0 {en_delay} 0
+                     {en_delay+1n} {vdd} {en_fall} {vdd} {en_fall+1n} 0)
ren   ens   en    1k

vtr4  t4s   0     {vbat*(floor(code_rail/16)-2*floor(code_rail/32))}
vtr3  t3s   0     {vbat*(floor(code_rail/8)-2*floor(code_rail/16))}
vtr2  t2s   0     {vbat*(floor(code_rail/4)-2*floor(code_rail/8))}
vtr1  t1s   0     {vbat*(floor(code_rail/2)-2*floor(code_rail/4))}
vtr0  t0s   0     {vbat*(code_rail-2*floor(code_rail/2))}
vtb4  b4s   0     {vbat*(floor(code_bat/16)-2*floor(code_bat/32))}
vtb3  b3s   0     {vbat*(floor(code_bat/8)-2*floor(code_bat/16))}
vtb2  b2s   0     {vbat*(floor(code_bat/4)-2*floor(code_bat/8))}
vtb1  b1s   0     {vbat*(floor(code_bat/2)-2*floor(code_bat/4))}
vtb0  b0s   0     {vbat*(code_bat-2*floor(code_bat/2))}
rtr4  t4s   tr4   10k
rtr3  t3s   tr3   10k
rtr2  t2s   tr2   10k
rtr1  t1s   tr1   10k
rtr0  t0s   tr0   10k
rtb4  b4s   tb4   10k
rtb3  b3s   tb3   10k
rtb2  b2s   tb2   10k
rtb1  b1s   tb1   10k
rtb0  b0s   tb0   10k

* ==============================================================================
* Device under test, calibration outputs loaded by the logic's inputs
* ==============================================================================
xdut  pv lx_pv lx_sw rail vctl vbat 0 vref vmpp ibias en
+     tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0
+     cal_clk cal_sample cal_battery cal_reset_n semsol_boost
ccclk cal_clk     0 20f
ccsmp cal_sample  0 20f
ccbat cal_battery 0 20f
ccrst cal_reset_n 0 20f
