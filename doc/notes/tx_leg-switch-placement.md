# Trim switch placement

## What failed

We first placed each static trim switch between its segment FinFET and the segment resistor, so
that the FinFET source stayed on the rail and the gate load did not change with the code. The
parked driver (en_pu and en_pd low) then loaded the pad with 360 fF at code 15 and 99 fF at code
0, against 44 fF for the first cut. An on switch holds its full channel charge between its gate at
a rail and the pad side of the segment, and each unit leg carries 360 fins of switch per side. The
load slowed the pad edges by 3 to 9 ps in the dev transient of tx_leg-edge-rate.md and hid how
fast the gate ramps really were.

The load was measured at tt on the schematic, with a 1 ns ramp from 0.2 to 0.8 VDDQ forced on the
pad and the charge taken from the forcing source (dev deck, pad_esd not included).

## Fix

The switch now sits between the rail and the FinFET source, and the parked driver loads the pad
with 44 fF at both codes. A FinFET whose switch is off has a floating source and a smaller gate
load, so the gate ramp depends on the code. In an earlier sizing at ff, the pull-up gate took
51 ps (80-20%) at code 2 and 67 ps at code 12, but the pad edge moved by only 0.4 ps, because the
pad transition happens in the first part of the ramp.

## Switch width

With switches twice as wide as their segment FinFETs, the smallest resistor share at tt was 64% on
the pull-up and 60% on the pull-down (benches/leg_dc.sp, schematic). Four times on the pull-up and
six times on the pull-down give 69% and 67%.
