# ZQ search on the replica

## Design

The impedance rows take their codes from zq_cal's search on the real-number model, at +45 and -45
mV of model offset, and the driver is measured on transistors at those codes. The search on the
replica that this note describes, written in Python and run one step at a time, has since been
retired. The zq bench replays the logic's own comparator sequence on the same deck instead (the
note "The zq bench"), and the figures below are those of the retired search.

The bench deck benches/zq_check.sp holds zq_replica (three tx_leg instances and an enable
inverter), pad_esd and the reference {rref} on zq, zq_bridge and the comparator. scripts/zq.py ran
the search one step at a time, each step a short run, and then measured tx_driver with five legs
on the bit at the found codes (benches/driver_dc.sp). The rows take, of the two comparator offset
signs, the impedance farther from 48 ohm and the worse linearity.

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
above VDDQ/2. Where chop reverses the offset exactly, the two thresholds straddle VDDQ/2 plus half
a tap, and the lower one, which this reading takes, lies 0 to half a tap (2 mV, 1.1%) above
VDDQ/2. The comparator also has about 2 mV of offset that chop does not reverse
(doc/notes/comparator-offset.md), which moves this bound by up to that much.

A search that ends at code 0 or 15 checks once more there with the reference moved one tap
towards the neighbouring code's node (for the pull-up, up at code 0 and down at code 15). zq_error is
reported only if the node still calls for a code beyond the end, so an end code within about half
a step of the target is no error. A flip tap of 0, 32 or 33 leaves no room for the moved
reference and is an error as well. On an error both codes stay at the reset code 6 and the driver
is measured there.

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
In a trial with a 10 ps maximum step and the comparator's first cells, 5 of the 30 runs of one
search at tt stopped with "timestep too small".

## Results

Schematic, blocks bench (`signoff sim signoff/tolzq.toml blocks`), each corner in its own run. The
comparator's dvt for +45 mV and -45 mV at chop 0 comes from comparator_offsets() in the same run
(-0.04238 and +0.04683 V at tt). Against vmid in zq_check.sp the flip taps put the offsets at 38 to
46 mV of either sign, a few mV less than the comparator's own bench with zq behind 120 ohm.

| Corner | Sign | Flip taps chop 0 / 1 | pu / pd code | Pull-up ohm | Pull-down ohm | Linearity pu / pd | Tap-on dV/dI pu / pd | zq_error |
|---|---|---|---|---|---|---|---|---|
| tt | + | 5 / 26 | 6 / 6 | 48.00 | 47.99 | 2.40 / 3.90% | 49.70 / 50.19 ohm | 0 |
| tt | − | 27 / 4 | 6 / 6 | 48.00 | 47.99 | 2.40 / 3.90% | 49.70 / 50.19 ohm | 0 |
| ss | + | 5 / 27 | 12 / 11 | 47.23 | 47.70 | 4.24 / 5.95% | 50.20 / 50.98 ohm | 0 |
| ss | − | 28 / 3 | 12 / 11 | 47.23 | 47.70 | 4.24 / 5.95% | 50.20 / 50.98 ohm | 0 |
| ff | + | 6 / 26 | 2 / 2 | 48.34 | 49.01 | 1.46 / 2.69% | 49.56 / 50.41 ohm | 0 |
| ff | − | 27 / 4 | 2 / 2 | 48.34 | 49.01 | 1.46 / 2.69% | 49.56 / 50.41 ohm | 0 |

Every row is met at the three corners: pull-up 48.00, 47.23 and 48.34 ohm, pull-down 47.99, 47.70
and 49.01 ohm, linearity at most 5.95%. No circuit change was needed, so no attempt is recorded.

At ss both signs keep pull-up code 12, although code 11 lies nearer the target. The zq node is
330.71 mV at code 11 and 336.92 mV at code 12, against VDDQ/2 at 332.5 mV. The final check compares
code 12 with VDDQ/2 plus one tap (3.8 mV) plus the threshold residual. With a residual above 0.6 mV
code 12 reads below and is kept. The pull-down search at ss shows the disagreement rule at work: at code
11 (zqd at 334.20 mV) chop 0 read below and chop 1 above, and the check read above.

The bridge settles within 0.05 mV in the 500 ps after the 22-tap jump between the two phases of a
check at ss (vref after the jump against the same tap settled at the start of a run,
zq_steps_pos.csv and zq_steps_neg.csv of the ss run folder).

## Cost

Each sign takes 20 runs: 10 or 11 single comparisons for the offset measurement and 5 checks per
direction. The ZQ part, both signs and driver_dc, took 36.5, 61.5 and 49.7 CPU seconds at tt, ss
and ff (zq_cpu_s) while other runs kept the machine busy. The same functions took 42 s at ss on a
quieter machine with the comparator's first cells, in a run folder of their own. At ss three runs fell back from source stepping to
ngspice's whole chain, about 1.5 s each. A run of two comparisons costs about 1.9 s, of which the
operating point is 0.25 s. A second comparison in the same run costs a word clock of simulation,
so the offset measurement, which needs no history, runs one comparison a run.
