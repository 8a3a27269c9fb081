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

The figures below come from the schematic netlists (no layout is drawn yet), at the corners that the table names.

RESULTS_TABLE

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
