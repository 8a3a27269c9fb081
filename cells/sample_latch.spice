* ------------------------------------------------------------------------------
* sample_latch.spice  Delayed StrongARM sample of lx_sw after a drain
* ------------------------------------------------------------------------------
.include gates.spice

* cal_sample is set straight from the StrongARM output, while cal_clk goes
* through five more gates, so cal_clk never rises ahead of a valid sample.

.subckt sample_latch lx_sw rail vbat vss zen bat_mode trigger
+ cal_clk cal_sample cal_battery

* ------------------------------------------------------------------------------
* Sample delay, about 4 ns of RC
* ------------------------------------------------------------------------------
xi_delay   trigger    delay_a    vbat vss  gate_inv wp=1 wn=1
xr_delay   delay_a    delay_b    vss  sky130_fd_pr__res_high_po w=0.35 l=40
xm_delay   vss        delay_b    vss  vss  sky130_fd_pr__nfet_01v8
+          w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi_clk1    delay_b    clk_a      vbat vss  gate_inv wp=1 wn=0.5
xi_clk2    clk_a      clk_n      vbat vss  gate_inv wp=1 wn=0.5
xi_clk3    clk_n      clk        vbat vss  gate_inv wp=4 wn=2

* ------------------------------------------------------------------------------
* Reference select, rail or vbat
* ------------------------------------------------------------------------------
xi_mode    bat_mode   mode_n     vbat vss  gate_inv wp=1 wn=0.5
xn_ref_r   rail       mode_n     reference  vss  sky130_fd_pr__nfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ref_r   rail       bat_mode   reference  vbat sky130_fd_pr__pfet_01v8
+          w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_ref_b   vbat       bat_mode   reference  vss  sky130_fd_pr__nfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ref_b   vbat       mode_n     reference  vbat sky130_fd_pr__pfet_01v8
+          w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the reference against the StrongARM kickback, about 150 fF
xm_ref_hold vss       reference  vss        vss  sky130_fd_pr__nfet_01v8
+          w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* StrongARM, vbat supply
* ------------------------------------------------------------------------------
* A weak tail stretches the integration phase to about a nanosecond, so the
* decision is settled before the cross-coupled pairs regenerate.
xm_tail    tail       clk        vss        vss  sky130_fd_pr__nfet_01v8
+          w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_in_p    node_p     lx_sw      tail       vss  sky130_fd_pr__nfet_01v8_lvt
+          w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_in_n    node_n     reference  tail       vss  sky130_fd_pr__nfet_01v8_lvt
+          w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_latch_p out_n      out_p      node_p     vss  sky130_fd_pr__nfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_latch_n out_p      out_n      node_n     vss  sky130_fd_pr__nfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_latch_p out_n      out_p      vbat       vbat sky130_fd_pr__pfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_latch_n out_p      out_n      vbat       vbat sky130_fd_pr__pfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while clk is low
xp_pre_op  out_p      clk        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pre_on  out_n      clk        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pre_np  node_p     clk        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pre_nn  node_n     clk        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Result latches, cleared while zen is low
* ------------------------------------------------------------------------------
* sample: out_n falls when lx_sw is above the reference
xl_sample  out_n      sample_b   sample     vbat vss gate_nand2
xl_sampleb sample     out_p      zen        sample_b vbat vss gate_nand3
xo_sample1 sample     sample_n   vbat vss   gate_inv wp=1 wn=0.5
xo_sample2 sample_n   cal_sample vbat vss   gate_inv wp=2 wn=1

* decision
xd_any     out_p      out_n      decided_n  vbat vss gate_nand2
xd_inv     decided_n  both_high  vbat vss   gate_inv wp=1 wn=0.5
xl_clk     both_high  clk_b      clk_q      vbat vss gate_nand2
xl_clkb    clk_q      zen        clk_b      vbat vss gate_nand2
xo_clk1    clk_q      clk_q_1    vbat vss   gate_inv wp=1 wn=0.5
xo_clk2    clk_q_1    clk_q_2    vbat vss   gate_inv wp=1 wn=0.5
xo_clk3    clk_q_2    clk_q_n    vbat vss   gate_inv wp=1 wn=0.5
xo_clk4    clk_q_n    cal_clk    vbat vss   gate_inv wp=2 wn=1

* battery drain record
xb_set     trigger    bat_mode   battery_set vbat vss gate_nand2
xl_bat     battery_set battery_b battery    vbat vss gate_nand2
xl_batb    battery    zen        battery_b  vbat vss gate_nand2
xo_bat1    battery    battery_n  vbat vss   gate_inv wp=1 wn=0.5
xo_bat2    battery_n  cal_battery vbat vss  gate_inv wp=2 wn=1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_vbat        vbat        vss 10f
cw_lx_sw       lx_sw       vss 10f
cw_rail        rail        vss 10f
cw_zen         zen         vss 5f
cw_bat_mode    bat_mode    vss 5f
cw_trigger     trigger     vss 5f
cw_cal_clk     cal_clk     vss 10f
cw_cal_sample  cal_sample  vss 10f
cw_cal_battery cal_battery vss 10f

.ends sample_latch
