# rx_deser2 reset from an activity timer

The divider of rx_deser2 is reset with rst = NOR(gate, timer). The node timer (Ctimer, 5 fF) is held at vdd by a PMOS while dqs_d is high and drained by Rtimer (120 kΩ) while dqs_d is low. The reset therefore rises only when the gate is shut and dqs_d has been low for the timer delay, and it falls as soon as the gate opens. The divider is then held with m high and s low, the state every whole nibble ends in. A shut gate forces the output of rx_dqs_buffer low, so dqs_d always comes to rest low and the timer always runs out.

The timer delay follows the last delayed strobe edge, whatever the rate and the delay code. It must outlast a half-rate low phase (250 ps) at ff, and it should run out before the gate opens again after a short gap at ss.

## What failed

The earlier reset passed the gate through four RC-loaded inverters (gate_late, 942, 654 and 451 ps at ss, tt and ff). That delay counts from the gate, not from the strobe, so it ignores the rate and the code. We extended benches/deser_burst.sp so that the gate opens 2 UI before the first strobe edge at the pad and shuts with the last one, and the delayed strobe reaches dqs_d `delay` later. With the earlier reset (schematic, deser_burst):

| Corner | ui | delay | Reset against last dqs_d edge | Bits read, burst 1 / burst 2 |
|---|---|---|---|---|
| tt | 250p | 1.2n | 543 ps before | 31 / 11 (clk_rd 14 of 16 edges) |
| ss | 250p | 1.2n | 252 ps before | 31 / 31 |
| ff | 250p | 1.2n | 747 ps before | 31 / 11 (clk_rd 14 of 16 edges) |
| tt | 125p | 550p | 107 ps after | 32 / 32 |
| ss | 125p | 550p | 398 ps after | 32 / 32 |
| ff | 125p | 550p | 97 ps before | 31 / 31 |

A reset between the first and the last falling edge of a burst's last nibble (ss at half rate, ff at full rate) forces m high early, so clk_reg registers the nibble before its last bits are sliced and one bit of each burst is wrong. At tt and ff at half rate the reset comes before the last nibble's first falling edge, so that nibble gets no clk_rd edge at all and the bench reads the second burst one nibble out of step.

## First timer

The first timer recharged the node only during a short pulse at each edge of dqs_d, from two PMOS stacks gated by the strobe and a delayed copy of it. The pulse lasted about 20 ps and left timer at 0.57 V at half rate, so the delay depended on the rate: 470 ps at half rate against 563 ps at full rate at tt, and 333 ps at ff at half rate (schematic, deser_burst, ui=250p delay=1.1n and ui=125p delay=100p). Holding the node at vdd through the whole high phase removed the dependence and needs one PMOS instead of ten devices.

## Results

Schematic, benches/deser_burst.sp, 32 bits in each burst. The reset timer counts from the last falling edge of dqs_d to rst at vdd/2. "Held" is the time the reset is asserted before the gate opens for the second burst. The release margin is the time from the falling rst to the first rising edge of dqs_d.

| Corner | ui | delay | Bits read, burst 1 / burst 2 | Reset timer | Held | Release after gate | Release margin | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 125p | 100p | 32 / 32 | 466 ps | 1008 ps | 12 ps | 338 ps | 99 s |
| tt | 125p | 550p | 32 / 32 | 466 ps | 558 ps | 12 ps | 788 ps | 98 s |
| tt | 250p | 100p | 32 / 32 | 467 ps | 1383 ps | 12 ps | 588 ps | 176 s |
| tt | 250p | 1.2n | 32 / 32 | 467 ps | 283 ps | 12 ps | 1688 ps | 172 s |
| ss | 125p | 100p | 32 / 32 | 577 ps | 898 ps | 14 ps | 336 ps | 87 s |
| ss | 125p | 550p | 32 / 32 | 577 ps | 448 ps | 14 ps | 786 ps | 93 s |
| ss | 250p | 100p | 32 / 32 | 580 ps | 1270 ps | 14 ps | 586 ps | 133 s |
| ss | 250p | 1.2n | 32 / 32 | 580 ps | 170 ps | 14 ps | 1686 ps | 138 s |
| ff | 125p | 100p | 32 / 32 | 352 ps | 1122 ps | 10 ps | 340 ps | 90 s |
| ff | 125p | 550p | 32 / 32 | 352 ps | 672 ps | 10 ps | 790 ps | 89 s |
| ff | 250p | 100p | 32 / 32 | 352 ps | 1497 ps | 10 ps | 590 ps | 160 s |
| ff | 250p | 1.2n | 32 / 32 | 352 ps | 397 ps | 10 ps | 1690 ps | 173 s |

The reset is released 10 to 14 ps after the gate opens at every corner. The shortest hold between bursts is 170 ps, at ss with the longest strobe path at half rate, where the gate opens again 750 ps after the last delayed edge. The timer leaves 102 ps over the half-rate low phase at ff. Setup, hold and the slicer margins come from the unchanged register path and agree within 0.1 ps with the passing runs of the earlier reset (tt and ss, ui=125p).

Each run takes 87 to 99 s of CPU at full rate and 133 to 176 s at half rate, one ngspice thread, on a machine shared with other simulations.
