# The zq bench

## Design

The zq bench (`signoff sim signoff/tolzq.toml zq --corner CORNER`, scripts/bench_zq.py) carries
the impedance, linearity and fast-update rows, so that a fault aimed at them reruns a short bench.
Its cells are tx_leg, pad_esd, comparator and zq_bridge. At its corner it:

- measures the unit leg at every code at 0.665, 0.70 and 0.735 V (benches/leg_dc.sp), the replica's
  series resistance (benches/replica_dc.sp), the bridge taps (benches/bridge_taps.sp), the bridge's
  settling at the logic's timing (benches/bridge_settle.sp), the comparator's offset line at chop 0
  with the delvtrand for +45 and -45 mV and the chop-1 flip at each of those (scripts/comparator.py),
  and writes them to the run folder's model_parameters.txt;
- runs scenario `zq_sequence` of the logic on the model at +45, 0 and -45 mV of offset, which
  gives the codes, flip taps and zq_error of each and, at both 45 mV signs, a trace of the levels on
  the comparator's pins clock by clock;
- measures tx_driver with five legs on the bit at each sign's codes (benches/driver_dc.sp), which
  gives the locked rows and the tap-on rows;
- replays each trace on the transistor replica, pad_esd, reference, bridge and comparator
  (benches/zq_check.sp) and counts the clocks whose decision differs from the model's;
- runs `zq_sequence` at 0.665 V and then `zq_update` from 0.70 to 0.665 V at each offset.

The replay drives every level through 1 kohm and 1 fF of wire. A level steps one flop delay after
the falling edge of the word clock, with the flop's output edge, and dec is read one setup time
before the next falling edge. The flop is the kit's DFFLQNx1 (LVT) from its NLDM Liberty at the
corner's process, looked up at a 12 ps clock transition, 2.88 fF on the level and a 20 ps edge on
dec. Note that the kit's SS library is characterised at 0.63 V and its FF library at 0.77 V, so the
delays are a little longer at ss and shorter at ff than at our corners.

| Corner | Clock to level (ps) | Level edge, full swing (ps) | Setup (ps) |
|---|---|---|---|
| tt | 51.5 | 39.6 | 8.4 |
| ss | 75.3 | 60.2 | 11.7 |
| ff | 37.9 | 28.8 | 6.5 |

The replay caps the step at 10 ps. A 10 ps cap gave the 150 decisions and nodes of a 5 ps run
within 2 uV at tt, and 15 or 20 ps stopped at a clock edge with a time step too small. One of the
six replays so far (ff, -45 mV) stopped the same way with 10 ps, so such a run is made again with a
5 ps cap. The StrongARM's gate current is the likely cause, as in the comparator's offset bench.

## ZQ target

With the tap leg on against the bit, the driver's incremental impedance at VDDQ/2 is 3 to 7% above
its large-signal impedance there, the most at ss. At the codes of the logic's search the tap-on
figure was 52.05 / 52.92 ohm at ss, outside 48 ohm +-10% (DR42). We moved the search's target 3%
strong in the replica. Leg A now reaches the zq pin through a 7.5 ohm resistor of the legs' own
material, so the search ends with leg A and its series resistor at the reference, and the leg
itself, like the five driver legs, about 3% below it. Leg B is the plain leg at the found code, so
the pull-down is matched to the same stronger pull-up.

The model's replica does not know the resistor. We measure the replica's pull-up path at every
code with zq forced at VDDQ/2 and subtract the unit leg of the leg table at the same supply, and
write the mean as replica_series_ohm. The model must use it on leg A, as
v_zq = v * R_ref / (R_ref + R_s + 1 / G_pu). The change to model/zq_model.sv is three lines, and
it is the model's owner's to make. Until it is in, the model's search still aims at the old
target.

| Corner | replica_series_ohm | Spread over the codes |
|---|---|---|
| tt | 7.291 | 0.038 ohm |
| ss | 8.135 | 0.266 ohm |
| ff | 6.257 | 0.026 ohm |

The figure lies below 7.5 times rspread because leg A then sits at a slightly lower voltage, where
its own resistance is lower.

## Bridge settling and chop 1

These figures come from the zq bench on this tree with the two-level bridge (`signoff sim
signoff/tolzq.toml zq --corner C`, schematic). The design of the bridge and its settling runs are
in the note "zq_bridge settling at the logic's timing".

The settling bench drives the bridge codes and chop as the replay does, with the comparator clocked
on the word clock as the load and zq at VDDQ/2. Each code is held for three clocks, and the last
edge of a hold is taken as settled. We print the error of vref at the first deciding edge after
each change, and write the largest share of a change still left there as bridge_settle_share. The
share is positive while vref has not reached the new tap, so the model would take
vref = new + share * (old - new). At every corner it is negative and below 0.02% of the change,
which is the kickback of the previous decision rather than settling.

| Corner | 3 to 29, chop 0 to 1 | 29 to 3, chop 1 to 0 | 3 to 32 | 32 to 0 | 0 to 32 | bridge_settle_share |
|---|---|---|---|---|---|---|
| tt | +0.006 mV | -0.006 mV | +0.004 mV | -0.009 mV | +0.004 mV | -7.0e-5 |
| ss | +0.013 mV | -0.010 mV | +0.008 mV | -0.014 mV | +0.007 mV | -1.3e-4 |
| ff | +0.003 mV | -0.004 mV | +0.002 mV | -0.006 mV | +0.002 mV | -4.5e-5 |

The chop-1 flip is measured at the delvtrand that gives +45 and -45 mV at chop 0, two more runs of
benches/comparator_offset.sp a corner, and written as comparator_flip_chop1_pos_mv and
comparator_flip_chop1_neg_mv. The model's mirror is 2 V_r - V_os0 with V_os0 = +-45 mV. The bench
resolves a flip to 0.4 mV, so each figure carries up to 0.2 mV of that.

| Corner | comparator_residual_mv | Chop-1 flip, +45 / -45 mV | Model's mirror | Beyond the mirror |
|---|---|---|---|---|
| tt | 1.569 | -42.631 / +48.569 mV | -41.862 / +48.138 mV | 0.77 / 0.43 mV |
| ss | 1.554 | -42.646 / +48.554 mV | -41.892 / +48.108 mV | 0.75 / 0.45 mV |
| ff | 1.577 | -42.223 / +48.578 mV | -41.846 / +48.155 mV | 0.38 / 0.42 mV |

The residual fell from 2.24 to 2.54 mV with the six-level tree to about 1.57 mV, because the
kickback into vref now drains through two switches. Every chop-1 flip still lies farther from the
residual than the mirror.

This tree's logic testbench has no `zq_sequence` scenario yet, so each run stops after the
characterisation with "unknown scenario zq_sequence", and the impedance, linearity, replay and
fast-update rows give no value. The replay's vref error at a deciding edge is therefore not yet
measured with the new bridge. The characterisation took 129.9, 76.6 and 125.3 CPU-s at tt, ss and
ff (zq_characterisation_cpu_s, with other work on the machine), against 35 to 43 CPU-s before. Six
comparator runs instead of four account for part of it, and a comparator run now costs about 35%
more because the bridge holds 140 transistors instead of 96 (10.2 against 7.6 CPU-s for the same
run at tt, one after the other).

## Results

These runs used the six-level bridge and the logic with the comparator port on the falling edge and
its testbench scenarios `zq_sequence` and `zq_update`, with the replica term added to the model, on
a copy of the tree. They have not been repeated with the two-level bridge. The driver is the
schematic, the codes are the model's. Each trace holds 93 clocks (the full search and
one round of the fast update).

| Corner | Codes +45 / 0 / -45 mV | Pull-up / pull-down ohm | Linearity pu / pd | Tap-on pu / pd ohm | zq_error |
|---|---|---|---|---|---|
| tt | 7/7, 7/7, 7/7 | 45.88 / 45.86 | 2.44 / 3.93% | 47.53 / 47.98 | 0 / 0 |
| ss | 13/12, 12/11, 12/11 | 45.61 / 45.97 | 4.27 / 5.98% | 50.20 / 50.98 | 0 / 0 |
| ff | 3/3, 3/3, 3/3 | 45.73 / 46.36 | 1.49 / 2.72% | 46.90 / 47.70 | 0 / 0 |

The rows take the sign farther from 48 ohm. At ss that is 13/12 for the large-signal rows and 12/11
for the tap-on rows. Every impedance row holds at every corner with at least 1.8 ohm to spare.

| Corner | Fast update, worst phase +45 / 0 / -45 mV | One step from an override | Replay mismatches +45 / -45 mV | Largest vref error at a deciding edge | bench_cpu_s |
|---|---|---|---|---|---|
| tt | 0 / 0 / 0 | 19 | 0 / 0 | 0.76 / 0.70 mV | 166.0 |
| ss | 13 / 11 / 16 | 19 | 3 / 7 | 2.92 / 3.12 mV | 157.0 |
| ff | 0 / 0 / 0 | 19 | 2 / 4 | 0.20 / 0.20 mV | 228.7 (one replay made again at 5 ps) |

The fast update is taken over the 36 phases of the update's schedule. The supply step moves no
code at tt and ff, so the row is met there without a step. At ss the worst phase takes 16 word
clocks at -45 mV, exactly the limit. The characterisation took 35 to 43 CPU-s of each figure, and
ff goes over the 3 minutes aimed at because one replay is made twice.

## Why the replay differed from the model

The figures in this section were taken with the six-level bridge. Every differing clock is one where the model's input lies within 1.4 mV of its threshold. Two terms
that the model lacks move the transistor's threshold by more than that.

- Chop reverses the offset with about 2% more gain than the model's mirror. In the comparator's own
  bench the chop-1 flip at the delvtrand for 45 mV is 0.7 to 0.95 mV farther from the residual than
  the model's 2 V_r - V_os0 (-41.33 against -40.53 mV at ss for +45 mV, +50.93 against +50.07 mV at
  ff and +50.43 against +49.48 mV at tt for -45 mV).
- The bridge has not settled at the deciding edge after a large tap change. The flip taps of the two
  chop phases are 20 to 26 taps apart at 45 mV of offset, and the logic alternates the phases. At ss
  the levels move 45 to 105 ps after the falling edge, which leaves about 400 ps, and vref settles
  with a time constant of about 125 ps. vref is then 2.1 to 3.1 mV from its settled tap at the first
  edge after such a change (0.6 to 0.7 mV at tt, at most 0.2 mV at ff).

At ss five of the ten differing clocks are chop-1 clocks, all of which the chop-1 term turns the
transistor's way. The other five are chop-0 clocks with 0.08 to 1.37 mV of model margin, the first
edges after a 12- to 26-tap change, with vref 1.75 to 3.12 mV low. At ff, where vref is settled,
the chop-1 term accounts for the four clocks at -45 mV. The two at +45 mV (model margins of 0.04 and
0.49 mV) follow neither term. The flip point also moves with the common mode and the input path,
and the offset bench holds vref at tap 16.

The chop-0 readings at ss read "above" where the model reads "below", which steers the pull-up
search towards a weaker code. The replay does not close the loop, so it does not show where the
transistor search would end. Had it ended a code weaker at -45 mV (11/10), the pull-down's tap-on
figure would be 52.92 ohm, outside the band. So the bridge's settling should be fixed in the design
before the model is made to copy it.

On a short run at ss, halving the ladder's resistors or doubling the fins of every pass device in
the tap tree changed the error at the edge by less than 0.3 mV, and four times the fins made it
0.8 mV worse. With the comparator taken off vref it fell from 2.9 to 1.7 mV. The tree's own
resistance and junction capacitance set the time constant.

The bridge now reaches vref through two switches and settles within 0.02 mV at every corner
(section "Bridge settling and chop 1"). The chop-1 term stays, and the zq bench writes the chop-1
flips for the model to read. bridge_settle_share is written as well, although it is now small
enough to leave out.

## Bridge fault

The planted bridge fault (the bottom end section of the ladder at 61.5 units) is judged on this
bench. The ladder is the same in the two-level bridge, and the patch still applies, but it has not
been run on it because the model lacks `zq_sequence` here. Note that the margin below was under
0.1 ohm, and the comparator's residual has since moved by about 0.5 mV. On the same copy with the
fault applied and the six-level bridge, the logic's search ended on pull-up code 4 at tt
and 9 at ss at every offset, and the driver measured 52.88 and 52.89 ohm there, so pullup_impedance
fails at both corners by less than 0.1 ohm. The zq bench took 315.7 CPU-s at tt and 159.2 CPU-s at
ss with the fault.

## Blocks bench

The blocks bench no longer prints the ZQ search, the transistor search or the fast update. It still
measures the leg table, the replica's series resistance, the bridge taps, the bridge's settling and
the comparator's offset line for the model's power-up in its wake run. At tt it took 966.6 CPU-s
with the six-level bridge (`signoff sim signoff/tolzq.toml blocks --corner tt`, every row met).

With the two-level bridge it took 1094.1 CPU-s at tt, with other work on the machine. Its figures
differ from the committed tt file only in comparator_residual_mv (2.242 to 1.569 mV), the taps in
the sixth digit and the new bridge_settle_share, so we committed that run's file as
tests/cases/model_parameters_tt.txt. The logic bench met both its rows on it (0 failures in 119
checks, `signoff sim signoff/tolzq.toml logic`, model).
