# Failed-measure check in the mux bench

A failed ngspice measure keeps the value its vector had before, so benches/mux_prbs.sp sets each
result to -1 before measuring and counts every result still below zero in mux_missing_measures.
The first version applied that test to the sampled output level as well. At ff a low bit of out
settles a fraction of a microvolt below ground, so the run reported 11 missing measures with no bit
errors (benches/mux_prbs.sp at ff, schematic).

## Fix

The sampled level now counts as missing only below -0.5 V, which no real sample reaches. The times
and delays keep the test against zero. A copy of the netlist with the output PMOS removed still
reports 96 bit errors and 281 missing measures and prints no timing figures, and a copy with ph1
and ph3 swapped at the ports reports 81 bit errors (both at tt).
