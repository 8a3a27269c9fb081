* ------------------------------------------------------------------------------
* semsol_boost.spice  Light-harvesting boost, top level
* ------------------------------------------------------------------------------
.include bias_mirror.spice
.include pv_comparator.spice
.include rail_comparator.spice
.include on_time.spice
.include level_shifter.spice
.include sequencer.spice
.include power_stage.spice
.include zcs_core.spice

.subckt semsol_boost pv lx_pv lx_sw rail vctl vbat vss vref vmpp ibias en
+ tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0
+ cal_clk cal_sample cal_battery cal_reset_n

* bias and control
xbias  ibias vctl vss ib_pvc ib_rc ib_ota ib_otb ib_zcs bias_mirror
xpvc   pv vmpp vctl vss ib_pvc req pv_comparator
xrc    rail vref vctl vss en rc_clk bat rdy rail_comparator
xton   ton_start ton_done vctl vss ib_ota on_time

* sequencer, with the blank delay on ib_otb
xseq   vctl vbat vss en req bat rdy ton_done ib_otb
+      gnd_off bat_off damp_off pair_off cal_clk
+      rc_clk ton_start gnd_on damp_on pv_on
+      zen bat_mode rail_go bat_go cal_reset_n sequencer

* power switches
xps    pv lx_pv lx_sw rail vbat vss gnd_on bat_on damp_on pv_on
+      gnd_off bat_off damp_off cal_clk zen power_stage

* zero-current core
xzcs   lx_sw rail vbat vctl vss ib_zcs zen bat_mode rail_go bat_go bat_off
+      tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0
+      bat_on stop pair_off cal_clk cal_sample cal_battery zcs_core
.ends semsol_boost
