* hand-made netlist: 2 + 3 x 2 + 1 = 9 transistors at the top
.subckt pair a b vss
xn1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp1 a b
+ vss vss sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15 m=4
.ends pair
.subckt trio a vss
x1 a a vss pair
xr a vss vss sky130_fd_pr__res_high_po w=0.69 l=2
xn2 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends trio
x1 n1 0 pair
x2 n2 0 trio
x3 n3 0 trio
xn n4 n4 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
c1 n1 0 1p
.control
xignored a b pair
.endc
