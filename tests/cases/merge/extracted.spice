* ------------------------------------------------------------------------------
* extracted.spice  Hand-made netlist in the form Magic extracts
* ------------------------------------------------------------------------------
.subckt pair a b y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.58 w=1 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.29 ps=2.58 w=1 l=0.15
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.1 ps=1.0 w=2 l=0.15
X3 y b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 a y vss sky130_fd_pr__res_high_po_0p69 l=20
Cw0 y vss 1.5e-15
.ends pair
