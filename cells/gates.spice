* ------------------------------------------------------------------------------
* gates.spice  Static CMOS gates shared by every block
* ------------------------------------------------------------------------------
* Junctions are one finger each side: a = 0.29 um x w, p = 2 (w + 0.29) um.

* ==============================================================================
* Inverter
* ==============================================================================
.subckt gate_inv a y vdd vss wp=1 wn=0.5
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends gate_inv

* ==============================================================================
* NAND
* ==============================================================================
.subckt gate_nand2 a b y vdd vss wp=0.5 wn=0.5
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends gate_nand2

.subckt gate_nand3 a b c y vdd vss wp=0.5 wn=0.75
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends gate_nand3

* ==============================================================================
* NOR
* ==============================================================================
.subckt gate_nor2 a b y vdd vss wp=1 wn=0.5
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends gate_nor2

* ==============================================================================
* Schmitt trigger, inverting
* ==============================================================================
.subckt gate_schmitt a y vdd vss
xp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y  a p1  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 p1 y vss vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 y  a n1  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn3 n1 y vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends gate_schmitt

* ==============================================================================
* Storage node of a latch
* ==============================================================================
* The node holds 50 to 100 fF and its keeper has about a two-hundredth of
* the W/L of the devices that set and clear it, so within one time step the
* node moves with its set or clear device and the keeper only restores it.
* Set and clear devices sit outside, on q, and are never on together.
.subckt gate_keep q qb vdd vss side=7
xpo qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xno qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* keeper, 0.42 um by 12 um; at 20 um the operating point failed at ss_cold
xpk q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12   ad=0.122 as=0.122 pd=1.42 ps=1.42
xnk q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12   ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 100 fF at the default side of 7 um
xc  q  vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.ends gate_keep
