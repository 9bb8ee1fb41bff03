# Half-rate bank and longer reach

The line now has fifteen cells of two inverters (taps tap1 to tap15) and a one-hot two-level tree of
four-way transmission gates. c6 to c3 pick the tap and c2 to c0 switch the fine loads on `in` and
`mux_b`, so a cell is worth eight fine steps. rate_half puts a switched capacitor on one node of
every cell, which doubles the cell, and adds a second set of fine loads, each switched by its bit and
rate_half in series. The code keeps its meaning at both rates, and every step is twice as long at
half rate.

All figures below are from the schematic, taken with benches/delay_line.sp (pad to out at vdd/2,
first rising and first falling strobe edge after the preamble). Runs marked "selected codes" are the
same deck with a list of codes in place of the sweep.

## Starting point

The line before this change (seven cells of four inverters, three-level binary tree, four fine bits,
rate_half unconnected) gave:

| Figure | Rising | Falling | Run |
|---|---|---|---|
| reach at ff | 220.7 ps | 221.4 ps | ff, full rate, codes 0 to 127 |
| code 0 at ss | 50.0 ps | 50.4 ps | ss, full rate, codes 0 to 127 |
| largest step at ss | 4.65 ps | 5.04 ps | ss, full rate, codes 0 to 127 |

## Attempt 1: larger cells and a half-rate bank on the old chain

We kept the seven four-inverter cells, raised Cfix from 2.0 to 2.4 fF and the fine unit from 1.6 to
1.96 fF, and added the half-rate loads (8.8 fF on the first two nodes of every cell) and half-rate
fine copies. Reach at ff was 259.3 and 261.0 ps at full rate and 505.2 and 510.7 ps at half rate, and
code 0 at ss was 56.7 ps (selected codes, ff and ss, both rates).

The fine range no longer matched between the edges. At ss and full rate it was 73.0 ps on the rising
edge and 65.7 ps on the falling edge, so the step from code 15 to 16 was 2.9 ps rising and 8.3 ps
falling, and 12.5 ps falling at half rate (selected codes, ss). With about 35 ps of fine delay on each
of `in` and `mux_b`, neither node settles within the 125 ps half period. At code 15 `in` reached only
0.62 V of 0.665 V before the pad fell (waveform of the same run), so the first falling edge starts
early. More reach with four fine bits needs more than two fine nodes.

## Attempt 2: fifteen short cells and three fine bits

Halving the cells halves the fine range a node must carry (about 17 ps at ss and full rate). Reach
and step balance came out right, with the fine range equal on both edges (35.1 and 35.3 ps at ss,
full rate, selected codes). The four-level binary tree and the off-state half-rate feet pushed code 0
at ss to 61.5 ps (selected codes, ss, full rate), against 62.5 ps allowed. Without any fine load it
was 53.9 ps, and each set of fine feet, full-rate and half-rate, added about 3.8 ps. Half-rate reach
at ff was 471.3 ps (selected codes).

## Attempt 3: one-hot two-level tree

A four-way gate level fed from decoded select lines puts two gates in the code-0 path instead of
four. Code 0 at ss fell to 47.4 ps. Cfix is 2.3 fF, Chalf 9.0 fF, and the fine units 1.9 fF (full
rate) and 2.55 fF (half rate). Full sweeps of 128 codes:

| Corner | Rate | Code 0 (rise / fall) | Code 127 (rise / fall) | Reach (rise / fall) | Largest step (rise / fall) | Smallest step (rise / fall) |
|---|---|---|---|---|---|---|
| ss | full | 47.4 / 47.3 ps | 628.3 / 629.1 ps | 580.9 / 581.7 ps | 5.04 / 5.19 ps | 1.52 / 0.37 ps |
| tt | full | 36.4 / 37.4 ps | 413.4 / 416.3 ps | 377.0 / 378.9 ps | 4.71 / 3.25 ps | 2.25 / 0.94 ps |
| ff | full | 29.6 / 30.7 ps | 284.9 / 288.1 ps | 255.3 / 257.4 ps | 4.63 / 3.73 ps | 1.68 / 1.83 ps |
| ss | half | 51.7 / 52.3 ps | 1324.3 / 1319.7 ps | 1272.6 / 1267.4 ps | 13.45 / 13.26 ps | −10.98 / −14.49 ps |
| tt | half | 39.7 / 40.9 ps | 836.3 / 839.5 ps | 796.6 / 798.6 ps | 8.55 / 8.24 ps | −4.86 / −6.56 ps |
| ff | half | 32.2 / 33.4 ps | 542.2 / 546.2 ps | 510.1 / 512.8 ps | 8.44 / 5.00 ps | −1.51 / −2.02 ps |

At full rate every limit is met and the line is monotonic at all three corners. At code 127 and ss a
4 GHz strobe leaves out with its high time 1.1 ps longer than the pad's and outb with its low time
1.6 ps shorter, the same on the first and the eighth cycle (ten-cycle run of the same deck, ss, full
rate, code 127).

At half rate the reach is met but the step is not. At ss the fine steps are 11 to 13.4 ps and the step
at each change of tap swings from +6 ps to −14.5 ps (code 111 to 112, falling edge). The sweep at ss
shows why. Odd cells carry their half-rate load on their tap, and a loaded tap passes a slow edge
into the tree and the mux inverter.

- A cell into a loaded tap (tap2, tap4 and so on) is 65 to 73 ps, and a cell out of one is 88 to
  92 ps.
- Seven fine steps add about 78 ps on an unloaded tap and 86 ps on a loaded one, against the 7/8 of a
  cell (about 70 ps) that a regular step needs.

With 2 GHz at code 127 and ss, the first cycle leaves 4.0 ps later than the steady cycles and with
its high time 4.6 ps shorter than the pad's; from the second cycle out is within 0.1 ps and outb
within 2.0 ps of the pad's high time (ten-cycle run, ss, half rate, code 127).

## In the blocks bench

CI's blocks bench sweeps 44 codes a rate: the first and last cells whole and both codes of every
change of tap. `make delay-sweep-ss` runs every code, now with junction areas on rx_slicer. At ss
it gives code 0 at 47.4 ps and 52.4 ps, reach 580.7 ps and 1267.4 ps and largest step 5.19 ps and
14.48 ps at full and half rate (schematic, 1113 s of CPU for both rates). The 44 codes give the
same figures except a full-rate step of 5.12 ps, because the largest full-rate step lies inside a
middle cell.

## Open points

- Half-rate step at ss: 13.45 ps against 12 ps, and not monotonic. The next change is to keep every
  half-rate load off the taps (inner nodes only, with the duty drift along the chain checked at ss
  and ff) and to scale the half-rate fine units to 7/8 of the new cell, then sweep at all three
  corners.
- Sweep cost: the line has 209 devices against 118, and the loads (two slicers and rx_deser2) add
  220 more. A 128-code sweep took 408 s of CPU at ss, 339 s at tt and 273 s at ff at full rate, and
  710 s, 566 s and 472 s at half rate, on a machine running about ten simulations on eight cores. Each code runs only until its falling
  output crosses, and 2 ps steps are needed (3 ps moved single steps by up to 0.5 ps).
