# semsol-boost

semsol-boost is a light-harvesting boost converter IP on SKY130 for a wireless sensor chip. It draws 10 to 130 uW from a small photovoltaic cell held near its 0.45 V maximum power point, keeps a 1.0 V sensor rail up and sends the surplus to a 1.8 V battery node. Every packet energizes one off-chip 22 uH inductor for a fixed 400 ns, so the inductor reaches about 8 mA from 0.45 V, and the packet is then drained into the rail or the battery. The PV comparator requests packets while the cell is above its regulation point, so the packet frequency alone tracks the PV power, and every switch is sized for the one packet current. The technique is the fixed-energy packet converter of Damodaran Prabha and Rincón-Mora, "Light-Harvesting CMOS Power-Supply System for 0–10-mW Wireless Microsensors".

Every analog block is hand-written SPICE on the kit's devices. This release is the second transistor cut. Its latches are storage nodes with long keepers, set and cleared by devices that are never on together, so a whole-circuit packet costs 2.5 times fewer device evaluations than in the first cut, and en low clears every packet that has not reached Mgnd, so no bench sets an internal node. The rail pair's gate is parked at vbat outside a rail drain, a weak section of Mbat holds lx_sw below its junction at a battery opening, a 314 ohm damper closes from the vbat domain as soon as the sample is taken, and a 3 pF capacitor slows lx_sw at the start of each drain, so lx_sw stays between vbat less 1.95 V and 1.95 V in every nominal run at every corner. The four leaf blocks of the zero-current core (comparator, trim DAC, rail switch and sample latch) are drawn with klayout.db and pass DRC and LVS; the whole circuit still simulates their schematics. The calibration logic, the real-number model and the datasheet come later. Until the calibration logic lands, both zero-current trim codes sit at their reset code 16 in every whole-circuit bench.

## 1 Block diagram

```
           Mpv           22 uH, 2 ohm                 Mr1  Mr2 (lvt, back to back)
 pv ──┬──── ║ ──── lx_pv ────LLLL──── lx_sw ──┬────────║────║───────┬── rail ── 10 uF, load
      │                                       ├── Mbat ║ (weak section beside it) ┼── vbat
    100 nF                                    ├── Mgnd ║ ── vss     │
      │                                       └── Rdamp ─ Mdamp ─ lx_pv
 ┌────┴─────────┐ req   ┌───────────┐ bat, rdy ┌────────────────┐   │
 │ pv_comparator├──────►│ sequencer │◄─────────┤ rail_comparator│◄──┘ rail / 2 against vref
 └──────────────┘ vmpp  └─┬───┬───┬─┘          └────────────────┘
          on_time (400 ns)◄┘   │   └► power_stage: shifters, handshakes, tapered drivers
          blank ramp, inside ──┤
                               └► zcs_core: rail_switch, zero_current_comparator,
                                   trim_dac, sample_latch ─► cal_clk, cal_sample, cal_battery
```

## 2 Results

Every whole-circuit figure below comes from the schematic netlists of the power stage, the controller and the zero-current core's glue, with the four drawn blocks of the zero-current core (comparator, trim DAC, sample latch and rail switch) as their extraction, both trim codes at the reset code 16. The drawn blocks enter every run as Magic's netlist with its wiring capacitance and each transistor's fingers merged into one device (`make extracted`, section 2.6). Unless a table says otherwise, a figure comes from the sign-off run of 2026-12-21 on this release (`.ci/run` on a clean clone, which runs `signoff run` on every configuration in signoff/ on 8 cores). Every unmet row stands in signoff/pending with its figure and reason.

### 2.1 Harvest, 70 uW PV, 35 uW load (bench harvest, rail and battery windows)

The table below gives the steady-state figures, each the rail-share-weighted mean of the two windows.

| Figure | tt | ss_cold | ss_cold, 5 seeds | ff_hot | Limit | Row |
|---|---|---|---|---|---|---|
| Battery charging power | 26.2 uW | 26.1 uW | 23.9 to 25.8 uW | 23.5 uW | at least 7 uW | function, function_typical |
| Efficiency, (rail - vctl + battery) / PV | 86.6 % | 87.0 % | 83.7 to 86.7 % | 83.2 % | at least 60 % (75 % stretch) | efficiency |
| Average PV voltage | 0.451 V | 0.452 V | 0.447 to 0.452 V | 0.451 V | 0.425 to 0.475 V | vpv_average, vpv_average_mismatch |
| Controller bias | 1.71 uW | 1.51 uW | 1.32 to 1.60 uW | 2.99 uW | at most 3 uW at tt | bias_power |
| Packet frequency | 68.0 kHz | 70.9 kHz | 58.3 to 84.4 kHz | 63.4 kHz | | |
| Highest lx_sw | 1.84 V | 1.80 V | 1.77 to 1.86 V | 1.88 V | at most 1.95 V | lx_sw_max_harvest |
| vbat less the lowest lx_sw | 1.80 V | 1.75 V | 1.75 to 2.10 V | 1.85 V | at most 1.95 V | lx_sw_low_harvest (nominal runs) |
| Ring 200 to 400 ns after Mdamp closes | 2.7 mV | 1.4 mV | 1.1 to 9.9 mV | 10.0 mV | at most 20 mV | ring_after_damp |
| Wrong packets | 0 | 0 | 0 | 0 | 0 | wrong_packets_harvest, wrong_packets_harvest_mismatch |

Each window skips 3 packets, measures 8 and stops at the sample of its last measured packet; the plan's windows measure 40 (pending row harvest-windows). The lx_sw rows are judged on the nominal runs; one ss_cold seed reaches 2.10 V for vbat less the lowest lx_sw, which stands in the pending list (lx-sw-seeds).

### 2.2 Load step, 130 uW PV, 10 uW to 60 uW (bench loadstep)

| Figure | tt | ss_cold | ss_cold, 5 seeds | ff_hot | Limit | Row |
|---|---|---|---|---|---|---|
| Rail error from the set point | 6.17 mV | 6.11 mV | 6.66 to 10.50 mV | 6.36 mV | at most 30 mV | rail_load_step, rail_load_step_mismatch |
| Highest lx_sw | 1.84 V | 1.80 V | 1.78 to 1.86 V | 1.87 V | at most 1.95 V | lx_sw_max_loadstep |
| vbat less the lowest lx_sw | 1.80 V | 1.75 V | 1.75 to 2.10 V | 1.85 V | at most 1.95 V | lx_sw_low_loadstep (nominal runs) |
| Packets in the lower and upper runs | 18 | 17 | 20 to 27 | 18 | | |
| Wrong packets | 0 | 0 | 0 | 0 | 0 | wrong_packets_loadstep, wrong_packets_loadstep_mismatch |

The lower-edge run starts above the band, so that its first packet steers to the battery. A bench current then pushes the rail until the steering reaches the battery, pulls 10 mA for 10 us, and pulls 0.5 mA until the steering changes to the rail, so every seed meets its own threshold; the load steps from 10 uW to 60 uW at 15 us, and the run stops 100 us after the steering change. The upper-edge run starts with the rail steering at 10 uW.

### 2.3 Enable and idle (benches enable and idle)

| Figure | tt | ss_cold | ff_hot | Limit | Row |
|---|---|---|---|---|---|
| Shortest idle between packets after en rises | 1030 ns | 1359 ns | 790 ns | at least 300 ns | enable_idle |
| Charge through Mgnd and an output switch at once | 0.92 pC | 0.38 pC | 19.1 pC | at most 5 pC | enable_overlap (unmet at ff_hot) |
| Highest lx_sw, starts and en falling | 1.84 V | 1.80 V | 1.88 V | at most 1.95 V | enable_fall_lx_max |
| vbat less the lowest lx_sw, starts and en falling | 1.80 V | 1.75 V | 1.85 V | at most 1.95 V | enable_lx_low |
| Packets sampled after en falls mid-packet | 1 | 1 | 0 | exactly 1 | enable_fall_finishes (unmet at ff_hot) |
| Packets after en rises from a stuck packet | 0 | 2 | 3 | at least 1 | enable_from_stuck (unmet at tt) |
| Wrong packets | 0 | 0 | 0 | 0 | wrong_packets_enable |
| Idle current into the rail pin, vctl apart | 0.042 uA | 0.035 uA | 0.063 uA | at most 1 uA | idle_rail |
| Idle current into the vbat pin | 0.005 uA | 0.0004 uA | 0.47 uA | at most 1 uA | idle_vbat |

No bench sets an internal node of the IP. The stuck start has en high at the operating point, reached through .nodeset, which only steers the solver. At ss_cold and ff_hot it lands on a stuck packet whose Mgnd-seen latch is set, and packets follow en. At tt the operating point with en high does not converge, and ngspice's transient fallback starts from a collapsed rail, so no packet follows within the run.

### 2.4 Zero-current core (bench zcs_trim)

| Figure | tt | ss_cold | ss_cold, 20 seeds | ff_hot | Limit | Row |
|---|---|---|---|---|---|---|
| Rail opening current at code 16 (positive: opened early) | -0.060 mA | 0.025 mA | -1.33 to 2.12 mA | -0.228 mA | printed | zcs_untrimmed |
| Rail opening current after the search | 0.341 mA | 0.156 mA | 0.130 to 0.433 mA | 0.228 mA | at most 0.8 mA | zcs_trimmed |
| Searched rail code | 16 | 16 | 10 to 25 | 15 | 1 to 30 | trim_rail_in_range |
| Searched battery code (first late code) | 16 | 8 | | 12 | 1 to 30 | trim_bat_in_range |
| Highest lx_sw over the battery search | 1.89 V | 1.90 V | | 1.90 V | at most 1.95 V | battery_search_lx_max |
| Sample with +0.2 mA and -0.2 mA left, rail drain | 1, 0 | 1, 0 | | 1, 0 | 1, 0 | sample_reads_early, sample_reads_late |
| Sample with +0.2 mA and -0.2 mA left, battery drain | 1, 1 | 0, 0 | | 1, 0 | printed | |

The search codes and the zcs_trimmed row come from the schematic; the specification holds zcs_trimmed on the extracted core (pending row extracted-core). The seeds run only the rail search, the one part that their rows judge. The battery known answer at plus and minus 0.2 mA decides on a few millivolts, because the weak section of Mbat holds lx_sw within its current times about 50 ohm of vbat, and is printed but held by no row.

### 2.5 Cost of a packet (make cost)

| Figure | First cut | This cut |
|---|---|---|
| Transistors | 569 | 537 |
| Accepted time points a packet | 2619 | 1122 |
| Newton iterations a packet | 10,676 | 4540 |
| Device evaluations a packet | 6.07 million | 2.44 million |

Both come from `make cost` at tt on the schematic. The plan's aim of a third of the first cut is not reached (pending row packet-cost); the design notes, section 6, give every step. A whole rail cycle at tt (`make cycle`) ran over 160 CPU minutes on this day without reaching the end of its cycle, so no whole-cycle efficiency stands beside the windowed one (pending row whole-cycle).

### 2.6 Drawn zero-current core (signoff/zcs_core.toml)

The four leaf blocks of the zero-current core are drawn by layout/zcs_core.py with klayout.db. The comparator has unit devices, its input pairs interdigitated ABBA, each leg mirrored about its pair, the shared sinks interleaved on one diffusion and dummy gates beside each matched piece. The trim DAC's units lie in a mirrored common-centroid line. The rail pair is three rows of 200 fingers on shared diffusion under interleaved metal3 stripes, and the sample latch's StrongARM halves mirror about its tail with each node pair on one shared track. `make layout` writes the GDS into build/gds. The picture below is doc/zcs_core_layout.png, with the rail switch at the bottom, then the sample latch, the comparator and the trim DAC.

![Drawn zero-current core cells](doc/zcs_core_layout.png)

The table below gives the checks of signoff/zcs_core.toml in the sign-off run; its rows judge the drawn blocks alone, extracted.

| Check or row | Figure | Limit | Result |
|---|---|---|---|
| DRC, KLayout and Magic | 0 errors in all four cells | 0 | pass |
| LVS | all four cells match | match | pass |
| trim_rail_step_into_16, trim_rail_step_from_16 | mid-scale steps, 20 seeds at every corner | 0.5 to 1.5 LSB | pass |
| trim_bat_step_into_16, trim_bat_step_from_16 | mid-scale steps, 20 seeds at every corner | 0.5 to 1.5 LSB | pass |
| trim_rail_isolation, trim_bat_isolation | current in the idle leg's tap | at most 1 nA | pass |
| zcs_comparator_idle | current with the comparator disabled | at most 1000 nA | pass |
| rail_pair_resistance | rail pair on-resistance at tt, capacitance-only extraction | at most 7 ohm | pass |
| sample_battery_late | sample of a battery drain 25 mV under its trip | reads late | pass |
| Planted fault pair_wells_merged | the input pair's pieces in one nwell | caught by LVS | caught |

The trim DAC reaches code 16 as code 15 plus one unit and code 17 as code 16 plus one unit, so it is monotonic at mid-scale whatever the mismatch. The extraction gives one device for each finger (667 MOS for the rail switch's 20), and its wire slows the drawn blocks against their schematics: the comparator takes 183 ns from threshold to trip at tt against 68.5 ns, and the sample latch 6.9 ns from trigger to decision against 3.7 ns (zcs_comparator and zcs_sample block benches at tt, runs of 2026-12-21 outside the sign-off). The whole circuit therefore does not simulate the drawn blocks yet (pending row extracted-core).

### 2.7 Crossed corners (make crossed)

Each block's shortest bench ran once at five crossed corners; doc/crossed_corners.md holds the table. The power stage and the on-time generator of this cut, and the zero-current core's supply bench, ran again there: the lowest lx_sw stays at or above 0 V, the on-time runs 373 to 416 ns, and the core draws 0.29 uA from vbat while idle at ff, 0.95 V, 1.75 V, 70 C. The rail comparator's thresholds sit 5.88 mV either side of the set point against the plan's 5 mV (pending row crossed-rail-hysteresis).

### 2.8 Run times

The sign-off run of this release (`.ci/run` on a clean clone, 8 cores) took 2433 s of wall time and printed 12,383 s (3.4 hours) of CPU time for the tests and the sign-off; the harvester's spec check took 1387 s of it and its planted fault 203 s. The table below gives the summed wall time of each bench's runs in that run, with up to eight runs sharing the machine, so it bounds their CPU time from above.

| Bench | Runs | Summed wall time | Mean a run |
|---|---|---|---|
| harvest | 8 | 2970 s | 371 s |
| loadstep | 8 | 4846 s | 605 s |
| zcs_trim | 23 | 1793 s | 77 s |
| enable | 3 | 729 s | 243 s |
| idle | 3 | 30 s | 10 s |
| trim_dac (drawn core) | 23 | 382 s | 16 s |
| zcs_comparator (drawn core, extracted) | 3 | 2017 s | 672 s |
| rail_switch and zcs_sample (drawn core, extracted) | 4 | 125 s | 31 s |

The 3.4 CPU hours stand against the plan's 3 hours for this milestone, so CI fits its 120 minutes on this 8-core machine but not on two cores (pending row ci-time). The load-step seeds now meet their own thresholds instead of running out their 0.4 ms, and zcs_trim's seeds run only the rail search; the extracted comparator bench still runs 11 minutes a corner.

## 3 Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification; its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 and the SKY130 kit (sky130A) under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`) for the drawn blocks, `make`, `patch` and Python 3 with its standard library. `.ci/run` installs `make`, `python3` and `patch` from Debian's packages where they are missing, fails if ngspice or signoff is absent, runs `make test`, draws the zero-current core's blocks and extracts them with `make extracted` and then runs `signoff run` on every configuration in signoff/. It prints signoff/pending, its wall time and the total CPU time of the tests and the sign-off.

The commands below do the set-up and running.

| Command | What it runs |
|---|---|
| `make test` | The tests of the project's own measurement code (the test command) |
| `make layout` | The four drawn blocks of the zero-current core, GDS into build/gds |
| `make extracted` | `make layout`, then their extraction (`signoff extract`) with each transistor's fingers merged, into build/merged |
| `make check` | `make test`, then `signoff run` on every configuration in signoff/ (after `make extracted`) |
| `make harvest` | The harvest bench at the typical corner, one run |
| `make bench BENCH=loadstep CORNER=ss_cold` | Any bench at one corner |
| `make cost` | Time points, iterations and transistors a packet, rail window at tt |
| `make cycle` | One whole rail cycle at tt |
| `make crossed` | Each block's shortest bench once at the five crossed corners |

## 4 Repository

| Folder | Contents |
|---|---|
| cells/ | One block a file, hand-written SPICE, the shared gate library and the top semsol_boost |
| benches/ | Whole-circuit decks, the shared fixture, the cost, cycle and crossed-corner configurations, the window combination, the wrong-packet count and block benches in benches/blocks/ |
| layout/ | The klayout.db script of the drawn blocks, the script of their picture, the finger merge of their extraction and its configuration |
| signoff/ | The configurations, the locked limits and the pending list |
| tests/ | Tests of the project's measurement code, their cases and the planted faults |
| doc/ | Design review, design notes, crossed-corner results and the layout picture |
