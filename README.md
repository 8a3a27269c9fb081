# semsol-boost

semsol-boost is a light-harvesting boost converter IP on SKY130 for a wireless sensor chip. It draws 10 to 130 uW from a small photovoltaic cell held near its 0.45 V maximum power point, keeps a 1.0 V sensor rail up and sends the surplus to a 1.8 V battery node. Every packet energizes one off-chip 22 uH inductor for a fixed 400 ns, so the inductor reaches about 8 mA from 0.45 V, and the packet is then drained into the rail or the battery. The PV comparator requests packets while the cell is above its regulation point, so the packet frequency alone tracks the PV power, and every switch is sized for the one packet current. The technique is the fixed-energy packet converter of Damodaran Prabha and Rincón-Mora, "Light-Harvesting CMOS Power-Supply System for 0–10-mW Wireless Microsensors".

This release is the first transistor cut: every analog block is hand-written SPICE on the kit's devices, the whole circuit works at the typical corner, and each binding row of the specification has a bench. The calibration logic, the real-number model, the drawn zero-current core and the datasheet come later. Until the calibration logic lands, both zero-current trim codes sit at their reset code 16 in every whole-circuit bench.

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

All figures below come from the schematic netlists: no layout is drawn yet, and the rows that the specification holds on the extracted zero-current core run on its schematic. Both trim codes sit at the reset code 16 in the whole-circuit benches. Unless a row says otherwise, a figure comes from the sign-off run `signoff run signoff/semsol_boost.toml -j 8` of 2026-12-20 at the typical corner (tt, 1.0 V rail, 1.8 V battery, 27 C).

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

LOADSTEP_ENABLE

### 2.4 Zero-current core (bench zcs_trim, tt)

| Figure | Value | Limit | Row |
|---|---|---|---|
| Rail opening current at code 16 (positive: opened early) | -0.077 mA | | zcs_untrimmed (printed) |
| Rail opening current after the search, and its code | 0.18 mA, code 15 | at most 0.8 mA; code 1 to 30 | zcs_trimmed, trim_rail_in_range |
| Battery opening current after the search, and its code | 0.40 mA, code 14 | code 1 to 30 | trim_bat_in_range |
| Sample latch with +0.2 mA and -0.2 mA left at opening | 1, 0 | 1, 0 | sample_reads_early, sample_reads_late |
| Highest lx_sw over the battery search | 2.42 V | at most 1.95 V | battery_search_lx_max (unmet, in the pending list) |

zcs_trimmed is held at ss_cold with 20 seeds; the value above is the tt run of `make bench BENCH=zcs_trim`.

### 2.5 Other corners

CORNERS

### 2.6 Run times

RUNTIMES

## 3 Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification; its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 and the SKY130 kit (sky130A) under `$PDK_ROOT`, `make`, `patch` and Python 3 with its standard library. `.ci/run` installs `make`, `python3` and `patch` from Debian's packages where they are missing and fails if ngspice or signoff is absent.

The two commands below do all the set-up and running.

| Command | What it runs |
|---|---|
| `make harvest` | The harvest bench at the typical corner, one run |
| `make check` | The tests of the project's own measurement code (`make test`), then `signoff run` on every configuration in signoff/ |

`make test` is the test command. `make bench BENCH=loadstep CORNER=ss_cold` runs any bench at one corner, and `make cycle` runs the whole rail cycle, recorded in section 2.

## 4 Repository

| Folder | Contents |
|---|---|
| cells/ | One block a file, hand-written SPICE, and the top semsol_boost |
| benches/ | Whole-circuit decks, the shared fixture, the window combination and block benches in benches/blocks/ |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | Tests of the project's measurement code, their cases and the planted faults |
| doc/ | Design review and design notes |
