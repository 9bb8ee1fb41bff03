# Read lane at ff stops in ngspice

## What failed

The read bench at ff stopped with "timestep too small" 0.4 to 1.9 ns after the first strobe edge
reached the pads, with the step cut to 3.75e-24 s. The node that ngspice named was a static register
level (en_pu, or lpu0 when the parked predrivers were taken out), which moves by nanovolts, so it is
only the first node of a solution that failed as a whole. The same stop came with a step cap of 2 or
3 ps, Gear integration, the sparse solver in place of KLU, `minbreak=1e-13`, `trtol=1`, `xmu=0.45`,
`gmin=1e-10`, `rshunt=1e9`, looser `reltol` and `abstol`, and the register levels behind 1 ohm in
place of 1 kohm. tt and ss ran to the end at 3 ps, and so did the write lane at ff.

## First fix

The read bench capped the step at 1.5 ps at ff, chosen by the corner's name. The run then read 168
of 168 bits at about twice the CPU time of the other corners. A run at another supply, temperature
or wire load could still stop, because the cause was not found.

## Cause

rx_slicer's FinFETs carried no junction areas, so the input pair's drains (xn, xp) and the
regeneration nodes had only the device's own small capacitance and 0.15 fF of wire. These nodes
are driven hard by the tail while the clock rises at ff, and their time constants fall below the
step that ngspice tries.

## Fix

Every FinFET of rx_slicer now carries the junction areas of its fins, as the write path does
(doc/notes/junction-areas-write-path.md). The read bench runs at the same 3 ps step cap at every
corner and the corner-named cap is gone.

| Read bench, schematic, 168 bits, delay line before the half-rate bank | tt | ss | ff |
|---|---|---|---|
| Errors | 0 | 0 | 0 |
| Window at the slicer clocks, worse sign pair | 0.674 UI | 0.658 UI | 0.701 UI |
| Margin beyond ±45 mV | 112.6 mV | 97.9 mV | 130.6 mV |
| Bench CPU time | 324 s | 273 s | 377 s |

A read at ff with cwire doubled (`signoff sim signoff/tolzq.toml read --corner ff --at
cwire=0.3e-15`) runs at the same step and reads 168 of 168 bits, with a window of 0.693 UI and
124.9 mV of margin (schematic).

The other read cells (rx_dqs_buffer, rx_delay_line, rx_vref, rx_deser2) still carry no junction
areas (signoff/pending).
