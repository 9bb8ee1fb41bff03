# Write eye of the real-number model

The model builds the far-end write waveform as a sum of pulse responses. The driver is a Thevenin
source: its impedance is the settled output conductance of the forced-pad runs
(benches/driver_impedance.sp), 100 ps after the mux crossing and averaged over both edges, and its
edge is the 20-80% time of the open-circuit voltage u(t) = vdd/2 + i(t)/G, where i is the driver's
current into the pad held at vdd/2. The source drives channel3 with the pad's 250 fF, the DRAM
input load on all three far ends and the neighbours held low through their 48 ohm ports
(benches/channel_pulse_write.sp). Each aggressor gets its own run, ramped over the lane's pad edge,
so the model carries the far-end crosstalk of both neighbours.

The responses are stored every 4 ps over 2.4 ns (scripts/channel_parameters.py). At tt the far-end
response stays within 0.5 mV of zero after 2.1 ns, its area is 1.002 of vdd times one UI, and a
4 ps grid moves the eye by 0.2 mV against the 0.5 ps record. model/driver.sv turns every slot of
125 ps into a source level, with the tap leg taking one fifth of the swing from the inverted
previous bit, and model/channel.sv adds up the levels' responses.

## Comparison with the transistor lane

scripts/bench_lane.py runs the model on the lane's own words and aggressor bits, with the aggressor
phase taken from the transistor run, and measures its eye with measure.eye from the same origin
rule. It also prints the worst-case eye of the same responses by peak-distortion analysis.

| Figure (lane bench, tt, schematic) | Transistors | Model |
|---|---|---|
| Eye height at the DRAM input | 335.2 mV | 334.8 mV |
| Eye width | 0.803 UI | 0.837 UI |
| Worst-case eye, peak distortion | | 288.3 mV, 0.768 UI |
| Pad edge, 20-80% | 15.5 ps (lane_edge) | 10.3 ps |

The lane prints eye_agreement_pct = 0.11 from these heights. The model's waveform differs from the
transistor waveform by 7.3 mV rms and 34 mV at most over the 160 bits, the largest differences
sitting on the edges, so the close heights are not a cancellation of large errors. The model
assumes no noise and no jitter. The comparison adds 160 s of CPU to the lane at tt (877.6 against
717.6 s), most of it the two forced-pad runs; the transistor deck itself is unchanged.

## Known gaps

- The forced-pad runs hold the pad, so the driver's own output capacitance is not in the source,
  and the model's pad edge is 5 ps faster than the transistor pad edge.
- The source impedance is fixed, so the few ps of the conductance dip after an edge are not
  modelled, nor is the impedance at leg counts or codes other than the lane's.
- Only the full rate has been compared.
