======================================
semsol-boost design review
======================================

.. ----------------------------------------------------------------------------
.. design_review.rst  Findings of the plan's reviews and their coverage
.. ----------------------------------------------------------------------------

1 Scope
=======

The architecture plan of semsol-boost was reviewed twice. The first review
worked concrete cases at the worst corners through the plan, and the plan was
fixed after it. The second worked five further cases through the plan and the
specification by hand; each case whose part exists in the first transistor cut
was then run in the shortest simulation that shows it. Every finding is listed
below with its failing case, its severity, the fix and the bench row or run
that covers it. A finding whose part is not built yet names the milestone that
brings it, and its case stands in the pending list. Section 4 names the review
runs of the first transistor cut and what they printed.

2 First review
==============

The table below holds the first review's findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Dead times from fixed delays in the rail domain left 6 ns between Mgnd
       opening and the output switch closing at ss_cold, so lx_sw sat on Mbat's
       junction clamp (2.35 to 2.5 V) for 4 to 5 ns every packet.
     - serious
     - Break-before-make handshakes on the gates, sensed in the vbat domain
       after the level shifters. Each drain is armed before the edge, so the
       shifter delay lies outside the dead time. The rail pair swings between
       0 V and the rail and clamps lx_sw near rail plus one threshold.
     - Rows lx_sw_max_harvest, lx_sw_low_harvest, lx_sw_max_loadstep and
       lx_sw_low_loadstep at every corner; harvest prints above_vbat_ns.
   * - R2
     - Mdamp driven from the rail had 0.50 V of gate drive against a 0.81 V
       threshold at ss_cold, so the tank rang for about 18 us and drove lx_sw
       to -0.85 V after battery packets.
     - serious
     - Mdamp driven from vbat through its own shifter, in series with a
       res_high_po resistor near 1.9 kohm, closed only after the sample.
     - Rows ring_after_damp and lx_sw_low_harvest at every corner.
   * - R3
     - cal_clk marked the drain's end while the sample was valid 10 to 12 ns
       later; a packet-clocked search used the previous packet's sample.
     - serious
     - The sample is taken 5 ns after the opened switch's gate is sensed off;
       cal_clk rises from the latch's decision; Mdamp closes after it.
     - Rows sample_reads_early and sample_reads_late (zcs_trim, a known
       answer with plus and minus 0.2 mA at opening) at every corner. The
       logic's side comes with the calibration logic (milestone three).
   * - R4
     - An edge-triggered start stalled after one packet from an open-circuit
       cell; a level-triggered start with no blank overlapped Mgnd and Mbat for
       about 4 ns, up to 1.6 nJ from the battery.
     - serious
     - Level-sensitive request, a 400 ns blank one-shot after every sample,
       gate handshakes, and every latch idle with en low once no packet is in
       flight.
     - The enable bench (rows enable_idle and enable_overlap) starts from
       0.525 V with the rail at either band edge, at every corner including
       ss_cold and ff_hot.
   * - R5
     - A 2 mV threshold difference put the model and the transistors in
       different steering modes for about 40 packets.
     - serious
     - Rail and battery windows with steering forced by the precharge; the
       row takes the worse window.
     - The windows exist in harvest; the model bench comes with milestone
       three.
   * - R6
     - The benches took about 245 CPU minutes, and the whole-cycle harvest
       grew without bound as efficiency fell.
     - serious
     - Fixed rail and battery windows of 40 packets combined by the rail
       balance; TMAX and minutes on every bench; the whole cycle is a make
       target.
     - tests/test_windows.py (the combination); the CI wall time in the
       README. The planted efficiency fault comes with the model (milestone
       three).
   * - R7
     - One trim code for both drains: Mbat's resistance moves 1.3 times over
       the corners and the rail pair's 2.7 times, so battery drains opened 1 to
       3 mA early.
     - moderate
     - A separate 5-bit battery code.
     - zcs_trim prints i_open_battery_ma; row trim_bat_in_range.
   * - R8
     - A standard-threshold rail pair cost 70 to 120 pJ of gate drive a packet
       at tt against 45 pJ.
     - moderate
     - pfet_01v8_lvt rail pair sized at ss_cold, gates swung only to the rail
       in rail mode.
     - harvest prints gate_charge_vbat_pc and charge_vctl_pc.
   * - R9
     - A trim range chosen in millivolts at tt covered too little current at
       ss_cold.
     - moderate
     - Range and step set at ss_cold from the switch resistance there.
     - Rows trim_rail_in_range and trim_bat_in_range, and their 20-seed
       versions at ss_cold.
   * - R10
     - At ss_cold the rail-packet ripple averaged 16 to 20 mV under vmpp,
       leaving 0 to 1 mV of the PV row.
     - moderate
     - A built-in PV comparator offset of about 12 mV and an on-time held
       within 10 %.
     - Rows vpv_average and vpv_average_mismatch. The on-time moved 15 %
       either way at ss_cold is not run yet.
   * - R11
     - The zero-current comparator's legs draw from the nodes it senses, so
       P(vctl) missed up to 0.3 uW of bias.
     - moderate
     - See S4: the legs cannot be fed from vctl, so bias_power_uw counts them.
     - Row bias_power.
   * - R12
     - The logic's slow Liberty (1.76 V) lies above the 1.75 V battery floor.
     - minor
     - Time the slow corner with the 1.60 V library.
     - The flow (milestone three).

3 Second review
===============

The table below holds the second review's cases. S1 was run in zcs_trim, S3 in
the enable bench and S4 in harvest, on the schematic. S2 and S5 concern the
calibration logic, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The battery trim search opens Mbat early on purpose; with the rail pair
       parked at vbat nothing clamps lx_sw below Mbat's junction near 2.5 V,
       and no bench printed lx_sw during the search.
     - serious
     - A weak section of Mbat (80 um of its width) closes with the main
       section and opens only once the main gate is sensed off and a
       common-gate detector reads lx_sw below vbat. In the first cut lx_sw
       reached 2.42 V over the battery search at tt (zcs_trim).
     - Row battery_search_lx_max (zcs_trim) at every corner.
   * - S2
     - Steering reaches the battery about 130 packets after the rail first
       reaches its set point, so within 64 packets the battery code has not
       been searched at all.
     - serious
     - The calibration logic alternates rail and battery packets after reset
       until both codes settle, and settle_packets counts to the later code.
     - The calibration bench (milestone three).
   * - S3
     - en falling 390 ns into a battery energize opened every switch with
       8 mA in the inductor.
     - serious
     - A falling en only blocks new packets. The packet latch is reset by en
       only before the packet is armed; Mpv stays closed while en or a packet
       is high.
     - Rows enable_fall_lx_max, enable_lx_low and enable_fall_finishes
       (enable bench, en falling in energize and in a drain).
   * - S4
     - A common-gate comparator takes its legs through the sensed nodes, which
       a 1.0 V vctl cannot feed in a battery drain, so bias_power_uw read at
       vctl alone misses them.
     - moderate
     - bias_power_uw is vctl power plus the legs' power from lx_sw, rail and
       vbat and the static battery draw, from device currents in the bench.
     - Row bias_power.
   * - S5
     - The calibration outputs had no stated level and the logic no vbat-level
       reset; a d_cosim bridge threshold set by the bench would hide it.
     - moderate
     - cal_clk, cal_sample and cal_battery are vbat level; a vbat-level
       cal_reset_n follows en. The d_cosim bridge thresholds at 0.3 and 0.7 of
       vbat come with the logic.
     - The ports exist now; the bridge comes with milestone three.

4 Review of the first transistor cut
====================================

The first transistor cut was reviewed after it landed, by reading its
netlists and benches, by short simulations at tt, ff_hot and four crossed
corners, and by a count of the time points, iterations and transistors of a
packet. The table below holds its findings, the fix built for each and the
row or run that covers it, and one later finding on the drawn core (T12).
Figures come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The rail pair sat at zero gate drive between rail and lx_sw while
       parked at the rail, and its lvt pull-up sat at zero gate drive between
       vbat and the rail: 40 uA from the rail and 15.6 uA from vbat at
       ff_hot.
     - serious
     - The pair's gate is parked at vbat outside a rail drain in both
       steering modes and goes to the rail only from the drain command to
       the sample, through an NMOS pull-up; through the energize it stays at
       vbat. No lvt device sits at zero gate drive between two supplies.
     - Bench idle, rows idle_rail and idle_vbat at every corner; bench
       enable, row enable_overlap at every corner.
   * - T2
     - The battery search kept the last early code, so Mbat opened with
       0.3 to 0.4 mA left and lx_sw reached 2.06 V.
     - serious
     - The battery search converges on the first late code, the sample is
       taken nearer the opening, and a weak section of Mbat carries what is
       left until lx_sw is below vbat.
     - Bench zcs_trim at every corner: row battery_search_lx_max and the
       known answer on battery drains.
   * - T3
     - A packet latch set with the on-time done and Mgnd never on was a
       state that en could not clear; every bench hid it with .ic.
     - serious
     - en low clears the packet latch whenever Mgnd has not been on in this
       packet, and the steering and blank latches; no bench sets an internal
       node of the IP.
     - Row enable_from_stuck: the enable bench starts with en high from that
       state (reached through the solver's own path, which the bench checks
       before it goes on), drops en for 0.5 us and counts the packets after
       en rises. Nothing clears the latches at power-up with en high
       (pending list, power-on-reset).
   * - T4
     - The -0.3 V bound on lx_sw let more than 1.95 V stand across the gate
       oxides whose gates sit at vbat.
     - serious
     - The bound is vbat less the lowest lx_sw, at most 1.95 V. A 314 ohm
       damper closes from the vbat domain at the sample, or as the weak
       section of Mbat opens after a battery drain, and a 3 pF capacitor on
       lx_sw slows the start of each drain.
     - Rows lx_sw_low_harvest, lx_sw_low_loadstep and enable_lx_low at every
       corner, met in the nominal runs; one ss_cold seed in each of harvest
       and loadstep reaches 2.10 V (pending list).
   * - T5
     - A packet cost about 2600 time points and 13,000 iterations over 569
       transistors.
     - serious
     - Leaner logic whose latches hold their state whatever the step, so the
       first cut's tight charge tolerance and trtol 2 could go; each harvest
       window stops at its last measured packet.
     - `make cost` and the design notes, section 6.
   * - T6
     - Only the diagonal corners were run; the on-time compensation adds off
       the diagonal.
     - moderate
     - The crossed corners are run once with each block's shortest bench.
     - `make crossed`, recorded in the crossed-corner table in doc/.
   * - T7
     - zcs_trim started every trial with zen and the drain on at the
       operating point.
     - moderate
     - Each trial starts idle and raises zen before the ramp.
     - Bench zcs_trim.
   * - T8
     - The comparator's high-impedance nodes carried no wire estimate.
     - moderate
     - The comparator is drawn and judged on its extraction, and every
       whole-circuit bench runs the four drawn blocks as their extraction
       with each transistor's fingers merged.
     - Bench zcs_comparator and the drawn core (signoff/zcs_core.toml);
       harvest and zcs_trim on the extracted core.
   * - T9
     - The binary trim DAC's mid-scale carry had about 0.6 LSB sigma of DNL.
     - moderate
     - A DAC that is monotonic at mid-scale by construction.
     - The trim DAC's block bench and the drawn core.
   * - T10
     - The known answer ran on rail drains only, and the trim bench had no
       bond inductance and an ideal ground.
     - minor
     - The known answer on battery drains too.
     - Bench zcs_trim.
   * - T11
     - A 5.6 ns step set the packet latch, arm, Mgnd-seen and rail_go
       together with Mgnd never on.
     - serious
     - Every latch is a storage node with a weak keeper, set and cleared by
       devices that are never on together.
     - Rows wrong_packets_harvest, wrong_packets_loadstep and
       wrong_packets_enable at every corner and seed.
   * - T12
     - The finger-merged extraction takes each device's corner threshold
       shift at its summed width; on Magic's per-finger netlist code 16 opens
       late at ss_cold.
     - moderate
     - ss and ff figures stated for the merged netlist.
     - No bench runs the per-finger netlist.

5 Review runs of the first cut
==============================

Each run below is part of the CI sign-off run of 2026-12-20 on the
schematic of the first transistor cut, with both trim codes at 16. The
README holds the figures of the present cut.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Findings
     - Run
     - What it printed
   * - R1, R2
     - harvest and loadstep, every corner
     - lx_sw_max_v, lx_sw_min_v, above_vbat_ns and ring_mv. At tt: 1.86 V,
       -0.16 V, 127 ns a packet above vbat (the battery drains themselves)
       and 0.07 mV in harvest. At ss_cold lx_sw reached 2.16 to 2.52 V and
       -0.21 to -0.53 V at the reset code; harvest at ff_hot gave no figure;
       three load-step runs passed their time-out. All in the pending list.
   * - R3
     - zcs_trim, every corner
     - The sample latch read 1 with +0.2 mA and 0 with -0.2 mA left at
       opening at tt, ss_cold and ff_hot. The planted fault that swaps the
       latch's input pair turns sample_reads_early from 1 to 0.
   * - R4
     - enable, tt, ss_cold and ff_hot
     - From a 0.525 V cell with the rail 5 mV below or above its set point:
       shortest idle 364 to 417 ns; overlap 0.27 to 0.62 pC except 18.0 pC at
       ff_hot from the lower edge (pending).
   * - R6
     - harvest windows; tests/test_windows.py
     - The rail share from the rail balance (57.0 % at tt) and the weighted
       figures; the tests cover a known answer, unequal windows in both
       orders and missing or garbled windows. The run times and the CI wall
       time are in the README.
   * - R7
     - zcs_trim, every corner
     - i_open_battery_ma after the battery search: 0.40 mA at tt, 0.42 mA at
       ss_cold, 0.40 mA at ff_hot.
   * - R8
     - harvest, every corner
     - Charge per packet from vbat in the rail window, 3.2 pC at tt and 3.0
       to 3.4 pC at ss_cold, and from vctl, 22.3 pC at tt.
   * - R11, S4
     - harvest, tt
     - bias_power_uw 1.83 uW: vctl power, the zero-current comparator's legs
       and stages from lx_sw, rail and vbat, and the idle battery draw.
   * - S1
     - zcs_trim, every corner
     - lx_sw over the battery search: 2.42 V at tt, 2.10 V at ss_cold, 2.15 V
       at ff_hot (row battery_search_lx_max, pending).
   * - S3
     - enable, en falling 390 ns into a battery energize and 60 ns into its
       drain
     - One packet sampled after en falls, then none, at every corner. lx_sw
       stayed within 1.953 V at tt; at ss_cold it reached 2.38 V, as in the
       other runs there at the reset code.
