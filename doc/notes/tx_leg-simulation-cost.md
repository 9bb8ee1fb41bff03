# Driver simulation cost

## What failed

The first leg held 92 transistors, most of them static decode: an AND of en_pu and each trim bit
feeding a NAND2 per pull-up segment. Folding the static inputs into NAND3 segment gates brought it
to 76, but every segment still had its own gate driver. BSIM-CMG through OSDI costs the same per
instance and Newton iteration whatever the fin count, and a static gate costs as much as a
switching one. The nine legs and the predriver held 708 instances, about twice what the write lane
can afford in one ngspice thread.

## Fix

Each leg now has one gate driver per side, and it drives the FinFETs of all five segments of that
side. The pull-up gate is a NAND2 of gpu and en_pu, the pull-down gate a NOR2 of gpd and en_pd_b,
each with its ramp resistor. A trim segment is selected by a static switch between the rail and its
FinFET, gated by its trim bit. The switches are wide, four times the segment FinFET on the pull-up
and six times on the pull-down, because only their on-resistance matters and it eats into the
resistor share.

A PMOS switch needs the inverted pull-up bit and the NOR2 needs the inverted pull-down enable. The
register that holds the trim code and the leg enables has both polarities, so the complements are
ports rather than an inverter in every leg.

| tx_leg port | tx_driver port | Asserted | Use |
|---|---|---|---|
| gpu | gpu | high | pull-up on |
| gpd | gpd | low | pull-down on |
| en_pu | lpu0 to lpu8 | high | pull-up of the leg enabled |
| en_pd_b | lpdb0 to lpdb8 | low | pull-down of the leg enabled |
| tpb0 to tpb3 | tpb0 to tpb3 | low | pull-up trim bit set, shared by all legs |
| tn0 to tn3 | tn0 to tn3 | high | pull-down trim bit set, shared by all legs |

Note that tx_driver keeps 31 ports, but lpdb and tpb have the opposite sense of the lpd and tp ports
they replace. A deck written for the old ports still parses and drives the wrong levels.

## Result

A leg now holds 28 instances (4 in each gate driver, 10 segment FinFETs, 8 trim switches and the 2
edge-load switches of tx_leg-edge-rate.md), so the nine legs and the predriver hold 276. The
switches lower the smallest resistor share from 75% and 72% to 69% and 67% at tt, and the segment
resistors were refitted to keep code 6 at 240 ohm.

| Corner | Code near 240 ohm (pu, pd) | Impedance there (ohm) | Code 0 and 15 against code 6, worst side | Worst linearity | Smallest resistor share |
|---|---|---|---|---|---|
| tt | 6, 6 | 240.0, 240.0 | 0.723 and 1.415 | 2.6%, 4.1% | 68.9%, 67.3% |
| ss | 12, 11 | 236.2, 238.4 | 0.727 and 1.409 | 4.3%, 6.1% | 62.2%, 62.8% |
| ff | 2, 2 | 241.7, 245.1 | 0.721 and 1.418 | 1.7%, 2.9% | 71.9%, 69.1% |

These are the schematic in benches/leg_dc.sp at each corner, pull-up first, with conductance
ratios and the worst linearity and share over all sixteen codes. One LSB is 4.6% of the code-6
conductance at tt. At the ff code it is 5.7% of that code's conductance, as in the first cut,
because the base and the LSB keep their sizes. The half-strength leg (half=1) reads 480.0 and
479.9 ohm at code 6 at tt in a dev copy of the same deck.

| Dev transient at tt | 76 per leg | 28 per leg |
|---|---|---|
| CPU per ns of simulated time | 11.2 to 14.0 s | 3.4 to 4.5 s |
| Newton iterations for 7 ns | 10142 | 10040 |

Both are the schematic in a dev transient at tt: tx_predriver, tx_driver with 5 unit legs on at
code 6, and pad_esd into an ideal lossless 50 ohm line of 170 ps with 0.5 pF at the far end. Two
kit-size inverters drive the predriver from a 15 ps source, the pattern is 24 bits of isolated edges
and 32 bits of PRBS7 (7 ns), and the run is `.tran 3p 7n uic` in one thread. CPU is the user time
of ngspice on a shared machine, and each range covers three runs. The iteration count hardly moves,
so the cost follows the instance count. The write lane itself was not run.

## Since

The ramp resistors and the two edge-load switches went with the driver's transition rework
(tx_driver-transition-1.md), so a leg now holds 26 FinFETs and the nine legs 234.
