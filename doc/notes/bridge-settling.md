# zq_bridge settling at the logic's timing

## What failed

The logic changes the bridge code, sel and chop one kit-flop delay after the falling edge of the
word clock, and the comparator decides on the next rising edge. At ss that leaves about 400 ps. In
the zq replay at ss, vref was still 1.75 to 3.12 mV from its tap at the first deciding edge after a
change between the two chop phases' flip taps, and five chop-0 decisions went the other way from
the model's (the zq bench note, section "Why the replay differed from the model").

We measured the six-level tree on the settling bench (benches/bridge_settle.sp through
scripts/bridge_settle.py, schematic, the cell at 9434e13 with the same corner headers that signoff
writes). The error is vref at the first deciding edge less its settled level, after each change.

| Corner | 3 to 29, chop 0 to 1 | 29 to 3, chop 1 to 0 | 32 to 0 | 0 to 32 |
|---|---|---|---|---|
| tt | -0.648 mV | +0.282 mV | +0.096 mV | 0.000 mV |
| ss | -3.237 mV | +1.855 mV | +0.733 mV | -0.002 mV |
| ff | -0.097 mV | +0.037 mV | +0.008 mV | 0.000 mV |

The change from 0 to 32 settles, because it moves only the last level (s5). A change that reroutes
every level settles at ss with a time constant of about 122 ps.

## Cause

Every level of the tree passes a tap near VDDQ/2, where an LVT device has little overdrive. One fin
at VDDQ/2 conducts like 18.7 kohm (NMOS) and 29.5 kohm (PMOS) at ss, and 11.2 and 24.3 kohm at tt
(operating points, schematic). Each level's resistance charges the junctions of every node behind
it, so the time constant grows faster than the number of levels. A wider device removes resistance
but adds as much junction (about 0.047 fF a fin with the junction areas, against 0.011 fF without),
which is why doubling the fins or halving the ladder's resistors did not help.

## Fix

Every tap now reaches vref through two switches, with one-hot selects decoded in the cell.

- The pick decoder (NAND3 and inverter, from s2 s1 s0) turns on tap k of each group of eight, so
  each of the four group nodes holds one tap.
- The group decoder (NOR3 for groups 0 and 1, NAND3 for groups 2 and 3, from s5 s4 s3) puts one
  group node on vref. s5 turns every group off and tap 32 on, through an always-on device like a
  pick switch, so codes 32 to 63 still give tap 32.
- Taps 0 to 15 pass on NMOS (4 fins) and taps 16 to 32 on PMOS (6 fins), each on the side with
  the larger drive.
- vmid is tap 16 through two always-on PMOS of the same sizes, so it sees the path of code 16.

A group node keeps its pick while another group is on, so a change of group alone moves only vref.
The pins, the ladder and its 300 uA at tt (210 uW) are unchanged, and so are the taps, which the
bridge taps bench gives to six digits as before. Each code pin drives one inverter and at most four
decoder inputs, about 20 fins of gate, where s0 drove about 86 fins of tree gates before.

We chose the fins on the settling bench at ss for the change from 3 to 29 with chop, taking the
time constant between 10% and 0.1% of the change left (schematic, waveform from the same deck).

| Pick NMOS / PMOS fins | Group NMOS / PMOS fins | Time constant | 0.1% left, before the edge |
|---|---|---|---|
| 2 / 3 | 2 / 3 | 32.6 ps | 145 ps |
| 4 / 6 | 4 / 6 | 28.2 ps | 175 ps |
| 6 / 9 | 6 / 9 | 31.5 ps | 160 ps |
| 4 / 6 | 8 / 12 | 36.9 ps | 110 ps |

With 4 and 6 fins the zq bench measured the errors at the deciding edge below, all under 0.02 mV
(`signoff sim signoff/tolzq.toml zq --corner C`, schematic). What is left is the kickback of the
previous decision, which differs in sign across a change of decision.

| Corner | 3 to 29, chop 0 to 1 | 29 to 3, chop 1 to 0 | 3 to 32 | 32 to 0 | 0 to 32 |
|---|---|---|---|---|---|
| tt | +0.006 mV | -0.006 mV | +0.004 mV | -0.009 mV | +0.004 mV |
| ss | +0.013 mV | -0.010 mV | +0.008 mV | -0.014 mV | +0.007 mV |
| ff | +0.003 mV | -0.004 mV | +0.002 mV | -0.006 mV | +0.002 mV |

A 10 ps step cap gives these edges within 1 uV of a run at 2 ps with reltol=1e-4 (ss). With the
wire loads doubled (cwire of 0.3 fF) the largest error at ss is 0.014 mV, and at ss with 0 C in
place of 100 C it is 0.011 mV (the same deck by hand with the ss header so changed, schematic).

## Kickback

With fewer junctions on vref, the kickback peak on vref through a cycle is higher, but it drains
through two switches before the next edge, and the comparator's residual offset falls. The figures
are from benches/comparator_kickback.sp and the zq bench's offset runs (schematic). The residual
with six levels is the zq bench's on the copy of the tree that the zq bench note describes.

| Figure | tt | ss | ff |
|---|---|---|---|
| Peak on vref through a cycle, six levels / two | 6.9 / 8.9 mV | 5.9 / 8.0 mV | 7.7 / 9.9 mV |
| Left on vref at the next edge, zq selected, six levels / two | 0.15 / 0.02 mV | 0.35 / 0.03 mV | 0.06 / 0.01 mV |
| Input within 0.25 mV after the worst tap change, clock stopped, six levels / two | 403 / 178 ps | 518 / 238 ps | 313 / 138 ps |
| comparator_residual_mv, six levels / two | 2.24 / 1.57 mV | 2.24 / 1.55 mV | 2.54 / 1.58 mV |

## Cost

The cell holds 140 transistors against 96, most of them in the decoders. One run of
benches/comparator_offset.sp at tt took 10.2 CPU-s against 7.6 with the six-level tree, run one
after the other on the same machine. The settling bench itself takes 9 to 16 CPU-s a corner.
