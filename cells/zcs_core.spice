* ------------------------------------------------------------------------------
* zcs_core.spice  Zero-current detection, rail switch and sample
* ------------------------------------------------------------------------------
.include gates.spice

* A higher trim code opens the switch later. vctl is not used inside.

.include rail_switch.spice
.include zero_current_comparator.spice
.include trim_dac.spice
.include sample_latch.spice

.subckt zcs_core lx_sw rail vbat vctl vss ib_zcs zen bat_mode rail_go bat_go
+ bat_off tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0 bat_on stop pair_off
+ cal_clk cal_sample cal_battery

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xrs    lx_sw rail vbat vss pair_on en_rail pair_off rail_switch

xcmp   lx_sw rail vbat vss ib_zcs zen en_rail en_bat go go_n
+      tap_rail tap_bat trip zero_current_comparator

xdac   tap_rail tap_bat ib_zcs vbat vss en_rail en_bat
+      tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0 trim_dac

xsl    lx_sw rail vbat vss zen bat_mode trigger cal_clk cal_sample cal_battery
+      sample_latch

* ------------------------------------------------------------------------------
* Bias diode, 100 nA from ib_zcs
* ------------------------------------------------------------------------------
* The W/L of two of the unit fingers that every sink is built from, as two
* stacked groups of four, because this device's mismatch scales every sink,
* the trim step and the offset of both legs together. A single finger pair
* gave about 15 % sigma on the step at ss_cold, and a 2 um length shifts
* the ratio to the 1 um sinks by about 30 %.
xn_bias_top ib_zcs ib_zcs bias_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4
+           ad=0.29 as=0.435 pd=3.16 ps=4.74
xn_bias_bot bias_mid ib_zcs vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4
+           ad=0.29 as=0.435 pd=3.16 ps=4.74

* ------------------------------------------------------------------------------
* Leg enables
* ------------------------------------------------------------------------------
xi_zen   zen       zen_n    vbat vss gate_inv
xi_mode  bat_mode  mode_n   vbat vss gate_inv
xg_rail  zen_n     bat_mode en_rail  vbat vss gate_nor2
xg_bat   zen_n     mode_n   en_bat   vbat vss gate_nor2

* ------------------------------------------------------------------------------
* Stop latch
* ------------------------------------------------------------------------------
* The comparator holds trip low until its drain starts, so a trip while
* rail_go or bat_go is high is the zero crossing of this drain. stop is set
* while a drain command is high and cleared while both are low; as the last
* command falls, the set device can stay on for one inverter's delay.
xg_go    rail_go   bat_go   go_n     vbat vss gate_nor2
xi_go    go_n      go       vbat vss gate_inv
xg_set   trip      go       stop_set_n vbat vss gate_nand2
* about 0.3 ns into the storage node, which sits in the opening path
xp_stop  stop      stop_set_n vbat   vbat sky130_fd_pr__pfet_01v8 w=2 l=0.15
+        ad=0.58  as=0.58  pd=4.58 ps=4.58
xn_stop  stop      go_n     vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+        ad=0.58  as=0.58  pd=4.58 ps=4.58
xk_stop  stop      stop_b   vbat vss gate_keep

* ------------------------------------------------------------------------------
* Switch commands
* ------------------------------------------------------------------------------
xg_pair  rail_go   stop_b   pair_on_n vbat vss gate_nand2 wp=1 wn=1
xi_pair  pair_on_n pair_on  vbat vss gate_inv wp=4 wn=2
xg_batsw bat_go    stop_b   bat_on_n  vbat vss gate_nand2 wp=1 wn=1
xi_batsw bat_on_n  bat_on   vbat vss gate_inv wp=4 wn=2

* ------------------------------------------------------------------------------
* Sample trigger
* ------------------------------------------------------------------------------
* A drain has run once either switch's gate was sensed on, and the trigger
* fires when both gates read off again. The run latch is set by the gate
* senses themselves, so it rises only after the sense it waits on has
* fallen, and it is cleared only while zen is low.
xp_ran_r ran       pair_off vbat     vbat sky130_fd_pr__pfet_01v8 w=1 l=0.15
+        ad=0.29  as=0.29  pd=2.58 ps=2.58
xp_ran_b ran       bat_off  vbat     vbat sky130_fd_pr__pfet_01v8 w=1 l=0.15
+        ad=0.29  as=0.29  pd=2.58 ps=2.58
xn_ran   ran       zen_n    vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+        ad=0.29  as=0.29  pd=2.58 ps=2.58
xk_ran   ran       ran_n    vbat vss gate_keep side=5

xg_trig  ran       pair_off bat_off  trigger_n vbat vss gate_nand3
xi_trig  trigger_n trigger  vbat vss gate_inv

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_vctl        vctl        vss 5f
cw_lx_sw       lx_sw       vss 50f
cw_rail        rail        vss 50f
cw_vbat        vbat        vss 50f
cw_ib_zcs      ib_zcs      vss 20f
cw_zen         zen         vss 10f
cw_bat_mode    bat_mode    vss 10f
cw_rail_go     rail_go     vss 5f
cw_bat_go      bat_go      vss 5f
cw_bat_off     bat_off     vss 5f
cw_tr4         tr4         vss 5f
cw_tr3         tr3         vss 5f
cw_tr2         tr2         vss 5f
cw_tr1         tr1         vss 5f
cw_tr0         tr0         vss 5f
cw_tb4         tb4         vss 5f
cw_tb3         tb3         vss 5f
cw_tb2         tb2         vss 5f
cw_tb1         tb1         vss 5f
cw_tb0         tb0         vss 5f
cw_bat_on      bat_on      vss 20f
cw_stop        stop        vss 10f
cw_pair_off    pair_off    vss 10f
cw_cal_clk     cal_clk     vss 10f
cw_cal_sample  cal_sample  vss 10f
cw_cal_battery cal_battery vss 10f

.ends zcs_core
