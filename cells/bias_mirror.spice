* ------------------------------------------------------------------------------
* bias_mirror.spice  Controller bias current distribution
* ------------------------------------------------------------------------------

.subckt bias_mirror ibias vctl vss ib_pvc ib_rc ib_ota ib_otb ib_zcs

* ------------------------------------------------------------------------------
* Reference, 100 nA
* ------------------------------------------------------------------------------
* Every mirror is a self-cascode: the wide upper device holds the long lower
* one near 0.1 V of drain, so the ratio stays put as vctl and the pins move.
* nmos diode
xn_dlow    nd ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8
+          ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_dup     ibias ibias nd vss sky130_fd_pr__nfet_01v8 w=8 l=2
+          ad=2.32 as=2.32 pd=16.58 ps=16.58
* nmos mirror into the pmos diode
xn_mlow    nm ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8
+          ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_mup     pgate ibias nm vss sky130_fd_pr__nfet_01v8 w=8 l=2
+          ad=2.32 as=2.32 pd=16.58 ps=16.58
* pmos diode, five 20 nA units
xp_dlow    pd pgate vctl vctl sky130_fd_pr__pfet_01v8_lvt w=2 l=12 m=5
+          ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_dup     pgate pgate pd vctl sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=5
+          ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* zero-current comparator, 100 nA
xp_zcslow  pzcs pgate vctl vctl sky130_fd_pr__pfet_01v8_lvt w=2 l=12 m=5
+          ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_zcsup   ib_zcs pgate pzcs vctl sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=5
+          ad=1.45 as=1.45 pd=10.58 ps=10.58
* pv comparator, 40 nA
xp_pvclow  ppvc pgate vctl vctl sky130_fd_pr__pfet_01v8_lvt w=2 l=12 m=2
+          ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_pvcup   ib_pvc pgate ppvc vctl sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=2
+          ad=1.45 as=1.45 pd=10.58 ps=10.58
* energize one-shot, 60 nA
xp_otalow  pota pgate vctl vctl sky130_fd_pr__pfet_01v8_lvt w=2 l=12 m=3
+          ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_otaup   ib_ota pgate pota vctl sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=3
+          ad=1.45 as=1.45 pd=10.58 ps=10.58
* blank one-shot, 60 nA
xp_otblow  potb pgate vctl vctl sky130_fd_pr__pfet_01v8_lvt w=2 l=12 m=3
+          ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_otbup   ib_otb pgate potb vctl sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=3
+          ad=1.45 as=1.45 pd=10.58 ps=10.58
* The rail comparator sets its own current with a resistor tail and takes
* no bias, so its pin is driven by one unit held off with its gate at vctl
* (leakage only).
xp_rclow   prc vctl vctl vctl sky130_fd_pr__pfet_01v8_lvt w=2 l=12
+          ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_rcup    ib_rc vctl prc vctl sky130_fd_pr__pfet_01v8_lvt w=5 l=2
+          ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_ibias   ibias  vss 20f
cw_ib_pvc  ib_pvc vss 20f
cw_ib_rc   ib_rc  vss 10f
cw_ib_ota  ib_ota vss 20f
cw_ib_otb  ib_otb vss 20f
cw_ib_zcs  ib_zcs vss 50f

.ends bias_mirror
