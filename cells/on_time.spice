* ------------------------------------------------------------------------------
* on_time.spice  Current-starved 400 ns one-shot
* ------------------------------------------------------------------------------

.subckt on_time start done vctl vss ib_ot

* ------------------------------------------------------------------------------
* Bias and discharge current
* ------------------------------------------------------------------------------
* One to one, because a switched mirror kicks its shared gate when its drain
* leaves vss, and a ratio N multiplies that charge error by N.
xn_bias   bias_drain ib_ot vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica of the run switch, so both sides of the mirror see the same drain
xn_brun   ib_ot vctl bias_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_mirror tap   ib_ot vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_run    ramp  start tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Timing capacitor
* ------------------------------------------------------------------------------
xc_ramp   ramp vss sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25

* recharge to vctl while start is low
xp_pre    ramp start vctl vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15
+         ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Threshold, about 0.6 of vctl
* ------------------------------------------------------------------------------
* The capacitor spreads 11 % each way over corners. The divider therefore
* stands on an lvt diode, whose gate voltage rises at ss_cold and falls at
* ff_hot, so the swing to the threshold shrinks where the capacitor grows.
* It is switched at the top, so level rises from vss at each start and never
* crosses the ramp from above.
xp_div    divider start_n vctl    vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15
+         ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_top    divider level   vss     sky130_fd_pr__res_xhigh_po w=0.35 l=175
xr_bottom level   foot    vss     sky130_fd_pr__res_xhigh_po w=0.35 l=95
xn_foot   foot    foot    vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5 l=1
+         ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Comparator, biased only while start is high
* ------------------------------------------------------------------------------
* The tail is a long switch, so that no switched mirror shares the timing
* bias. A small ramp-side gate keeps the start-up charge taken from the
* ramp low.
xn_ctail  ctail   start   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_cramp  cout    ramp    ctail   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
+         ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_clevel cdiode  level   ctail   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
+         ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_cdiode cdiode  cdiode  csupply vctl sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+         ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_cout   cout    cdiode  csupply vctl sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+         ad=0.29 as=0.29 pd=2.58 ps=2.58
* load supply cut and output held low while idle
xp_csup   csupply start_n vctl    vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15
+         ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_cidle  cout    start_n vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* done needs no latch: once past the level the ramp runs on to vss, so the
* comparator holds done until start falls and clears it.
xp_tbuf   cout_n  cout    vctl    vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+         ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_tbuf   cout_n  cout    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_done   done    cout_n  vctl    vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+         ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_done   done    cout_n  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42

* start inverter
xp_sb     start_n start   vctl    vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+         ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_sb     start_n start   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_start  start vss 5f
cw_done   done  vss 5f
cw_ib_ot  ib_ot vss 20f

.ends on_time
