# Strobe delay spread stops in ngspice

The read bench gives the read model the strobe delay through the channel at every 8th code. One
run of benches/delay_sweep.sp does it: the slot count drives the delay line's tap bits c3 to c6
with the fine bits held low, so slot n is code 8n, and code 127 has a run of its own.

## What failed

At tt the 16-slot run stopped with "timestep too small" at 16.09 ns, 10 ps before the end of slot
12 (code 96), where the code levels change to the next tap, with ngspice naming vrx#branch. It took
187 s of CPU to get there (schematic, quick run at tt). After the stop the deck's measures failed,
and the deck printed slot 12's delays again for slots 13 to 15 (303.107 ps rising), because a
failed `let` keeps its old value.

A run of slots 12 and 13 alone passed the same change of tap and gave 303.09 ps and 325.06 ps.
The stop depends on the run's history, and its cause is not known.

## Fix

scripts/calibration.py takes only the slots that ended before a stop (slot_delays) and starts a
fresh run from the first slot without both delays, up to four runs. The resumed run costs one
more operating point settling (0.5 ns simulated). The bench prints a line for each resumption.
