# Driver transition, attempt 2: matched gate paths at ss

## What failed

In attempt 1 (tx_driver-transition-1.md) gpu fell 5.5 ps later than it rose at ss. Its NOR2 in
the predriver pulls pu_a down through a single 5-fin NMOS against a 12-fin PMOS in a stack. On a
falling edge the pull-down gate then rose 9 ps ahead of the pull-up gate, and the output dropped to
30 ohm for about 6 ps (7.7 ps outside 48 ohm ±10% at ss, 7.2 ps at tt and 7.3 ps at ff), against
2.5 to 3.9 ps on the rising edge.

## Change

The NOR2's NMOS went from 5 to 8 fins. At ss gpu now rises 31.0 ps and falls 32.9 ps after the mux
output, and the turning-on gate leads the turning-off one by 4.5 ps on a rising edge and
5.4 ps on a falling one. Wider turn-on devices in the leg (64 fins over 128) and a wider pull-up
turn-off (40 fins) were tried at ss and tt. Neither cut the time outside the band further, because the extra load on gpu
delayed the pull-up gate's rise and the falling-edge overlap grew again.

The rising edge is the sensitive one. Its overlap comes from the pull-up gate falling ahead of the
pull-down gate (4.5 ps at ss, 3.6 ps at tt, 3.0 ps at ff). In a trial at ss with a narrower pull-down
turn-off (18 fins) and an earlier gpd this head start fell to 1.6 ps, and the output peaked at 132 ohm with 2.2 ps
above 100 ohm. Any change to the gate drivers must keep that head start above about 2.5 ps at every
corner.

The predriver also takes a parameter legs (8.5 by default) that scales its last two stages, so a
second predriver can drive one leg for the de-emphasis tap. With legs=1 and one unit leg the
segment gates arrive about 3 ps ahead of the main legs' at ss, with legs=0.6 within 2 ps (dev
transient with both predrivers on one mux, schematic).

## Result

| Corner | Codes (pu, pd) | Dead, rise and fall (ps) | Settle (ps) | Outside the band (ps) | Range during the edge (ohm) | Settled (ohm) |
|---|---|---|---|---|---|---|
| ss | 12, 11 | 0, 0 | 43.7, 45.5 | 3.0, 4.8 | 43.6 to 57.1, 40.4 to 54.0 | 49.9, 51.3 |
| tt | 6, 6 | 0, 0 | 33.3, 34.2 | 2.6, 3.5 | 39.6 to 57.3, 39.5 to 55.3 | 49.5, 50.4 |
| ff | 2, 2 | 0, 0 | 28.1, 28.9 | 2.7, 3.4 | 38.4 to 60.3, 41.0 to 57.7 | 49.3, 50.7 |

The settled value is the incremental impedance at vdd/2 ±10 mV. It lies 2 to 8% above the static
one that leg_dc gives, because a FinFET in its linear region has a higher incremental than static
resistance. The settle time of
both edges agrees within 1.9 ps at every corner, and about 30 ps (ss) of it is the path delay from
the mux output to the segment gates.

Write lane (`signoff sim signoff/tolzq.toml lane`, 160 bits, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Errors / bits | 0 / 160 | 0 / 160 | 0 / 160 |
| Eye height | 323.6 mV | 309.1 mV | 336.3 mV |
| Eye width | 0.719 UI | 0.719 UI | 0.719 UI |
| Ones against zeros at the DRAM input | 2.1 ps narrow | 2.3 ps narrow | 1.4 ps narrow |
| Pad incident edge, 20-80% | 14.0 ps | 16.2 ps | 12.4 ps |
| Energy, DQ path | 0.191 pJ/bit | 0.173 pJ/bit | 0.212 pJ/bit |
| Write latency | 0.819 ns | 0.835 ns | 0.809 ns |
| Lane CPU | 462 s | 448 s | 471 s |

At ss with the aggressors moved by UI/4 and UI/2 (TOLZQ_AGGRESSOR_OFFSET_UI, as `make crosstalk`
runs it) the eye is 324.3 mV and 0.734 UI, and 317.7 mV and 0.781 UI, with 0 errors in 160 bits.

The energy rose by about 0.03 pJ/bit over the first lane, the charge of the faster gate drive and
the overlap. In leg 0 at ff the overlap peaks at 1.2 mA (rising edge) and 1.3 mA (falling edge),
3.9 and 4.6 fC a leg an edge (the smaller of the two sides' segment currents, forced-pad deck).

The parked driver of the read lane is unchanged at the pad: the read at tt still gives 0 errors in
168 bits with delay code 10 (63.5 ps), as before.

With the wire load doubled (cwire 0.3 fF) at ss the forced-pad deck still gives no dead time, a
settle time of 45.6 and 47.5 ps and 4.2 and 4.6 ps outside the band.

The forced-pad figures are from benches/driver_impedance.sp with the codes above, about 36 to 60 s
of CPU a corner depending on the machine's load. At ss the same deck in the lane's run folder gives
the same figures.
