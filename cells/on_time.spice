* ------------------------------------------------------------------------------
* on_time.spice  Current-starved 400 ns one-shot
* ------------------------------------------------------------------------------
.include gates.spice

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
* A pfet in accumulation, with its nwell, source and drain at vss, in place
* of a MIM capacitor. The MIM capacitor moves 15 % each way with the passives
* corner, which no MOS threshold can follow once the corners cross, while
* this capacitance moves about 2 % over the corners.
* about 56 fF over the 0.6 V to 1.0 V swing, 7.6 um2
xc_ramp   vss     ramp    vss     vss  sky130_fd_pr__pfet_01v8 w=2.8 l=2.72
+         ad=0.81 as=0.81 pd=6.18 ps=6.18

* recharge to vctl while start is low
xp_pre    ramp start vctl vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15
+         ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Threshold, 0.62 of vctl
* ------------------------------------------------------------------------------
* Switched at the top, so level rises from vss at each start and never
* crosses the ramp from above. The divider stands on vss, so both its nodes
* rest at vss through the resistors while idle and it has one operating
* point. A plain fraction of vctl moves the on-time 5 % with the rail, which
* the corners leave room for.
xp_div    divider start_n vctl    vctl sky130_fd_pr__pfet_01v8 w=1 l=0.15
+         ad=0.29 as=0.29 pd=2.58 ps=2.58
* Linear high_po, 2.2 Mohm in all, 0.45 uA while running. The xhigh_po
* body model turns to negative resistance past about 1.4 kV across 200 um,
* and at ss_cold ngspice once accepted a step into that solution, which
* held level at -2 kV and Mgnd on for good.
xr_top    divider level   vss     sky130_fd_pr__res_high_po w=0.35 l=818
xr_bottom level   vss     vss     sky130_fd_pr__res_high_po w=0.35 l=1348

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
xtbuf     cout    cout_n  vctl    vss  gate_inv wp=0.84 wn=0.42
xdone     cout_n  done    vctl    vss  gate_inv wp=0.84 wn=0.42

* start inverter
xsb       start   start_n vctl    vss  gate_inv wp=0.84 wn=0.42

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_start  start vss 5f
cw_done   done  vss 5f
cw_ib_ot  ib_ot vss 20f
cw_ramp   ramp  vss 2f
cw_level  level vss 2f

.ends on_time
