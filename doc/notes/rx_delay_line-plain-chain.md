# Plain loaded chain too slow at code 0

The first delay line was eight inverters (2 fins N, 3 fins P), each carrying switched capacitors for all seven code bits, followed by the output split. With every switch off, a transient of the pad-to-slicer path at tt (pad driven as in delay_sweep.sp, code 0) gave 60 ps, against the 45 ps allowed. Each stage cost 4.3 ps with the switches' overlap, and the buffer and output split added 22 ps.

The chain cannot be made shorter. At ss a stage must stay near 40 ps at full load to pass 125 ps pulses, and 150 ps of reach at ff needs about 300 ps at ss, so at least eight stages.

## Fix

The line became a tapped chain. Seven cells of four loaded inverters make taps tap1 to tap7, a three-level transmission-gate tree picks a tap with c4 to c6, and the fine bits c0 to c3 load the line input and the mux inverter's output. Code 0 passes only the tree, one inverter and the output split, about 39 ps at tt.
