# Junction areas on the read path

## Change

Every FinFET of rx_dqs_buffer, rx_delay_line and rx_deser2 now carries adej, asej, pdej and psej
of its fin count times one fin's source or drain, as rx_slicer and the write path do
(doc/notes/junction-areas-write-path.md). rx_vref has no FinFET. With the areas alone the strobe
path became far too slow at code 0, so rx_delay_line was rebuilt around a different tap
selection (attempt 3 below) and rx_dqs_buffer was resized. rx_deser2 needed no change.

All figures are from the schematic. "Blocks" is `signoff sim signoff/tolzq.toml blocks`
(benches/delay_line.sp, 44 codes a rate), "read" is the read bench, "sweep" is
benches/delay_sweep.sp at code 0 through the channel and "deser" is benches/deser_burst.sp.
"Selected codes" are runs of benches/delay_line.sp at a few codes.

## What broke

With the areas and no other change, code 0 at ss went from 47.3 to 81.2 ps from the pad to
dqs_d and from 54.9 to 91.8 ps through the channel (selected codes and sweep, ss). The read can only
centre the strobe if code 0 stays below UI/2 (62.5 ps) through the channel. The cells also
slowed against the fine steps, so the full-rate step from code 7 to 8 grew to 16.7 ps (selected
codes, ss). rx_deser2 read 32 of 32 bits at ss with ui=250p delay=1.2n, with 152 ps of reset
hold against 170 ps before (deser, ss).

The code-0 path, pad rising to dqs_d at ss (selected codes):

| Stage | Before | Areas only | After |
|---|---|---|---|
| pad to pad_b (receiver) | 8.8 ps | 12.1 ps | 9.6 ps |
| pad_b to in (receiver output) | 9.0 ps | 15.5 ps | 12.5 ps |
| in to mux_b (tap select and mux inverter) | 19.7 ps | 40.1 ps | 17.0 ps |
| mux_b to pass | 3.0 ps | 3.9 ps | 3.8 ps |
| pass to dqs_d | 6.7 ps | 9.7 ps | 8.3 ps |
| Total | 47.2 ps | 81.2 ps | 51.2 ps |

Taking the areas off one group of devices at a time showed where the time went: 17 ps in the
two-level tree of transmission gates, 6 ps each in the fine-load switches and in rx_dqs_buffer,
4 ps in the mux inverter and the output split (selected codes, ss). Every quad node carried the
junctions of five gates and mux those of four, so the tree costs about the same at any gate
width: 2, 4 and 6 fins gave code 0 within 1.5 ps of each other.

## Attempt 1: sizing on the tapped line

We doubled and then tripled rx_dqs_buffer, used 5-fin first-level and 3-fin second-level gates,
halved the fine-load switches and enlarged the output stage. Code 0 at ss came to 63.6 ps from
the pad to dqs_d and 72.3 ps through the channel (selected codes and sweep, ss), still 10 ps past
UI/2, and that before the fine loads were rescaled for the stronger buffer. With the tree's
junctions taken off as well it was 52.8 ps, so sizing alone cannot reach the target.

## Attempt 2: tap 0 past the first level

A single gate from in to mux for tap 0 brought code 0 at ss to 47.1 ps from the pad and 55.9 ps
through the channel (selected codes and sweep, ss). Every other tap still passed both levels.
With the buffer at 1.5 times, they lagged tap 0 by 27.3 ps at ss, 20.4 ps at tt and 15.6 ps at
ff against cells of 42.6, 27.5 and 18.6 ps, with 3.5 ps between the edges (selected codes). The
first cell would have had to shrink by more than half, and the lag does not follow the cells
over the corners, so the step from code 7 to 8 could not be held within 6 ps.

## Attempt 3: the line entered at the coded cell

The tap is now chosen where in enters the chain instead of where the chain leaves it. Each of
the fifteen cells starts with a two-way gate: the entry gate passes in, the through gate the
previous cell's output. Tap t enters at cell 16-t and tap 0 at the mux gate, so code 0 passes a
single gate between in and the mux inverter whatever the code, and each tap adds one whole
cell. The sixteen one-hot pick lines come from the existing pick_low and pick_high lines. The
cells before the entry stay at their idle levels, so s and tap keep the levels that
benches/delay_line.sp sets, and the bench's initial state lost the tree nodes and took both
half-rate feet of every cell.

rx_dqs_buffer's NAND became 16 fins with a 1-fin gate pull-up (it only holds pad_b while the
gate is shut), and its output 16 to 12. The fine loads grew with the buffer, their switches
carry 1.5 times the former on-resistance to keep their junction small, and the mux inverter
became 15 to 11 so that both edges see the same fine steps.

Junction capacitance does not scale with cspread, so the cells now spread less over the corners
than the fine steps: a cell is worth about 7 fine steps at ss and 10 at ff. Cfix, mostly 0.54
to 0.64 fF, places every change of tap between -0.7 ps at ss and 5.5 ps at ff. Through gates of
2 NMOS fins and 2 or 3 PMOS fins in turn keep the rising and falling delay at code 127 within
6 ps of each other at ss and 5 ps at ff at full rate.

The first blocks run at ss kept the half-rate load on one node of each cell, alternately s and
tap, as before. The fine range then depended on which kind of cell in entered, and the half-rate
step at each change of tap alternated between 2.4 and 15.1 ps (blocks, ss, 15.12 ps). With an
equal load (5.2 fF) on both nodes of every cell, every cell is alike, and the largest half-rate
step at ss is 11.46 ps, a fine step within the last tap (blocks, ss). tap15 drives the mux gate
with a 14 to 10 inverter and carries 18 fF at half rate, which places the step from tap 0 to
tap 1 with the others at both rates.

## Before and after

Every row named for the read path is met at tt, ss and ff. The half-rate step row, open before
at 14.48 ps, is met at 11.46 ps, and the line no longer steps back at half rate.

Blocks bench (44 codes a rate), rising / falling edge where two figures are given:

| Figure | Corner | Before | After |
|---|---|---|---|
| Code 0, full / half rate | ss | 47.37 / 52.36 ps | 51.24 / 58.79 ps |
| Code 0, full / half rate | tt | 37.37 / 40.91 ps | 38.61 / 44.38 ps |
| Code 0, full / half rate | ff | 30.70 / 33.44 ps | 30.62 / 34.83 ps |
| Reach, full / half rate (at least 245 / 495 ps) | ss | 580.65 / 1267.40 ps | 482.04 / 1193.36 ps |
| Reach, full / half rate | tt | 376.87 / 796.30 ps | 341.39 / 765.79 ps |
| Reach, full / half rate | ff | 255.24 / 509.90 ps | 252.12 / 507.52 ps |
| Largest step, full / half rate (at most 6 / 12 ps) | ss | 5.12 / 14.48 ps | 5.48 / 11.46 ps |
| Largest step, full / half rate | tt | 4.80 / 8.86 ps | 3.37 / 8.71 ps |
| Largest step, full / half rate | ff | 4.68 / 8.56 ps | 5.54 / 9.53 ps |
| Largest step back, full / half rate | ss | 0 / 14.48 ps | 0.70 / 0.04 ps |
| Largest step back, full / half rate | tt | 0 / 6.55 ps | 0 / 0 ps |
| Largest step back, full / half rate | ff | 0 / 2.01 ps | 0 / 0 ps |
| Code 127 less code 0, rising / falling, full rate | ss | 580.6 / 581.7 ps | 488.0 / 482.0 ps |
| Code 127 less code 0, rising / falling, full rate | ff | 255.2 / 257.4 ps | 252.1 / 256.3 ps |
| Bench CPU | ss / tt / ff | 480 / 338 / 371 s | 501 / 342 / 404 s |

Read bench, 168 bits:

| Figure | Corner | Before | After |
|---|---|---|---|
| Errors, last nibble, fixed words | tt / ss / ff | 0, 0, 0 at each | 0, 0, 0 at each |
| Delay code, strobe delay through the channel | tt | 7, 61.75 ps | 6, 61.79 ps |
| Delay code, strobe delay through the channel | ss | 2, 63.73 ps | 1, 63.27 ps |
| Delay code, strobe delay through the channel | ff | 14, 62.05 ps | 14, 63.33 ps |
| Code 0 through the channel (below 62.5 ps) | tt / ss / ff | 42.00 / 54.90 / 34.08 ps | 44.45 / 59.56 / 35.01 ps |
| Window (early / late of the clock) | tt | 0.6785 UI (35.84 / 48.97 ps) | 0.6824 UI (35.80 / 49.50 ps) |
| Window | ss | 0.6605 UI (35.75 / 46.82 ps) | 0.6553 UI (34.69 / 47.22 ps) |
| Window | ff | 0.6956 UI (37.64 / 49.31 ps) | 0.7005 UI (38.92 / 48.64 ps) |
| Margin beyond ±45 mV | tt / ss / ff | 113.92 / 102.79 / 125.52 mV | 113.85 / 100.68 / 127.60 mV |
| Bench CPU | tt / ss / ff | 419 / 374 / 478 s | 526 / 398 / 540 s |

rx_deser2 in benches/deser_burst.sp, 32 bits a burst, before / after (the bits before, then
after). Every run reads 64 of 64 bits, and the reset is released 12 to 17 ps after the gate opens.
The reset timer and the register clock are a little slower with the areas. The smallest
figures, 32.7 ps of setup at ff and 39.2 ps of even-slicer hold at ss, are still far from zero,
so the cell was left as it was.

| Corner | ui | delay | Bits, burst 1 / 2 | Setup at clk_rd | Odd slicer margin | Even hold | Reset timer | Held | Release margin | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 125p | 100p | 32 / 32, 32 / 32 | 92.4 / 88.2 ps | 51.1 / 67.5 ps | 55.7 / 39.2 ps | 577 / 595 ps | 898 / 880 ps | 336 / 333 ps | 102 / 134 s |
| ss | 125p | 550p | 32 / 32, 32 / 32 | 92.4 / 88.2 ps | 51.1 / 67.5 ps | 55.7 / 39.2 ps | 577 / 595 ps | 448 / 430 ps | 786 / 783 ps | 99 / 130 s |
| ss | 250p | 100p | 32 / 32, 32 / 32 | 92.6 / 88.4 ps | 50.8 / 67.3 ps | 181.2 / 164.7 ps | 580 / 598 ps | 1270 / 1252 ps | 586 / 583 ps | 157 / 219 s |
| ss | 250p | 1.2n | 32 / 32, 32 / 32 | 92.6 / 88.4 ps | 50.8 / 67.3 ps | 181.2 / 164.7 ps | 580 / 598 ps | 170 / 152 ps | 1686 / 1683 ps | 123 / 215 s |
| ff | 125p | 100p | 32 / 32, 32 / 32 | 34.7 / 32.7 ps | 26.2 / 34.2 ps | 89.2 / 81.2 ps | 352 / 363 ps | 1122 / 1111 ps | 340 / 338 ps | 110 / 119 s |
| ff | 125p | 550p | 32 / 32, 32 / 32 | 34.7 / 32.7 ps | 26.2 / 34.2 ps | 89.2 / 81.2 ps | 352 / 363 ps | 672 / 661 ps | 790 / 788 ps | 114 / 114 s |
| ff | 250p | 100p | 32 / 32, 32 / 32 | 34.7 / 32.7 ps | 26.1 / 34.1 ps | 214.3 / 206.3 ps | 352 / 363 ps | 1497 / 1486 ps | 590 / 588 ps | 157 / 201 s |
| ff | 250p | 1.2n | 32 / 32, 32 / 32 | 34.7 / 32.7 ps | 26.1 / 34.1 ps | 214.3 / 206.3 ps | 352 / 363 ps | 397 / 386 ps | 1690 / 1688 ps | 139 / 173 s |

## Figures at tt

The tables above give tt only in part. The blocks bench at tt (benches/delay_line.sp, 44 codes a
rate, schematic) gives these delays from the DQS pad through rx_dqs_buffer to out, rising /
falling edge. The line is monotonic at both rates.

| Figure | Full rate | Half rate |
|---|---|---|
| Code 0 | 38.3 / 38.6 ps | 43.5 / 44.4 ps |
| Code 127 | 379.7 / 382.5 ps | 809.3 / 817.7 ps |
| Largest step | 3.37 / 3.36 ps | 7.87 / 8.71 ps |

rx_deser2 at tt (deser, ui=250p delay=1.2n) gives clk_rd 169 ps after the strobe edge with r0 to
r3 set up 54 ps before it. The reset comes 481 ps after the last falling edge of dqs_d and is
released 14 ps after the gate opens. These tt figures were recorded with commit 178c137, and the
runs are not otherwise recorded.

## Cost

rx_delay_line has 342 devices against 209, most of them static: the entry and through gates,
the sixteen pick lines and the second half-rate foot of every cell. The blocks bench took 4 %
more CPU at ss and 9 % more at ff, the read bench 6 to 26 %, on a machine shared with other
simulations.

## Open points

- Code 0 through the channel at ss is 59.56 ps, 2.9 ps under UI/2 (read, ss).
- The steps have less room than before: 5.54 ps at ff at full rate, 11.46 ps at ss at half rate,
  and the full-rate reach at ff is 252.12 ps against 245 ps (blocks, ff and ss). Every code at
  ss (benches/delay_line.sp, 128 codes a rate, 1739 s of CPU) gives the same 5.48 ps at full
  rate and 11.54 ps at half rate, a fine step within tap 10, against the 11.46 ps of the 44
  codes. tt and ff were not swept code by code.
