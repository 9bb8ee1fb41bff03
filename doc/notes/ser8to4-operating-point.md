# Operating point of the synthesised serialiser

## What failed

The first run of benches/ser8to4_tran.sp at tt started from a DC operating point. With 47 kit
cells (about 850 transistors and 14,900 equations after the extracted parasitics) ngspice spent
5 minutes of CPU in the operating point and then stopped with "Transient op failed, timestep too
small". The bistable latches of the flip-flops give Newton no single solution to settle on.

## Fix

The deck starts with `uic` and ramps the supply from 0 V to vdd in 100 ps, so every node starts
at 0 V and the flip-flops fall into some state as the supply comes up. The serialiser has no reset,
and every flop is reloaded from the word, from another flop or from clk_word within one clk_ser
cycle, so d is defined from the second clk_ser cycle on. The bench still drives rst_n low for three
clk_word cycles, which the netlist ignores. A lane deck that contains ser8to4 will meet the same
operating point and can use the same start.

The bench counts clock edges only after the supply has passed 90% of vdd. A clock source that is
high at the start rises with the supply and crosses half of it, and with the 1 ps cap that crossing
was taken as the first clk_word edge, which shifted every word by one.
