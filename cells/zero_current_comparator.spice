* ------------------------------------------------------------------------------
* zero_current_comparator.spice  Common-gate comparator across the drain switch
* ------------------------------------------------------------------------------
.include gates.spice

* Each leg is a source-driven PMOS pair, one side on lx_sw and one on the
* output being drained into, each behind its own kit resistor. The trim DAC
* sinks its code current on the output side (tap_rail, tap_bat) and a fixed
* sink draws the mid-scale offset on the lx_sw side, so the trip point is
* lx_sw above that output by (fixed - code) current times R. Each PMOS of a
* leg pair sits in its own well tied to its source, and the switches beside
* it sit in the vbat well.
*
* Until its drain starts (go), each leg's lx_sw input is switched off and
* the PMOS source on that side is held at the output, which reads as current
* well above the threshold. trip then has only the one transition to make,
* at the zero crossing. Released from the energize state instead, with the
* sense source swinging from ground to vbat, the comparator kicked its
* shared gate and tripped at once or missed the whole drain.
*
* The cell is drawn (layout/zcs_core.py), so it carries no estimated wire
* loads: simulations take them from its extraction.

.subckt zero_current_comparator lx_sw rail vbat vss nb en en_rail en_bat
+ go go_n tap_rail tap_bat trip

* ------------------------------------------------------------------------------
* Rail leg, 32 kohm, 1.8 mV a DAC step at tt
* ------------------------------------------------------------------------------
xrr_ref    feed_rail  tap_rail   vss  sky130_fd_pr__res_high_po w=0.69 l=66.8
xrr_sense  lx_rail    sense_rail vss  sky130_fd_pr__res_high_po w=0.69 l=66.8

* input switch and its always-on copy on the output side
xpr_in     lx_rail    go_n       lx_sw      vbat sky130_fd_pr__pfet_01v8_lvt
+          w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xpr_feed   feed_rail  vss        rail       vbat sky130_fd_pr__pfet_01v8_lvt
+          w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
* hold within a few millivolts of rail while carrying the leg's 2.3 uA
xpr_hold   sense_rail go         rail       vbat sky130_fd_pr__pfet_01v8_lvt
+          w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* lvt for headroom at 0.95 V, 16 um for matching
xmr_ref    gate_rail  gate_rail  tap_rail   tap_rail   sky130_fd_pr__pfet_01v8_lvt
+          w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
xmr_sense  drain_rail gate_rail  sense_rail sense_rail sky130_fd_pr__pfet_01v8_lvt
+          w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2

* switches into the shared sinks, open in battery mode
xnr_ref_on gate_rail  en_rail    reference  vss  sky130_fd_pr__nfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Offset of 29 units on the lx_sw side, so the search lands near code 18
* at tt and 12 at ss_cold on the extracted cell, whose wires delay the
* trip by about 80 ns more than the devices alone.
xnr_fix_on sense_rail en_rail    sink_rail_fix  vss sky130_fd_pr__nfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr_fix    sink_rail_fix nb      vss        vss  sky130_fd_pr__nfet_01v8
+          w=14.5 l=1 nf=29 ad=2.28 as=2.28 pd=25.0 ps=25.0

xnr_out    drain_rail en_rail    out        vss  sky130_fd_pr__nfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Battery leg, 14.5 kohm, 0.82 mV a DAC step at tt
* ------------------------------------------------------------------------------
xrb_ref    feed_bat   tap_bat    vss  sky130_fd_pr__res_high_po w=0.69 l=29.5
xrb_sense  lx_bat     sense_bat  vss  sky130_fd_pr__res_high_po w=0.69 l=29.5

* input switch and its always-on copy on the output side
xpb_in     lx_bat     go_n       lx_sw      vbat sky130_fd_pr__pfet_01v8
+          w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb_feed   feed_bat   vss        vbat       vbat sky130_fd_pr__pfet_01v8
+          w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb_hold   sense_bat  go         vbat       vbat sky130_fd_pr__pfet_01v8
+          w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Standard threshold in weak inversion, so gate_bat sits near 0.8 V and the
* second stage keeps its headroom in battery mode. A wider pair matches
* better but holds drain_bat near vbat for longer and adds about 30 ns.
xmb_ref    gate_bat   gate_bat   tap_bat    tap_bat    sky130_fd_pr__pfet_01v8
+          w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmb_sense  drain_bat  gate_bat   sense_bat  sense_bat  sky130_fd_pr__pfet_01v8
+          w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

xnb_ref_on gate_bat   en_bat     reference  vss  sky130_fd_pr__nfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Offset of 44 units on the lx_sw side. The battery drain lasts about
* 130 ns, which is the trip delay of this leg near its threshold, so the
* offset puts lx_sw well past the threshold when the drain starts and the
* code sets how fast drain_bat falls from vbat.
xnb_fix_on sense_bat  en_bat     sink_bat_fix   vss sky130_fd_pr__nfet_01v8
+          w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb_fix    sink_bat_fix nb       vss        vss  sky130_fd_pr__nfet_01v8
+          w=22 l=1 nf=44 ad=3.42 as=3.42 pd=37.3 ps=37.3

* Battery-mode sinks, 20 units each on the leg side of its switches, so
* this leg runs at twice the rail leg's current and slews drain_bat twice
* as fast. The rail leg keeps its current for headroom at a 0.95 V rail.
xnb_gate_on   gate_bat   en_bat  sink_gate_bat  vss sky130_fd_pr__nfet_01v8
+             w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb_gate_sink sink_gate_bat nb   vss            vss sky130_fd_pr__nfet_01v8
+             w=10 l=1 nf=4 ad=1.45 as=2.18 pd=11.2 ps=16.7
xnb_drain_on  drain_bat  en_bat  sink_drain_bat vss sky130_fd_pr__nfet_01v8
+             w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb_drain_sink sink_drain_bat nb vss            vss sky130_fd_pr__nfet_01v8
+             w=10 l=1 nf=4 ad=1.45 as=2.18 pd=11.2 ps=16.7

xnb_out    drain_bat  en_bat     out        vss  sky130_fd_pr__nfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Shared sinks, 20 units (about 1.1 uA) each
* ------------------------------------------------------------------------------
* The trip point is out equal to reference, where both halves of the leg
* in use see the same voltages at every corner. Four 2.5 um fingers keep
* the interleaved pair 11 um long, since out and reference cross it and
* their wire sets the delay; half-micron fingers drew it 52 um long.
xn_ref     reference  nb         vss        vss  sky130_fd_pr__nfet_01v8
+          w=10 l=1 nf=4 ad=1.45 as=2.18 pd=11.2 ps=16.7
xn_out     out        nb         vss        vss  sky130_fd_pr__nfet_01v8
+          w=10 l=1 nf=4 ad=1.45 as=2.18 pd=11.2 ps=16.7

* ------------------------------------------------------------------------------
* Bias kick cancel
* ------------------------------------------------------------------------------
* The sink drains step up when zen rises and kick nb through their gate
* overlap, which the 100 nA diode takes about 150 ns to remove. The falling
* en_n takes the same charge back out through this capacitor.
xc_cancel  nb         en_n       sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9

* ------------------------------------------------------------------------------
* Second stage, vbat
* ------------------------------------------------------------------------------
* PMOS pair of out against reference, stage2 high when out is lower
* tail 2 uA, mirrored 8:1 from the bias diode, for the wire on stage2
xp_tail    tail2      bias_p     vbat       vbat sky130_fd_pr__pfet_01v8
+          w=8 l=1   ad=2.32 as=2.32 pd=16.6 ps=16.6
* small, because out is slewed by the input imbalance alone, and the first
* stage's gain makes this pair's offset negligible
xp_in_out  stage2     out        tail2      tail2 sky130_fd_pr__pfet_01v8_lvt
+          w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_in_ref  mirror     reference  tail2      tail2 sky130_fd_pr__pfet_01v8_lvt
+          w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_mirror  mirror     mirror     vss        vss  sky130_fd_pr__nfet_01v8
+          w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_load    stage2     mirror     vss        vss  sky130_fd_pr__nfet_01v8
+          w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail bias diode, 250 nA. bias_p idles at vbat and the diode current
* alone pulls it down at enable, so the gates on it are 1 um long: at 2 um
* they held the second stage off for 500 ns at ss_cold, past the trip.
xp_diode   bias_p     bias_p     vbat       vbat sky130_fd_pr__pfet_01v8
+          w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_diode_on bias_p    en         sink_diode vss  sky130_fd_pr__nfet_01v8
+          w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_diode   sink_diode nb         vss        vss  sky130_fd_pr__nfet_01v8
+          w=2.5 l=1 nf=5 ad=0.507 as=0.507 pd=5.53 ps=5.53

* third stage to full vbat swing, stage3 low on a trip, 500 nA load,
* pull-down twice the minimum, so stage2 need not rise far to beat the load
xn_stage3  stage3     stage2     vss        vss  sky130_fd_pr__nfet_01v8
+          w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_stage3  stage3     bias_p     vbat       vbat sky130_fd_pr__pfet_01v8
+          w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58

* Idle: tail off, mirror and stage2 held low, stage3 high. Holding stage2
* high instead would feed the pair backwards from stage2 into the mirror.
xp_bias_off bias_p    en         vbat       vbat sky130_fd_pr__pfet_01v8
+          w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_mirror_off mirror  en_n       vss        vss  sky130_fd_pr__nfet_01v8
+          w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_stage_off stage2   en_n       vss        vss  sky130_fd_pr__nfet_01v8
+          w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_stage3_off stage3  en         vbat       vbat sky130_fd_pr__pfet_01v8
+          w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output buffer, trip high at or below the threshold, low while idle
* ------------------------------------------------------------------------------
* stage3 moves slowly near the threshold, so a Schmitt trigger gives the
* stop latch one clean edge.
xi_en      en         en_n       vbat vss  gate_inv wp=1 wn=0.5
xs_trip    stage3     trip_b     vbat vss  gate_schmitt
xi_trip1   trip_b     trip_n     vbat vss  gate_inv wp=1 wn=0.5
xi_trip2   trip_n     trip       vbat vss  gate_inv wp=2 wn=1

.ends zero_current_comparator
