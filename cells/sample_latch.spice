* ------------------------------------------------------------------------------
* sample_latch.spice  StrongARM sample of lx_sw after a drain
* ------------------------------------------------------------------------------
.include gates.spice

* The StrongARM is clocked from a latched trigger and holds its decision
* until zen falls, so it is also the result latch. cal_clk waits for
* cal_sample through two more gates. Drivers whose output rests low while
* idle use 0.18 um PMOS, which leak about 0.05 nA/um at ff_hot against
* 18 nA/um at 0.15 um.

.subckt sample_latch lx_sw rail vbat vss zen bat_mode trigger
+ cal_clk cal_sample cal_battery

* ------------------------------------------------------------------------------
* Sample clock, set by trigger and cleared while zen is low
* ------------------------------------------------------------------------------
* Set needs zen high and clear needs zen low, so they never act together.
* The trigger reaches the set device through about 0.7 ns of RC, so a
* glitch of 0.1 ns on it cannot start a sample.
xr_trig    trigger    trig_rc    vss  sky130_fd_pr__res_high_po w=0.35 l=20
xm_trig_c  vss        trig_rc    vss        vss  sky130_fd_pr__nfet_01v8
+          w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_set     clk_n      trig_rc    set_mid    vss  sky130_fd_pr__nfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_set_zen set_mid    zen        vss        vss  sky130_fd_pr__nfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_clear   clk_n      zen        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Storage node, keeper and clock driver. A 5 fF node with a keeper a tenth
* of the set device fell by itself late in battery drains at ss_cold
* (load step), so the node holds 50 fF against a 12 um keeper.
xk_clk     clk_n      clk        vbat vss   gate_keep side=5

* ------------------------------------------------------------------------------
* Steering mode
* ------------------------------------------------------------------------------
xp_mode    mode_n     bat_mode   vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_mode    mode_n     bat_mode   vss        vss  sky130_fd_pr__nfet_01v8
+          w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* branch switch gates, each from an equal driver so that every switch
* takes the same kick; the lx_sw branch's driver is always on
xp_mode_b  mode_b     mode_n     vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_mode_b  mode_b     mode_n     vss        vss  sky130_fd_pr__nfet_01v8
+          w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_on      on_p       vss        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* StrongARM, vbat supply
* ------------------------------------------------------------------------------
* A 1 um long tail holds the integration phase near a nanosecond, so the
* decision is settled before the cross-coupled pairs regenerate; at 2 um
* the sample came 4 to 5 ns after the trigger.
xm_tail    tail       clk        vss        vss  sky130_fd_pr__nfet_01v8
+          w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The reference side has one input on the rail and one on vbat, each
* behind a switch on its drain, so the kickback lands on a supply. A held
* reference behind a switch kept the kick for nanoseconds (0.9 pF moved
* 5 mV), and gates driven from small inverters took 175 mV of kick at
* ss_cold. node_p carries an off copy of the idle switch. The vbat input is
* 10 % narrower, so a battery drain reads early down to lx_sw about 20 mV
* under vbat: the weak section of Mbat holds lx_sw only a few millivolts
* over vbat with 0.2 mA left, while a late opening pulls it tens of
* millivolts under within the sample's nanosecond.
xm_in_p    drain_p    lx_sw      tail       vss  sky130_fd_pr__nfet_01v8_lvt
+          w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_in_r    drain_r    rail       tail       vss  sky130_fd_pr__nfet_01v8_lvt
+          w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_in_b    drain_b    vbat       tail       vss  sky130_fd_pr__nfet_01v8_lvt
+          w=3.6 l=0.5 ad=1.04 as=1.04 pd=7.78 ps=7.78
xm_sw_p    node_p     on_p       drain_p    vss  sky130_fd_pr__nfet_01v8
+          w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sw_o    node_p     vss        vss        vss  sky130_fd_pr__nfet_01v8
+          w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sw_r    node_n     mode_n     drain_r    vss  sky130_fd_pr__nfet_01v8
+          w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sw_b    node_n     mode_b     drain_b    vss  sky130_fd_pr__nfet_01v8
+          w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_latch_p out_n      out_p      node_p     vss  sky130_fd_pr__nfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_latch_n out_p      out_n      node_n     vss  sky130_fd_pr__nfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_latch_p out_n      out_p      vbat       vbat sky130_fd_pr__pfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_latch_n out_p      out_n      vbat       vbat sky130_fd_pr__pfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Equal weak pull-ups on both outputs, on until a decision raises
* cal_clk. With lx_sw below its input's threshold during evaluation, the
* lx_sw side had no path down and the outputs held at 0.85 V and 1.38 V
* with no decision (load step, tt), so the packet never ended. The pull-up
* lifts the undriven output, and the other side regenerates. Left on after
* the decision, they flipped an early reading once Mdamp pulled lx_sw down.
xp_bleed_p out_n      cal_clk    vbat       vbat sky130_fd_pr__pfet_01v8
+          w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_bleed_n out_p      cal_clk    vbat       vbat sky130_fd_pr__pfet_01v8
+          w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* precharge while clk is low
xp_pre_op  out_p      clk        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pre_on  out_n      clk        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pre_np  node_p     clk        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pre_nn  node_n     clk        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The branch drains are precharged as well, because lx_sw's edges pump the
* lx_sw branch's drain above vbat through the input's overlap, and 0.4 V of
* extra charge there read lx_sw 20 mV low at ff_hot.
xp_pre_dp  drain_p    clk        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pre_dr  drain_r    clk        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pre_db  drain_b    clk        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* Both output gates trip near a third of vbat, below the dip of the losing
* StrongARM side, so neither glitches while the pair regenerates.
* sample: out_n falls when lx_sw is above the reference
xp_sample  cal_sample out_n      vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_sample  cal_sample out_n      vss        vss  sky130_fd_pr__nfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi_sample  cal_sample sample_n   vbat vss   gate_inv wp=0.5 wn=0.5

* decision, after the sample on an early read
xp_clk_p   cal_clk    out_p      vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_clk_s   cal_clk    sample_n   vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_clk_p   cal_clk    out_p      clk_mid    vss  sky130_fd_pr__nfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_clk_s   clk_mid    sample_n   vss        vss  sky130_fd_pr__nfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* battery drain record, high while the clock runs in battery mode
xp_bat_c   bat_mid    clk_n      vbat       vbat sky130_fd_pr__pfet_01v8
+          w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_bat_m   cal_battery mode_n    bat_mid    vbat sky130_fd_pr__pfet_01v8
+          w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_bat_c   cal_battery clk_n     vss        vss  sky130_fd_pr__nfet_01v8
+          w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_bat_m   cal_battery mode_n    vss        vss  sky130_fd_pr__nfet_01v8
+          w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends sample_latch
