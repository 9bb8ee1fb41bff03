# rx_slicer aperture

## What failed

The first sizing of the StrongARM (4-fin input pair, 6-fin tail, 3-fin cross pair) had a 12 ps
aperture at tt, against the specification's 10 ps. The run was the aperture bisection now kept in
benches/slicer_timing.sp, on the schematic at tt, with 15 ps clock edges from 200 ohm.

An 8-fin pair with a 12-fin tail then gave 6.9 ps at tt and 8.8 ps at ss, but the same deck at ss
with the wire load doubled (cwire = 0.3 fF) gave 12.3 ps, and clock-to-q rose from 37 to 48 ps.

## Cause

The aperture is the time the input pair integrates onto its drains before the cross pair takes
over. That time scales with the drain and output capacitance over the tail current, and 0.15 fF
of extra wire on each of these small nodes is a large fraction of their load.

## Fix

We widened the pair to 12 fins, the tail to 20, the NMOS cross pair to 4 and the PMOS cross pair
to 3. benches/slicer_timing.sp at ss with doubled wire load now gives 8.9 ps, and 6.7 ps at ss
and 5.3 ps at tt with the normal wire load. The input capacitance while evaluating rises to
0.6 fF at ss and 0.9 fF at ff, which the 250 fF pad hides.

## Since

With junction areas on every FinFET of the slicer (doc/notes/read-ff-timestep.md), benches/
slicer_timing.sp at tt gives an aperture of 10.8 ps, clock to q of 24.9 ps (rise) and 36.7 ps
(fall) at 250 mV of input, and 0.72 fF on the input while it evaluates (schematic). The aperture
is now just over the 10 ps of the read slicer budget, and stays open in signoff/pending. The
+45 mV and -45 mV offsets take delvtrand of -0.04497 and +0.04503 (benches/slicer_offset.sp, tt).
The same deck at tt put 0.26 fF on the input in precharge and gave clock to q of 25 to 38 ps
(schematic, recorded with commit 0a592ae). The input levels behind that range were not recorded.
