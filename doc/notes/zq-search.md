# ZQ search on the replica

## Design

The blocks bench runs the calibration logic's full ZQ search on transistors, standing in for
zq_cal until the logic exists. The bench deck benches/zq_check.sp holds zq_replica (three tx_leg
instances and an enable inverter), pad_esd and the reference {rref} on zq, zq_bridge and the
comparator. scripts/zq.py runs the search one step at a time, each step a short run, and then
measures tx_driver with five legs on the bit at the found codes (benches/driver_dc.sp). The rows
take, of the two comparator offset signs, the impedance farther from 48 ohm and the worse
linearity.

The search has three parts:

- Offset measurement. The replica is off, vmid is on the comparator's ZQ input and the swept tap
  on vref. For each chop phase a binary search over taps 0 to 32 finds the flip tap, the lowest
  tap at which the phase reads vmid below vref. Each of these comparisons is a run of its own.
- Pull-up. sel = zq, leg A against rref. A 4-bit binary search finds the highest code that leaves
  the node below the threshold (the node rises with the code). The next code up is then checked
  with both flip taps moved one tap up, about half a code step, and is kept if the node still
  reads below. The code kept is therefore the nearer of the two, and the quantisation error is
  two-sided.
- Pull-down. sel = zqd, leg B at the found pull-up code, and the same search on the pull-down
  code with the node falling as the code rises. The final check moves both flip taps one tap down.

A check is two comparisons in consecutive word clocks, chop 0 against its own flip tap and then
chop 1 against its own. When the two phases disagree, the node is read as above. Because each
phase's flip tap is the first one that reads below, each phase's threshold lies between 0 and 1 tap
above VDDQ/2. The two offsets have opposite signs, so the two thresholds straddle VDDQ/2 plus half
a tap, and the lower one, which this reading takes, lies 0 to half a tap (2 mV, 1.1%) above VDDQ/2.

A search that ends at code 0 or 15 checks once more there with the reference moved one tap, up
at code 0 and down at code 15 for the pull-up, the other way round for the pull-down. zq_error is reported only if the node still calls for a code beyond the end,
so an end code within about half a step of the target is no error. A
flip tap of 0, 32 or 33 leaves no room for the moved reference and is an error as well. On an
error both codes stay at the reset code 6 and the driver is measured there.

## Bench timing

| Item | Value |
|---|---|
| Word clock | 1 GHz, 100 ohm source, 15 ps edges, first rising edge 50 ps after the start |
| Static levels (codes, taps, sel, chop, en) | 1 kohm and 1 fF each, 15 ps steps |
| Read of dec | 450 ps after the deciding rising edge |
| Next levels | at the falling clock edge, 500 ps after the rising edge, so 500 ps to settle |
| Start | operating point of the first slot's levels, source stepping (ngspice's whole chain if that fails) |
| Maximum step | 5 ps |

Chop inverts the comparator's output, so dec must be read before the next levels arrive. The read
at 450 ps leaves about 200 ps beyond the slowest resolution we saw at ss, about 250 ps after the
edge for an input within a few nV of the threshold (zq_check.sp with dvt bisected, ss, schematic).
With a 10 ps maximum step, 5 of the 30 runs of a search at tt stopped with "timestep too small".

## Results

Schematic, blocks bench (`signoff sim signoff/tolzq.toml blocks`), each corner in its own run. The
comparator's dvt is ±0.045 V of delvtrand, which stands in for the values that the comparator's
characterisation will give for ±45 mV of input-referred offset. The flip taps show 44 to 48 mV at
tt, 46 to 49 mV at ss and 42 to 46 mV at ff, of either sign.

| Corner | Sign | Flip taps chop 0 / 1 | pu / pd code | Pull-up ohm | Pull-down ohm | Linearity pu / pd | Tap-on dV/dI pu / pd | zq_error |
|---|---|---|---|---|---|---|---|---|
| tt | + | 28 / 5 | 6 / 6 | 48.00 | 47.99 | 2.40 / 3.90% | 49.70 / 50.19 ohm | 0 |
| tt | − | 5 / 28 | 6 / 6 | 48.00 | 47.99 | 2.40 / 3.90% | 49.70 / 50.19 ohm | 0 |
| ss | + | 29 / 4 | 12 / 11 | 47.23 | 47.70 | 4.24 / 5.95% | 50.20 / 50.98 ohm | 0 |
| ss | − | 4 / 28 | 11 / 11 | 48.98 | 47.70 | 4.20 / 5.95% | 51.66 / 51.35 ohm | 0 |
| ff | + | 27 / 6 | 2 / 2 | 48.34 | 49.01 | 1.46 / 2.69% | 49.56 / 50.41 ohm | 0 |
| ff | − | 6 / 27 | 2 / 2 | 48.34 | 49.01 | 1.46 / 2.69% | 49.56 / 50.41 ohm | 0 |

Every row is met at the three corners: pull-up 48.00, 48.98 and 48.34 ohm, pull-down 47.99, 47.70
and 49.01 ohm, linearity at most 5.95%. No attempt to change a circuit was needed.

At ss the two signs end one pull-up code apart. The zq node is 330.71 mV at code 11 and 336.92 mV
at code 12, against VDDQ/2 at 332.5 mV, and the final check compares code 12 with VDDQ/2 plus one
tap (3.8 mV) plus the threshold residual. That sum lies within a millivolt of 336.92 mV, so the
residual's sign decides. The pull-down search then runs against a different leg B, which is why
the tap-on figures differ between the signs.

At ss the bridge has not fully settled 500 ps after the 24-tap jump between the two phases of a
check. vref reads 0.4 to 0.5 mV from the value of the same tap when it is settled at the start of
a run (zq_steps_pos.csv and zq_steps_neg.csv in the ss run folder). That is about 0.25% of
impedance, within the budget's offset residual. At tt the difference is below 0.1 mV.

## Cost

Each sign takes 20 runs: 10 or 11 single comparisons for the offset measurement and 5 checks per
direction. The ZQ part, both signs and driver_dc, took 50, 61 and 36 CPU seconds at tt, ss and ff
(zq_cpu_s) with the machine busy with other runs. The same functions took 42 s at ss on a quieter
machine, in a run folder of their own. A run of
two comparisons costs about 1.9 s, of which the operating point is 0.25 s. A second comparison in
the same run costs a word clock of simulation, so the offset measurement, which needs no history,
runs one comparison a run.
