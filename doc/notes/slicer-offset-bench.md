# rx_slicer offset bench

## What failed

The first offset bisection (benches/slicer_offset.sp, schematic, ff) returned 1.9 mV and then
-3.1 mV of offset at dvt = 0 for two bench versions that should have agreed within a fraction of a
millivolt. A sweep of the input at ff showed decisions that were not monotonic in the input
between -3 and +1 mV.

## Cause

The bench starts each bisection step from a DC operating point, in which the SR latch sits at its
metastable point (q = qb = 0.35 V). The latch resolved during the evaluation, at random, and its
outputs coupled back onto the StrongARM outputs through the gate capacitance of the set devices.

## Fix

Every step now starts from a defined previous decision (`.ic` on q and qb), once after a 0 and
once after a 1. The offset is the mean of the two thresholds and the hysteresis their difference
(about 0.4 mV at tt). The scatter is gone and the secant step lands within 5 uV of 45 mV. The
pad capacitance and rx_vref were added to the bench at the same time, so that kickback meets
the same impedances as in the read lane.
