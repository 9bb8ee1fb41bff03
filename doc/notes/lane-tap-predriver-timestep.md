# Write lane stops with a tap predriver

## What failed

The first write lane with the tap path (a second tx_mux4 and tx_predriver for the tap leg, and two
DQS muxes with their own predrivers on the phase lines) stopped at tt with "timestep too small",
trouble with node en_pu, at 6.97, 7.47 and 9.97 ns in three runs. Each stop came 467 ps into a
500 ps phase period, about 90 ps after a window opened, which is where the pad switches. No
stimulus breakpoint lay within 30 ps of any of them. A 1 fF wire load on every register level did
not help.

## Cause

The tap predriver and the two DQS predrivers were the cell sized for all nine legs, and drove one
leg or nothing. Their output stages of 64 and 80 fins then switched bare gate nodes in well under a
picosecond. The same deck with the tap leg on the bit predriver and no tap predriver ran to the end
at a 3 ps step (tt, schematic).

## Fix

tx_predriver takes a `legs` parameter that scales its last two stages. The bit predriver is
instanced with legs=7.5 (seven unit legs and the half leg) and the tap predriver with legs=1. DQS
has no tap mux, since its tap leg takes the bit gates, and in the write lane its mux drives 1 fF in
place of a predriver that would have nothing behind it. The lane then ran to the end at tt, ss and
ff at a 3 ps step.
