* ------------------------------------------------------------------------------
* sequencer.spice  Packet, blank and drain-start latches
* ------------------------------------------------------------------------------
.include gates.spice

* ==============================================================================
* Local gates
* ==============================================================================
* Junctions are one finger each side: a = 0.29 um x w, p = 2 (w + 0.29) um.

.subckt seq_nand4 a b c d y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc n2 c n3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnd n3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends seq_nand4

.subckt seq_nor3 a b c y vdd vss wn=0.42 wp=2.52
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb n2 b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c n2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends seq_nor3

* y = not (a and b, or c)
.subckt seq_aoi21 a b c y vdd vss wn=0.84 wp=1.68
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb n1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb n2 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends seq_aoi21

* ==============================================================================
* Sequencer
* ==============================================================================

.subckt sequencer vctl vbat vss en req bat rdy ton_done ib_blank
+ gnd_off bat_off damp_off pair_off cal_clk
+ rc_clk ton_start gnd_on damp_on pv_on
+ zen bat_mode rail_go bat_go cal_reset_n

* ------------------------------------------------------------------------------
* Packet latch, rc_clk
* ------------------------------------------------------------------------------
* Set by an enabled request once the blank is over and no sample is pending.
* Cleared by the sample, or by en low while Mgnd has not been on in this
* packet, so en low clears a packet that never energized and a packet that
* did runs to its sample. Nothing clears it at power-up with en high.
xenb  en      en_n    vctl vss gate_inv wp=0.84 wn=0.42
xcalb cal_clk cal_n   vctl vss gate_inv wp=0.84 wn=0.42
xset  en req blank_n cal_n set_n vctl vss seq_nand4

* A standard PMOS gives about 19 uA/um from 1 V, so 4 um sets 50 fF in 1 ns
xps   rc_clk  set_n   vctl  vctl sky130_fd_pr__pfet_01v8 w=4 l=0.15
+     ad=1.16  as=1.16  pd=8.58 ps=8.58
* The reset is gated at vbat level and outdrives the set, since both follow
* cal_clk for one gate.
xpr1  rc_clk  cal_clk vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29  as=0.29  pd=2.58 ps=2.58
xpr2  rc_clk  en_n    pr_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29  as=0.29  pd=2.58 ps=2.58
xpr3  pr_mid  unseen  vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29  as=0.29  pd=2.58 ps=2.58
xpk   rc_clk  damp_on vctl vss gate_keep side=5

* ------------------------------------------------------------------------------
* Arm, on-time start and energize
* ------------------------------------------------------------------------------
* armed once the rail comparator has decided
xarm  rc_clk rdy arm_n vctl vss gate_nand2 wp=0.84 wn=0.64

* The one-shot runs from the first moment every other switch is sensed off
* and is held through the drain by the Mgnd-seen latch, so ton_done stays
* high to the end of the packet and Mgnd closes exactly once.
xoff  damp_off bat_off pair_off off_n vctl vss gate_nand3 wp=0.84 wn=0.84
xrun  off_n seen_n arm_n ton_start vctl vss seq_aoi21
xgnd  off_n arm_n ton_done gnd_on vctl vss seq_nor3

* PV switch while enabled or busy
xpv   en_n damp_on pv_on vctl vss gate_nand2 wp=0.84 wn=0.64

* ------------------------------------------------------------------------------
* Blank latch and its delay
* ------------------------------------------------------------------------------
* The latch stores blank_n, so the short cal_clk sets it through an NMOS with
* a vbat-level gate, which is strong at ss_cold where a standard PMOS from
* vctl is not. The clear waits for cal_clk to fall, so set and clear never
* act together.
xbs   blank_n cal_clk vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29  as=0.29  pd=2.58 ps=2.58
xbr1  blank_n blank_done_n br_mid vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15
+     ad=0.29  as=0.29  pd=2.58 ps=2.58
xbr2  br_mid  cal_clk vctl  vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15
+     ad=0.29  as=0.29  pd=2.58 ps=2.58
xbk   blank_n blank   vctl vss gate_keep side=5

* cleared while en is low, since the latch and its ramp otherwise have an
* operating point in mid-swing
xben  blank_n en      vctl  vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+     ad=0.122 as=0.122 pd=1.42 ps=1.42

* 60 nA from ib_blank runs the ramp down by half of vctl in about 500 ns by
* hand; the enable bench's shortest idle is 786 ns at ff_hot.
xnbd  ib_blank ib_blank vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2
+     ad=0.58  as=0.58  pd=4.58 ps=4.58
xnbm  ramp_tail ib_blank vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2
+     ad=0.58  as=0.58  pd=4.58 ps=4.58
xnbs  ramp    blank   ramp_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.122 as=0.122 pd=1.42 ps=1.42
xpbp  ramp    blank   vctl  vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+     ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 60 fF
xcbr  ramp    vss     sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* long devices, which keep the through current small on the slow ramp
xpbd  blank_done ramp vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=2
+     ad=0.122 as=0.122 pd=1.42 ps=1.42
xnbd2 blank_done ramp vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2
+     ad=0.122 as=0.122 pd=1.42 ps=1.42
xbdi  blank_done blank_done_n vctl vss gate_inv wp=0.84 wn=0.42

* ------------------------------------------------------------------------------
* vbat domain
* ------------------------------------------------------------------------------
* arm, steering and enable cross ahead of the dead time
xlsa  arm_n   arm_nv   zen      vctl vbat vss level_shifter
xlsb  bat     bat_mode bat_vn   vctl vbat vss level_shifter
xlse  en      cal_reset_n en_vn vctl vbat vss level_shifter

* Mgnd seen on in this packet: set while armed with Mgnd's gate sensed on,
* cleared while not armed, so set and clear exclude each other
xss1  seen    gnd_off  ss_mid   vbat sky130_fd_pr__pfet_01v8 w=1 l=0.15
+     ad=0.29  as=0.29  pd=2.58 ps=2.58
xss2  ss_mid  arm_nv   vbat     vbat sky130_fd_pr__pfet_01v8 w=1 l=0.15
+     ad=0.29  as=0.29  pd=2.58 ps=2.58
xsr   seen    arm_nv   vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29  as=0.29  pd=2.58 ps=2.58
xsk   seen    seen_n   vbat vss gate_keep

* Not seen, for the en clear of the packet latch: falls at once when Mgnd
* is seen and rises slowly once the packet ends. With seen_n there, en low
* closed a loop of fast gates (packet latch, arm, seen clear, en clear) that
* has a second solution with the packet dropped, and at ff_hot one 6 ns step
* of a battery drain landed on it, so the drain ended with no sample. The
* 0.42 um by 20 um pull-up (0.68 uA at ff_hot) moves 200 fF by under 0.1 V
* in a 20 ns step, so no step can close the loop.
* 1 um pulls the 200 fF down within about 2 ns of Mgnd being seen
xun   unseen  seen     vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29  as=0.29  pd=2.58 ps=2.58
xup   unseen  seen     vbat     vbat sky130_fd_pr__pfet_01v8 w=0.42 l=20
+     ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 200 fF
xcun  unseen  vss      sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* drain start on Mgnd sensed off; two gates from gnd_off
xdr1  seen bat_vn   gnd_off rail_go_n vbat vss gate_nand3 wp=1.26 wn=1.26
xdr2  rail_go_n rail_go vbat vss gate_inv wp=2.52 wn=1.26
xdr3  seen bat_mode gnd_off bat_go_n  vbat vss gate_nand3 wp=1.26 wn=1.26
xdr4  bat_go_n  bat_go  vbat vss gate_inv wp=2.52 wn=1.26

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_rc_clk      rc_clk      vss 5f
cw_ton_start   ton_start   vss 5f
cw_gnd_on      gnd_on      vss 10f
cw_damp_on     damp_on     vss 10f
cw_pv_on       pv_on       vss 10f
cw_zen         zen         vss 10f
cw_bat_mode    bat_mode    vss 10f
cw_rail_go     rail_go     vss 10f
cw_bat_go      bat_go      vss 10f
cw_cal_reset_n cal_reset_n vss 10f
cw_seen_n      seen_n      vss 10f
cw_ib_blank    ib_blank    vss 10f
.ends sequencer
