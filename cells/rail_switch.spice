* ------------------------------------------------------------------------------
* rail_switch.spice  Back-to-back rail PMOS pair with driver
* ------------------------------------------------------------------------------
.include gates.spice

* The pull-up of the pair's gate is an lvt PMOS from rail with its well on
* vbat, because the same gate node is parked at vbat in battery mode. The
* pair then has no path from lx_sw into the rail while lx_sw sits at vbat.

.subckt rail_switch lx_sw rail vbat vss pair_on bat_mode pair_off

* ------------------------------------------------------------------------------
* Power pair, 6.2 ohm at tt, 8.3 ohm at ss_cold
* ------------------------------------------------------------------------------
* 3000 um each for 5 to 7 ohm at tt; 10 um fingers, drains shared in pairs
xmr1    lx_sw  gate_pair  mid  mid  sky130_fd_pr__pfet_01v8_lvt w=3000 l=0.35 nf=300
+       ad=435   as=438    pd=3087   ps=3107
xmr2    rail   gate_pair  mid  mid  sky130_fd_pr__pfet_01v8_lvt w=3000 l=0.35 nf=300
+       ad=435   as=438    pd=3087   ps=3107

* ------------------------------------------------------------------------------
* Gate control, vbat logic
* ------------------------------------------------------------------------------
* on_n low while the pair conducts
xion    pair_on   on_n     vbat vss  gate_inv wp=1 wn=0.5

* pull-up request, low when the gate must go to rail
xnor    pair_on   bat_mode up_a vbat vss gate_nor2 wp=2 wn=0.5
xup1    up_a      up_b     vbat vss  gate_inv wp=2 wn=1
xup2    up_b      up_c     vbat vss  gate_inv wp=6 wn=3
xup3    up_c      up_gate  vbat vss  gate_inv wp=24 wn=12

* The pull-down starts while the last pull-up stage is still releasing,
* because lx_sw rises at about 2 V/ns and lifts the floating gate through
* Cgd, which moves the pair's clamp on lx_sw above 1.95 V.
xdn0    pair_on   up_b     dn_a vbat vss gate_nand2 wp=2 wn=2
xdn1    dn_a      dn_gate  vbat vss  gate_inv wp=16 wn=8

* vbat park in battery mode
xpk0    bat_mode  on_n     park_a vbat vss gate_nand2 wp=1 wn=1
xpk1    park_a    park_b   vbat vss  gate_inv wp=2 wn=1
xpk2    park_b    park_gate vbat vss gate_inv wp=6 wn=3

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* rail pull-up, sets the opening edge: about 1 ns into 20 pF
xmpu    gate_pair up_gate   rail vbat sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30
+       ad=43.5  as=46.4   pd=309    ps=330
* pull-down, its gate driven to vbat, so 40 um is ample
xmpd    gate_pair dn_gate   vss  vss  sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
+       ad=5.8   as=8.7    pd=42.3   ps=63.5
* vbat park, slow is fine
xmpk    gate_pair park_gate vbat vbat sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2
+       ad=2.9   as=5.8    pd=21.2   ps=42.3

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

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_vbat      vbat      vss 20f
cw_lx_sw     lx_sw     vss 100f
cw_rail      rail      vss 100f
cw_gate_pair gate_pair vss 200f
cw_pair_on   pair_on   vss 5f
cw_bat_mode  bat_mode  vss 10f
cw_pair_off  pair_off  vss 10f

.ends rail_switch
