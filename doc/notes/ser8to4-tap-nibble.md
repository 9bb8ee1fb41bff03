# Tap nibble of the serialiser

In de-emphasis mode one unit leg of the driver is driven by the inverted previous bit through its
own tx_mux4 and predriver. ser8to4 feeds that mux with a tap nibble, d_tap[3:0], launched on the same
clk_ser edges as d and through the same kind of flops. A tap mux fed from the main nibble would
hold each bit one window longer, and two of its latches would close as their data is relaunched
(DR28).

| Port | Dir | Meaning |
|---|---|---|
| deemph | in | de-emphasis on, a static register level, low after reset |
| d_tap[3:0] | out | tap nibble, bit k leaves in window k+2 of its own tx_mux4 |

## Operation

With deemph low the tap leg works as a fifth bit leg, and d_tap copies d bit for bit. With deemph
high each tap bit is the inverse of the bit that leaves the pin just before the main bit of its
window.

| Bit | deemph low | deemph high | Launched on | Taken from |
|---|---|---|---|---|
| d_tap[0] | d[0] | not d[3] of the previous nibble | clk_ser rise | the d[3] flop, launched 250 ps earlier |
| d_tap[1] | d[1] | not d[0] | clk_ser rise | the multiplexer that feeds the d[0] flop |
| d_tap[2] | d[2] | not d[1] | clk_ser fall | the d[1] flop, launched 250 ps earlier |
| d_tap[3] | d[3] | not d[2] | clk_ser fall | the multiplexer that feeds the d[2] flop |

d_tap[0] of a word's first nibble carries the last bit of the previous word. After a clock start
the d[3] flop holds whatever it caught, so the first d_tap[0] may be either value. Every bit of the
tap nibble changes only on its own launch edge, so the tap mux latches get the same setup and hold
as the main mux. The word window (400 ps to 800 ps after the clk_word edge) and the latency of
500 ps to the first clk_ser rise are unchanged.

## Netlist

synth/ser8to4.ys maps the design to 13 flops and 24 gates, 432 transistors against 264 before.

| Cells | Count |
|---|---|
| DFFHQNx1 | 6 (held_rise, d[1:0], d_tap[1:0]) |
| DFFLQNx1 | 7 (first_nibble, held_fall, d[3:2], d_tap[3:2]) |
| INVx1 | 8, one on each d and d_tap output |
| AOI21xp33, NOR2xp33, NAND2xp33, OA21x2, O2A1O1Ixp33 | 4, 2, 4, 4, 2 |

d[1:0] and d_tap[1:0] leave through DFFHQNx1 and INVx1, and d[3:2] and d_tap[3:2] through DFFLQNx1
and INVx1. tests/test_ser8to4_netlist.py checks this on every synthesis. abc reads the previous
bit for d_tap[0] and d_tap[2] from the d[3] and d[1] outputs, so each of those two nets carries one
NAND2xp33 input (0.35 fF) besides its mux latch. The subcircuit ports are, in order:

    clk_word clk_ser rst_n deemph word0..word7 d0..d3 d_tap0..d_tap3 vdd vss

## Verification

The Icarus bench (tests/rtl/ser8to4_tb.sv) sends the directed words and 200 random words twice,
once in each mode, and checks d and d_tap 200 ps after every launch edge. The parameter DeemphFirst
sets the mode during reset and the first pass. The tap bits launched while deemph changes are not
checked, and neither is the first d_tap[0] after reset in mode high. The bench also reports an
unknown d or d_tap at the end of reset and at every check.

| DeemphFirst | d checks | d_tap checks | Word boundaries | Errors | Unknowns |
|---|---|---|---|---|---|
| 0 | 1856 | 1854 | 232 | 0 | 0 |
| 1 | 1856 | 1854 | 231 | 0 | 0 |

"Word boundaries" counts the checked d_tap[0] bits that carry the previous word's last bit. Both
modes pass with rst_n released 50, 200, 450, 650 and 850 ps after a clk_word edge, and the
gate-level netlist passes at 50, 450 and 850 ps. The bench fails on each of these faults
(tests/test_ser8to4.py):

- the wrong previous bit for d_tap[0] or d_tap[2]
- the tap taken from the launched nibble, as in DR28
- no inversion, the mode inverted, or two tap bits swapped with deemph low
- d_tap halves swapped between the edges, or launched one edge late
- a tap flop that is never loaded (unknown at the end of reset)

benches/ser8to4_tran.sp ran the transistor netlist at tt with deemph high (schematic with the kit's
extracted cells, 21.2 ns, 128 bits, 3 ps step cap). scripts/ser8to4_bench.py checks d_tap against
the mux latch closing times as it does d, and tap_skew_max_ps compares d[k] with d_tap[k] where
both switch the same way on the same edge. The previous netlist's tt row is from
ser8to4-word-timing.md.

| Figure at tt | Before | d | d_tap |
|---|---|---|---|
| Bit errors | 0 of 128 | 0 of 128 | 0 of 127 |
| clk_ser to output | 47.6 to 52.0 ps | 47.8 to 52.9 ps | 47.8 to 52.1 ps |
| Setup into the mux latch | 198.0 ps | 197.9 ps | 197.9 ps |
| Hold after the mux latch | 172.6 ps | 173.6 ps | 172.8 ps |
| Latency | 548.7 ps | 550.0 ps | |
| word[0] before its rise, word[2] after its fall | 87.7 ps, 61.5 ps | 88.0 ps, 61.2 ps | |

The d_tap bits match d[0] and d[2] within 0.1 ps. d[1] and d[3] are 0.8 to 0.9 ps slower than
before because of the NAND2 load, and tap_skew_max_ps is 0.9 ps. The ss and ff corners were not run.

## Simulation cost

The deck now has 8,025 equations against 5,154. Its transient analysis took 279.6 s at tt by
`rusage all`, 13.2 s per simulated ns against 7.6 s for the previous netlist
(ser8to4-simulation-cost.md). A 27 ns write lane will spend about 350 s in the serialiser instead
of about 200 s.
