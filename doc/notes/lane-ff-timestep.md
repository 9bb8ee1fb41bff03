# Write lane at ff: time step after tx_dcc went in

## What failed

With tx_dcc on the phase lines, the write lane at ff stopped 15.04 ns into the run with
"Timestep too small" (trouble reported at en_pu, a static level that is not the cause). The same
deck ran at tt and ss, and at ff before tx_dcc. The lane used the trapezoidal rule with a 3 ps
maximum step and KLU.

## Runs

Three copies of the lane at ff were run side by side (`signoff sim signoff/tolzq.toml lane
--corner ff`, schematic, 160 bits, tap on, tx_dcc at code 0).

| Run | Integration | Errors | Eye height | Eye width | CPU |
|---|---|---|---|---|---|
| A | trapezoidal, 2 ps maximum step | 0 / 160 | 357.3 mV | 0.817 UI | 976 s |
| B | Gear, 3 ps maximum step | 0 / 160 | 354.4 mV | 0.830 UI | 827 s |
| C | trapezoidal, 3 ps, Sparse 1.3 instead of KLU | not finished, stopped after 18 minutes | | | |

The two runs that finished agree within 3 mV and 0.013 UI, so Gear's numerical damping does not
flatter the eye by more than that at this step.

## Fix

benches/lane.sp uses Gear integration at the 3 ps step at every corner. A 2 ps step would cost
about 18% more CPU in every lane run, and the lane is already the longest bench in CI.
