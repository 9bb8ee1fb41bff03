# Word timing of the serialiser

ser8to4 reads each write word in the middle of its own word period, so no register holds the whole
word. The first nibble goes straight from the word pins into the d flops, and four hold flops keep
word[7:4] for the second nibble. The nibble phase is taken from the clocks on every cycle.

| clk_ser edge | Time after the word's clk_word edge | Read | Launched on d |
|---|---|---|---|
| rise | 500 ps | word[1:0], word[5:4] into held_rise | d[1:0] = word[1:0] |
| fall | 750 ps | word[3:2], word[7:6] into held_fall | d[3:2] = word[3:2] |
| rise | 1000 ps | held_rise | d[1:0] = word[5:4] |
| fall | 1250 ps | held_fall | d[3:2] = word[7:6] |

The hold flops also sample on the other edge of each pair, but those samples are overwritten before
they are read.

## Rules for the controller

| Rule | Full rate | Half rate |
|---|---|---|
| word valid at the ser8to4 pins, after the clk_word rising edge that launches it | 400 ps to 800 ps | 800 ps to 1600 ps |
| latency, that edge to the clk_ser rise that launches word[1:0] | 500 ps | 1000 ps |
| rst_n | not used, any release time | same |

A controller that changes the word shortly after its clk_word edge, as a flop does, meets the rule
with a wide margin. A word that changes in the middle of the word period does not.

## Nibble phase

first_nibble samples clk_word on every falling edge of clk_ser, 250 ps from either clk_word edge.
It is high for the rise and fall that launch the first nibble and low for the second. A clk_ser
toggle flop with asynchronous reset would also give the phase, but we did not use one because:

- The kit's only flop with reset is DFFASRHQNx1 (33 transistors and 530 parasitic resistors against
  24 and 386 for DFFLQNx1), and it needs a TIEHI cell on SETN.
- rst_n would then have to rise between a clk_word edge and the next clk_ser rise.
- A clock that stops or restarts with an odd number of clk_ser edges, in idle or at a rate change,
  would swap the nibbles until the next reset. The sampled phase is right again after one clk_ser
  fall.

Nothing in ser8to4 is reset. Every flop is reloaded from the word, from another flop or from
clk_word within one clk_ser cycle, so d is defined from the second clk_ser cycle after the clocks
start, and it carries the idle word while rst_n is low.

## Netlist

The synthesised netlist has 9 flops (4 DFFHQNx1 and 5 DFFLQNx1), four NOR2 and four AOI21 that
form the d multiplexers, and an INVx1 on each d output because the kit's flops have only a QN
output. That is 264 transistors, against 19 flops and 619 transistors before. We found no
structure with fewer flops. The four d bits need their own flops, the second nibble must outlive the
word, which may change from 800 ps on, and the d flops of both edges need a phase.

## Verification

The RTL bench (tests/rtl/ser8to4_tb.sv, Icarus) drives every word as X outside its 400 to 800 ps
window, so a read at any other time shows on d. It passes with rst_n released 50, 200, 450, 650
and 850 ps after a clk_word edge, and the gate-level netlist passes at 50, 450 and 850 ps.

benches/ser8to4_tran.sp tests the window on the transistor netlist. Bits 0, 1, 4 and 5 change at
400 ps after their word's edge and bits 2, 3, 6 and 7 at 800 ps, each through a kit inverter, so
every bit sees the edge of the window that its own clk_ser edge depends on. The table gives the
smallest margins of the 21.2 ns run (schematic with the kit's extracted cells, 3 ps step cap). The
word margins are taken at the ser8to4 pins. Setup and hold of d are taken against the closing of
the mux latch that retimes each bit, 250 ps (d0, d2) or 375 ps (d1, d3) after the clk_ser edge
that launches it. The latency runs from the word's clk_word edge to d[1:0] of its first nibble.

| Corner | word[0] before its rise | word[2] after its fall | clk_ser to d | d setup | d hold | Latency |
|---|---|---|---|---|---|---|
| tt | 87.7 ps | 61.5 ps | 47.6 to 52.0 ps | 198.0 ps | 172.6 ps | 548.7 ps |
| ss | 86.4 ps | 62.7 ps | 63.5 to 71.4 ps | 178.6 ps | 188.6 ps | 565.1 ps |
| ff | 88.7 ps | 60.6 ps | 37.1 to 40.0 ps | 210.0 ps | 162.1 ps | 538.7 ps |

All 128 bits were right at every corner. With the window opening at 450 ps the ss run (2 and
3 ps caps) sent word[1:0] wrong in 3 of 16 words, each time a bit rising on its pin about 36 ps
before the clk_ser rise, late for the d flop behind its multiplexer. That is why the window opens at
400 ps.
