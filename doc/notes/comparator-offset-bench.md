# Comparator offset bench: step cap and CPU time

## What failed

The first versions of benches/comparator_offset.sp stopped with "Timestep too small" and a step of
1e-23 s, 30 to 60 ps after a rising or falling clock edge, inside the StrongARM's regeneration or
precharge. The node that ngspice named (s0, clk, vdd or zq) changed from run to run and is only the
first node of a solution that failed as a whole. With the step capped at 20 to 50 ps the stop came
within a few decisions. Gear or trapezoidal integration, `trtol` from 0.1 to 7, `reltol`,
`abstol`, `chgtol`, `itl4`, `gmin`, `rshunt`, KLU, `minbreak`, extra breakpoints after each
clock edge and extra node capacitance only moved the instant, never reliably removed it. A bare
StrongARM (pair, tail, cross pair, precharge, clock buffer) behind resistors stops the same way,
and a chain of kit inverters on the same clock does not.

## Cause

With the kit's cards copied and `igcmod` set to 0 (a study only, the runs use the kit's cards) the
bare StrongARM and the whole comparator ran to the end with a 50 ps cap and about 38 points a
clock. The gate-to-channel current makes Newton diverge on a long step through the regeneration.
ngspice is built without its predictor and starts the retry from the diverged solution, so cutting
the step does not recover it. Short steps keep Newton from diverging in the first place.

## Attempts on the CPU time (limit about 5 s a run)

1. Three ramps of 32, 4 and 0.4 mV a decision, 10 ps cap, first comparator (64 FinFETs with two
   matched gates on the vref side): 8.3 s at tt, dvt = 0 (flip -1.18 mV); 20 ps caps stopped.
2. Seven decisions of a coarse search and one 0.4 mV ramp, 10 ps cap: 5.7 to 7.7 s at tt, and the
   run at dvt = +0.03 stopped at 5.557 ns.
3. The same search with a 5 ps cap, and the comparator down to 56 FinFETs (vref straight to the
   chop gates): every run at tt, ss and ff reached its flip, 4.3 to 4.6 s at tt on a quiet
   machine, 6000 to 7500 Newton iterations. The corner runs of scripts/comparator.py took 67 to
   90 s for ten runs with every core busy.

The best figure is 4.3 s a run at tt, about 18 s for the four runs of the blocks bench at a
corner, and up to twice that on a loaded machine. The 5 ps cap stays, because every larger cap
stopped in one run or another.
