# Comparator offset against delvtrand

The comparator is a StrongARM with an SR latch, clocked by the 1 GHz word clock. A two-level
transmission-gate tree picks vmid, zq, zqd or avg for inp, and four chop gates at the StrongARM
inputs swap inp and vref while chop is high. A gate pair on the latch outputs inverts the decision
in that phase, so dec always means "inp above vref". The input pair has 4 fins and the tail as
many, which keeps the kickback small and leaves a slow integration with plenty of gain. vref goes
straight to the chop gates, because every gate in series with the bridge's tap tree lengthens the
settling after a tap change.

zq_bridge is a 33-tap ladder of equal 40/3 ohm units with 71.5-unit end sections, 300 uA at tt.
Taps 0 to 15 pass through NMOS and taps 16 to 31 through PMOS on the lower four tree levels, each
with at least VDDQ/2 of drive, and the two upper levels are transmission gates. Codes 32 to 63 all
give tap 32. vmid is tap 16 through a chain of always-on devices sized like the tree's path.

## Offset ratio

We measure the flip point with benches/comparator_offset.sp. zq is driven through 120 ohm onto a
pad_esd, the bridge sits at code 16 and the clock comes from 100 ohm with 15 ps edges. Seven
decisions of a coarse search narrow a ±128 mV window to 2 mV, then the source ramps up 0.4 mV a
clock from 1.2 mV below that window. The flip is the mean of v(zq) - v(vref) at the last 0 and the
first 1, so it is resolved to 0.4 mV. scripts/comparator.py runs the deck at dvt = 0 and ±45 mV in
both chop phases, takes the dvt for ±45.0 mV at chop 0 from the line through the ±45 mV runs, and
checks each with a run.

| Schematic, scripts/comparator.py | tt | ss | ff |
|---|---|---|---|
| Offset per dvt, chop 0 (mV per mV) | -1.0089 | -1.0133 | -1.0044 |
| Offset per dvt, chop 1 (mV per mV) | +1.0264 | +1.0259 | +1.0266 |
| Offset at dvt = 0, both phases | +2.04 mV | +2.24 mV | +2.54 mV |
| dvt for +45 mV at chop 0 | -0.042381 | -0.042202 | -0.042277 |
| Check run at chop 0 / chop 1 | +45.24 / -41.55 mV | +45.04 / -41.34 mV | +44.94 / -41.06 mV |
| dvt for -45 mV at chop 0 | +0.046825 | +0.046613 | +0.047324 |
| Check run at chop 0 / chop 1 | -45.16 / +50.43 mV | -44.97 / +50.20 mV | -45.07 / +50.93 mV |

The offset at dvt = 0 does not change sign with chop. It comes from the kickback, which the 120 ohm
zq node and the bridge's tap tree absorb differently, and chopping the StrongARM inputs does not
touch it. With a 10 kohm source and no pad on zq in place of 120 ohm (the same deck at tt, dvt = 0,
chop 0, schematic) the flip moves from +2.04 mV to +3.27 mV. The offset calibration reads vmid
against the swept tap, so about 1.2 mV of this difference stays in the ZQ result, under a third of
a tap.

## Kickback and tap settling

benches/comparator_kickback.sp clocks the comparator with each sensed node selected in turn and
then changes the tap code with the clock held low (code 16 to 0, 32, 15 and back to 16).

| Schematic, benches/comparator_kickback.sp | tt | ss | ff |
|---|---|---|---|
| Peak on vref through a cycle | 6.9 mV | 5.9 mV | 7.7 mV |
| Peak on vmid, vmid selected | 5.0 mV | 4.7 mV | 5.9 mV |
| Peak on zq, zq selected | 0.09 mV | 0.06 mV | 0.14 mV |
| Peak on avg (50 kohm and 1 pF), avg selected | 0.05 mV | 0.05 mV | 0.06 mV |
| Left on vref at the next edge, zq selected | 0.15 mV | 0.35 mV | 0.06 mV |
| Left on vmid / vref at the next edge, vmid selected | 0.20 / 0.17 mV | 0.46 / 0.39 mV | 0.08 / 0.07 mV |
| Input within 0.25 mV after the worst tap change | 403 ps | 518 ps | 313 ps |

The peaks on vref and vmid decay through the tree before the next edge. The worst tap changes are
those that reroute the whole tree (16 to 0 and 15 to 16), because the unselected subtrees hold
other tap voltages and their charge is drawn from the ladder. A 100 uA ladder needed 0.8 ns at tt
for the same changes, so we took 300 uA (210 uW at tt).

## Bench cost

A run of benches/comparator_offset.sp takes 6000 to 7500 Newton iterations (schematic, tt),
4.3 to 4.6 s of CPU on a quiet machine and 7 to 10 s when all cores are busy. The step is capped at
5 ps; doc/notes/comparator-offset-bench.md gives the reason and the attempts.
