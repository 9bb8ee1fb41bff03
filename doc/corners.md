# Crossed corners

The three locked corners pair slow transistors with a hot die, a low supply and high resistors and
capacitors, and fast transistors with a cold die, a high supply and low passives. The
specification's ranges also allow the other pairings, so we ran five of the transistor benches
once at four crossings, outside CI. The locked corners are unchanged.

| Crossing | Transistors | Supply | Temperature | R and C | rref |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | 0 °C | +15% | 242.4 ohm |
| ff_hot_low | ff | 0.665 V | 100 °C | -15% | 237.6 ohm |
| ff_passives_high | ff | 0.735 V | 0 °C | +15% | 242.4 ohm |
| ss_passives_low | ss | 0.665 V | 100 °C | -15% | 237.6 ohm |

`make crossed` runs the blocks, zq, lane, read and dqs benches at each crossing through `signoff
sim` with `--corner` and `--at` (build/crossed/). The duty_decision deck, which compares the
duty model with the transistors, and the logic bench, which has no corner, were not run. Every
figure below is from the schematic, in the runs of 2026-12-21 on 5d1d319, except the lane at
ff_passives_high, which was rerun on f3783ca with the retry described below.

## Results

| Row | Limit | ss_cold | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| Write PRBS7 errors / bits | 0 | 0 / 160 | 0 / 160 | 0 / 160 | 0 / 160 |
| Eye height at the DRAM input | 250 mV | 328.7 mV | 333.6 mV | 360.4 mV | 339.6 mV |
| Eye width at the DRAM input | 0.55 UI | 0.784 UI | 0.845 UI | 0.832 UI | 0.760 UI |
| Model eye agreement | 20% | 1.5% | 0.5% | 1.2% | 8.2% |
| Energy, DQ path | 1.2 pJ/bit | 0.256 | 0.267 | 0.323 | 0.257 |
| Write latency | 3 ns | 1.056 ns | 0.995 ns | 0.959 ns | 1.079 ns |
| Rising / falling crossing offset | ±2.5 ps | -0.38 / 0.39 ps | -0.34 / 0.35 ps | -1.15 / 1.18 ps | 1.66 / -1.73 ps |
| Read PRBS7 errors / bits, last nibble, fixed words | 0 | 0 / 168, 0, 0 | 0 / 168, 0, 0 | 0 / 168, 0, 0 | 0 / 168, 0, 0 |
| Read window (early / late of the clock) | | 0.663 UI (40.8 / 42.1 ps) | 0.673 UI (45.0 / 39.2 ps) | 0.674 UI (48.8 / 35.4 ps) | 0.676 UI (40.9 / 43.6 ps) |
| Read margin beyond ±45 mV | | 111.5 mV | 122.8 mV | 134.1 mV | 117.8 mV |
| Pull-up / pull-down impedance | 43.2 to 52.8 ohm | 46.03 / 45.55 | 46.23 / 46.52 | 45.50 / 45.51 | 46.07 / 45.29 |
| Pull-up / pull-down linearity | 25% | 3.5 / 5.5% | 2.3 / 3.6% | 0.8 / 1.4% | 7.1 / 10.5% |
| Tap-on pull-up / pull-down impedance | 43.2 to 52.8 ohm | 48.27 / 48.54 | 47.91 / 48.48 | 46.09 / 46.28 | 51.14 / **53.03** |
| ZQ error after a good search, ±45 mV | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| ZQ fast update | 16 clocks | **24** | 0 | **22** | **25** |
| ZQ update checks failed | 0 | 0 | 0 | **42** | 0 |
| ZQ replay mismatches | 0 | 0 | **5** | 0 | 0 |
| DQS duty | 47 to 53% | 51.41% | 51.10% | 51.72% | 49.04% |
| Wake, full / half rate | 32 clocks | 24 / 24 | 24 / 24 | 24 / 24 | 24 / 24 (*) |
| Driver time outside 48 ohm ±10%, rise / fall | 12.5 ps | 9.17 / 3.48 ps | 3.80 / 4.54 ps | 3.45 / 5.65 ps | **52.3 / 465.5 ps** (*) |
| Strobe reach, full / half rate | 245 / 495 ps | 454.6 / 1123.5 ps | 306.5 / 618.7 ps | 269.3 / 621.1 ps | 448.7 / 965.1 ps (*) |
| Largest strobe step, full / half rate (before the mend below) | 6 / 12 ps | 5.18 / 10.80 ps | **6.44 / 12.40 ps** | 2.82 / 5.58 ps | **6.77 / 16.22 ps** (*) |

(*) At ss_passives_low the blocks bench stops at the driver's transition, because the pull-down
never settles inside 48 ohm ±10% after a falling edge. These figures come from a copy of the
bench in which that stop printed the miss and went on; the copy was not committed.

## What failed

- **Lane at ff_passives_high.** ngspice stopped 9.33 ns into the lane with "timestep too small"
  (Gear, 3 ps). The same deck ran to its end at a 2 ps step, and the lane script now reruns a
  stopped lane at 2 ps (doc/notes/lane-ff-timestep.md). Rerun with the retry on f3783ca, the lane
  there meets every row.
- **Driver impedance at ss_passives_low.** With the resistors 15% low, the pull-down's incremental
  impedance with the tap on is 53.03 ohm at the logic's codes, and after a falling edge at the
  codes nearest a 240 ohm unit leg it settles at 53.7 ohm. The calibrated impedance is 45.29 ohm
  there and linearity is 10.5%, so the leg is far less linear than at the locked corners. The
  FinFETs carry a larger share of each segment when the resistors are low, and the ZQ loop trims
  the large-signal impedance at VDDQ/2, not the incremental one. We read this cause from the
  figures above and have not separated it in a run of its own. The lane still carries its bits
  with a 339.6 mV eye. The mend is a larger resistor share in the segments, which changes every
  driver figure, and it is listed in signoff/pending (crossed_driver_impedance).
- **Strobe step at ff_hot_low and ss_passives_low.** At ff_hot_low the change from tap 0 to tap 1
  (code 7 to 8) was the longest step, because tap 0 enters at the mux gate and its fine range
  follows the corner otherwise than behind a whole cell. At ss_passives_low every change of tap was
  too long, because cspread scales the fine capacitors in full and the cells, whose load is mostly
  junction and gate, far less. rx_delay_line now has fine units 5% to 5.5% larger and a smaller
  half-rate load on tap15 (doc/notes/rx_delay_line-first-tap.md). On 79456e9 the 44 codes a rate
  of benches/delay_line.sp give 5.66 / 8.95 ps at ff_hot_low, 5.63 / 11.21 ps at ss_passives_low,
  5.45 / 10.73 ps at ss_cold and 2.92 / 5.63 ps at ff_passives_high (schematic), and the blocks
  bench at ff_hot_low meets both step rows. The other benches were not rerun at the crossings
  after this change. Code 0 moved by 0.10 ps at most.
- **ZQ fast update and its checks.** The fast update misses 16 clocks at three crossings, as it does
  at ss, and at ff_passives_high the codes do not come back after the supply returns at a +15 mV
  comparator offset, in each of the 42 phases. Both rows stay open in signoff/pending with the
  crossing figures added.
- **ZQ replay at ff_hot_low.** The logic's comparator trace replayed on the transistor replica,
  bridge and comparator differs from the model in 5 clocks (4 at +45 mV from clock 56, 1 at
  -45 mV at clock 21), against 0 to 1 at the locked corners. The row stays open in signoff/pending.

Every other row was met at every crossing.
