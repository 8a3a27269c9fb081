# semsol-boost

semsol-boost is a light-harvesting boost converter IP on SKY130 for a wireless sensor chip. It draws 10 to 130 uW from a small photovoltaic cell held near its 0.45 V maximum power point, keeps a 1.0 V sensor rail up and sends the surplus to a 1.8 V battery node. Every packet energizes one off-chip 22 uH inductor for a fixed 400 ns, so the inductor reaches about 8 mA from 0.45 V, and the packet is then drained into the rail or the battery. The PV comparator requests packets while the cell is above its regulation point, so the packet frequency alone tracks the PV power, and every switch is sized for the one packet current. The technique is the fixed-energy packet converter of Damodaran Prabha and Rincón-Mora, "Light-Harvesting CMOS Power-Supply System for 0–10-mW Wireless Microsensors".

Every analog block is hand-written SPICE on the kit's devices. This release is the second transistor cut. Its latches are storage nodes with long keepers, set and cleared by devices that are never on together, so they no longer need the first cut's tight simulator tolerances and a whole-circuit packet costs 2.3 times fewer device evaluations than in the first cut, and en low clears every packet that has not reached Mgnd, so no bench sets an internal node. The rail pair's gate is parked at vbat outside a rail drain, the battery drain has a weak section of Mbat that holds lx_sw below its junction, and the harvest now works at every corner. The zero-current comparator and the trim DAC are drawn with klayout.db and pass DRC and LVS; the whole circuit still simulates their schematics. The calibration logic, the real-number model and the datasheet come later. Until the calibration logic lands, both zero-current trim codes sit at their reset code 16 in every whole-circuit bench.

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

Every figure below comes from the schematic netlists, with both trim codes at the reset code 16. The zero-current comparator and the trim DAC are drawn, but the whole-circuit benches still run their schematics (section 2.6). Unless a table says otherwise, a figure comes from the sign-off run of 2026-12-21 (`.ci/run` on a clean clone of this release, which runs `signoff run` on every configuration in signoff/ on 8 cores); two such runs gave the same figures. Every unmet row stands in signoff/pending with its figure and reason.

### 2.1 Harvest, 70 uW PV, 35 uW load (bench harvest, rail and battery windows)

The table below gives the steady-state figures, each the rail-share-weighted mean of the two windows.

| Figure | tt | ss_cold | ss_cold, 5 seeds | ff_hot | Limit | Row |
|---|---|---|---|---|---|---|
| Battery charging power | 25.9 uW | 26.2 uW | 25.1 to 26.2 uW | 23.5 uW | at least 7 uW | function, function_typical |
| Efficiency, (rail - vctl + battery) / PV | 87.1 % | 87.1 % | 85.8 to 87.3 % | 83.5 % | at least 60 % (75 % stretch) | efficiency |
| Average PV voltage | 0.451 V | 0.452 V | 0.445 to 0.453 V | 0.451 V | 0.425 to 0.475 V | vpv_average, vpv_average_mismatch |
| Controller bias | 1.69 uW | 1.51 uW | | 2.97 uW | at most 3 uW at tt | bias_power |
| Packet frequency | 65.8 kHz | 72.8 kHz | 49.0 to 74.7 kHz | 63.1 kHz | | |
| Highest lx_sw | 1.85 V | 2.29 V | 2.25 to 2.62 V | 1.88 V | at most 1.95 V | lx_sw_max_harvest (unmet) |
| vbat less the lowest lx_sw | 2.15 V | 2.07 V | 1.95 to 2.28 V | 2.26 V | at most 1.95 V | lx_sw_low_harvest (unmet) |
| Ring 200 to 400 ns after Mdamp closes | 0.001 mV | 0.002 mV | | 0.021 mV | at most 20 mV | ring_after_damp |
| Wrong packets | 0 | 0 | 0 | 0 | 0 | wrong_packets_harvest, wrong_packets_harvest_mismatch |

Each window skips 3 packets, measures 8 and stops at the sample of its last measured packet; the plan's windows measure 40 (pending row harvest-windows). The first cut failed every harvest row at ff_hot, where its rail pair leaked 40 uA; with the pair parked at vbat the IP draws 0.06 uA from the rail and 0.47 uA from vbat while idle there (section 2.3).

### 2.2 Load step, 130 uW PV, 10 uW to 60 uW (bench loadstep)

| Figure | tt | ss_cold | ss_cold, seed 2 | ff_hot | Limit | Row |
|---|---|---|---|---|---|---|
| Rail error from the set point | 5.22 mV | 5.11 mV | 5.21 mV | 5.55 mV | at most 30 mV | rail_load_step |
| Highest lx_sw | 1.85 V | 2.29 V | 2.61 V | 1.88 V | at most 1.95 V | lx_sw_max_loadstep (unmet) |
| vbat less the lowest lx_sw | 2.16 V | 2.07 V | 2.21 V | 2.26 V | at most 1.95 V | lx_sw_low_loadstep (unmet) |
| Packets in the lower and upper runs | 22 | 19 | 23 | 29 | | |
| Wrong packets | 0 | 0 | 0 | 0 | 0 | wrong_packets_loadstep |

The lower-edge run starts above the band so that its first packet steers to the battery, and a 10 mA pull for 10 us then takes the rail to 0.2 mV above the nominal lower threshold. Seeds 1, 3, 4 and 5 have their threshold lower than that and did not change steering within the run, so the mismatch rows stand in the pending list.

### 2.3 Enable and idle (benches enable and idle)

| Figure | tt | ss_cold | ff_hot | Limit | Row |
|---|---|---|---|---|---|
| Shortest idle between packets after en rises | 1022 ns | 1334 ns | 786 ns | at least 300 ns | enable_idle |
| Charge through Mgnd and an output switch at once | 0.73 pC | 0.39 pC | 18.9 pC | at most 5 pC | enable_overlap (unmet at ff_hot) |
| Highest lx_sw, starts and en falling | 1.87 V | 2.52 V | 1.88 V | at most 1.95 V | enable_fall_lx_max (unmet at ss_cold) |
| Packets sampled after en falls mid-packet | 1 | 1 | 0 | exactly 1 | enable_fall_finishes (unmet at ff_hot) |
| Packets after en rises from a stuck packet | 3 | 0 | 0 | at least 1 | enable_from_stuck (unmet at ss_cold, ff_hot) |
| Wrong packets | 0 | 0 | 0 | 0 | wrong_packets_enable |
| Idle current into the rail pin, vctl apart | 0.042 uA | 0.035 uA | 0.063 uA | at most 1 uA | idle_rail |
| Idle current into the vbat pin | 0.005 uA | 0.0004 uA | 0.47 uA | at most 1 uA | idle_vbat |

No bench sets an internal node of the IP. The stuck start has en high at the operating point, reached through .nodeset, which only steers the solver; at tt en low then clears that packet and packets follow.

### 2.4 Zero-current core (bench zcs_trim)

| Figure | tt | ss_cold | ss_cold, 20 seeds | ff_hot | Limit | Row |
|---|---|---|---|---|---|---|
| Rail opening current at code 16 (positive: opened early) | -0.072 mA | 0.028 mA | -1.40 to 0.88 mA | -0.236 mA | printed | zcs_untrimmed |
| Rail opening current after the search | 0.205 mA | 0.210 mA | 0.080 to 0.273 mA | 0.236 mA | at most 0.8 mA | zcs_trimmed |
| Searched rail code | 15 | 15 | | 15 | 1 to 30 | trim_rail_in_range |
| Searched battery code (first late code) | 19 | 8 | | 13 | 1 to 30 | trim_bat_in_range |
| Highest lx_sw over the battery search | 1.84 V | 1.90 V | | 1.90 V | at most 1.95 V | battery_search_lx_max |
| Sample with +0.2 mA and -0.2 mA left, rail drain | 1, 0 | 1, 0 | | 1, 0 | 1, 0 | sample_reads_early, sample_reads_late |
| Sample with +0.2 mA and -0.2 mA left, battery drain | 1, 1 | 0, 0 | | 0, 0 | printed | |

The search codes and the zcs_trimmed row come from the schematic; the specification holds zcs_trimmed on the extracted core (pending row extracted-core). The battery known answer at plus and minus 0.2 mA decides on a few millivolts, because the weak section of Mbat holds lx_sw within its current times 35 ohm of vbat, and is printed but held by no row.

### 2.5 Cost of a packet (make cost)

| Figure | First cut | This cut |
|---|---|---|
| Transistors | 569 | 513 |
| Accepted time points a packet | 2619 | 1229 |
| Newton iterations a packet | 10,676 | 5238 |
| Device evaluations a packet | 6.07 million | 2.69 million |

Both come from `make cost` at tt on the schematic. The plan's aim of a third of the first cut is not reached (pending row packet-cost); the design notes, section 6, give every step. The whole-cycle run (`make cycle`, one rail cycle at tt) was started on this release but had not finished when it was published, so no whole-cycle figure stands beside the windowed one (pending row whole-cycle).

### 2.6 Drawn zero-current core (signoff/zcs_core.toml)

The zero-current comparator and the trim DAC are drawn by layout/zcs_core.py with klayout.db: unit devices, the input pairs interdigitated ABBA, each leg mirrored about its pair, the shared sinks interleaved on one diffusion, the DAC units in a mirrored common-centroid line, and dummy gates beside each matched piece. `make layout` writes the GDS into build/gds. The picture below is doc/zcs_core_layout.png.

![Drawn zero-current comparator and trim DAC](doc/zcs_core_layout.png)

The table below gives the checks of signoff/zcs_core.toml in the sign-off run; its rows judge the drawn blocks alone, extracted.

| Check or row | Figure | Limit | Result |
|---|---|---|---|
| DRC, KLayout and Magic | 0 errors in both cells | 0 | pass |
| LVS | both cells match | match | pass |
| trim_rail_step_into_16, trim_rail_step_from_16 | mid-scale steps, 20 seeds at every corner | 0.5 to 1.5 LSB | pass |
| trim_bat_step_into_16, trim_bat_step_from_16 | mid-scale steps, 20 seeds at every corner | 0.5 to 1.5 LSB | pass |
| trim_rail_isolation, trim_bat_isolation | current in the idle leg's tap | at most 1 nA | pass |
| zcs_comparator_idle | current with the comparator disabled | at most 1000 nA | pass |
| Planted fault pair_wells_merged | the input pair's pieces in one nwell | caught by LVS | caught |

The trim DAC reaches code 16 as code 15 plus one unit and code 17 as code 16 plus one unit, so it is monotonic at mid-scale whatever the mismatch. The extraction gives one device for each finger (75 MOS for the DAC's 53, 144 for the comparator's 46), and the extracted comparator is slower than its schematic (183 ns from threshold to trip at tt against 97 ns, zcs_comparator bench), so the whole circuit does not simulate the drawn blocks yet.

### 2.7 Crossed corners (make crossed)

Each block's shortest bench ran once at five crossed corners; doc/crossed_corners.md holds the table. The on-time ran 327 to 463 ns there in the first cut and runs 373 to 425 ns now. The rail comparator's thresholds sit 5.88 mV either side of the set point against the plan's 5 mV, and the zero-current core's idle battery draw was 1.14 uA at ff, 0.95 V, 1.75 V, 70 C before the rail pair was parked at vbat; both stand in the pending list.

### 2.8 Run times

The last sign-off run (`.ci/run` on a clean clone, 8 cores) took 2834 s of wall time and printed 15,945 s (4.4 hours) of CPU time for the tests and the sign-off; the harvester's spec check took 1935 s of it and its planted fault 148 s. The table below gives the summed wall time of each bench's runs in the run before it, with up to eight runs and other work sharing the machine, so it bounds their CPU time from above.

| Bench | Runs | Summed wall time | Mean a run |
|---|---|---|---|
| harvest | 8 | 4253 s | 532 s |
| loadstep | 8 | 6529 s | 816 s |
| zcs_trim | 23 | 4356 s | 189 s |
| enable | 3 | 680 s | 227 s |
| idle | 3 | 29 s | 10 s |
| trim_dac (drawn core) | 23 | 359 s | 16 s |
| zcs_comparator (drawn core, extracted) | 3 | 2377 s | 792 s |

The 4.4 CPU hours stand against the plan's 3 hours for this milestone, so CI fits its 120 minutes on this 8-core machine but not on two cores (pending row ci-time). Four load-step seeds ran their whole 0.4 ms without a steering change (section 2.2) and the extracted comparator bench runs 13 minutes a corner.

## 3 Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification; its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 and the SKY130 kit (sky130A) under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`) for the drawn blocks, `make`, `patch` and Python 3 with its standard library. `.ci/run` installs `make`, `python3` and `patch` from Debian's packages where they are missing, fails if ngspice or signoff is absent, runs `make test`, builds the drawn blocks with `make layout` and then runs `signoff run` on every configuration in signoff/. It prints signoff/pending, its wall time and the total CPU time of the tests and the sign-off.

The commands below do the set-up and running.

| Command | What it runs |
|---|---|
| `make test` | The tests of the project's own measurement code (the test command) |
| `make layout` | The drawn zero-current comparator and trim DAC, GDS into build/gds |
| `make check` | `make test`, then `signoff run` on every configuration in signoff/ (after `make layout`) |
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
| layout/ | The klayout.db script of the drawn blocks and the script of their picture |
| signoff/ | The configurations, the locked limits and the pending list |
| tests/ | Tests of the project's measurement code, their cases and the planted faults |
| doc/ | Design review, design notes, crossed-corner results and the layout picture |
