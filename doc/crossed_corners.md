# semsol-boost crossed corners

The sign-off runs every bench at the typical corner and along the diagonal from slow and cold at the low supplies to fast and hot at the high ones. The crossed corners below take the extremes apart, so that a compensation which relies on two corners moving together shows up. Each block's shortest bench runs once at each crossed corner, outside the sign-off, and the results are recorded here. Every figure comes from the schematic netlists, with nominal devices (no mismatch seed).

## 1 Corners

The five crossed corners are defined in the configuration benches/crossed.toml. Passives are typical unless the table says otherwise.

| Corner | Transistors | Rail (vdd) | Battery (vbat) | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_high_battery | ss | 0.95 V | 1.85 V | 0 C | typical |
| ff_hot_low_rail | ff | 0.95 V | 1.75 V | 70 C | typical |
| tt_hot | tt | 1.0 V | 1.8 V | 70 C | typical |
| ss_passives_low | ss | 1.0 V | 1.8 V | 27 C | low |
| ff_passives_high | ff | 1.0 V | 1.8 V | 27 C | high |

The configuration also includes the sign-off corners tt, ss_cold and ff_hot, so that the same benches can be run there for comparison.

## 2 Runs

`make crossed` runs the command below, about 10 minutes of wall time on two cores. The runs of section 3 were made with it on 2026-12-20, and each run's deck and log are in build/signoff/crossed/spec/BENCH/CORNER.

```
signoff sim benches/crossed.toml bias_mirror level_shifter on_time pv_comparator rail_comparator \
    power_stage zcs_comparator zcs_sample zcs_core_supply \
    --corner ss_cold_high_battery,ff_hot_low_rail,tt_hot,ss_passives_low,ff_passives_high \
    --samples 0 -j 2 --out build/signoff/crossed
```

Every bench is a block bench from benches/blocks, fed through real source impedances and loaded by its next stage. The bias currents are ideal sources that stand for the bias_mirror outputs. The benches of bias_mirror, level_shifter, on_time, pv_comparator and rail_comparator set no node with .ic. The rail comparator's bench starts from its operating point with the rail below the band through its first decisions, and reads its thresholds after them.

## 3 Results

The table below gives the main figures of each block at the five crossed corners. A limit marked "plan" is a budget of the architecture plan (sections 2 and 4), "row" is the limit of a sign-off row on the same figure, and "design" is the block's own design target. Figures with no stated limit are recorded only.

| Block | Figure | ss_cold_high_battery | ff_hot_low_rail | tt_hot | ss_passives_low | ff_passives_high | Limit | Result |
|---|---|---|---|---|---|---|---|---|
| bias_mirror | Zero-current bias, pin at 0.3 to 0.6 V (nA) | 99.3 to 99.7 | 100.2 to 100.5 | 100.0 to 100.3 | 99.6 to 99.9 | 100.0 to 100.4 | 95 to 105 (design) | pass |
| bias_mirror | One-shot bias, pin at 0.45 V (nA) | 59.7 | 60.2 | 60.1 | 59.9 | 60.1 | 57 to 63 (design) | pass |
| level_shifter | Slowest of the four delays (ns) | 2.08 | 0.68 | 0.73 | 1.15 | 0.68 | at most 5 (plan) | pass |
| on_time | On-time, 60 kHz period (ns) | 405.8 | 373.0 | 396.1 | 415.3 | 401.6 | 360 to 440 (plan) | pass |
| on_time | On-time after a 100 ns gap (ns) | 408.0 | 376.1 | 401.4 | 416.0 | 402.6 | 360 to 440 (plan) | pass |
| pv_comparator | Rising trip above vmpp on the 1.5 mV/us ramp (mV) | 11.8 | 13.1 | 13.2 | 12.3 | 11.8 | 4 to 20 (plan) | pass |
| pv_comparator | Falling delay in the packet drop (ns) | 699 | 854 | 829 | 727 | 803 | none stated | recorded |
| rail_comparator | Upper threshold at the rail (mV) | 5.88 | 5.88 | 5.88 | 5.88 | 5.88 | at most 5 (plan) | fail |
| rail_comparator | Lower threshold at the rail (mV) | -5.88 | -5.87 | -5.87 | -5.87 | -6.37 | at least -5 (plan) | fail |
| rail_comparator | Decision time (ns) | 12.6 | 2.5 | 2.9 | 5.5 | 3.0 | none stated | recorded |
| power_stage | Highest lx_sw, battery packet (V) | 1.916 | 1.796 | 1.849 | 1.863 | 1.849 | at most 1.95 (row) | pass |
| power_stage | Lowest lx_sw, battery packet (V) | -0.187 | -0.172 | -0.184 | -0.128 | -0.218 | at least -0.3 (row) | pass |
| power_stage | Idle current from vbat (nA) | 0.06 | 8.5 | 1.1 | 0.06 | 0.83 | under 1000 (plan) | pass |
| zcs_comparator | Rail offset at code 16, step (mV) | 8.7, 1.77 | 8.3, 1.72 | 8.7, 1.75 | 7.7, 1.52 | 9.3, 1.94 | none stated | recorded |
| zcs_comparator | Battery offset at code 16, step (mV) | 12.35, 0.83 | 11.35, 0.82 | 11.85, 0.83 | 10.55, 0.72 | 12.65, 0.91 | none stated | recorded |
| zcs_sample | Sample with lx_sw 50 mV above and below the rail | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 (plan) | pass |
| zcs_sample | Idle current (nA) | 0.11 | 220 | 32 | 0.26 | 33 | none stated | recorded |
| zcs_core_supply | Idle current from vbat (nA) | 0.32 | 1140 | 139 | 0.83 | 167 | under 1000 (plan) | fail |

The limit on the rising trip is the 12 mV built-in offset plus or minus the plan's 8 mV budget for comparator offset and delay error (design review of the architecture plan, finding R10). The idle limit is the plan's 1 uA of idle battery draw for the whole circuit at ff_hot, so a single block above it fails the whole circuit's budget.

## 4 On-time generator

The first transistor cut failed at three crossed corners, as finding T6 of the design review of the architecture plan (section 3, review of the first transistor cut) predicted. Its threshold divider stood on an lvt diode, whose voltage rises at slow and cold corners, so the threshold swing shrank where the MIM timing capacitor grew. That holds only while the capacitor's corner follows the transistors' corner. The MIM capacitor moves about 15 % each way with the passives corner alone, so the compensation added to the capacitor's error whenever the two corners crossed.

The mended cell times on a pfet in accumulation (2.8 um by 2.72 um, nwell, source and drain at vss), whose capacitance over the ramp's 0.6 V to 1.0 V swing moves about 2 % over the sign-off and crossed corners, and compares the ramp with a plain 0.62 fraction of vctl from a divider that stands on vss. The remaining spread is the 5 % that the rail moves the swing, and the comparator's delay. Both capacitor figures come from a probe deck, not kept in the project, that ramped one device of each kind at the sign-off and crossed corners (58.3 fF for the first cut's 5.25 um MIM square at tt, 50.1 fF and 67.3 fF at low and high passives). The table below compares the two cells on the on_time bench. The crossed figures of the first cut come from `signoff sim benches/crossed.toml on_time` at the same corners on the cell before the change, the sign-off corners from `signoff sim benches/crossed.toml on_time --corner tt,ss_cold,ff_hot --samples 0`, and the two corners of finding T6 from the ss_cold and ff_hot corners with `--at vdd=1.05 --at temp=70` and `--at vdd=0.95 --at temp=0`.

| Corner | First cut (ns) | Mended (ns) |
|---|---|---|
| tt | 388.5 | 406.5 |
| ss_cold | 402.5 | 405.5 |
| ff_hot | 381.2 | 416.9 |
| ss_cold_high_battery | 347.6 | 405.8 |
| ff_hot_low_rail | 388.4 | 373.0 |
| tt_hot | 406.7 | 396.1 |
| ss_passives_low | 327.3 | 415.3 |
| ff_passives_high | 462.9 | 401.6 |
| ss, 1.05 V, 70 C, passives high | 494.9 | 424.7 |
| ff, 0.95 V, 0 C, passives low | 305.4 | 384.6 |

Over these ten corners the on-time stays within 373 ns to 425 ns, against the plan's 360 ns to 440 ns.

The change keeps the cell at 20 transistors: the capacitor transistor replaces the lvt diode, and the MIM capacitor is gone. The divider grew from 2.0 Mohm to 3.9 Mohm so that the supply current does not rise. On the on_time bench at tt the cell draws 0.150 uA from vctl averaged over one 60 kHz period, the 60 nA bias included, against 0.152 uA before and the plan's 0.3 uW budget. It draws 0.099 uA at ss_cold and 0.243 uA at ff_hot (0.211 uA before), where the comparator's tail follows the higher threshold.

The divider of the first cut floated while idle, because its diode carried no current, and the whole-circuit fixture had to start its nodes with .ic. Standing on vss, the divider now rests at vss through its resistors and the cell has one operating point. The on_time bench sets no node and reads the threshold at rest before the first start: 0.1 mV at tt and at most 8.8 mV at ff_hot, from the leakage of the open top switch.

The on-time at tt moved from 388 ns to 407 ns, which raises the typical packet energy by about 10 %. The whole-circuit benches (harvest, loadstep, enable) have not been run with the mended cell in the sign-off configuration, since the fixture still starts the first cut's divider nodes (section 6).

## 5 PV comparator and level shifter

At the crossed corners the PV comparator's rising trip stays within 11.8 mV to 13.2 mV of vmpp, against 11.8 mV to 13.1 mV over the sign-off corners, and its delay on the 1.5 mV/us ramp stays within 1.36 us to 1.48 us, which the trip figure includes. The corners therefore take under 1.3 mV of the 8 mV budget. As a hand estimate from these figures, the PV average sits about the rising trip less half the rail-packet ripple, and the ripple scales with the square of the on-time from 28 mV at 400 ns. With the on-times of section 3 this gives between -2.8 mV and +0.9 mV from vmpp, which leaves at least 22.2 mV of the specification's 25 mV for the comparator's offset and delay error. No change was needed.

The level shifter's slowest delay is 2.08 ns at ss_cold_high_battery, where the lowest rail drives the highest battery, against 2.10 ns at ss_cold and the plan's 5 ns. No change was needed.

## 6 Failures

The failures below are in files that this document does not change. They are listed with their cause where it is known.

| Block | Failure | Corners | Reason |
|---|---|---|---|
| rail_comparator | The hysteresis is 5.88 mV each way at the rail, over the plan's 5 mV. The lower threshold is -6.37 mV at ff_passives_high. | every corner, tt included | A design value of the block, not a crossed-corner effect. The rail-error row (30 mV) keeps its margin, since the load step gives 5.3 mV at tt. |
| zcs_core | The core alone draws 1.14 uA from vbat while idle. The sample latch's own bench draws 0.22 uA there. | ff_hot_low_rail, and 1.41 uA at ff_hot | Leakage of the vbat-domain logic at 70 C on the fast corner, as finding T1 of the same review describes. |
| whole-circuit fixture | It starts the one-shots' divider, level and foot nodes with .ic. The foot node no longer exists, and signoff voids a run on ngspice's warning about an initial condition on a missing node. | every corner | The two .ic lines of the fixture must go with the mended on_time, which no longer needs them. |
| power_stage | The lowest lx_sw is -0.218 V, below the vbat - 1.95 V bound (-0.15 V) that finding T4 of the same review asks for, though above the rows' -0.3 V. | ff_passives_high, and -0.176 V at tt | The rows still hold -0.3 V. |

The block benches of rail_comparator, power_stage, zcs_comparator, zcs_sample and zcs_core_supply ran at every crossed corner with no simulator error.

## 7 Re-runs with the present cells

The zero-current core's supply bench was run again at ff_hot_low_rail on 2026-12-21 with the cells of this release, in which the rail pair is parked at vbat: the core draws 288 nA from vbat while idle, against 1140 nA in the run of section 3, and the failure of section 6 for zcs_core is mended. The power stage and the on-time generator changed after the runs of section 3 (a damper of 314 ohm, a slew capacitor on lx_sw and a linear on-time divider), and their block benches were run again at the five crossed corners on the same day. The table below gives those runs.

| Block | Figure | ss_cold_high_battery | ff_hot_low_rail | tt_hot | ss_passives_low | ff_passives_high | Limit | Result |
|---|---|---|---|---|---|---|---|---|
| power_stage | Highest lx_sw, battery packet (V) | 1.888 | 1.782 | 1.833 | 1.837 | 1.833 | at most 1.95 (row) | pass |
| power_stage | Lowest lx_sw, battery packet (V) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | at least vbat - 1.95 (row) | pass |
| on_time | On-time, 60 kHz period (ns) | 408.6 | 373.1 | 398.2 | 416.1 | 399.6 | 360 to 440 (plan) | pass |
| on_time | On-time after a 100 ns gap (ns) | 410.5 | 375.7 | 401.8 | 418.3 | 403.1 | 360 to 440 (plan) | pass |

The power stage's failure of section 6 is mended with them: its lowest lx_sw no longer falls below ground at any crossed corner.


The drawn blocks of the zero-current core changed after those runs: the comparator's channel was re-drawn with a 2 uA second stage and fixed offsets of 29 and 44 units, and every drawn block now enters the simulations as its extraction with each transistor's fingers merged. Their block benches ran again at the five crossed corners on 2026-12-21 on that extraction (`make crossed` with the benches zcs_comparator, zcs_sample and zcs_core_supply, run before the rail switch's arming moved to the drain command). The table below gives those runs.

| Block | Figure | ss_cold_high_battery | ff_hot_low_rail | tt_hot | ss_passives_low | ff_passives_high | Limit | Result |
|---|---|---|---|---|---|---|---|---|
| zcs_comparator | Rail trip above the rail at code 16 (mV) | 25.3 | 20.3 | 22.9 | 21.9 | 22.5 | inside the DAC's range | pass |
| zcs_comparator | Rail DAC step (mV) | 1.71 | 1.77 | 1.75 | 1.46 | 1.99 | | |
| zcs_comparator | Battery DAC step (mV) | 0.79 | 0.84 | 0.82 | 0.69 | 0.94 | | |
| zcs_comparator | Rail drain delay, bias settled (ns) | 126.8 | 109.9 | 117.5 | 119.6 | 120.5 | | |
| zcs_comparator | Current while disabled (nA) | 0.11 | 42.1 | 6.5 | 0.14 | 6.5 | at most 1000 (row) | pass |
| zcs_sample | Known answers, rail and battery drains, +0.2 and -0.2 mA | 1, 0 and 1, 0 | 1, 0 and 1, 0 | 1, 0 and 1, 0 | 1, 0 and 1, 0 | 1, 0 and 1, 0 | 1, 0 (row) | pass |
| zcs_core_supply | Idle battery current (nA) | 0.24 | 288 | 42.3 | 0.48 | 43.3 | at most 1000 (row idle_vbat) | pass |
| zcs_core_supply | Idle rail current (nA) | 0.026 | 0.038 | 0.035 | 0.028 | 0.032 | at most 1000 (row idle_rail) | pass |

No drawn block stops working or misses a row at a crossed corner on its extraction.
