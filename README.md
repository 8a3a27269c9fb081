# semsol-boost

semsol-boost is a light-harvesting boost converter IP on SKY130 for a wireless sensor chip. It draws 10 to 130 uW from a small photovoltaic cell held near its 0.45 V maximum power point, keeps a 1.0 V sensor rail up and sends the surplus to a 1.8 V battery node. Every packet energizes one off-chip 22 uH inductor for a fixed 400 ns, so the inductor reaches about 8 mA from 0.45 V, and the packet is then drained into the rail or the battery. The PV comparator requests packets while the cell is above its regulation point, so the packet frequency alone tracks the PV power, and every switch is sized for the one packet current. The technique is the fixed-energy packet converter of Damodaran Prabha and Rincón-Mora, "Light-Harvesting CMOS Power-Supply System for 0–10-mW Wireless Microsensors".

This release is the first transistor cut: every analog block is hand-written SPICE on the kit's devices, the whole circuit works at the typical corner, and each row of the specification judged on transistors has a bench; the rows of the calibration, model, logic and flow benches stand in the pending list until those parts exist. The calibration logic, the real-number model, the drawn zero-current core and the datasheet come later. Until the calibration logic lands, both zero-current trim codes sit at their reset code 16 in every whole-circuit bench.

## 1 Block diagram

```
           Mpv           22 uH, 2 ohm                 Mr1  Mr2 (lvt, back to back)
 pv ──┬──── ║ ──── lx_pv ────LLLL──── lx_sw ──┬────────║────║───────┬── rail ── 10 uF, load
      │                                       ├── Mbat ║ ───────────┼── vbat (battery)
    100 nF                                    ├── Mgnd ║ ── vss     │
      │                                       └── Rdamp ─ Mdamp ─ lx_pv
 ┌────┴─────────┐ req   ┌───────────┐ bat, rdy ┌────────────────┐   │
 │ pv_comparator├──────►│ sequencer │◄─────────┤ rail_comparator│◄──┘ rail / 2 against vref
 └──────────────┘ vmpp  └─┬───┬───┬─┘          └────────────────┘
          on_time (400 ns)◄┘   │   └► power_stage: shifters, handshakes, tapered drivers
          on_time (blank)◄─────┤
                               └► zcs_core: rail_switch, zero_current_comparator,
                                   trim_dac, sample_latch ─► cal_clk, cal_sample, cal_battery
```

## 2 Results

All figures below come from the schematic netlists: no layout is drawn yet, and the rows that the specification holds on the extracted zero-current core run on its schematic. Both trim codes sit at the reset code 16 in the whole-circuit benches. Unless a row says otherwise, a figure comes from the CI sign-off run of 2026-12-20 (`.ci/run` on a clean clone, which runs `signoff run signoff/semsol_boost.toml` on 8 cores) at the typical corner (tt, 1.0 V rail, 1.8 V battery, 27 C).

### 2.1 Harvest, 70 uW PV, 35 uW load (bench harvest, rail and battery windows)

| Figure | Value | Limit | Row |
|---|---|---|---|
| Battery charging power | 27.6 uW | at least 7 uW | function_typical, function |
| Efficiency, (rail - vctl + battery) / PV | 89.3 % | at least 60 % (75 % stretch) | efficiency, efficiency_stretch |
| Average PV voltage | 0.451 V | 0.425 to 0.475 V | vpv_average |
| Controller bias, vctl + zero-current legs + static battery draw | 1.83 uW | at most 3 uW | bias_power |
| Packet frequency | 67.9 kHz | | |
| Rail's share of time, from the rail balance | 57.0 % | | |
| Highest and lowest lx_sw | 1.86 V, -0.16 V | at most 1.95 V, at least -0.3 V | lx_sw_max_harvest, lx_sw_min_harvest |
| Time per packet with lx_sw above vbat | 127 ns | | |
| Ring 200 ns to 400 ns after Mdamp closes | 0.07 mV | at most 20 mV | ring_after_damp |
| Charge per packet from vbat (rail window) and vctl | 3.2 pC, 22.3 pC | | |

Each window skips 3 packets and measures 8; the plan's windows measure 40 (design notes, section 4.4). The whole-cycle run (`make cycle`) has not been run: one rail cycle at tt is about 460 packets, an estimated 5 to 6 CPU hours with the settings that the benches need, so no whole-cycle figure stands beside the windowed one yet.

### 2.2 Load step, 130 uW PV, 10 uW to 60 uW (bench loadstep)

| Figure | Lower edge, load stepped up | Upper edge, 10 uW | Limit | Row |
|---|---|---|---|---|
| Rail error from the set point | 5.28 mV | 5.19 mV | at most 30 mV | rail_load_step |
| Highest and lowest lx_sw | 1.86 V, -0.20 V | 1.86 V, -0.16 V | at most 1.95 V, at least -0.3 V | lx_sw_max_loadstep, lx_sw_min_loadstep |
| Packets in the run | 22 | 18 | | |

These come from `signoff sim signoff/semsol_boost.toml loadstep --corner tt --samples 0`, which `make bench BENCH=loadstep` runs (27 minutes of wall time and 24 minutes of CPU, with other runs on the machine); the CI sign-off run gave the same worst figures at tt (5.28 mV, 1.86 V, -0.20 V). In that run the ff_hot run and ss_cold seeds 1 and 3 passed the 30-minute time-out, so the load-step rows stand in the pending list; ss_cold gave 4.87 mV, 2.32 V and -0.43 V, and seeds 2, 4 and 5 gave 5.5 to 6.6 mV, 2.24 to 2.36 V and -0.17 to -0.53 V.

### 2.3 Enable (bench enable)

| Figure | tt | ss_cold | ff_hot | Limit | Row |
|---|---|---|---|---|---|
| Shortest idle between packets after en rises | 390 ns | 412 ns | 364 ns | at least 300 ns | enable_idle |
| Charge through Mgnd and an output switch at once | 0.43 pC | 0.28 pC | 18.0 pC | at most 5 pC | enable_overlap |
| Highest lx_sw, starts and en falling | 1.953 V | 2.38 V | 1.89 V | at most 1.95 V | enable_fall_lx_max |
| Lowest lx_sw, starts and en falling | -0.17 V | -0.43 V | -0.36 V | at least -0.3 V | enable_fall_lx_min |
| Packets sampled after en falls in energize and in a drain | 1, 1 | 1, 1 | 1, 1 | exactly 1 | enable_fall_finishes |
| Packets until the PV request first falls, lower and upper edge | 3, 4 | 3, 4 | 4, 4 | | |

These come from the CI sign-off run; `signoff sim signoff/semsol_boost.toml enable --corner tt,ss_cold,ff_hot` gave the same. Each start begins with the cell at 0.525 V and the rail 5 mV below or above its set point (review finding R4).

### 2.4 Zero-current core (bench zcs_trim)

| Figure | tt | ss_cold | ff_hot | Limit | Row |
|---|---|---|---|---|---|
| Rail opening current at code 16 (positive: opened early) | -0.077 mA | -0.156 mA | -0.038 mA | printed | zcs_untrimmed |
| Rail opening current after the search | 0.18 mA | 0.23 mA | 0.06 mA | at most 0.8 mA (ss_cold, 20 seeds) | zcs_trimmed |
| Searched rail code | 15 | 15 | 15 | 1 to 30 | trim_rail_in_range |
| Battery opening current after the search | 0.40 mA | 0.42 mA | 0.40 mA | printed | |
| Searched battery code | 14 | 16 | 11 | 1 to 30 | trim_bat_in_range |
| Sample latch with +0.2 mA and -0.2 mA left at opening | 1, 0 | 1, 0 | 1, 0 | 1, 0 | sample_reads_early, sample_reads_late |
| Highest lx_sw over the battery search | 2.42 V | 2.10 V | 2.15 V | at most 1.95 V | battery_search_lx_max (unmet) |

These come from the CI sign-off run of 2026-12-20.

### 2.5 Other corners

| Figure (bench) | tt | ss_cold | ss_cold, 5 seeds (harvest) or 20 seeds (zcs_trim) | ff_hot | Limit |
|---|---|---|---|---|---|
| Battery charging power (harvest) | 27.6 uW | 27.3 uW | 25.9 to 27.4 uW | no figure | at least 7 uW |
| Efficiency (harvest) | 89.3 % | 88.8 % | 86.8 to 89.0 % | no figure | at least 60 % |
| Average PV voltage (harvest) | 0.451 V | 0.451 V | 0.446 to 0.452 V | no figure | 0.425 to 0.475 V |
| Highest lx_sw (harvest) | 1.86 V | 2.27 V | 2.16 to 2.52 V | no figure | at most 1.95 V |
| Lowest lx_sw (harvest) | -0.16 V | -0.44 V | -0.21 to -0.53 V | no figure | at least -0.3 V |
| Rail opening current after trim (zcs_trim) | 0.18 mA | | 0.08 to 0.43 mA | | at most 0.8 mA |
| Rail opening current at code 16 (zcs_trim) | -0.08 mA | | -1.34 to 1.02 mA | | printed |
| Highest lx_sw over the battery search (zcs_trim) | 2.42 V | | | | at most 1.95 V |

At ff_hot the rail window delivered 21.5 uW to the rail of 55.1 uW drawn, with 3.0 uW of static battery draw, so the window combination has no rail share to give (design notes, 5.1). At ss_cold the switches open with current left or reversed at the reset code 16 and lx_sw leaves its limits (design notes, 5.2). Every unmet row stands in signoff/pending with its figure and reason. These figures come from the CI sign-off run of 2026-12-20.

### 2.6 Run times

| Bench | Runs in a sign-off | Wall time of one run, eight runs at once | CPU time of the bench | Notes |
|---|---|---|---|---|
| harvest | 8 (tt, ss_cold, ff_hot, 5 ss_cold seeds) | 20 to 27 minutes | about 193 minutes | |
| loadstep | 8 | 8 to 29 minutes, or the 30-minute time-out | about 200 minutes | three runs stopped at the time-out |
| zcs_trim | 23 (tt, ss_cold, ff_hot, 20 ss_cold seeds) | 1.2 to 1.8 minutes | about 35 minutes | |
| enable | 3 | 7 to 8 minutes | about 23 minutes | |

Each run is one single-threaded ngspice process, so its CPU time is close to its wall time. The CI sign-off run of 2026-12-20 took 3859 s of wall time on 8 cores from a clean clone: 3743 s for the spec check and 114 s for the planted fault. The plan aims at 30 minutes on 8 cores; with about 2600 time points a packet (design notes, section 4.3) CI takes about twice that. An earlier sign-off run the same day, with other runs beside it, took 4024 s for the spec check and stopped more runs at their time-outs.

## 3 Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification; its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 and the SKY130 kit (sky130A) under `$PDK_ROOT`, `make`, `patch` and Python 3 with its standard library. `.ci/run` installs `make`, `python3` and `patch` from Debian's packages where they are missing and fails if ngspice or signoff is absent.

The two commands below do all the set-up and running.

| Command | What it runs |
|---|---|
| `make harvest` | The harvest bench at the typical corner, one run |
| `make check` | The tests of the project's own measurement code (`make test`), then `signoff run` on every configuration in signoff/ |

`make test` is the test command. `make bench BENCH=loadstep CORNER=ss_cold` runs any bench at one corner, and `make cycle` runs one whole rail cycle at tt, which has not been run yet (section 2.1).

## 4 Repository

| Folder | Contents |
|---|---|
| cells/ | One block a file, hand-written SPICE, and the top semsol_boost |
| benches/ | Whole-circuit decks, the shared fixture, the window combination and block benches in benches/blocks/ |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | Tests of the project's measurement code, their cases and the planted faults |
| doc/ | Design review and design notes |
