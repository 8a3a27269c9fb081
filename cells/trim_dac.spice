* ------------------------------------------------------------------------------
* trim_dac.spice  Current trim of the zero-current offset
* ------------------------------------------------------------------------------
* Code N sinks N units of 50 nA from the tap of the enabled leg. The lower
* half uses the groups 8, 4, 2 and 1 in binary. In the upper half those groups
* all stay on, the middle unit joins them, and a second set of groups adds the
* lower bits. Code 16 is therefore code 15 plus one unit, and code 17 code 16
* plus one unit, whatever the mismatch, so the search never starts on a carry.
*
* Both legs share the units. Each unit group reaches a leg through that leg's
* own enable switch first, so a leg that is off joins no two groups and its
* code never steers current into the other leg.
*
* The cell is drawn (layout/zcs_core.py), so it carries no estimated wire
* loads: simulations take them from its extraction.

.subckt trim_dac tap_rail tap_bat nb vbat vss en_rail en_bat
+ tr4 tr3 tr2 tr1 tr0 tb4 tb3 tb2 tb1 tb0

* ==============================================================================
* Units
* ==============================================================================
* one 0.5 um by 1 um finger a unit, the finger of the bias diode
xu_or8      u_or8     nb      vss       vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=8
+           ad=0.58 as=0.725 pd=2.32 ps=3.9
xu_or4      u_or4     nb      vss       vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4
+           ad=0.29 as=0.435 pd=1.16 ps=2.74
xu_or2      u_or2     nb      vss       vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2
+           ad=0.145 as=0.29 pd=0.58 ps=2.16
xu_or1      u_or1     nb      vss       vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
+           ad=0.145 as=0.145 pd=1.08 ps=1.08
xu_mid      u_mid     nb      vss       vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
+           ad=0.145 as=0.145 pd=1.08 ps=1.08
xu_and8     u_and8    nb      vss       vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=8
+           ad=0.58 as=0.725 pd=2.32 ps=3.9
xu_and4     u_and4    nb      vss       vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4
+           ad=0.29 as=0.435 pd=1.16 ps=2.74
xu_and2     u_and2    nb      vss       vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2
+           ad=0.145 as=0.29 pd=0.58 ps=2.16
xu_and1     u_and1    nb      vss       vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
+           ad=0.145 as=0.145 pd=1.08 ps=1.08

* ==============================================================================
* Rail leg
* ==============================================================================
* minimum switches, none carries more than 0.4 uA

* enable next to each unit group
xr_en_or8   r_or8     en_rail u_or8     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_en_or4   r_or4     en_rail u_or4     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_en_or2   r_or2     en_rail u_or2     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_en_or1   r_or1     en_rail u_or1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_en_mid   r_upper   en_rail u_mid     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_en_and8  r_and8    en_rail u_and8    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_en_and4  r_and4    en_rail u_and4    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_en_and2  r_and2    en_rail u_and2    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_en_and1  r_and1    en_rail u_and1    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42

* lower groups, on with their own bit or with bit 4
xr_bit_or8  r_or8     tr3     tap_rail  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_top_or8  r_or8     tr4     tap_rail  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_bit_or4  r_or4     tr2     tap_rail  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_top_or4  r_or4     tr4     tap_rail  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_bit_or2  r_or2     tr1     tap_rail  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_top_or2  r_or2     tr4     tap_rail  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_bit_or1  r_or1     tr0     tap_rail  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_top_or1  r_or1     tr4     tap_rail  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42

* upper half, the middle unit and the upper groups by their bits
xr_upper    r_upper   tr4     tap_rail  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_bit_and8 r_and8    tr3     r_upper   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_bit_and4 r_and4    tr2     r_upper   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_bit_and2 r_and2    tr1     r_upper   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_bit_and1 r_and1    tr0     r_upper   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42

* ==============================================================================
* Battery leg
* ==============================================================================
* enable next to each unit group
xb_en_or8   b_or8     en_bat  u_or8     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_en_or4   b_or4     en_bat  u_or4     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_en_or2   b_or2     en_bat  u_or2     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_en_or1   b_or1     en_bat  u_or1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_en_mid   b_upper   en_bat  u_mid     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_en_and8  b_and8    en_bat  u_and8    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_en_and4  b_and4    en_bat  u_and4    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_en_and2  b_and2    en_bat  u_and2    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_en_and1  b_and1    en_bat  u_and1    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42

* lower groups, on with their own bit or with bit 4
xb_bit_or8  b_or8     tb3     tap_bat   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_top_or8  b_or8     tb4     tap_bat   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_bit_or4  b_or4     tb2     tap_bat   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_top_or4  b_or4     tb4     tap_bat   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_bit_or2  b_or2     tb1     tap_bat   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_top_or2  b_or2     tb4     tap_bat   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_bit_or1  b_or1     tb0     tap_bat   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_top_or1  b_or1     tb4     tap_bat   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42

* upper half, the middle unit and the upper groups by their bits
xb_upper    b_upper   tb4     tap_bat   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_bit_and8 b_and8    tb3     b_upper   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_bit_and4 b_and4    tb2     b_upper   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_bit_and2 b_and2    tb1     b_upper   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_bit_and1 b_and1    tb0     b_upper   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+           ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends trim_dac
