# Driver transition, attempt 1: hard gate drive with overlap

## What failed

The first lane's driver left the pad far from 48 ohm for most of every transition. The
predriver's break-before-make interlock held each side's turn-on until the other side's gate had
gone, and in each leg the turn-off was fast while the turn-on ramped through a 2 kohm (pull-up) or
4.2 kohm (pull-down) resistor into the segment gates plus a switched 5 fF or 1.8 fF edge load
(tx_leg-edge-rate.md). The reflection from the open far end returns in that window. The 20-80%
pad edge did not show it.

We measured the driver's output impedance against time with benches/driver_impedance.sp: the write
path without the serialiser (tx_mux4, tx_predriver, tx_driver with five unit legs on, pad_esd),
the pad held by a source at vdd/2 - 10 mV and then at vdd/2 + 10 mV, one rising and one falling
mux edge. scripts/driver_impedance.py takes the impedance as the difference voltage over the
difference current and gives, for each edge from its mux-output crossing:

- dead time, the time above 100 ohm up to the next crossing,
- settle time, from the crossing until the impedance stays within 48 ohm ±10%,
- time outside the band, which is the settle time less the path delay and any time in band before
  the excursion.

The settle time includes the delay from the mux output through the predriver and the leg's gate
driver, which is about 30 ps at ss in every design below.

| Corner | Codes (pu, pd) | Dead, rise and fall (ps) | Settle (ps) | Outside the band (ps) |
|---|---|---|---|---|
| ss | 12, 11 | 44.7, 42.6 | 150.2, 168.1 | 107.3, 122.6 |
| tt | 6, 6 | 46.6, 43.2 | 132.0, 138.0 | 97.1, 102.1 |
| ff | 2, 2 | 34.7, 33.4 | 93.8, 103.0 | 65.2, 73.4 |

The write lane at ss gave 158.6 mV and 0.406 UI with 0 errors in 160 bits, and ones arrived
11.6 ps narrow at the DRAM input (mean falling crossing less mean rising crossing against the
lane's bit grid).

## Change

- tx_leg: the ramp resistors, the edge loads with their switches and 1 Mohm resistors are gone.
  The NAND2 and NOR2 drive the segment gates rail to rail: 48-fin turn-on devices over 96-fin
  static enable devices, a 32-fin PMOS turn-off on the pull-up gate and a 24-fin NMOS turn-off on
  the pull-down gate. The segments, trim switches and resistors are unchanged.
- tx_predriver: the interlock is gone. After the shared input inverter, each output has its own
  four-stage path (NOR2 or NAND2 with the enable, then two inverters of 36 and 144 fins), at a
  fan-out near four into 610 to 680 fins of leg inputs.

On a rising edge pg and ng now fall together, on a falling edge they rise together. The LVT
thresholds lie well below VDDQ/2, so the side that turns on conducts before the other side lets
go, and the output never floats. The overlap current of a leg is bounded by its segment
resistors. The input load (8 fins), the ports and the DC structure of the leg are unchanged, so
leg_dc gives the same codes and impedances as before (unit leg at ss 236.2 and 238.4 ohm, at ff
241.7 and 245.1 ohm, schematic).

## Result

| Corner | Dead, rise and fall (ps) | Settle (ps) | Outside the band (ps) |
|---|---|---|---|
| ss | 0, 0 | 42.9, 44.7 | 3.9, 7.7 |
| tt | 0, 0 | 32.8, 36.6 | 3.1, 7.2 |
| ff | 0, 0 | 27.7, 31.4 | 2.5, 7.3 |

Write lane at ss (`signoff sim signoff/tolzq.toml lane --corner ss`, schematic): 308.5 mV and
0.719 UI, 0 errors in 160 bits, ones 0.5 ps narrow, pad edge 16.2 ps (20-80%), 0.176 pJ/bit.

The forced-pad figures are from the same deck and codes at each corner (schematic, dev run
folders), about 58 s of CPU a corner for the two runs.

## What was left

The falling edge overlaps too much. At ss the pull-down gate rises 9 ps before the pull-up gate,
and the impedance drops to 30 ohm for about 6 ps. gpu falls 5.5 ps later than it rises at ss,
because the NOR2 in its path falls through a 5-fin NMOS. Attempt 2 (tx_driver-transition-2.md)
balances it.
