* ------------------------------------------------------------------------------
* sequencer.spice  Packet, blank and drain-handshake latches
* ------------------------------------------------------------------------------
.include gates.spice

* ==============================================================================
* Gates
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

* set-reset latch, active-low set and reset, never low together
.subckt seq_latch set_n reset_n q qb vdd vss
xa set_n qb q vdd vss gate_nand2 wp=0.84 wn=0.64
xb reset_n q qb vdd vss gate_nand2 wp=0.84 wn=0.64
.ends seq_latch

* ==============================================================================
* Sequencer
* ==============================================================================

.subckt sequencer vctl vbat vss en req bat rdy ton_done blank_done
+ gnd_off bat_off damp_off pair_off cal_clk
+ rc_clk gnd_on blank_start damp_on pv_on
+ zen bat_mode rail_go bat_go cal_reset_n

* packet request, blocked by blank and by a pending sample
xenb  en en_n vctl vss gate_inv wp=0.84 wn=0.42
xcalb cal_clk cal_n vctl vss gate_inv wp=0.84 wn=0.42
xset  en req blank_n cal_n set_n vctl vss seq_nand4

* packet reset: the sample, or en low before the packet is armed
xrst  en_n arm_n cal_clk reset_n vctl vss seq_aoi21

* packet latch; rc_clk is the packet, damp_on its complement
xpkt  set_n reset_n rc_clk damp_on vctl vss seq_latch

* armed once the rail comparator has decided
xarm1 rc_clk rdy arm_n vctl vss gate_nand2 wp=0.84 wn=0.64
xarm2 arm_n arm vctl vss gate_inv wp=0.84 wn=0.42

* energize after damp, battery and rail switches are sensed off
xhs1  damp_off bat_off pair_off off_n vctl vss gate_nand3 wp=0.84 wn=0.84
xhs2  off_n arm_n energize_done gnd_on vctl vss seq_nor3

* energize done, held to the end of the packet
xtdn  ton_done ton_done_n vctl vss gate_inv wp=0.84 wn=0.42
xdn   ton_done_n rc_clk energize_done energize_done_n vctl vss seq_latch

* blank after every sample
xbdn  blank_done blank_done_n vctl vss gate_inv wp=0.84 wn=0.42
xblk  cal_n blank_done_n blank_start blank_n vctl vss seq_latch

* PV switch while enabled or busy
xpv   en_n damp_on pv_on vctl vss gate_nand2 wp=0.84 wn=0.64

* ------------------------------------------------------------------------------
* vbat domain
* ------------------------------------------------------------------------------

* shifters outside the dead time: arm, steering and enable cross early
xlsa  arm arm_v arm_vn vctl vbat vss level_shifter
xlsb  bat bat_v bat_vn vctl vbat vss level_shifter
xlse  en en_v en_vn vctl vbat vss level_shifter

xzen  arm_vn zen vbat vss gate_inv wp=1.68 wn=0.84
xbm   bat_vn bat_mode vbat vss gate_inv wp=1.68 wn=0.84
xcrn  en_vn cal_reset_n vbat vss gate_inv wp=0.84 wn=0.42

* Mgnd seen on in this packet; without it gnd_off alone would start a drain at arm
xgw1  gnd_off gnd_off_n vbat vss gate_inv wp=0.84 wn=0.42
xgw2  gnd_off_n arm_v seen_n vbat vss gate_nand2 wp=0.84 wn=0.64
xgw   seen_n arm_v was_on was_on_n vbat vss seq_latch

* drain start on Mgnd sensed off; gnd_off drives the device next to the output
xdr1  was_on bat_vn gnd_off rail_go_n vbat vss gate_nand3 wp=1.26 wn=1.26
xdr2  rail_go_n rail_go vbat vss gate_inv wp=2.52 wn=1.26
xdr3  was_on bat_v gnd_off bat_go_n vbat vss gate_nand3 wp=1.26 wn=1.26
xdr4  bat_go_n bat_go vbat vss gate_inv wp=2.52 wn=1.26

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_rc_clk      rc_clk      vss 5f
cw_blank_start blank_start vss 5f
cw_gnd_on      gnd_on      vss 10f
cw_damp_on     damp_on     vss 10f
cw_pv_on       pv_on       vss 10f
cw_zen         zen         vss 10f
cw_bat_mode    bat_mode    vss 10f
cw_rail_go     rail_go     vss 10f
cw_bat_go      bat_go      vss 10f
cw_cal_reset_n cal_reset_n vss 10f
.ends sequencer
