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

## Fast transistors with high passives

At the crossed corner of ff transistors with resistors and capacitors 15% high (0.735 V, 0 °C,
`make crossed-ff_passives_high.lane`), the lane with Gear at 3 ps stopped 9.33 ns into the run with
"timestep too small" (trouble reported at p1c0, a static code level). Two copies of that run's deck
were run by hand:

| Run | Change | Result |
|---|---|---|
| D | Gear, 2 ps maximum step | ran to the end |
| E | Gear, 3 ps, `rshunt=1e12` | stopped at the same 9.33 ns |

scripts/bench_lane.py now reruns the lane at a 2 ps step when ngspice stops with "timestep too
small", and at no other failure; it prints the step that carried the run as lane_time_step_ps.
The locked corners keep their 3 ps runs and their cost. With the retry the lane at this crossing
compared 160 bits with no error, with a 360.4 mV and 0.832 UI eye (schematic, 831 CPU-s with the
stopped first run).
