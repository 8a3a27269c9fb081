* ------------------------------------------------------------------------------
* rail_switch.spice  Back-to-back rail PMOS pair with driver
* ------------------------------------------------------------------------------
.include gates.spice

* The pair's gate is parked at vbat whenever arm_rail is low, so no lvt
* device of the pair ever rests at zero gate drive. Its pull-up to the rail
* is an NMOS driven to vbat, which is off by a full rail voltage while the
* gate is parked above the rail.

.subckt rail_switch lx_sw rail vbat vss pair_on arm_rail pair_off

* ------------------------------------------------------------------------------
* Power pair, 6.0 ohm at tt, 8.0 ohm at ss_cold
* ------------------------------------------------------------------------------
* 3000 um each for 5 to 7 ohm at tt; 10 um fingers, drains shared in pairs
xmr1    lx_sw  gate_pair  mid  mid  sky130_fd_pr__pfet_01v8_lvt w=3000 l=0.35 nf=300
+       ad=435   as=438    pd=3087   ps=3107
xmr2    rail   gate_pair  mid  mid  sky130_fd_pr__pfet_01v8_lvt w=3000 l=0.35 nf=300
+       ad=435   as=438    pd=3087   ps=3107

* ------------------------------------------------------------------------------
* Gate control, vbat logic
* ------------------------------------------------------------------------------
* Every shared gate here rests high while idle. The drivers that rest low
* are drawn with 0.18 um PMOS, which leak about 0.05 nA/um at ff_hot
* against 18 nA/um at 0.15 um.
* The drivers have fingers of 5 um at most, so that the drawn row stays
* low and the gate sense's wires up to its channel stay short.
xarm    arm_rail  arm_n    vbat vss  gate_inv wp=1 wn=0.5
xon     pair_on   on_n     vbat vss  gate_inv wp=1 wn=0.5

* rail pull-up request, low while armed and not conducting
xup0    arm_rail  on_n     up_n vbat vss gate_nand2 wp=2 wn=2
xpup    up_gate   up_n     vbat vbat sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=4
+       ad=2.32  as=3.48   pd=17.16  ps=25.74
xnup    up_gate   up_n     vss  vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2
+       ad=1.16  as=2.32   pd=8.58   ps=17.16

* pull-down request, low while armed and conducting
xdn0    pair_on   arm_rail dn_n vbat vss gate_nand2 wp=2 wn=2
xpdn    dn_gate   dn_n     vbat vbat sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=4
+       ad=2.32  as=3.48   pd=17.16  ps=25.74
xndn    dn_gate   dn_n     vss  vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2
+       ad=1.16  as=2.32   pd=8.58   ps=17.16

* park request, low while not armed
xppk    park_gate arm_n    vbat vbat sky130_fd_pr__pfet_01v8 w=2  l=0.18 nf=1
+       ad=0.58  as=0.58   pd=4.58   ps=4.58
xnpk    park_gate arm_n    vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1
+       ad=0.29  as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* rail pull-up, sets the opening edge: about 1 ns into 20 pF
xmpu    rail      up_gate   gate_pair vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+       ad=11.6  as=13.05  pd=84.64  ps=95.22
* Takes the gate the last threshold to the rail, and back down from vbat
* at arming, where the NMOS has only vbat less rail of drive.
xmpf    gate_pair up_n      rail  vbat sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1
+       ad=1.16  as=1.16   pd=8.58   ps=8.58
* pull-down, its gate driven to vbat, so 40 um is ample
xmpd    gate_pair dn_gate   vss   vss  sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+       ad=5.8   as=7.25   pd=42.32  ps=52.9
* vbat park, a few ns is fine
xmpk    gate_pair park_gate vbat  vbat sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=4
+       ad=2.9   as=4.35   pd=21.16  ps=31.74

* ------------------------------------------------------------------------------
* Gate sense
* ------------------------------------------------------------------------------
* Skewed high so that pair_off waits for the gate within about 0.3 V of rail.
* The rail inverter draws nothing with the gate parked at vbat.
xpsn    sense_low gate_pair rail rail sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+       ad=1.16  as=1.16   pd=8.58   ps=8.58
xnsn    sense_low gate_pair vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+       ad=0.122 as=0.122  pd=1.42   ps=1.42
xpsi    sense_high sense_low rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29  as=0.29   pd=2.58   ps=2.58
xnsi    sense_high sense_low vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+       ad=0.145 as=0.145  pd=1.58   ps=1.58

* shift to vbat, pull-downs eight times the long pull-ups
xnsa    shift_a  sense_low  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+       ad=0.58  as=1.16   pd=4.58   ps=9.16
xnsb    shift_b  sense_high vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+       ad=0.58  as=1.16   pd=4.58   ps=9.16
xpsa    shift_a  shift_b    vbat vbat sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1
+       ad=0.145 as=0.145  pd=1.58   ps=1.58
xpsb    shift_b  shift_a    vbat vbat sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 nf=1
+       ad=0.145 as=0.145  pd=1.58   ps=1.58
xoff    shift_b  pair_off   vbat vss  gate_inv wp=2 wn=1

.ends rail_switch
