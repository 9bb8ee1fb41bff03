# Driver edge rate and rise-fall skew

## Edges too fast

The first segment gates had their turn-on transistors at a sixth of the segment (pull-up NAND
stack) and half the segment (pull-down NOR stack). The pad's incident step at tt had 20-80% times
of 15 ps rising and 11 ps falling, against the 25 to 35 ps we aim for at 125 ps UI. We had assumed
that the pad edge follows the gate ramp. With a resistor share of 72 to 75% the leg current
saturates early in the gate ramp, so the pad edge is only about half the gate's 20-80% time.

## Skew over the corners

With the edge set by weak transistors, the pad's falling edge came 6 ps after the rising edge at
tt and ff, and 17 ps after it at ss. The pull-down gate is charged by a PMOS stack and the pull-up
gate discharged by an NMOS stack. At ss the PMOS ramp slows more, and its slow tail near the
0.665 V rail holds the NMOS below the gate voltage it needs at 100 °C. DQ has no duty corrector,
and the write budget leaves 5 ps for pull-up and pull-down skew.

The fix was a ramp resistor between each turn-on stack and its gate, so that the ramp is an RC of
resistor and gate capacitance on both sides and the two edges track. The leg now has one gate per
side for all five segments, so it has one ramp resistor per side (2 kohm pull-up, 4.2 kohm
pull-down). The NOR2 PMOS stack is 32 fins against 12 for the NAND2 NMOS stack so that both ramps
start together.

## Spread over the corners

With a plain RC ramp per side, the pad edge spans 16 ps at ff to 31 ps at ss (plain-ramp column
below). The resistor is 15% slower at ss and 15% faster at ff, and the FinFETs move the same way.
At ss the pad reaches 80% of its step only when the gate has covered about 77% of its swing, deep
in the RC tail, against about 71% at ff (pull-up, same runs). With a ratio near 2, no single ramp
puts both ends inside 25 to 35 ps, and none of the stack and resistor sizes we tried did.

The trim code tracks the same spread, so it is used to correct it. Each gate carries a capacitor
that is switched in while trim bit 3 of its side is clear (codes 0 to 7, which covers tt and ff),
5 fF on the pull-up gate and 1.8 fF on the pull-down gate. The pull-up switch is an NMOS and the
pull-down switch a PMOS, so each passes only the part of the gate swing in which the segments turn
on. A 1 Mohm resistor in parallel with each switch keeps the load from floating while it is off
(see tx_leg-floating-nodes.md). A second load on bit 2 would also separate ff from tt, but it costs
18 more instances, and ff stays about 3 to 5 ps below the band.

The predriver's pull-down path then lagged by 3 to 5 ps, because the wider NOR2 stacks put 27 fF
on gpd against 18 fF on gpu. The pd_set stack went from 6 to 8 fins, the pd_b buffer from 4 to 5
and the gpd NMOS from 16 to 20, which brings the two paths within 1 ps.

## Results

| Corner | Codes (pu, pd) | Rise in to pad (ps) | Fall in to pad (ps) | Rise 20-80% (ps) | Fall 20-80% (ps) | Plain ramp, rise and fall 20-80% (ps) |
|---|---|---|---|---|---|---|
| tt | 6, 6 | 81.0 | 81.2 | 34.1 | 34.1 | 22.1, 23.4 |
| ss | 12, 11 | 98.2 | 97.5 | 31.3 | 29.3 | 31.3, 29.3 |
| ff | 2, 2 | 67.7 | 66.9 | 22.2 | 20.2 | 16.0, 16.0 |

| Corner | Pad swing (V) | Far end swing (V) | Crowbar peak (uA) | Crowbar charge per edge (fC) | Energy per bit (pJ) |
|---|---|---|---|---|---|
| tt | -0.063 to 0.788 | -0.101 to 0.741 | 5.4 | 0.02 | 0.155 |
| ss | -0.056 to 0.742 | -0.100 to 0.718 | 5.2 | 0.17 | 0.137 |
| ff | -0.083 to 0.868 | -0.096 to 0.775 | 7.9 | 0.03 | 0.178 |

The figures are from the schematic, in a dev transient of tx_predriver, tx_driver (5 unit legs
on) and pad_esd into an ideal lossless 50 ohm line of 170 ps with 0.5 pF at the far end, at
`.tran 3p 7n uic`. Two kit-size inverters drive the predriver from a 15 ps source, and the
pattern is eight zeros, eight ones and eight zeros, then 32 bits of PRBS7. Delay is from the
predriver input at vdd/2 to the middle of the pad's incident step. The plain-ramp column is the
same deck with both edge loads removed and 8 PRBS bits, and at ss it equals the design because
bit 3 is set there. Crowbar is the smaller of the summed FinFET channel currents of the two sides
of leg 0, whose peak current is 1.8 to 2.0 mA. Energy is the charge from the predriver and driver
supply over the PRBS bits, times vdd.

## Caveat

The edge rate stepped where trim bit 3 changed. At tt, code 8 instead of 6 gave 21.1 ps and
21.0 ps edges and moved the pad 3.5 ps (rise) and 4.6 ps (fall) earlier, in the same deck. A fast
ZQ update that crossed code 7 and 8 would have moved DQ and DQS together, because both use the
shared codes.

## Superseded

The ramp resistors and the edge loads are gone (tx_driver-transition-1.md). They set a 25 to
35 ps pad edge, but the driver's output impedance against time on the forced-pad bench showed
what the 20-80% edge hid: with the predriver's interlock, the output was above 100 ohm for 43 to
47 ps of every transition at tt and took 132 to 138 ps to settle within 48 ohm ±10%, and the
reflection from the open far end lands in that window. The eye at ss was 159 mV and 0.41 UI.

The segment gates are now driven rail to rail and both sides overlap for a few ps. The pad edge is
set by the pad capacitance and the line, and no longer depends on the trim code, so the step at
bit 3 is gone too. The faster edge costs no eye on this channel.

| Corner | Codes (pu, pd) | Pad incident edge, 20-80% (ps) | Eye at the DRAM input | Ones against zeros at the DRAM input |
|---|---|---|---|---|
| tt | 6, 6 | 14.0 | 323.6 mV, 0.719 UI | 2.1 ps narrow |
| ss | 12, 11 | 16.2 | 309.1 mV, 0.719 UI | 2.3 ps narrow |
| ff | 2, 2 | 12.4 | 336.3 mV, 0.719 UI | 1.4 ps narrow |

These are the write lane at each corner (`signoff sim signoff/tolzq.toml lane`, schematic, 0
errors in 160 bits), with the design of tx_driver-transition-2.md. The edge is the lane's
pad_edge_2080_ps, taken on the incident step of benches/lane_edge.sp.
