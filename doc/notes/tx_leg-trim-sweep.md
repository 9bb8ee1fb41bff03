# Trim sweep deck: cost and convergence

## What failed

The first benches/leg_dc.sp ran one DC sweep of the pad per trim code and side, 32 sweeps in all.
It took 11 to 18 s of CPU at ff, close to the 20 s allowed, and the time doubled when the machine
was busy. Each change of code flips the static decode gates, and the BSIM-CMG operating point then
fails plain Newton and falls back to gmin stepping, about 350 iterations against 3 for a sweep point.
A nested sweep with the code as the outer source still needed 8600 iterations.

We then tried a slow transient (a 15 ns pad ramp per code, the code bits stepped between ramps).
It ran in 1 to 4 s but stopped with "timestep too small" at a code flip at tt and ss, while ff
passed. The stop goes away when the gate tunnelling current is switched off (igcmod = 0 in a
scratch copy of the model card), and a reduced case of two inverters driving an off transistor
reproduces it after a long time step. Tolerance and integration options only moved the failure.

A third slip was in the deck itself: `if $side eq pu` compares vectors, not strings, so with only a
warning the pull-up pass measured the pull-down.

## Fix

The segments are parallel branches from a rail to the forced pad, with their gate and every trim
switch at a full rail, so the leg current at a code is the sum of its enabled segments. The deck
now sweeps each side once with every trim bit set, takes each segment's current from its resistor,
and forms the sixteen codes from those currents. Operating points with a single trim bit set then
prove the decode: the pad current must match the sum within 0.5%. Side selection uses numbers, and
every check sets a flag that stays 0 if its expression cannot be evaluated.

With the one-gate leg the deck takes 0.4 to 0.8 s of CPU at tt, ss and ff (leg_dc in a dev run
folder). A copy of the leg with the tpb0 and tpb1 switches swapped fails with "pu decode check
fails at code 1", one with tn2 and tn3 swapped fails at code 4, and tests/test_leg_dc.py runs the
deck on a resistive stand-in leg with known answers.
