* ------------------------------------------------------------------------------
* rail_comparator.spice  Hysteretic rail comparator, sampled per packet
* ------------------------------------------------------------------------------

.subckt rail_comparator rail vref vctl vss en clk bat rdy

* ------------------------------------------------------------------------------
* Rail divider, 24 Mohm
* ------------------------------------------------------------------------------
* The middle segment is 0.5 % of the string, so the two taps sit 5 mV of rail
* either side of k = 0.5. The held state picks the tap, which makes the
* hysteresis.
xr_top    rail   tap_hi vss sky130_fd_pr__res_xhigh_po w=0.35 l=1610
xr_middle tap_hi tap_lo vss sky130_fd_pr__res_xhigh_po w=0.35 l=16.2
xr_bottom tap_lo vss    vss sky130_fd_pr__res_xhigh_po w=0.35 l=1610

* tap filters against rail ripple
xc_hi     tap_hi vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc_lo     tap_lo vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ------------------------------------------------------------------------------
* Tap select
* ------------------------------------------------------------------------------
* bat = 1 takes the upper tap, so it clears only 5 mV below the set point
xn_selhi  sense held   tap_hi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
+         ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_sello  sense held_n tap_lo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
+         ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Continuous comparator
* ------------------------------------------------------------------------------
* The decision is made here, in continuous time, and the clock only samples a
* logic level. A latch that regenerates from a few millivolts at the clock edge
* resolves either way when the simulator steps across the edge.
* The tail is a resistor, since the block has no bias pin.
xn_pa     mirror sense  ptail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=2
+         ad=8.7 as=8.7 pd=60.58 ps=60.58
xn_pb     above  vref   ptail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=2
+         ad=8.7 as=8.7 pd=60.58 ps=60.58
xr_tail   ptail  vss    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=130

* large mirror, since its mismatch adds one to one to the pair's
xp_mirror mirror mirror vctl  vctl sky130_fd_pr__pfet_01v8_lvt w=16 l=8
+         ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_above  above  mirror vctl  vctl sky130_fd_pr__pfet_01v8_lvt w=16 l=8
+         ad=4.64 as=4.64 pd=32.58 ps=32.58

* Second stage, a quarter of each side's current. It balances exactly where
* above equals mirror, so its trip does not move with the pmos threshold.
xp_copy   copy   mirror vctl  vctl sky130_fd_pr__pfet_01v8_lvt w=4 l=8
+         ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_copy   copy   copy   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=4
+         ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_gain   below  above  vctl  vctl sky130_fd_pr__pfet_01v8_lvt w=4 l=8
+         ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_gain   below  copy   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=4
+         ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------
xp_clkn   clk_n    clk      vctl    vctl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+         ad=0.487 as=0.487 pd=3.94 ps=3.94
xn_clkn   clk_n    clk      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+         ad=0.244 as=0.244 pd=2.26 ps=2.26

* rdy is the positive phase itself. Its 100 fF holds it back until the slave
* has passed the sample to bat.
xp_rdy    rdy      clk_n    vctl    vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+         ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_rdy    rdy      clk_n    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+         ad=0.244 as=0.244 pd=2.26 ps=2.26
xc_rdy    rdy      vss      sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ------------------------------------------------------------------------------
* Sampling flip-flop
* ------------------------------------------------------------------------------
* Each latch stores on 100 fF with a keeper of under 0.5 uA. The simulator
* often steps across a whole clock edge at once, and a latch with a strong
* keeper may then end the step in either state. Here no step up to 100 ns
* lets the keeper carry the node across its trip, so the state that was
* driven before the edge is the only solution.

* master, open while clk is low; sample = 1 above the threshold
xp_min    min_p    below    vctl    vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+         ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_mgate  sample   rdy      min_p   vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+         ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_mgate  sample   clk_n    min_n   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_min    min_n    below    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
xc_sample sample   vss      sky130_fd_pr__cap_mim_m3_1 w=7 l=7

xp_sample sample_n sample   vctl    vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+         ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_sample sample_n sample   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_mkeep  sample   sample_n vctl    vctl sky130_fd_pr__pfet_01v8 w=0.42 l=2
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_mkeep  sample   sample_n mkeep   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_mkeep2 mkeep    sample_n vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave, open while clk is high; held = 1 steers to the battery
xp_sin    sin_p    sample   vctl    vctl sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35
+         ad=0.974 as=0.974 pd=7.30 ps=7.30
xp_sgate  held_n   clk_n    sin_p   vctl sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35
+         ad=0.974 as=0.974 pd=7.30 ps=7.30
xn_sgate  held_n   clk      sin_n   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+         ad=0.487 as=0.487 pd=3.94 ps=3.94
xn_sin    sin_n    sample   vss     vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+         ad=0.487 as=0.487 pd=3.94 ps=3.94
xc_held   held_n   vss      sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* rail steering while en is low, so the latch has one operating point
xp_clear  held_n   en       vctl    vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42

xp_held   held     held_n   vctl    vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+         ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_held   held     held_n   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_skeep  held_n   held     vctl    vctl sky130_fd_pr__pfet_01v8 w=0.42 l=2
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_skeep  held_n   held     skeep   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_skeep2 skeep    held     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
xp_bat    bat      held_n   vctl    vctl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+         ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_bat    bat      held_n   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_rail   rail  vss 20f
cw_vref   vref  vss 10f
cw_en     en    vss 5f
cw_clk    clk   vss 5f
cw_bat    bat   vss 5f
cw_rdy    rdy   vss 5f

.ends rail_comparator
