# The zq bench

## Design

The zq bench (`signoff sim signoff/tolzq.toml zq --corner CORNER`, scripts/bench_zq.py) carries
the impedance, linearity and fast-update rows, so that a fault aimed at them reruns a short bench.
Its cells are tx_leg, pad_esd, comparator and zq_bridge. At its corner it:

- measures the unit leg at every code at 0.665, 0.70 and 0.735 V (benches/leg_dc.sp), the replica's
  series resistance (benches/replica_dc.sp), the bridge taps (benches/bridge_taps.sp) and the
  comparator's offset line at chop 0 with the delvtrand for +45 and -45 mV (scripts/comparator.py),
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

## Results

These runs used the logic with the comparator port on the falling edge and its testbench scenarios
`zq_sequence` and `zq_update`, with the replica term added to the model, on a copy of the tree. The
driver is the schematic, the codes are the model's. Each trace holds 93 clocks (the full search and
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

## Why the replay differs from the model

Every differing clock is one where the model's input lies within 1.4 mV of its threshold. Two terms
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

The model could carry both terms. For the chop-1 term it needs the chop-1 offset line, two more
comparator runs a corner. For the bridge it needs the previous clock's tap and the share of a tap
change left at the deciding edge, measured on a short bridge run at the logic's timing at each
corner. The design could instead give the bridge a second clock after a change of chop phase, at the
cost of clocks in the fast update.

## Bridge fault

The planted bridge fault (the bottom end section of the ladder at 61.5 units) is judged on this
bench. On the same copy with the fault applied, the logic's search ended on pull-up code 4 at tt
and 9 at ss at every offset, and the driver measured 52.88 and 52.89 ohm there, so pullup_impedance
fails at both corners by less than 0.1 ohm. The zq bench took 315.7 CPU-s at tt and 159.2 CPU-s at
ss with the fault.

## Blocks bench

The blocks bench no longer prints the ZQ search, the transistor search or the fast update. It still
measures the leg table, the replica's series resistance, the bridge taps and the comparator's offset
line for the model's power-up in its wake run. At tt it took 966.6 CPU-s
(`signoff sim signoff/tolzq.toml blocks --corner tt`, every row met).
