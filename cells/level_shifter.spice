* ------------------------------------------------------------------------------
* level_shifter.spice  Cross-coupled shifter from vctl to vbat
* ------------------------------------------------------------------------------

.subckt level_shifter in out outb vctl vbat vss

* ------------------------------------------------------------------------------
* Input inverter, vctl domain
* ------------------------------------------------------------------------------
xpi   inb in vctl vctl sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xni   inb in vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+     ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Cross-coupled core, vbat domain
* ------------------------------------------------------------------------------
* The pull-downs see only vctl of gate drive, so they are eight times the
* width of the long pull-ups to win the fight at ss_cold (0.95 V into 1.75 V).
xnset  reset in  vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 nf=2
+      ad=0.58 as=1.16 pd=4.58 ps=9.16
xnrst  set   inb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 nf=2
+      ad=0.58 as=1.16 pd=4.58 ps=9.16
xpset  set   reset vbat vbat sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
xprst  reset set   vbat vbat sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Output inverters, 20 fF each
* ------------------------------------------------------------------------------
* pull-ups at 0.18 um against ff_hot leakage
xpo   out  reset vbat vbat sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xno   out  reset vss  vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xpob  outb set   vbat vbat sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xnob  outb set   vss  vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_in    in   vss 2f
cw_out   out  vss 5f
cw_outb  outb vss 5f

.ends level_shifter
