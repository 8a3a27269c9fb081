* ------------------------------------------------------------------------------
* trim_dac.spice  Binary current trim of the zero-current offset
* ------------------------------------------------------------------------------
* One binary sink array serves both drains. Each weight reaches the output
* side of a leg through its own two switches, the code bit and the leg
* enable, so the two codes never share a node. A unit is 50 nA, from half
* the width of the 100 nA bias diode at the same length.

.subckt trim_dac tap_rail tap_bat nb vbat vss en_rail en_bat
+ tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0

* ------------------------------------------------------------------------------
* Binary sinks, 50 nA a unit
* ------------------------------------------------------------------------------
xn_u4  unit4 nb   vss   vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=16 ad=1.3 as=1.3
+      pd=14.2 ps=14.2
xn_u3  unit3 nb   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=8 ad=0.725 as=0.725
+      pd=7.9 ps=7.9
xn_u2  unit2 nb   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4 ad=0.435 as=0.435
+      pd=4.74 ps=4.74
xn_u1  unit1 nb   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2 ad=0.29 as=0.29
+      pd=3.16 ps=3.16
xn_u0  unit0 nb   vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145
+      pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Rail code switches
* ------------------------------------------------------------------------------
xr4    tap_rail en_rail rail4 vss td_switch
xc4    rail4    tr4     unit4 vss td_switch
xr3    tap_rail en_rail rail3 vss td_switch
xc3    rail3    tr3     unit3 vss td_switch
xr2    tap_rail en_rail rail2 vss td_switch
xc2    rail2    tr2     unit2 vss td_switch
xr1    tap_rail en_rail rail1 vss td_switch
xc1    rail1    tr1     unit1 vss td_switch
xr0    tap_rail en_rail rail0 vss td_switch
xc0    rail0    tr0     unit0 vss td_switch

* ------------------------------------------------------------------------------
* Battery code switches
* ------------------------------------------------------------------------------
xb4    tap_bat  en_bat  bat4  vss td_switch
xd4    bat4     tb4     unit4 vss td_switch
xb3    tap_bat  en_bat  bat3  vss td_switch
xd3    bat3     tb3     unit3 vss td_switch
xb2    tap_bat  en_bat  bat2  vss td_switch
xd2    bat2     tb2     unit2 vss td_switch
xb1    tap_bat  en_bat  bat1  vss td_switch
xd1    bat1     tb1     unit1 vss td_switch
xb0    tap_bat  en_bat  bat0  vss td_switch
xd0    bat0     tb0     unit0 vss td_switch

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_vbat     vbat     vss 10f
cw_tap_rail tap_rail vss 10f
cw_tap_bat  tap_bat  vss 10f
cw_nb       nb       vss 20f
cw_en_rail  en_rail  vss 5f
cw_en_bat   en_bat   vss 5f
cw_tr4      tr4      vss 5f
cw_tr3      tr3      vss 5f
cw_tr2      tr2      vss 5f
cw_tr1      tr1      vss 5f
cw_tr0      tr0      vss 5f
cw_tb4      tb4      vss 5f
cw_tb3      tb3      vss 5f
cw_tb2      tb2      vss 5f
cw_tb1      tb1      vss 5f
cw_tb0      tb0      vss 5f

.ends trim_dac

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
.subckt td_switch d g s vss
xn d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends td_switch
