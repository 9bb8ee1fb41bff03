# Floating nodes in the leg's operating point

## What failed

An edge-load capacitor behind an off switch has no DC path. In benches/leg_dc.sp at ff the
operating point of the pad sweep then failed dynamic gmin stepping, true gmin stepping and source
stepping, and ngspice found it only through its transient fallback. The deck took 2.6 s of CPU
at ff, against 0.7 s once fixed.

A node between an off trim switch and an off FinFET does the same. The decode check used to step
the trim bits of both sides together, so in the pull-down pass the pull-up segments had floating
sources, and one operating point at ff failed both gmin methods before source stepping converged.

## Fix

- A 1 Mohm resistor from each edge load to its gate. With 5 fF it has a 5 ns time constant, far
  longer than an edge, and it carries no current while the gate rests.
- The decode check changes only the bits of the side under test and keeps every switch of the
  other side on, so no segment node floats.

The deck now runs at tt, ss and ff with no failed stepping method, in 0.4 to 0.8 s of CPU. The lane
starts with `uic` and skips the operating point, so neither fault shows there.

## Since

The edge loads and their 1 Mohm resistors were removed with the driver's transition rework
(tx_driver-transition-1.md). The decode check of the second item still applies.
