# Simulation cost of the synthesised serialiser

## What failed

The first netlist held 19 flip-flops, 7 of them the asynchronous-reset DFFASRHQNx1, in 619
transistors. With the kit's extracted parasitics it made 14,900 equations, and with a 1 ps step cap
benches/ser8to4_tran.sp took about 43 s of CPU per simulated ns at tt. The write lane must carry at
least 150 bits, about 27 ns, in 6 minutes of CPU, so the serialiser alone would have used three
times the lane's budget.

## Fix

- The word is no longer registered on clk_word. It is read in the middle of its period, and only
  word[7:4] is held for the second nibble (ser8to4-word-timing.md). The netlist is 9 flops with no
  reset, 264 transistors and 5,154 equations.
- `.option klu` stays in the deck. It halved the time of the first netlist against the default
  solver.
- The step cap is 3 ps, now that the stops at 2 ps are understood (ser8to4-timestep.md).

Almost every time point sits at the cap, because the truncation error test does not limit the
step on these nodes, so the CPU time scales with the number of points, at about 2.8 Newton
iterations each. About 60% of the time is spent loading the BSIM-CMG devices and 20% factoring the
matrix (rusage of the 2 ps run at tt).

## Results

CPU seconds per simulated ns, from `rusage all` (transient analysis time) over the 21.2 ns of
benches/ser8to4_tran.sp, schematic netlist, one ngspice thread. Other simulations shared the
machine, and the same run repeated differed by up to 8%.

| Cap | tt | ss | ff |
|---|---|---|---|
| 1 ps | 16.8 | not run | not run |
| 2 ps | 10.3 | 9.6 | 8.5 |
| 3 ps | 7.6 | 7.5 | 6.9 |
| 4 ps | 6.3 | 6.1 | stopped at 12.5 ns |

The first netlist cost 43 s per ns at the 1 ps cap, so the same cap is now 2.6 times cheaper and
the 3 ps cap 5.7 times. For a 27 ns lane at 3 ps the serialiser takes about 200 s of the 360 s.
