* ------------------------------------------------------------------------------
* pv_comparator.spice  Continuous-time PV request comparator
* ------------------------------------------------------------------------------

.subckt pv_comparator pv vmpp vctl vss ib_pvc req

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xn_bias   ib_pvc ib_pvc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+         ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, eight times ib_pvc
xn_tail   tail ib_pvc vss vss sky130_fd_pr__nfet_01v8 w=16 l=2
+         ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The vmpp side is 1.33 times wider, so pv must sit about 10 mV above vmpp
* for equal currents. The rest of the 12 mV is the delay on a 1.5 mV/us ramp.
* Weak inversion at 0.45 V common mode keeps the tail above 0.1 V at ss_cold.
xn_pv     d1 pv   tail vss sky130_fd_pr__nfet_01v8_lvt w=21 l=1 m=10
+         ad=3.05 as=6.09 pd=21.58 ps=42.58
xn_ref    d2 vmpp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 m=14
+         ad=2.9 as=5.8 pd=20.58 ps=40.58

* hysteresis, one finger joins the pv side while req is high
xn_hys    d1 pv   hyst vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1
+         ad=2.9 as=5.8 pd=20.58 ps=40.58
xn_hyssw  hyst req tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+         ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Diode loads and current-mode second stage
* ------------------------------------------------------------------------------
* Every node but out2 is a diode, so nothing large swings on the slow ramp.
* The two side currents meet on out2, the pv side sinking.
* Long pmos for matching, 0.6 V of gate at ss_cold.
xp_d1     d1 d1 vctl vctl sky130_fd_pr__pfet_01v8_lvt w=10 l=8
+         ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_m1     n3 d1 vctl vctl sky130_fd_pr__pfet_01v8_lvt w=10 l=8
+         ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_d2     d2 d2 vctl vctl sky130_fd_pr__pfet_01v8_lvt w=10 l=8
+         ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_m2     out2 d2 vctl vctl sky130_fd_pr__pfet_01v8_lvt w=10 l=8
+         ad=2.9 as=2.9 pd=20.58 ps=20.58

* pv side turned into a sink on out2
xn_d3     n3   n3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8
+         ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_m3     out2 n3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8
+         ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* Long devices, because out2 rests up to 0.1 V inside the rails near the
* trip and a short lvt pull-up would leak half a microamp at ff_hot.
xp_out    req out2 vctl vctl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_out    req out2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4
+         ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_pv      pv     vss 10f
cw_vmpp    vmpp   vss 10f
cw_ib_pvc  ib_pvc vss 20f
cw_req     req    vss 5f

.ends pv_comparator
