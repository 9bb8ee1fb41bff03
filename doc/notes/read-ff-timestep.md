# Read lane at ff stops in ngspice

## What failed

The read bench at ff stopped with "timestep too small" 0.4 to 1.9 ns after the first strobe edge
reached the pads, with the step cut to 3.75e-24 s. The node that ngspice named was a static register
level (en_pu, or lpu0 when the parked predrivers were taken out), which moves by nanovolts, so it is
only the first node of a solution that failed as a whole. The same stop came with a step cap of 2 or
3 ps, Gear integration, the sparse solver in place of KLU, `minbreak=1e-13`, `trtol=1`, `xmu=0.45`,
`gmin=1e-10`, `rshunt=1e9`, looser `reltol` and `abstol`, and the register levels behind 1 ohm in
place of 1 kohm. tt and ss ran to the end at 3 ps, and so did the write lane at ff.

## Fix

The read bench caps the step at 1.5 ps at ff (`READ_STEP` in scripts/run_bench.py). The run then
reads 168 of 168 bits. The cause inside the device evaluation was not found, and the finer step
costs about twice the CPU time of the other corners.
