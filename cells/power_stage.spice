* ------------------------------------------------------------------------------
* power_stage.spice  Power switches, drivers and gate senses
* ------------------------------------------------------------------------------
* Fingered layout is assumed for the wide devices. ad, as, pd and ps are for
* nf fingers of 10 um with drains shared in pairs, 0.29 um of diffusion each.
* The two shifters take their input-side supply from rail, because the stage
* has no vctl port and the host ties vctl to rail.

.include gates.spice

.subckt power_stage pv lx_pv lx_sw rail vbat vss gnd_on bat_on damp_on pv_on
+ gnd_off bat_off damp_off cal_clk zen

* ------------------------------------------------------------------------------
* Power switches
* ------------------------------------------------------------------------------
* PV switch, 0.93 ohm at tt with its gate at vbat
xmpv    pv     gate_pv   lx_pv  vss  sky130_fd_pr__nfet_01v8 w=1200 l=0.15 nf=120
+       ad=174   as=176.9 pd=1234.8 ps=1255.4

* ground switch, 1.03 ohm at tt with its gate at rail
xmgnd   lx_sw  gate_gnd  vss    vss  sky130_fd_pr__nfet_01v8 w=2000 l=0.15 nf=200
+       ad=290   as=292.9 pd=2058   ps=2078.6

* battery switch, 3.1 ohm at tt, 2.9 ohm with its weak section, body on vbat
* hvt, because a standard PMOS leaks about 5 nA/um at ff_hot in idle.
* Its resistance is the zero-current comparator's sense signal, and above
* 1.2 ohm the gate charge saved pays for the added conduction loss.
xmbat   lx_sw  gate_bat  vbat   vbat sky130_fd_pr__pfet_01v8_hvt w=1220 l=0.15 nf=122
+       ad=176.9 as=179.8 pd=1255.3 ps=1275.9

* weak section of Mbat, about 50 ohm at tt, held on after the main opens
* Sized so that 2.5 mA left at an early opening keeps lx_sw within 0.13 V
* of vbat; it opens once lx_sw falls to vbat.
xmbw    lx_sw  gate_weak vbat   vbat sky130_fd_pr__pfet_01v8_hvt w=80 l=0.15 nf=8
+       ad=11.6  as=14.5  pd=82.3   ps=102.9

* Slew capacitor, 3 pF of MIM on lx_sw. With about 3.5 pF of its own,
* lx_sw rose at 2.3 V/ns when Mgnd opened and stood at 2.1 to 2.5 V for a
* few hundred picoseconds at ss_cold before the drain switch was on; at
* about 1.2 V/ns the switch closes first. It also halves the fall after a
* late opening while the sample decides. It costs about 3 pJ of ring in a
* battery packet of about 600 pJ.
xclx1   lx_sw  vss  sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xclx2   lx_sw  vss  sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* Damper, 314 ohm of poly and 115 ohm of switch at tt, well under the
* tank's 1.9 kohm. The inductor still carries up to 1 mA the wrong way when
* the damper closes after a late opening (ff_hot, code 16), and that current
* times the damper's resistance sets how far lx_sw falls under v(pv); 1.83
* kohm put lx_sw on a junction at -0.3 V. The tank is then overdamped and
* settles in about L/R, 50 ns.
xmdamp  lx_sw  gate_damp damp   vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+       ad=1.45  as=2.9   pd=10.58  ps=21.16
xrdamp  damp   lx_pv     vss         sky130_fd_pr__res_high_po w=2.85 l=1.5

* ------------------------------------------------------------------------------
* Ground switch driver, rail supply
* ------------------------------------------------------------------------------
* Every stage is skewed toward turning Mgnd off, because the drain switch
* closes on gnd_off and lx_sw slews at about 1.3 V/ns once Mgnd opens.
* The pull-ups that carry the turn-off edge are lvt, because a standard PMOS
* at 0.95 V gives a quarter of its current at ss_cold. The last pull-up is off
* through the idle time, so it is a standard device at 0.18 um to keep its
* leakage low at ff_hot.
* input stage, 17 fF on gnd_on
xpg1  gnd_1    gnd_on  rail rail sky130_fd_pr__pfet_01v8_lvt w=5   l=0.35 nf=1
+     ad=1.45  as=1.45  pd=10.58  ps=10.58
xng1  gnd_1    gnd_on  vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
* fan-out of about 5 each stage
xpg2  gnd_2    gnd_1   rail rail sky130_fd_pr__pfet_01v8     w=4   l=0.18 nf=1
+     ad=1.16  as=1.16  pd=8.58   ps=8.58
xng2  gnd_2    gnd_1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.15 nf=2
+     ad=1.45  as=2.9   pd=10.58  ps=21.16
xpg3  gnd_3    gnd_2   rail rail sky130_fd_pr__pfet_01v8_lvt w=50  l=0.35 nf=10
+     ad=7.25  as=8.7   pd=52.9   ps=63.5
xng3  gnd_3    gnd_2   vss  vss  sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=2
+     ad=1.16  as=2.32  pd=8.58   ps=17.16
* about 12 ohm pull-down into 3 pF of gate
xpg4  gate_gnd gnd_3   rail rail sky130_fd_pr__pfet_01v8     w=120 l=0.18 nf=24
+     ad=17.4  as=18.85 pd=127.0  ps=132.3
xng4  gate_gnd gnd_3   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28
+     ad=20.3  as=21.75 pd=148.1  ps=158.7

* ------------------------------------------------------------------------------
* Battery switch driver, vbat supply
* ------------------------------------------------------------------------------
* Every vbat PMOS that is off through the idle time is drawn at 0.18 um,
* because at 0.15 um it leaks about 6 nA/um at ff_hot.
* skewed toward turning Mbat on, 10 fF on bat_on
xpb1  bat_1    bat_on  vbat vbat sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1
+     ad=0.58  as=0.58  pd=4.58   ps=4.58
xnb1  bat_1    bat_on  vss  vss  sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=1
+     ad=1.74  as=1.74  pd=12.58  ps=12.58
xpb2  bat_2    bat_1   vbat vbat sky130_fd_pr__pfet_01v8 w=28  l=0.18 nf=4
+     ad=4.06  as=6.09  pd=29.16  ps=43.74
xnb2  bat_2    bat_1   vss  vss  sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=1
+     ad=1.74  as=1.74  pd=12.58  ps=12.58
* About 1.6 pF of gate. The pull-down is doubled, because at ss_cold Mbat
* closed 0.7 ns after gnd_off while lx_sw slewed past vbat, which took
* lx_sw to 1.98 V at the start of every battery drain.
xpb3  gate_bat bat_2   vbat vbat sky130_fd_pr__pfet_01v8 w=60  l=0.15 nf=6
+     ad=8.7   as=11.6  pd=63.9   ps=85.1
xnb3  gate_bat bat_2   vss  vss  sky130_fd_pr__nfet_01v8 w=60  l=0.15 nf=6
+     ad=8.7   as=11.6  pd=63.9   ps=85.1

* Mbat gate kick cancel
* Once Mbat is off, its gate still rises by about 0.6 V and lifts lx_sw through
* Cgd by about 0.15 V at zero current. An inverted copy of the gate edge is
* coupled back onto lx_sw to hold the drain-end peak under 1.95 V.
xpkc  kick     gate_bat vbat vbat sky130_fd_pr__pfet_01v8 w=4   l=0.18 nf=1
+     ad=1.16  as=1.16  pd=8.58   ps=8.58
xnkc  kick     gate_bat vss  vss  sky130_fd_pr__nfet_01v8 w=20  l=0.15 nf=2
+     ad=2.9   as=5.8   pd=20.58  ps=41.16
* 0.2 pF, tuned at tt against the Cgd of Mbat
xckc  kick     lx_sw    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Weak section control, vbat supply
* ------------------------------------------------------------------------------
* gate_weak is pulled low while bat_on is high and pulled up once bat_on is
* low, the main gate is sensed off and the detector reads lx_sw below vbat.
* The two paths never act together, and a long keeper holds the 0.15 pF
* gate in between. Waiting for the main gate lets the weak section carry
* the main section's gate kick into vbat, which otherwise lifted lx_sw to
* 1.94 V at zero current (tt).
xnws  gate_weak bat_on   vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1
+     ad=0.58  as=0.58  pd=4.58   ps=4.58
xpwr1 weak_mid  bat_on   vbat    vbat sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1
+     ad=1.16  as=1.16  pd=8.58   ps=8.58
xpwr2 weak_low  bat_gate_low weak_mid vbat sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+     ad=1.16  as=1.16  pd=8.58   ps=8.58
xpwr3 gate_weak above_logic weak_low vbat sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+     ad=1.16  as=1.16  pd=8.58   ps=8.58
xpwi  weak_on  gate_weak vbat    vbat sky130_fd_pr__pfet_01v8 w=1   l=0.18 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
xnwi  weak_on  gate_weak vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+     ad=0.145 as=0.145 pd=1.58   ps=1.58
xpwk  gate_weak weak_on  vbat    vbat sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+     ad=0.122 as=0.122 pd=1.42   ps=1.42
xnwk  gate_weak weak_on  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+     ad=0.122 as=0.122 pd=1.42   ps=1.42

* Detector, a common-gate pair biased only while the weak section is on.
* It trips within a few millivolts of vbat. Its reading counts only once
* the main gate is sensed off, when lx_sw stands I times the weak
* section's resistance over vbat.
xpdd  det_gate det_gate  vbat    vbat sky130_fd_pr__pfet_01v8 w=4   l=1   nf=1
+     ad=1.16  as=1.16  pd=8.58   ps=8.58
xpds  above    det_gate  lx_sw   vbat sky130_fd_pr__pfet_01v8 w=5   l=1   nf=1
+     ad=1.45  as=1.45  pd=10.58  ps=10.58
* about 10 uA each at tt, matched sinks gated by weak_on
xndd  det_gate weak_on   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5  nf=1
+     ad=0.122 as=0.122 pd=1.42   ps=1.42
xnds  above    weak_on   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5  nf=1
+     ad=0.122 as=0.122 pd=1.42   ps=1.42
* Held high through the drain, where lx_sw stands only a millivolt or two
* over vbat and the reading sat near the trip: released with a slow edge
* it let the weak section open with 0.45 mA left (lx_sw 1.98 V, tt). Once
* released, the 10 uA sink needs about a nanosecond to read below.
xpaf  above    bat_1     vbat    vbat sky130_fd_pr__pfet_01v8 w=1   l=0.18 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
* held low while off, since a floating input would bias the buffer
xnda  above    gate_weak vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+     ad=0.122 as=0.122 pd=1.42   ps=1.42

* The detector swings only from about 0.4 V to 1.3 V, which leaves the
* reset PMOS half on, so two inverters restore full levels.
xpab  below    above     vbat    vbat sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
xnab  below    above     vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+     ad=0.145 as=0.145 pd=1.58   ps=1.58
xpal  above_logic below  vbat    vbat sky130_fd_pr__pfet_01v8 w=1   l=0.18 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
xnal  above_logic below  vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+     ad=0.145 as=0.145 pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* PV switch driver, vbat supply
* ------------------------------------------------------------------------------
* Mpv is held on, so its driver is small and slow.
xshpv pv_on    pv_high pv_low   rail vbat vss level_shifter
xpp1  pv_1     pv_high vbat vbat sky130_fd_pr__pfet_01v8 w=4   l=0.18 nf=1
+     ad=1.16  as=1.16  pd=8.58   ps=8.58
xnp1  pv_1     pv_high vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1
+     ad=0.58  as=0.58  pd=4.58   ps=4.58
* about 2 pF of gate, a few ns
xpp2  gate_pv  pv_1    vbat vbat sky130_fd_pr__pfet_01v8 w=30  l=0.15 nf=3
+     ad=2.9   as=5.8   pd=20.58  ps=41.16
xnp2  gate_pv  pv_1    vss  vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15 nf=1
+     ad=2.9   as=2.9   pd=20.58  ps=20.58

* ------------------------------------------------------------------------------
* Damper driver, vbat supply
* ------------------------------------------------------------------------------
* The gate goes to vbat so that Mdamp conducts with both ends at v(pv).
*
* Mdamp closes on cal_clk in the vbat domain, since the packet latch's own
* command passed a level shifter and reached the gate 31 ns after a rail
* opening at ss_cold, a ring's half period, with lx_sw at -0.32 V. It stays
* closed while zen is low, which follows the packet latch from the vbat
* side. zen falls within the sample pulse and rises only once the packet
* is armed, so the gate is one NAND of set_n and zen, with no hold, no
* second shifter and no state of its own; damp_on is no longer needed here.
*
* A battery drain also ends once the weak section opens, and Mdamp closes
* then too: a sample near its decision point took 19.5 ns at ff_hot, and
* lx_sw fell to -0.14 V meanwhile. The sample has had about 3 ns by then.

* weak section seen on in this packet: set while its gate is low, cleared
* while zen is low and its gate is high, so set and clear exclude each
* other. The stored node rests low, so the keeper's output PMOS is on while
* idle; a node resting high leaked 18 nA through it at ff_hot. This
* inverter is drawn out here, not gate_inv, so that its PMOS can be 0.18 um
* long: zen_n is low through every packet.
xpzi  zen_n     zen      vbat    vbat sky130_fd_pr__pfet_01v8 w=1   l=0.18 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
xnzi  zen_n     zen      vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+     ad=0.145 as=0.145 pd=1.58   ps=1.58
xpws2 seen_w    gate_weak vbat   vbat sky130_fd_pr__pfet_01v8 w=1   l=0.18 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
xnws2 seen_w    zen_n    seen_clr vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
* The weak section can stay on for 45 ns after the sample, while zen is
* already low, so the clear also waits for its gate to be high.
xnws3 seen_clr  gate_weak vss    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
xkws  seen_w    seen_w_n vbat vss gate_keep side=5

* set_n low on cal_clk, or with the weak section seen and open again
xpta  set_mid   seen_w   vbat    vbat sky130_fd_pr__pfet_01v8 w=1   l=0.18 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
xptb  set_mid   gate_weak vbat   vbat sky130_fd_pr__pfet_01v8 w=1   l=0.18 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
xptc  set_n     cal_clk  set_mid vbat sky130_fd_pr__pfet_01v8 w=1   l=0.18 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
xnta  set_n     seen_w   set_nmid vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
xntb  set_nmid  gate_weak vss    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
xntc  set_n     cal_clk  vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+     ad=0.145 as=0.145 pd=1.58   ps=1.58

* gate, 20 fF: 2 um pull-ups as before for the closing edge, 2 um in the
* series pull-down for an opening within a nanosecond of zen
xgdamp set_n    zen      gate_damp vbat vss gate_nand2 wp=2 wn=2

* ------------------------------------------------------------------------------
* Gate senses, vbat domain
* ------------------------------------------------------------------------------
* Mgnd gate swings only to rail, so a low-trip rail inverter compares it and
* a cross-coupled pair lifts the result to vbat. A vbat inverter on that gate
* would draw current through its PMOS for the whole energize phase.
xpsg  gnd_low  gate_gnd rail rail sky130_fd_pr__pfet_01v8_lvt w=3   l=0.35 nf=1
+     ad=0.87  as=0.87  pd=6.58   ps=6.58
xnsg  gnd_low  gate_gnd vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 nf=1
+     ad=0.58  as=0.58  pd=4.58   ps=4.58
* pull-downs eight times the pull-ups, as in the shifter
xnla  sense_low  gnd_low  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 nf=2
+     ad=0.58  as=1.16  pd=4.58   ps=9.16
xnlb  sense_high gate_gnd vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 nf=2
+     ad=0.58  as=1.16  pd=4.58   ps=9.16
xpla  sense_low  sense_high vbat vbat sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1
+     ad=0.145 as=0.145 pd=1.58   ps=1.58
xplb  sense_high sense_low  vbat vbat sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1
+     ad=0.145 as=0.145 pd=1.58   ps=1.58
* output, 20 fF
xpog  gnd_off  sense_low vbat vbat sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1
+     ad=0.87  as=0.87  pd=6.58   ps=6.58
xnog  gnd_off  sense_low vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+     ad=0.435 as=0.435 pd=3.58   ps=3.58

* Mbat gate, tripping high so that bat_off waits for the gate near vbat
xpsb  bat_gate_low gate_bat vbat vbat sky130_fd_pr__pfet_01v8 w=2    l=0.18 nf=1
+     ad=0.58  as=0.58  pd=4.58   ps=4.58
xnsb  bat_gate_low gate_bat vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1
+     ad=0.122 as=0.122 pd=1.42   ps=1.42
* output, 20 fF
xpob  bat_off  bat_gate_low vbat vbat sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1
+     ad=0.58  as=0.58  pd=4.58   ps=4.58
xnob  bat_off  bat_gate_low vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58

* Mdamp gate, output 20 fF
xpsd  damp_off gate_damp vbat vbat sky130_fd_pr__pfet_01v8 w=2   l=0.18 nf=1
+     ad=0.58  as=0.58  pd=4.58   ps=4.58
xnsd  damp_off gate_damp vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_pv        pv       vss 100f
cw_lx_pv     lx_pv    vss 200f
cw_lx_sw     lx_sw    vss 200f
cw_rail      rail     vss 100f
cw_vbat      vbat     vss 200f
cw_gnd_on    gnd_on   vss 5f
cw_bat_on    bat_on   vss 5f
cw_damp_on   damp_on  vss 5f
cw_pv_on     pv_on    vss 5f
cw_gnd_off   gnd_off  vss 5f
cw_bat_off   bat_off  vss 5f
cw_damp_off  damp_off vss 5f
cw_cal_clk   cal_clk  vss 5f
cw_zen       zen      vss 5f
cw_above     above    vss 5f

.ends power_stage
