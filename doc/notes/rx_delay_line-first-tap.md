# The step at the first change of tap

## Failure

At ff transistors with 100 C and 0.665 V the blocks bench missed both step rows, at the change
from code 7 to 8, which is the change from tap 0 to tap 1. Full rate gave 6.44 ps rising and
6.06 ps falling against 6 ps, half rate 11.81 and 12.40 ps against 12 ps. Every other change of
tap there was at most 5.69 and 9.75 ps (blocks, ff with temp=100 and vdd=0.665, commit 6b1c935,
schematic).

We then ran the same deck at the three locked corners and four crossed ones. At ss with
rspread, cspread at 0.85 and rref at 237.6 ohm ("ss, low RC" below) every change of tap was too
long, not only the first. The full-rate step reached 6.77 ps at code 103 to 104 and the half-rate
step 12.46 ps at code 39 to 40, with 16.22 ps at code 7 to 8.

## Cause

There are two causes, and both come from how the fine steps and the cells spread apart.

- Tap 0 enters at the mux gate, so the slow edge of `in` under its fine loads drives the mux
  inverter directly. At every other tap, `in` passes an entry gate and a whole cell, and the cell
  restores the edge before it reaches the mux gate. The fine loads therefore give tap 0 a fine
  range of its own. At ss with low RC and half rate, codes 0 to 7 span 47.4 ps and codes 8 to 15
  span 51.8 ps on the rising edge. At ss and full rate it is the other way round, 33.0 against
  30.8 ps. The change from tap 0 to tap 1 is the coarse step less that fine range, so at half
  rate it came out 0.8 to 3.8 ps above the largest other change of tap at every corner. At full
  rate it was 0.8 ps above them at ff, and -0.60 ps against up to 1.42 ps at ss (probes of `in`,
  the cell nodes, `mux` and `mux_b` at codes 0, 7, 8, 15 and 16, ss, ss with low RC and ff with
  100 C, commit 6b1c935).
- The fine loads are capacitors that cspread scales in full, while a cell's load is mostly
  junction and gate, which cspread leaves alone. From ss to ss with low RC the coarse step from
  tap 1 to tap 2 shrank by 6% (30.05 to 28.15 ps) and the fine range by 24% (30.75 to 23.38 ps),
  both at full rate on the rising edge. A cell is worth about 6.8 fine steps at ss, 8.4 at ss
  with low RC and 9.1 at ff with 100 C, so the changes of tap are longest at those two corners.

## Fix

- Chalf_tap15, the half-rate load on tap15, went from 18 to 13.5 fF. This shortens tap 1 and all
  later taps by the same amount at half rate only, and brings the step from code 7 to 8 in line
  with the other changes of tap.
- Every fine unit grew by 5.5% at full rate and by 5% at half rate, except the half-rate c1
  loads, which grew by 2%. The larger units centre the change of tap between ss at 0 C, where it
  steps back, and ss with low RC, where it is longest. The c1 loads stay smaller because the c1
  step is the largest fine step at ss and half rate (11.83 ps with a 5% rise).

Nothing on the code-0 path changed. The larger fine capacitors hang behind switches that are off
at code 0, so code 0 moved by 0.01 to 0.03 ps at full rate and 0.03 to 0.10 ps at half rate.

## Attempts

All runs are of benches/delay_line.sp through scripts/delay_line.py (sweep_range and figures)
with the corner's header as signoff writes it and the cells of the blocks bench. The only change
is that the rx_delay_line under test was swapped in. All figures are from the schematic. "Codes"
lists the codes run at each rate. "44 codes" is the blocks bench's set, the first and last cells
and both codes of every change of tap. Steps are the rising and falling edge, in ps.

| Attempt | Chalf_tap15 | Fine units, full / half rate | Corner | Codes | Step 7 to 8, full | Step 7 to 8, half | Largest other step of the codes run, full / half |
|---|---|---|---|---|---|---|---|
| Starting point | 18 fF | as before | ss, low RC | 44 codes | 6.39 / 6.42 | 14.08 / 16.22 | 6.77 / 12.46 |
| A | 12 fF | +5% / +4% | ss, low RC | 0 to 8, 23 and 24, 119 to 127 | 5.18 / 5.23 | 8.39 / 9.46 | 5.59 / 11.51 |
| A | 12 fF | +5% / +4% | ss | same | -2.16 / -1.49 | -2.22 / -0.21 | 5.75 / 11.57 |
| A | 12 fF | +5% / +4% | ff, 100 C, 0.665 V | same | 5.73 / 5.27 | 8.43 / 8.20 | 5.01 / 9.07 |
| C | 15 fF | +5.5% / +5% | ss, low RC | same | 5.06 / 5.11 | 9.82 / 11.39 | 5.50 / 10.31 |
| C | 15 fF | +5.5% / +5% | ss | same | -2.31 / -1.62 | -0.73 / 2.02 | 5.77 / 11.83 |
| C | 15 fF | +5.5% / +5% | ss, 0 C | same | -2.61 / -3.17 | -0.71 / -0.33 | 5.45 / 11.18 |
| D | 13.5 fF | +5.5% / +5% | ss, low RC | 44 codes, half rate | | 8.99 / 10.26 | - / 10.99 |
| E (kept) | 13.5 fF | +5.5% / +5%, c1 +2% | ss, low RC | 44 codes, half rate | | 9.23 / 10.51 | - / 11.22 |
| E (kept) | 13.5 fF | +5.5% / +5%, c1 +2% | ss | 0 to 8, 119 to 127, half rate | | -1.37 / 1.02 | - / 11.40 |

A shortened the first tap at half rate too much, to -2.22 ps at ss, so C took a load between the
two. C left 11.83 ps for the c1 step at ss and half rate, which E took down to 11.40 ps at the
cost of 0.2 ps on every half-rate change of tap. Between A and C the half-rate steps at ss with
low RC moved by more than the 1% in the units explains (11.51 to 10.31 ps at code 24). The deck's
2 ps time step moves a single step by a few tenths of a ps, so we judged each attempt on the 44
codes and not on one step.

## Before and after

44 codes a rate at each corner. "Before" is commit 6b1c935, "after" is commit 79456e9. The step
from code 7 to 8 is given rising / falling, the other figures are the worse edge. "Back" is the
largest fall in delay for a higher code.

| Corner | Rate | Code 0 | Reach | Largest step | Step 7 to 8 | Largest other change of tap | Back |
|---|---|---|---|---|---|---|---|
| tt | full | 38.61 → 38.63 | 341.39 → 342.25 | 3.37 → 3.56 | 3.34 / 2.68 → 2.25 / 1.54 | 3.37 → 2.51 | 0 → 0 |
| tt | half | 44.38 → 44.45 | 765.79 → 765.43 | 8.71 → 6.70 | 7.87 / 8.71 → 4.36 / 4.10 | 6.48 → 5.40 | 0 → 0 |
| ss | full | 51.24 → 51.27 | 482.04 → 483.31 | 5.48 → 5.77 | -0.60 / -0.12 → -2.32 / -1.63 | 1.42 → 2.14 | 0.70 → 2.32 |
| ss | half | 58.79 → 58.89 | 1193.36 → 1192.29 | 11.46 → 11.40 | 4.70 / 7.96 → -1.38 / 1.02 | 5.33 → 3.84 | 0.04 → 1.38 |
| ff | full | 30.62 → 30.64 | 252.12 → 252.68 | 5.54 → 4.86 | 5.54 / 5.01 → 4.86 / 4.30 | 4.76 → 4.22 | 0 → 0 |
| ff | half | 34.83 → 34.90 | 507.52 → 507.36 | 9.53 → 7.29 | 9.53 / 9.52 → 7.29 / 6.64 | 7.73 → 7.02 | 0 → 0 |
| ff, 100 C, 0.665 V | full | 36.04 → 36.07 | 306.49 → 307.16 | 6.44 → 5.66 | 6.44 / 6.06 → 5.66 / 5.19 | 5.69 → 5.01 | 0 → 0 |
| ff, 100 C, 0.665 V | half | 40.95 → 41.03 | 618.74 → 618.21 | 12.40 → 8.95 | 11.81 / 12.40 → 8.87 / 8.86 | 9.75 → 8.95 | 0 → 0 |
| ss, 0 C | full | 48.61 → 48.63 | 454.60 → 455.87 | 5.18 → 5.45 | -0.96 / -1.54 → -2.62 / -3.18 | 2.13 → 3.55 | 2.13 → 3.55 |
| ss, 0 C | half | 55.83 → 55.85 | 1123.49 → 1122.82 | 10.80 → 10.73 | 4.20 / 5.81 → -1.14 / -1.38 | 2.36 → 1.09 | 0 → 1.38 |
| ss, low RC | full | 50.66 → 50.70 | 448.68 → 449.79 | 6.77 → 5.63 | 6.39 / 6.42 → 5.05 / 5.11 | 6.77 → 5.63 | 0 → 0 |
| ss, low RC | half | 57.58 → 57.71 | 965.14 → 963.28 | 16.22 → 11.21 | 14.08 / 16.22 → 9.22 / 10.50 | 12.46 → 11.21 | 0 → 0 |
| ff, high RC | full | 30.97 → 30.98 | 269.25 → 269.99 | 2.82 → 2.92 | 2.14 / 1.22 → 1.31 / 0.29 | 2.10 → 1.42 | 0 → 0.08 |
| ff, high RC | half | 35.48 → 35.51 | 621.07 → 621.04 | 5.58 → 5.63 | 4.91 / 4.55 → 2.14 / 0.94 | 4.10 → 3.10 | 0 → 0 |

"ss, 0 C" keeps 0.665 V and ss's passives. "ss, low RC" is ss with rspread and cspread at 0.85
and rref at 237.6 ohm, and "ff, high RC" is ff with both at 1.15 and rref at 242.4 ohm. Both step
rows and both reach rows are met at all seven.

The blocks bench itself at the failing corner (`signoff sim signoff/tolzq.toml blocks --corner ff
--at temp=100 --at vdd=0.665`, commit 79456e9, schematic) met all four strobe rows with the same
figures: step 5.66 and 8.95 ps, reach 307.16 and 618.21 ps, code 0 at 36.07 and 41.03 ps.

The read bench at ss (`signoff sim signoff/tolzq.toml read --corner ss`, commit 79456e9,
schematic) read 168 of 168 bits with no error, no extra nibble and both fixed words right. The
logic trained code 2 and a gate of 7 UI on the model, as before. Against the CI run in
doc/lane.md, the read window is 0.657 UI (39.7 / 42.4 ps, was 39.3 / 42.8 ps), the margin
110.1 mV (was 109.4 mV) and code 0 through the channel 59.6 ps, unchanged.

The blocks bench at tt (`signoff sim signoff/tolzq.toml blocks --corner tt`, commit 79456e9,
schematic) met every row but model_parameters_drift, at 0.30% from strobe_full_code7_fall_ps.
Only the 176 strobe figures differed from the committed tt file, so
tests/cases/model_parameters_tt.txt is now that run's file.

The logic bench on the new file (`signoff sim signoff/tolzq.toml logic`, commit 0e1a9c8) ran its
21 cases and the reset test with no failure.

## Open points

- The margins are thin. The largest fine step at ss is 5.77 ps at full rate and 11.40 ps at half
  rate, and the changes of tap with low RC at ss reach 5.63 and 11.21 ps. The units cannot grow or
  shrink much further without one of them failing.
- The line now steps back at ss, by up to 2.32 ps at full rate, and by 3.55 ps at ss with 0 C.
  No row bounds a step back.
- At full rate the step from tap 0 to tap 1 still follows the corner differently from the other
  changes of tap, as the first cause has it. It is 0.65 ps above them at ff, with or without
  100 C, and the deepest step back at ss (-2.32 ps).
- A lasting fix is fine loads whose capacitance follows the cells, such as gate capacitance of
  the kit's FinFETs in place of part of each capacitor. The read training would then see the same
  ratio of cell to fine step at every corner.
