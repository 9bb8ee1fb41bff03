# The zq bench

## Design

The zq bench (`signoff sim signoff/tolzq.toml zq --corner CORNER`, scripts/bench_zq.py) carries
the impedance, linearity and fast-update rows, so that a fault aimed at them reruns a short bench.
Its cells are tx_leg, pad_esd, comparator and zq_bridge. At its corner it:

- measures the unit leg at every code at 0.665, 0.70 and 0.735 V (benches/leg_dc.sp), the replica's
  series resistance (benches/replica_dc.sp), the bridge taps (benches/bridge_taps.sp) and the
  bridge's settling at the logic's timing (benches/bridge_settle.sp);
- finds the delvtrand for +45 and -45 mV of offset from two probe runs of
  benches/comparator_offset.sp, and measures the comparator's flips at each of them and with no
  mismatch on benches/comparator_flip.sp (section "The model's comparator");
- writes all of these to the run folder's model_parameters.txt;
- runs scenario `zq_sequence` of the logic on the model at each sign's measured offset and at
  0 mV, which gives the codes, flip taps and zq_error of each and, at both 45 mV signs, a trace of
  the levels on the comparator's pins and the model's margin clock by clock;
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

The replay integrates with Gear and caps the step at 5 ps, as the flip bench does, and a run that
stops with a time step too small is made again at 2.5 ps. It used trapezoidal steps of 10 ps
before. Those left the nodes within 2 uV of a 5 ps run, but they moved the StrongARM's threshold.
On the flip bench at ff (zqd, chop 1, tap 5, the delvtrand for -45 mV, schematic, scratch runs)
the flip was 48.101 mV with trapezoidal steps of 10 ps, 48.393 mV at 5 ps and 48.370 mV at
2.5 ps, and 48.323, 48.329 and 48.358 mV with Gear at 5, 2.5 and 1 ps. The four clocks at ff on
zqd that the 10 ps replay read below with 0.42 mV of model margin read above with Gear at 5 ps. A
replay now takes about 170 CPU-s.

## ZQ target

With the tap leg on against the bit, the driver's incremental impedance at VDDQ/2 is 3 to 7% above
its large-signal impedance there, the most at ss. At the codes of the logic's search the tap-on
figure was 52.05 / 52.92 ohm at ss, outside 48 ohm +-10% (DR42). We moved the search's target 3%
strong in the replica. Leg A reaches the zq pin through a 7.5 ohm resistor of the legs' own
material, so the search ends with leg A and its series resistor at the reference, and the leg
itself, like the five driver legs, about 3% below it. Leg B is the plain leg at the found code, so
the pull-down is matched to the same stronger pull-up.

We measure the replica's pull-up path at every code with zq forced at VDDQ/2, subtract the unit
leg of the leg table at the same supply and write the mean as replica_series_ohm. The model's
replica takes v_zq = v * R_ref / (R_ref + R_s + 1 / G_pu).

| Corner | replica_series_ohm | Spread over the codes |
|---|---|---|
| tt | 7.291 | 0.038 ohm |
| ss | 8.135 | 0.266 ohm |
| ff | 6.257 | 0.026 ohm |

The figure lies below 7.5 times rspread because leg A then sits at a slightly lower voltage, where
its own resistance is lower.

## Bridge settling

The settling bench drives the bridge codes and chop as the replay does, with the comparator clocked
on the word clock as the load and zq at VDDQ/2. Each code is held for three clocks, and the last
edge of a hold is taken as settled. We print the error of vref at the first deciding edge after
each change, and write the largest share of a change still left there as bridge_settle_share. The
model takes vref = new + share * (old - new) at every deciding edge, with old the model's vref at
the edge before. The share is negative at every corner and below 0.02% of the change, which is the
kickback of the previous decision rather than settling. The design of the bridge and its settling
runs are in the note "zq_bridge settling at the logic's timing".

| Corner | 3 to 29, chop 0 to 1 | 29 to 3, chop 1 to 0 | 3 to 32 | 32 to 0 | 0 to 32 | bridge_settle_share |
|---|---|---|---|---|---|---|
| tt | +0.006 mV | -0.006 mV | +0.004 mV | -0.009 mV | +0.004 mV | -7.0e-5 |
| ss | +0.013 mV | -0.010 mV | +0.008 mV | -0.014 mV | +0.007 mV | -1.3e-4 |
| ff | +0.003 mV | -0.004 mV | +0.002 mV | -0.006 mV | +0.002 mV | -4.5e-5 |

## The model's comparator

The model's offset is the comparator's flip at chop 0 on zq at tap 16, the input less vref at
which dec turns to 1. The transistor flip moves with three things that a single offset and its
mirror about the residual (2 V_r - V_os0) leave out:

- Chop reverses the mismatch with slightly more gain than the mirror. At tap 16 the chop-1 flip
  lies 0.37 to 0.61 mV beyond it.
- The flip moves with the bridge tap, 0.03 to 0.09 mV a tap, which is 0.3 to 1.0 mV at the taps
  where a 45 mV offset puts the flips.
- vmid reaches the comparator through its own path from a source of about 10 kohm (ss), and flips
  0.5 to 1.2 mV above zq at the same tap. zqd flips within 0.04 mV of zq (scratch runs of the flip
  bench at ss and ff).

benches/comparator_flip.sp finds a flip by bisection, eleven decisions in a window of +-6 mV
around a guess, so the last two levels lie 6 uV apart. zq and zqd are moved through their 120 ohm
sources. vmid is moved by a current through 1 Mohm, which changes its source impedance by about 1%,
and the first clock measures how far the current moves it. The older ramp of
benches/comparator_offset.sp resolves 0.4 mV, and it now gives only the two probe runs from which
the delvtrand for +45 and -45 mV is taken. The zq bench and the blocks bench measure at each of
those, on zq at tap 16 and at the tap where each chop phase flips, and on vmid at that tap, and
with no mismatch on zq and vmid at tap 16.

For an offset of one sign the model draws each phase's zq flip as a straight line in the tap
through the sign's two measured points, and scales the departure from the mirror at tap 16 with
the offset. vmid adds its measured difference from zq, taken linearly in the offset from its value
with no mismatch to its value at the sign's flip tap. zqd and avg take the zq flip. The model is
therefore exact on zq and vmid at the measured offsets and flip taps. A run at 0 mV reads only the
figures with no mismatch, so the lane and dqs benches, whose search runs at 0 mV, measure those
four flips as well. Any run stops if its file lacks a figure that it reads.

| Schematic, zq bench | tt | ss | ff |
|---|---|---|---|
| Flip at chop 0, +45 mV delvtrand, tap 16 / flip tap | 45.036 / 44.561 mV (tap 5) | 45.182 / 44.698 mV (tap 5) | 44.984 / 44.600 mV (tap 6) |
| Flip at chop 1, +45 mV delvtrand, tap 16 / flip tap | -42.453 / -41.470 mV (tap 27) | -42.436 / -41.556 mV (tap 28) | -42.213 / -41.302 mV (tap 26) |
| Flip at chop 0, -45 mV delvtrand, tap 16 / flip tap | -45.133 / -44.384 mV (tap 28) | -45.176 / -44.571 mV (tap 28) | -44.874 / -44.162 mV (tap 27) |
| Flip at chop 1, -45 mV delvtrand, tap 16 / flip tap | 48.666 / 48.309 mV (tap 4) | 48.718 / 48.364 mV (tap 4) | 48.561 / 48.283 mV (tap 5) |
| vmid at the flip taps, +45 mV, chop 0 / 1 | 45.705 / -40.588 mV | 45.650 / -40.839 mV | 45.798 / -40.324 mV |
| vmid at the flip taps, -45 mV, chop 0 / 1 | -43.770 / 49.219 mV | -44.060 / 49.093 mV | -43.532 / 49.246 mV |
| No mismatch, tap 16, zq / vmid (both phases) | 1.424 / 2.318 mV | 1.490 (1.496 at chop 1) / 2.234 mV | 1.504 / 2.474 mV |

## Results

These runs are the zq bench on this branch (`signoff sim signoff/tolzq.toml zq --corner C`, at
55bcf74 for tt and ss and f3c1054 for ff, which differ only in the flip bench's retry), one corner
at a time with other work on the machine. The driver and the replay are the schematic, the codes,
flip taps and the fast update are the model's. Each trace holds 93 clocks (the full search and one
round of the fast update).

| Corner | Codes +45 / 0 / -45 mV | Pull-up / pull-down ohm | Linearity pu / pd | Tap-on pu / pd ohm | zq_error |
|---|---|---|---|---|---|
| tt | 7/7, 7/7, 7/7 | 45.88 / 45.86 | 2.44 / 3.93% | 47.53 / 47.98 | 0 / 0 |
| ss | 12/11, 12/11, 13/12 | 45.61 / 45.97 | 4.27 / 5.98% | 50.20 / 50.98 | 0 / 0 |
| ff | 3/3, 3/3, 3/3 | 45.73 / 46.36 | 1.49 / 2.72% | 46.90 / 47.70 | 0 / 0 |

The rows take the sign farther from 48 ohm, which is -45 mV (13/12) at ss. Every impedance and
tap-on row holds at every corner with at least 1.8 ohm to spare.

| Corner | Fast update, worst phase +45 / 0 / -45 mV | One step from an override | Replay mismatches +45 / -45 mV | bench_cpu_s (characterisation) |
|---|---|---|---|---|
| tt | 0 / 0 / 0 | 19 | 0 / 0 | 599.4 (285.4) |
| ss | 0 / 28 / 13 | 19 | 1 / 0 | 689.7 (316.5) |
| ff | 0 / 0 / 0 | 19 | 0 / 1 | 580.3 (272.0) |

The fast update is taken over the 36 phases of the update's schedule. At tt and ff the supply step
moves no code. At ss and 0 mV the worst phase takes 28 word clocks, over the limit of 16, and the
cause is in the logic (section "Fast update at ss and 0 mV"). The eighteen comparator runs take most
of the characterisation, and the bench is over the 3 minutes aimed at at every corner, mostly
because a replay with Gear at 5 ps costs about 170 CPU-s.

## Why the replay differed from the model

Every mismatch below was found with the model's margin at the differing clock, the input less the
model's flip in mV, which the trace now carries (column margin_uv), and the node and vref that the
replay prints there. The first figure is the state before this work, the model without the three
terms (tt, zq bench, schematic replay).

| Step | tt | ss | ff | Where the differing clocks were |
|---|---|---|---|---|
| Model without the three terms | 19 | not run | not run | every one a pull-up search clock on zq at codes 7/6, the model's node high without leg A's 7.5 ohm |
| Replica series, chop-1 flip at tap 16, settling share | 4 | not run | not run | +45 mV, zq at tap 27, chop 1, model margin +1.06 mV |
| Flips as lines in the tap | 0 | 1 | 8 | ss: vmid at tap 4, +0.96 mV; ff: zq at tap 5, +0.02 mV, and zqd at tap 5, +0.42 mV |
| vmid's own path, replay with Gear at 5 ps | 0 | 1 | 1 | ss: vmid at tap 4, +0.004 mV; ff: zq at tap 5, +0.027 mV |

The ff runs of the third step replayed with trapezoidal steps of 10 ps. The four zqd clocks there
came from that, and read the model's way with Gear at 5 ps (section "Design").

The two clocks left lie within 0.03 mV of the model's threshold, and no term of the model can
place them.

- ss, +45 mV, clock 10. vmid against tap 4 at chop 0, the first edge after a 21-tap step. The
  input is 45.622 mV. The model takes vmid's flip at tap 4 from the measured one at tap 5 with zq's
  slope, 0.044 mV a tap, and puts it 4 uV below the input. vmid's own slope is about 0.011 mV a
  tap, and its flip at tap 4 is 45.640 mV (flip bench at ss, scratch run), so the transistor reads
  below.
- ff, -45 mV, clock 41. zq against tap 5 at chop 1, the first edge after chop turned and the tap
  stepped 22 taps. The model's margin is +0.027 mV, and the transistor reads below. The same levels
  held for three more clocks read above, so the comparator's threshold at the first edge after
  chop turns lies at least 0.03 mV above its settled one.

Both are as small as the move of the flip itself between Gear at 5 ps and at 1 ps (0.035 mV on the
flip bench at ff). A slope for vmid of its own would take two more comparator runs a corner and
would turn the ss clock. The ff clock follows the comparator's history, which a threshold for each
level on its pins cannot carry. The replay does not close the loop, so it does not show where a
transistor search would end after such a clock.

## Fast update at ss and 0 mV

At ss and 0 mV the model's search at 0.70 V ends on 12/12, and a search at 0.665 V on 12/11. The
pull-down's reading at code 12 against tap 15 at chop 0 lies 0.106 mV above the threshold, and
both chop phases flip at tap 16 (model, ss figures, scratch run of the scenario with a trace).
After the supply step the update takes the pull-down to 11, with up to three code steps in a
phase (zq_update_code_steps = 3), and its worst phase takes 28 word clocks. Before
vmid had its own path in the model, the chop-0 threshold at 0 mV lay exactly on tap 16, where vmid
sits, and the readings against that tap followed the bridge's settling share from the tap before.
The update then stepped 7/7 to 8/8 and back about every 50 clocks at tt, and took 113 word clocks
at tt and 121 at ss and ff. The 28 clocks are the logic's, on a model that follows the transistors,
and the fast update's timing is for the logic to meet.

A supply step from 0.735 to 0.70 V, which moves both codes one step at tt and 0 mV, takes up to 32
word clocks with four code steps in the worst phase (model, committed tt figures, the scenario
tests). The zq bench's row does not run that step, and the scenario tests list it as a miss.

## Bridge fault

The planted bridge fault (the bottom end section of the ladder at 61.5 units) is judged on this
bench. We ran it on a scratch copy of the tree at f9af545 with the patch applied
(`signoff sim signoff/tolzq.toml zq --corner C`, schematic driver at the model's codes). The
logic's search ended on pull-up code 4 at tt and 9 at ss at every offset, and pullup_impedance
fails at both corners by less than 0.1 ohm. ff was not run.

| Corner | Pull-up code | pullup_impedance | pullup_impedance_tap_on | Replay mismatches | bench_cpu_s |
|---|---|---|---|---|---|
| tt | 4 | 52.882 ohm | 53.635 ohm | 5 | 625.8 |
| ss | 9 | 52.887 ohm | 54.425 ohm | 11 | 678.8 |

With the fault every tap lies about 30 mV lower, and the replay differs from the model at clocks
with up to 1 mV of model margin, 13 of the 16 on zqd. We did not look further, because the rows
catch the fault.

## Blocks bench

The blocks bench no longer prints the ZQ search, the transistor search or the fast update. It still
measures the leg table, the replica's series resistance, the bridge taps, the bridge's settling and
the comparator's flips for the model's power-up in its wake run. With the twenty comparator
figures it took 1286.8 CPU-s at tt (`signoff sim signoff/tolzq.toml blocks --corner tt` at
f3c1054, with other work on the machine), against 1094.1 before. Every row was met except
model_parameters_names, which counted the twenty new names, and model_parameters_drift was 0% on
the rest. We committed that run's file as tests/cases/model_parameters_tt.txt. The logic bench met
both its rows on it (0 failures in 133 checks of 21 cases, `signoff sim signoff/tolzq.toml logic`,
model, 271.5 CPU-s).

## Lane and dqs benches

The lane and dqs benches take their codes from the logic's search on the model at 0 mV with ZQ
figures of their own. Those now hold the bridge's settling and the four flips with no mismatch as
well, because the model reads them, which adds five short runs to each bench. The dqs bench at tt
(`signoff sim signoff/tolzq.toml dqs --corner tt` at 85b918d) found codes 7/7, where 6/6 was found
without the replica's series resistance in the model, and met dqs_duty at 51.312% in 483.3 CPU-s.
The lane bench has not been run with these changes.
