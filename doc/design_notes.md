# semsol-boost design notes

Each note records a design failure met while building the IP: what failed, its cause and its fix. Figures name the bench and corner that showed them and come from the schematic.

## 1 Power stage

| # | Failure | Cause | Fix |
|---|---|---|---|
| 1.1 | Mgnd took 1.0 to 1.3 ns to open at tt (power_stage block bench). | A standard PMOS at 1 V gives about 19 uA/um at tt and 4.5 uA/um at ss_cold, too weak for the pre-driver stages. | Skewed driver stages with lvt devices on the turn-off path: 0.51 ns at tt, 0.77 ns at ss_cold. |
| 1.2 | Mbat shorted vbat through Mgnd when bat_on followed gnd_on by a fixed 0.5 ns; Mgnd's gate was kicked to 1.2 V. | A fixed delay does not track the Mgnd driver. | The faster driver of 1.1, and Mbat is started from the sensed gnd_off, as in the product. |
| 1.3 | gnd_off followed the Mgnd gate by 0.77 ns at tt. | A slow rail-domain inverter fed the shifter a slow edge. | An lvt rail inverter and a dedicated cross-coupled vbat pair driven by the gate and its complement: 189 ps at tt. |
| 1.4 | lx_sw reached 1.95 V at the end of a battery drain even with no current left. | Mbat's gate keeps rising after it opens and couples into lx_sw through the gate-drain capacitance. | A 0.34 pF MIM capacitor driven in antiphase from Mbat's gate (kick cancel): 1.87 V at tt, 1.93 V at ff_hot. |
| 1.5 | The stage leaked about 17 uA from vbat at ff_hot. | Mbat as a 2700 um standard PMOS; idle PMOS at L = 0.15 um leak about 6 nA/um at ff_hot. | Mbat in pfet_01v8_hvt (3200 um, 1.19 ohm at tt); idle pull-ups at L = 0.18 um. 11.9 nA at ff_hot. |
| 1.6 | lx_sw reached Mbat's junction clamp (2.3 V at ss_cold) when bat_on came 800 ps after gnd_off. | lx_sw slews at 1.8 to 2.2 V/ns once Mgnd opens, faster than planned, because the stage puts about 4.3 pF on lx_sw. | The sequencer arms each drain before the edge, so gnd_off crosses two gates to bat_go and rail_go; the path must stay under 400 ps at ss_cold. |
| 1.7 | After late battery openings lx_sw fell to -0.32 V at tt and -0.41 V at ff_hot (battery window of the cost deck, debug runs). | The inductor still carried 0.4 to 1 mA the wrong way when Mdamp closed, and about 1.95 kohm of damper turned that current into 0.8 to 2 V under v(pv), which the junctions clamped. | Rdamp of 314 ohm (res_high_po, 2.85 um by 1.5 um) with Mdamp's 115 ohm: lowest lx_sw 0.05 V at ff_hot and 0.22 V at tt in the same runs. The tank is overdamped and settles within 200 ns. |
| 1.8 | After rail drains at ss_cold lx_sw fell to -0.32 V (rail window of the cost deck, debug run). | Mdamp's gate rose 31 ns after the opening, half a ring period, because damp_on passes the packet latch and a level shifter from the 0.95 V rail; the pair's gate kick had also lifted lx_sw to 1.21 V at the opening. | Mdamp closes on cal_clk in the vbat domain and is held while zen is low until damp_on arrives: lowest lx_sw 0.30 V. |
| 1.9 | lx_sw stood at 2.1 to 2.5 V for a few hundred picoseconds at the start of drains at ss_cold (harvest, 2.46 V in the rail window). | It rose at 2.3 V/ns once Mgnd opened, and the drain switch closed about 1 ns after the rise began. | A 3 pF MIM capacitor on lx_sw halves the slew: 1.80 V at ss_cold (harvest). It adds about 3 pJ of ring to a battery packet. |
| 1.10 | At ff_hot lx_sw fell to -0.14 V in one battery drain of ten (debug run) and in the harvest's battery window. | One sample sat near its decision point for 19.5 ns, and Mdamp waited for it while the reversed current discharged lx_sw. | Mdamp also closes once the weak section of Mbat opens after a battery drain, about 3 ns after the main section: 1.85 V for vbat less the lowest lx_sw at ff_hot (harvest). |

## 2 Comparators, one-shot and bias

| # | Failure | Cause | Fix |
|---|---|---|---|
| 2.1 | The PV comparator took 4.2 us to trip on the rising ramp (pv_comparator block bench, tt). | The first stage's mirror output swung 0.28 V on about 0.25 pF after each packet's drop. | A current-mode second stage in which every node but the output is a diode: 1.39 us at tt. |
| 2.2 | The PV comparator took 1.1 us to fall. | A weak-inversion NMOS mirror with a large gate. | 1:1 mirrors with smaller gates and an 8 times tail from 40 nA. |
| 2.3 | The PV comparator's output inverter leaked 0.4 uA at ff_hot. | A short lvt PMOS, with the second-stage output resting about 0.1 V inside the rail near the trip. | L = 4 um output devices. |
| 2.4 | A DC sweep showed the same PV threshold up and down. | ngspice's DC sweep restarts each point and cannot show hysteresis. | Thresholds are taken from a slow transient ramp. |
| 2.5 | The on-time collapsed to 127 ns. | A switched 16:1 mirror kicked the shared gate by 45 mV. | A 1:1 mirror at 60 nA and a replica of the run switch in the diode leg. |
| 2.6 | The on-time detector took about 200 ns to respond at ss_cold. | A plain inverter is subthreshold at its trip at 0.95 V and 0 C. | A comparator biased only while the one-shot runs. |
| 2.7 | The on-time spread was +17 % and -12 % over the corners. | The MIM capacitor moves 11.5 % each way, and the threshold was a plain fraction of vctl. | The threshold divider stands on an lvt diode: -4 % and +3 %. |
| 2.8 | The on-time detector drew 10 uA while idle. | Current flowed through its input pair into the held-low output. | The load supply is cut by a PMOS and the divider switched at its top. |
| 2.9 | Short lvt PMOS leaked about 157 nA each at ff_hot (W = 0.84 um, L = 0.35 um). | lvt threshold at 70 C. | Logic PMOS are pfet_01v8. |
| 2.10 | Rail comparator decisions depended on the previous one. | A bare StrongARM on the 6 Mohm taps kicked them by about 170 mV, and they took microseconds to recover. | A continuous resistor-loaded preamplifier with 100 fF on its outputs ahead of the latch. |
| 2.11 | The rail comparator had 2 to 3 mV more hysteresis than designed. | The NAND latch loaded its two inputs differently in each held state. | Equal inverters on both outputs feeding a NOR latch. |
| 2.12 | A rail comparator decision flipped at -11 mV in simulation. | TMAX of 20 ns let ngspice step through the regeneration. | The block bench uses TMAX 5 ns. |
| 2.13 | The tap-select devices did not switch. | Gate and source swapped in the netlist. | Corrected; the block bench catches it. |
| 2.14 | The rail comparator's offset sigma was above 8 mV at ss_cold (8 seeds). | Minimum-size latch pair, preamplifier gain of about 3 at ss_cold. | A larger latch pair, longer cross-coupled devices and 2.5 Mohm loads: sigma about 2.9 mV. |
| 2.15 | In whole-circuit runs the rail comparator's latch resolved either way when ngspice stepped across its clock edge, so packets went to the wrong output. | A latch that regenerates from a few millivolts at the clock edge settles on either side within one long step. | The decision is made by a continuous two-stage comparator with a resistor tail; the clock only samples its logic level into a master-slave pair whose nodes hold 100 fF behind keepers of under 0.5 uA, so no step of up to 100 ns can carry a node across its trip. |

| 2.16 | The on-time ran 327 to 463 ns at the crossed corners (on_time bench). | The lvt-diode compensation of 2.7 assumed that the MIM capacitor's corner follows the transistors' corner, and the MIM capacitor moves about 15 % each way with the passives corner alone. | The timing capacitor is a pfet in accumulation, which moves about 2 % over the corners, against a plain 0.62 fraction of vctl: 373 to 425 ns at the sign-off and crossed corners. |
| 2.17 | The rail comparator's block bench set its latch nodes with .ic. | Its falling measure caught the first decision. | The bench starts from its operating point and reads the thresholds after the first decisions. |
| 2.18 | An energize at ss_cold never ended, with the on-time threshold node at -2.1 kV (cost bench, ss_cold, debug run). | The res_xhigh_po body model turns to negative resistance past about 1.4 kV across its 200 um, and ngspice accepted a 3.8 ns step at the comparator's trip into that solution. | The divider is linear res_high_po of 2.2 Mohm, 0.45 uA while running: on-time 407 ns at tt, 408 ns at ss_cold and 417 ns at ff_hot (on_time block bench). |

## 3 Zero-current core

| # | Failure | Cause | Fix |
|---|---|---|---|
| 3.1 | Mirror ratios in the comparator's sinks came out 2.5 times off. | Single-finger sinks of different widths fell into different model bins. | Every sink is built from one unit finger, scaled by nf. |
| 3.2 | The comparator's bias line jumped 36 mV when zen rose and took 1.5 us to recover. | The sink drains step up and couple into nb, which a 100 nA diode recharges slowly. | Smaller sink fingers and a 1.9 um by 1.9 um MIM capacitor from en_n to nb that returns the same charge: within 2 mV by 400 ns at every corner. |
| 3.3 | The arm and stop latches set falsely in simulation. | A slow comparator edge, and trapezoidal integration with coarse steps. | A Schmitt trigger on the comparator output; gear integration in the benches. |
| 3.4 | The sample latch's StrongARM decided wrongly when its decision fell inside one time step. | Regeneration faster than the step the simulator took. | A weak tail, so the integration phase lasts about 1 ns. |
| 3.5 | The StrongARM's kickback pulled its rail reference down by 60 mV. | Narrow transmission gates into an unloaded reference. | Wider transmission gates and a 150 fF MOS hold capacitor on the reference. |
| 3.6 | The comparator threshold drifted 13 mV over the corners. | The second stage compared the low-gain first-stage output against an NMOS threshold. | Symmetric shared sinks and a PMOS-pair second stage comparing out with the reference sink node: under 3 mV. |
| 3.7 | The comparator drew 45 uA while idle. | With the tail off, the second-stage pair conducted backwards from stage2. | stage2 is held low while idle. |
| 3.8 | The battery leg had no second-stage headroom. | An lvt battery pair put its gate at 1.33 V. | Standard-threshold PMOS (8/1) in weak inversion. |
| 3.9 | Battery drains never ended in the whole circuit (a battery packet at tt drove the inductor current to -25 mA). | The stop latch armed only after the comparator had first reported current above its threshold, which a 9.6 mV signal and an 85 ns comparator never did within a 125 ns drain. | Each leg's lx_sw input is switched off until its drain starts, with the PMOS source on that side held at the output, so the comparator reads current far above its threshold before the drain and has one transition to make, at the zero crossing; the stop latch takes any trip while rail_go or bat_go is high. Battery packets at tt then ended with -0.02 to -0.03 mA at Mbat's opening (harvest battery window, debug run of 40 us). |
| 3.10 | The held sample reference dipped 10 mV from the StrongARM's kickback, and still 5 mV with 0.9 pF on it (zcs_sample block bench). | A held reference behind a switch keeps the kick for nanoseconds. | The reference inputs sit on the rail and on vbat, selected by switches in their drain branches. |
| 3.11 | Mode switches at the sources of the sample latch's inputs read 50 mV early. | Charge on the idle input. | Switches on the drains, with an off copy of the idle switch on the lx_sw side. |
| 3.12 | Edges of lx_sw pumped the lx_sw branch drain of the sample latch to 2.0 V, which read 20 mV low at ff_hot. | Coupling through the input device. | The branch drains are precharged. |
| 3.13 | With a 2 ns step limit in zcs_trim the StrongARM decided inside one step. | Its regeneration is faster than the step. | zcs_trim runs with a 0.5 ns step limit. |
| 3.14 | The sample clock latched a 0.1 ns glitch of the first cut's trigger and ended a battery packet at the start of its drain (harvest, ff_hot, lx_sw 2.13 V). | The first cut's trigger raised its drain-ran term a gate ahead of clearing its opened term. | An RC filter of about 0.7 ns on the trigger; the trigger of the new glue is stop and both gates sensed off, with no such race. |
| 3.15 | The weak section of Mbat opened together with the main section, and the main gate's kick then lifted lx_sw to 1.94 V at zero current (power_stage block bench, tt). | The detector read lx_sw below vbat at the end of the drain. | The weak section's clear waits for the main gate to be sensed off, and the detector output is held high through the drain. |
| 3.16 | The weak-section detector output swung only from 0.4 V to 1.3 V and left its clear PMOS half on. | A single detector stage. | A two-inverter buffer and a hold-down device while off. |
| 3.17 | At ss_cold Mbat closed 0.7 ns after gnd_off and lx_sw reached 1.98 V at the drain start. | A weak turn-on pull-down in Mbat's driver. | The pull-down doubled: 1.93 V. |
| 3.18 | In zcs_trim at ss_cold the drain started before Mgnd was on. | Mgnd's gate takes about 30 ns to rise at ss_cold. | The bench's drain enable rises 100 ns after gnd_on. |
| 3.20 | With the trigger taken from the stop latch, a drain ended by its command rather than by the comparator was never sampled, so the known answer at +0.2 mA read 0 (zcs_trim, tt). | The stop latch is set only by a trip and cleared as the command falls. | The trigger is a run latch, set by either gate's sense reading on and cleared while zen is low, and both senses reading off again. |
| 3.19 | The sample clock fell by itself about 3 ns before the zero crossing of battery drains, so cal_clk ended the packet early (load step, ss_cold). | Its 5 fF node and a keeper a tenth of the set device. | The clock latch stores on 50 fF against a 12 um keeper (gate_keep). |
| 3.21 | 19.1 pC flowed through Mgnd and the rail pair at once at ff_hot (enable, lower band edge), against 5 pC. | As note 5.3. | The rail switch is armed by the drain command (rail_go) instead of the rail leg's enable, so the pair's gate stays parked at vbat through the energize and falls from vbat at the drain start: 0.78 pC at ff_hot, and harvest efficiency 83.2 % at ff_hot and 85.1 % at ss_cold against 82.4 % and 85.1 % before (enable and harvest, extracted core, debug runs). |

## 4 Bench and simulator

| # | Failure | Cause | Fix |
|---|---|---|---|
| 4.1 | Device-current vectors vanished after the first run of a multi-run deck. | ngspice's `reset` drops the save list. | The save line is repeated after every reset. |
| 4.2 | The whole circuit stepped over logic edges, with 10 ns steps through a packet's end, and the zero-current comparator appeared to trip at 5.8 mA. | ngspice's default charge tolerance (1e-14 C) is larger than a logic node's charge, so truncation error never limits the step there. | The whole-circuit decks set a charge tolerance of 1e-16 C. |
| 4.3 | With trtol 5 to 7, the Mgnd-seen latch of the sequencer flipped inside one 3 ns step as Mgnd opened, so no battery drain started and lx_sw sat on Mbat's junction at 2.5 V; with the default charge tolerance a whole packet start fell into one 16 ns step (harvest battery window at tt, debug runs). trtol 3 shortened the on-time by 8 % and fired a second packet at once. With trtol 2 and TMAX 200 ns, about one packet start in 16 still fell into a 14 ns step after the slow PV request: a rail drain began with no energize and pulled lx_sw to -0.54 V, or a sample fired inside an energize and opened Mbat with 7.6 mA, driving lx_sw to 2.56 V (220 us rail and battery windows at tt). | Truncation error is estimated from the steps before, so after long steps a node that jumps within one step passes the test, and a latch then settles in either of its states. | The whole-circuit decks run gear, chgtol 1e-16, trtol 2, reltol 2e-3 and TMAX 20 ns. TMAX 20 ns, TMAX 10 ns, trtol 1 and reltol 1e-3 each ran the 220 us rail window with no wrong packet and the same packet times within 0.1 us. A packet then takes about 2600 time points. Latches that hold their state on a weak keeper, as the rail comparator's do, would not depend on the step; the sequencer's, the zero-current core's and the sample latch's are still NAND pairs. |
| 4.4 | A harvest run with the plan's 5 skipped and 40 measured packets in each window would take over an hour; with 3 and 8 a run took 23 to 29 minutes in the first sign-off run of eight runs at once, and one ss_cold seed ran past the 30-minute time-out there (20 to 27 minutes each in the CI run). The load step's runs at tt, ff_hot and the ss_cold seeds ran past their 30-minute time-out in the first run, and ff_hot and two seeds in the CI run (the ff_hot lower run alone took 41 packets). | About 2600 time points a packet at 15 to 25 ms a point with the settings of 4.3, and eight runs sharing the machine. | Each harvest window skips 3 packets and measures 8, the harvest time-out is 45 minutes, and the load step starts 0.2 mV inside each nominal threshold. The plan's 40 packets and the load-step rows stand in the pending list. |
| 4.5 | An enable run and a load-step run at tt were voided by an ngspice error: the operating point passed through 1e193 in the res_xhigh_po model of a one-shot's threshold divider. | The one-shots' dividers were switched at their top and floated while idle. | The divider of the on-time one-shot now stands on vss and rests there through its own resistors, so no bench sets it; the blank one-shot is replaced by a ramp in the sequencer. |
| 4.6 | The enable bench's run with en falling in a drain repeated the previous run. | A vector made after a transient belongs to that run's plot and is gone after the next one, so the fall time was empty. | The times are kept in string variables. |
| 4.7 | In a debug run at ff_hot one battery packet's whole opening (the comparator's trip, both sections of Mbat, Mdamp and the sample clock) fell into one 7.3 ns step, and the sample latch then sat undecided for 55 ns. | Steps of 20 ns through the end of a drain, and a StrongARM whose lx_sw input fell below threshold while it evaluated, so one output stayed near 0.9 V. | The StrongARM is mended (note 5.5); the step through the opening is left as it is, and no row missed in that run. |
| 4.8 | The load step gave no value in four of five ss_cold seeds. | The lower edge started relative to the nominal thresholds: seed 1's lower threshold sat about 4 mV lower, and seed 3's upper threshold (+10.4 mV) sat above the +5.2 mV start, so the steering never changed within 0.4 ms. | A bench push of 0.5 mA into the rail until the battery steering, the 10 mA pull from then, and a 0.5 mA pull until the steering change, all bench elements: every seed changes within 26 to 132 us. |
| 4.9 | zcs_trim's 20 ss_cold samples took about 190 s each. | Every sample ran the known answers and the battery search, which no row judges in a sample run. | Sample runs stop after the rail search: 57 s each (zcs_trim, ss_cold, two samples). |
| 4.10 | The enable bench counted one wrong packet at ss_cold. | Its stuck run starts on a packet that saw Mgnd before the run, so its log opened with a drain and no energize. | The stuck run's log starts as en rises. |

## 5 Open failures

Failures met in the sign-off runs of 2026-12-20 (schematic, both trim codes at 16) whose fix is not built yet. Each stands in the pending list with its figure.

| # | Failure | Cause | Status |
|---|---|---|---|
| 5.1 | At ff_hot the rail window delivered 21.5 uW to the rail of 55.1 uW drawn from the cell, and the battery drew 1.6 uA while idle, so the harvest windows gave no figure. A 100 us debug run of the rail window at ff_hot showed every packet ending near 0 mA. | Not found yet. | Open. |
| 5.2 | At ss_cold lx_sw reached 2.16 to 2.52 V in battery drains and fell to -0.21 to -0.53 V after rail drains (harvest, five seeds and the nominal run). | The start of each drain, at 2.3 V/ns, and a damper that closed late and through too much resistance. | Mended by notes 1.7 to 1.10 on the nominal runs of harvest at tt, ss_cold and ff_hot. In the sign-off run of the previous cut one ss_cold seed each of harvest and loadstep still reached 2.10 V for vbat less the lowest lx_sw, and in a run of this cut with the drawn core extracted, before notes 3.21 and 6.8, two harvest seeds reached 2.11 V and 2.25 V. In the sign-off run of this cut (2026-12-21) every seed stays at 1.75 V; which of notes 3.21 and 6.8 or the damper's single NAND mended it was not traced. |
| 5.3 | At ff_hot 18.0 pC flowed through Mgnd and an output switch at once in the first packets from a 0.525 V cell (enable, lower band edge). | The rail switch was armed with the packet, so the pair's gate went to the rail at the start of the energize and the lvt pair sat at zero gate drive between the rail and lx_sw through it (39 uA at ff_hot, rail_switch block bench). | Mended by note 3.21. |
| 5.5 | The sample latch's StrongARM held one output near 0.9 V for 55 ns when lx_sw fell below its input threshold during evaluation (note 4.7), and in the load step at tt it held both outputs at 0.85 V and 1.38 V for good, so a battery packet never ended (lower run, 0.4 ms with one sample). | With the lx_sw input off, the output on that side has no path down and no device lifts it, so neither side regenerates; closing Mdamp at the weak section's opening (note 1.10) made lx_sw fall during evaluation more often. | Equal weak pull-ups (0.42 um by 1 um PMOS) on both outputs lift the undriven one: the same load-step start then sampled that packet. Left on after the decision, they flipped every early reading once Mdamp pulled lx_sw down, and zcs_trim read no trial early at ss_cold at any pull-up length from 1 um to 10 um; cal_clk now switches them off once a decision is made, and zcs_trim's searches are back (rail code 16 at tt and ss_cold). Mended. |
| 5.4 | lx_sw reached 1.953 V at tt when Mbat took the first battery drain from a 0.525 V cell (enable, en falling runs). | Not confirmed: that drain starts near 8.9 mA, about 20 % above a packet from 0.45 V, so lx_sw slews faster before Mbat closes. | Open. |

## 6 Cost of a packet

The cost of a whole-circuit packet is counted by `make cost`, which runs the rail window at tt from its start to the sample of its fourth packet and reads ngspice's own counters at the first and the last sample (benches/cost.sp, benches/cost.py). A device evaluation is one Newton iteration of one transistor. The table below gives the figure after each step, all from the schematic at tt.

| Step | Transistors | Accepted points a packet | Rejected points a packet | Iterations a packet | Device evaluations a packet |
|---|---|---|---|---|---|
| First cut, as landed | 569 | 2619 | 880 | 10,676 | 6.07 million |
| Leaner logic with latches that hold their state, first-cut simulator settings | 498 | 2092 | 737 | 8657 | 4.31 million |
| The same with ngspice's own charge and truncation tolerances (trtol 7), packet times 7 % off (6.4) | 498 | 873 | 96 | 3727 | 1.86 million |
| The same with ngspice's own charge tolerance and trtol 3 | 498 | 752 | 126 | 3372 | 1.68 million |
| Before the damper changes: rail switch parked at vbat, leaner sample latch, weak section of Mbat, monotonic trim DAC, on-time and blank of this cut | 513 | 1229 | 187 | 5238 | 2.69 million |
| Previous cut: damper, slew capacitor, Mdamp's vbat-domain closing and on-time divider of notes 1.7 to 1.10 and 2.18, sample latch pull-ups of note 5.5 | 537 | 1122 | 152 | 4540 | 2.44 million |
| This cut: the drawn core as its merged extraction, the re-drawn comparator, Mdamp's gate as one NAND of set_n and zen (16 transistors fewer), the weak-seen latch's clear gated by the weak section's gate, the rail switch armed by the drain command | 528 | 1118 | 156 | 4319 | 2.28 million |

The review of the first cut counted about 13,000 iterations and 7.4 million evaluations a packet on the harvest deck; `make cost` counts the rail window alone, which has fewer iterations a packet. This cut (2.28 million, make cost of 2026-12-21 with the drawn core as its merged extraction) is 2.7 times below the first cut on the same bench and 3.2 times below the review's count; against the same bench the aim of a third (2.02 million) is not reached. With TMAX of 40 ns and 60 ns the same bench gave 2.46 million (debug runs): the step is held short by the edges of a packet, not by TMAX. The blocks added for the review's findings brought back about 1900 iterations a packet: the rail pair's gate now swings from vbat, the weak section of Mbat and its detector switch after every battery drain, and the sample latch and trigger store on capacitors.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 6.1 | The first cut with ngspice's default charge tolerance and trtol 7 ran one packet and then energized a second time with no sample (cost bench, tt). | Its NAND latches settle in either state when one step crosses an edge. | Every latch is a storage node of 50 to 100 fF with a keeper of 0.42 um by 20 um, set and cleared by devices that are never on together (gate_keep in the gate library). The same settings then ran every packet with no wrong packet. |
| 6.2 | With TMAX 100 ns the packet times drifted by up to 11 % and cal_clk pulsed twice in one sample (cost bench, tt, debug runs). | v(pv) is integrated with fewer points on its slow ramp, and the sample latch of the first cut regenerates within one step. | TMAX stays 20 ns. |
| 6.3 | The blank latch rose only to 0.66 V of a 1 V supply and fell back, so packets ran back to back (harvest, tt). | cal_clk lasts about 4 ns, and a 1 um standard PMOS from vctl gives about 19 uA, which charged the 100 fF node too slowly. | A 4 um set device and a 50 fF node for the vctl latches. |
| 6.4 | With ngspice's own truncation tolerance (trtol 7) the rail window's packet period at tt was 14.1 to 14.5 us against 15.3 to 15.5 us with trtol 2 and a charge tolerance of 1e-16 C, and its efficiency 1 point lower (cost bench and harvest, tt, debug runs). trtol 2 with ngspice's own charge tolerance gave two samples with no drain. | A looser truncation test shortens the integration of the slow ramps and the inductor current enough to move the energy of a packet by several percent. | trtol 3 with ngspice's own charge tolerance: 15.29 and 15.43 us, within 0.2 % of the tight run, at 3372 iterations a packet. |
| 6.5 | The packet logs of the harvest windows were written to one file named packets_. | ngspice read `$win.txt` as a variable named win.txt. | The file name is written `packets_{$win}.txt`. |
| 6.6 | With TMAX 40 ns one energize ran for 12 us with no drain (cost bench, tt, debug run); with TMAX 30 ns one on-time came out 20 ns short. | The one-shot's comparator is biased only while it runs, and a long first step after its start settles it wrongly. | TMAX stays 20 ns. |
| 6.7 | The three-packet cost figure moved by about 4 % with changes that act on no packet, such as a static bias branch (cost bench, tt, schematic, debug runs). | Where the steps happen to fall decides whether an edge is resolved or stepped over. | A six-packet debug copy of the bench is steadier and was used to compare steps; `make cost` keeps its three packets. |
| 6.8 | The weak-seen latch saw set and clear together for up to 45 ns after each battery sample (cost bench, tt, schematic). | Its clear was gated by zen alone, and the weak section stays on after the sample while zen is already low. | The clear also needs the weak section's gate high. |
| 6.9 | Taking gnd_off from the Mgnd sense pair's own node lowered the cost but lost 0.7 points in the tt rail window, and an output snap PMOS on the one-shot raised the iterations by 9 % (cost bench and harvest, tt, schematic, debug runs). | The node's 1 um pull-up closes the drain switch later, and the snap's positive feedback is hard for Newton. | Both reverted. About 800 of the 1120 accepted points a packet are 20 ns steps in the wait between packets, which only TMAX sets (note 6.6), so the aim of a third is not reached by the circuits alone. |

## 7 Start-up and convergence

| # | Failure | Cause | Fix |
|---|---|---|---|
| 7.1 | The operating point failed at ss_cold, with singular matrices at the body nodes of the latch keepers (idle bench). | The 0.42 um by 20 um keepers; 8 um and 12 um converged. | Keepers of 0.42 um by 12 um. |
| 7.2 | The blank latch and its ramp settled in mid-swing at the operating point, so the first packets ran with no blank and set_n sat at half of vctl (cost bench, tt). | A latch whose clear waits on its own delay ramp has an operating point in mid-swing. | en low clears the blank latch. |
| 7.3 | At ss_cold the blank latch was left at 0.66 V of 0.95 V when cal_clk ended, and packets ran back to back. | The set was a standard PMOS from vctl, which gives about 4.5 uA/um at ss_cold, and cal_clk lasts a few ns. | The latch stores blank_n and is set by an NMOS whose gate is cal_clk at vbat level. |
| 7.4 | Enable and load-step runs at ss_cold and ff_hot were voided by "3.99e+231 out of range for ^" at the operating point. | The plain Newton start swung the bodies of res_xhigh_po resistors far enough to overflow the power term of their model. | The benches start the operating point with gmin stepping (noopiter). |
| 7.5 | The load step at ss_cold was voided by the same error after the start. | A bench switch pulled 10 mA from the rail with a 10 ns edge. | The pull is a current with 100 ns edges. |
| 7.6 | The stuck-packet start gave no packet at ss_cold. | The operating point with en high landed with the blank latch in mid-swing rather than on the stuck packet. | The nodeset also names the blank latch's cleared state. |
| 7.8 | With en falling in energize or in the drain at ff_hot the packet drained but was never sampled (enable, ff_hot; the tt energize run too, where the row read 1 from the drain run alone). | With en low, the packet latch, arm, the Mgnd-seen clear and the en clear form a loop of fast gates with a second solution, packet dropped and seen cleared. One 6.2 ns step landed on it with 4.0 mA still in the inductor, so the packet latch, seen, zen and bat_go fell together and the sample clock was cleared before its trigger (ff_hot, debug run). | The en clear of the packet latch waits on a not-seen node that falls within about 1.5 ns when Mgnd is seen and rises through a 0.42 um by 20 um PMOS onto 200 fF, under 0.1 V in a 20 ns step, so no step can close the loop. One sample follows en's fall in both runs at tt, ss_cold and ff_hot (enable, schematic). |
| 7.9 | The stuck start landed at ff_hot on a packet whose Mgnd-seen latch was set as well, with the drain commanded and no current, and no packet followed en (enable, ff_hot). | That state is an operating point with en high, and en low keeps a packet that has seen Mgnd by design, so that a packet in flight finishes. | Open, pending row enable_from_stuck: a clear after a drain that never trips is not built. |
| 7.10 | The stuck start gave no packet at tt (enable, this cut), and after the fix of note 7.8 none at ss_cold. | With en high, the latches that en low or zen low would clear have nothing setting or clearing them, and ngspice applies a nodeset only in its plain Newton start, which does not converge here. Gmin and source stepping then settle those latches along their own path, which moved with small circuit or option changes. Plain Newton first, a full nodeset, weak pull-downs on seen, a battery ramp after the start and a transient operating point were tried and dropped (debug runs). | The stuck run tries four DC iteration limits and goes on only from the first operating point that shows the packet latch set, the one-shot done, Mgnd neither seen nor on and the rail at its precharge; if none does, it prints no count and the row fails. On the extracted core at tt every attempt left the blank latch and its ramp, a loop, at 0.54 V; en low clears that latch with the others, so the check leaves it out and prints it. Packets follow en at tt, ss_cold and ff_hot (enable, schematic). The start still rests on the solver's path, and nothing clears the latches at power-up with en high (pending row power-on-reset). |
| 7.7 | The rail steering latch of the first cut had no defined state at the operating point, so every bench set it with .ic. | It had no clear. | en low clears it to rail steering. The lower edge of the load step reaches battery steering with the rail above the band and is then taken to the lower edge by a 10 mA pull for 10 us. |


## 8 Drawn zero-current core

Each note below comes from the trim_dac and zcs_comparator block benches and from `signoff run signoff/zcs_core.toml`, on the drawn and extracted blocks unless it says otherwise.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 8.1 | The binary DAC's step from code 15 to 16 had a sigma of 0.62 LSB and one seed in 20 at -0.32 LSB (trim_dac, tt, schematic). | Code 16 swapped 16 units for 15. | Code 16 is code 15 plus one unit and code 17 is code 16 plus one unit, so the mid-scale steps are monotonic whatever the mismatch: 0.63 to 1.39 LSB over 20 seeds, extracted. |
| 8.2 | Every DC point of the extracted comparator needed gmin stepping. | The extraction splits every finger into its own device, and floating dummy poly left nodes with no DC path. | Dummies tied to the source of their piece; the split fingers remain (pending row extracted-core). |
| 8.3 | DRC li.5 failed at the end contacts. | li strips ended at the diffusion edge. | li strips extend 0.1 um past the diffusion. |
| 8.4 | DRC LU.2 failed on the 21- and 30-finger sinks. | More than 15 um from a tap. | A substrate strip under every long NMOS. |
| 8.5 | DRC capm.2b and capm.11 failed at the MIM capacitor. | The top-plate landing sat 0.5 um from the bottom plate. | Moved to 1.4 um. |
| 8.6 | DRC psdm.1 failed between a ptap and a resistor's implant. | No space before the resistor. | 0.6 um of space before each resistor; implant edges snapped to 5 nm. |
| 8.7 | out and reference carried 122 fF and 141 fF. | The sinks were 40 separate pieces with the second stage at the far end. | The sinks on one interleaved diffusion with the second stage beside them: 46 fF and 54 fF. |
| 8.8 | The rail delay at tt rose from 146 ns to 188 ns. | The fixed sinks sat away from their switches, and their 22 fF node was charged from the leg at turn-on. | Sinks beside their switches, 11 fF on the node. |
| 8.9 | DRC ct.2 failed in the rail switch and the sample latch. | mcons stacked at the licon pitch of 0.34 um. | mcons on their own 0.36 um pitch. |
| 8.10 | DRC m3.6 failed on a net with a single pin. | A 0.34 um square track. | Tracks at least 0.63 um long. |
| 8.11 | The extracted sample latch read battery drains wrongly, its trip moving from above +20 mV to below -40 mV between drafts (zcs_sample, tt). | 1 fF more on one StrongARM output moves the battery trip by about 15 mV, and the wires were not symmetric. | Mirrored halves, a shared track for each node pair, adjacent output tracks and empty tracks between groups: battery trip between -25 and -20 mV extracted. |
| 8.12 | The extracted rail switch's pair_off came 2.3 times later than the schematic's (rail_switch, tt). | 15 fF of channel wire on the weak sense output. | Sense nets on the lowest tracks and 5 um driver fingers: 4.96 ns against 2.98 ns on the schematic. |
| 8.13 | Magic's li.5 failed on source columns contacted only at the middle. | li ended at the contacts. | li extended 0.1 um past them. |
| 8.14 | The bleed pull-ups of note 5.5 loaded out_p 2.4 fF more than out_n in the drawn sample latch, about 36 mV of trip shift at 15 mV a femtofarad. | The row placer drew devices missing from its order list at the row's end. | Each pull-up placed in its mirrored half between the latch and the input: 0.35 fF apart, known answers right at every corner (zcs_sample, extracted). |
| 8.15 | The extracted comparator took 183 ns from threshold to trip against 68.5 ns on the schematic (zcs_comparator, tt, code 16). | Wire on the first stage's high-impedance output: 76 fF of channel wire on out and drain_rail against about 12 fF of devices. With every wire capacitor removed the extraction gave 69.3 ns, so the one device a finger is not the cause. | The channel re-drawn with the legs ending in their pairs and the high-impedance nets on the lowest tracks (56 ns on the same bench), a 2 uA second stage, and the fixed offsets re-centred on the extracted cell: 29 units on the rail leg and 44 on the battery leg. On the schematic these offsets open early. |
| 8.16 | Whole-circuit runs could not take the extraction: the rail switch extracts as 667 transistors for its 20, the comparator as 144 for 38. | Magic gives each finger its own device. | make extracted merges the fingers of each device into one with their summed width and junctions and nf set to their count (layout/merge_fingers.py); LVS and the capacitance check of signoff/zcs_core.toml pass on the merged netlists, which keep every wire capacitor. A first merge without nf gave a 3000 um device that no model bin takes. |
| 8.17 | harvest and zcs_trim read the comparator's leg and stage currents from device probes named as in the schematic, which the extraction renumbers, so every run on the extracted core was voided. | Device probes reach only schematic names. | Each leg's current is the voltage across its resistor, an inner net that the extraction keeps, times the conductance of a replica resistor in the bench. The stages count with the battery draw while the packet is armed, from a quiet part of the energize, less the idle draw. |
| 8.18 | With its fingers merged, the drawn trim DAC stepped up to 1.58 LSB from code 15 to 16 on the rail and 1.56 LSB on the battery, two of 20 seeds at tt over 1.5 LSB each (signoff/zcs_core.toml in the sign-off runs of 2026-12-21). On Magic's netlist, one device a finger, the same rows gave 0.63 to 1.32 LSB at tt, but the whole circuit then lost its stuck start at tt in the enable bench and the rail known answer at ss_cold in zcs_trim (sign-off run of 2026-12-21, not kept). | A merged device takes one mismatch draw for all its fingers, where Magic's netlist gives each finger its own; the spread is the same in law but the seeds land differently, so the DAC's mid-scale margin is thin. The stuck start rests on the solver's path (note 7.10) and the known answer on a few millivolts. | Open: the DAC stays merged like the other drawn cells, and the two rows stand in the pending list with their figures. |
| 8.19 | The kit's sky130A.lydrc deck, run outside the sign-off with its front-end rules on, found licon.15 (npc enclosing a poly contact by 0.1 um) 6 times in the rail switch, 4 times in the comparator and once in the sample latch; the sign-off's deck has no such rule. | The rail pair's gate bars ended their npc 0.09 um past the last contact, and each resistor's right contact slot reached the poly's end, 0.095 um inside the npc and with no poly around it (licon.8). | npc carried 0.1 um past the last gate contact, and the right slot drawn 0.08 um in from the end, as the left one; the merged extraction is unchanged line for line. |
