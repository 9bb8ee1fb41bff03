# Write eye origin

## What failed

The write lane first took the bit grid at the DRAM input from the rising crossing of the single-one
marker word. The first full run at tt stopped in the eye measurement: after the idle words the
marker is an isolated one, the lossy line narrows it to 0.47 UI at the DRAM input, and its crossing
came 33 ps after the mean crossing of the PRBS bits that follow. The eye was then cut at the edge
of its window.

## Fix

The marker now sets only the coarse position (its edge at the pad, a quarter of vdd, plus the
channel delay). `measure.bit_boundary` refines it to the circular mean of every crossing of vref
over the bits compared, which is where the eye's crossings sit. Bits are then compared position by
position from the marker on, with no search, so a wrong bit order still shows as errors.
