# semsol-boost

semsol-boost is a light-harvesting boost converter IP on SKY130 for a wireless sensor chip. It draws 10 to 130 uW from a small photovoltaic cell held near its 0.45 V maximum power point, keeps a 1.0 V sensor rail up and sends the surplus to a 1.8 V battery node. Every packet energizes one off-chip 22 uH inductor for a fixed 400 ns, so the inductor reaches about 8 mA from 0.45 V, and the packet is then drained into the rail or the battery. The PV comparator requests packets while the cell is above its regulation point, so the packet frequency alone tracks the PV power, and every switch is sized for the one packet current. The technique is the fixed-energy packet converter of Damodaran Prabha and Rincón-Mora, "Light-Harvesting CMOS Power-Supply System for 0–10-mW Wireless Microsensors".

Every analog block is hand-written SPICE on the kit's devices. This release is the second transistor cut. Its latches hold their state whatever the simulator's time step, so a whole-circuit packet costs DEVRATIO times fewer device evaluations than in the first cut, and en low clears every packet that has not reached Mgnd, so no bench sets an internal node. The rail pair's gate is parked at vbat outside a rail drain, the battery drain has a weak section of Mbat that holds lx_sw below its junction, and the harvest now works at every corner. The zero-current comparator and the trim DAC are drawn with klayout.db and pass DRC and LVS; the whole circuit still simulates their schematics. The calibration logic, the real-number model and the datasheet come later. Until the calibration logic lands, both zero-current trim codes sit at their reset code 16 in every whole-circuit bench.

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

RESULTS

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
