# Time step of the serialiser bench

## What failed

With the step capped at 2 ps, benches/ser8to4_tran.sp stopped with "Timestep too small" at tt, ss
and ff alike, at exactly 16.4425 ns and with a step of 2.5e-24 s. That instant is the start of a
falling edge of the clk_ser source. Gear integration and xmu 0.4 did not move it (tt), and neither
did the circuit. With the serialiser replaced by two kit inverters the deck stopped at the same
instant with the same step, after 4 s of CPU.

The first netlist also stopped with 2, 5 and 10 ps caps. Its ff run with a 2 ps cap stopped at
16.19 ns, next to a clk_ser rising corner at 16.1925 ns. None of the settings tried on it then
(reltol, trtol, gmin, rshunt, itl4, the sparse solver, a DC operating point) touches the time
arithmetic described below.

## Cause

ngspice adds the step to its time at every point, and with the step held at the cap for a hundred
points or more the rounding adds up. The time vector of the inverter deck, written with 17 digits,
shows the last accepted point at 16.44249999999962 ns, 3.8e-22 s short of the corner. That is more than 100 ulps, and more than the
smallest breakpoint spacing, which ngspice sets to 10 × delmin = 1e-10 × the step cap (2e-22 s
here). ngspice therefore did not take the corner as reached and forced a step of 3.8e-22 s to it.
A step that short does not converge, the step was cut to delmin (1e-11 × the cap) and then by 8,
and the run stopped. delmin is fixed by ngspice, but the breakpoint spacing can be set with the
minbreak option.

Whether a point lands that close to a corner depends on the cap and the stimulus. After a corner
ngspice steps 0.1, 0.2, 0.4 and 0.8 times the cap and then the cap. With 15 ps source edges and
235 ps between them, this lands on the next corner for a 2 ps cap, and the inverter deck ran to its
end with 1, 3, 4 and 5 ps caps.

## Fix

The deck sets `.option minbreak=1e-15`, so a corner less than 1 fs ahead counts as reached. The
option changes nothing in a run that did not stop, and with a 3 ps cap the waveforms at tt and ss
are identical with and without it. A lane deck that caps the step needs the same option.

## Results

Schematic netlist with the kit's extracted cells (5,154 equations), benches/ser8to4_tran.sp,
21.2 ns, 128 bits, trapezoidal integration.

| Cap | Corner | Without minbreak | With minbreak | Bit errors |
|---|---|---|---|---|
| 1 ps | tt | not run | ran to the end | 0 |
| 2 ps | tt, ss, ff | stopped at 16.4425 ns | ran to the end | 0 |
| 3 ps | tt, ss, ff | ran to the end | ran to the end | 0 |
| 4 ps | tt, ss | ran to the end | ran to the end | 0 |
| 4 ps | ff | stopped at 12.5155 ns | stopped at 12.5155 ns | |

The timing figures (clock to d, setup and hold into the mux latches, word window) agree within
0.3 ps between the caps at each corner (1 ps at tt only). The deck uses 3 ps, the largest cap that
ran at every corner.

## The 4 ps stop at ff

This stop is not at a source corner, and minbreak does not move it. A run that saved every node
from 12.44 ns showed 716 of the 5,153 nodes alternating in sign from point to point over the last
eight points, up to 140 mV inside a held_fall flop (DFFLQNx1), the mark of trapezoidal ringing. The
truncation error test never limits the step, because its floor (chgtol, 1e-14 C by default) is far
above the charge on the attofarad nodes of the extracted cells. The tt and ss runs therefore take
the same 6,026 points at a 4 ps cap.

| Extra option at ff, 4 ps cap | Result | CPU |
|---|---|---|
| none | stopped at 12.5155 ns | 78 s to the stop |
| method=gear | stopped at 1.2255 ns | 15 s to the stop |
| abstol=1e-10 | stopped at 12.5155 ns | 65 s to the stop |
| chgtol=1e-16 | stopped at 12.5153 ns | 85 s to the stop |
| chgtol=1e-17 | ran to the end, 0 bit errors | 163 s |

With chgtol at 1e-17 C the step follows the truncation error (8,470 points at ff, 1,018 of them
rejected). That costs more CPU than the plain 3 ps cap, 163 s against 146 s at ff and 179 s
against 161 s at tt, so the deck keeps the default chgtol and the 3 ps cap.
