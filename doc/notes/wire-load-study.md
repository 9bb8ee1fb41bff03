# Wire load doubled

The specification asks how every margin moves when the wire loads double. We ran the three benches
at ss with cwire at 0.30 fF in place of 0.15 fF (`signoff sim signoff/tolzq.toml BENCH --corner ss
--at cwire=0.3e-15`), and the read at ff as well. Schematic, one run each.

| Figure | Bench | ss, cwire 0.15 fF | ss, cwire 0.30 fF |
|---|---|---|---|
| Write errors / bits | lane | 0 / 160 | 0 / 160 |
| Eye height at the DRAM input | lane | 328.9 mV | 325.1 mV |
| Eye width at the DRAM input | lane | 0.804 UI | 0.785 UI |
| Rising / falling crossing offset | lane | +1.00 / -1.04 ps | +1.34 / -1.39 ps |
| Pad incident edge, 20-80% | lane | 18.0 ps | 18.4 ps |
| Energy, DQ path | lane | 0.243 pJ/bit | 0.244 pJ/bit |
| Write latency | lane | 0.893 ns | 0.902 ns |
| Driver time outside 48 ohm ±10%, rise / fall | blocks | 7.5 / 4.6 ps | 5.8 / 4.9 ps |
| Strobe delay at code 0, full / half rate | blocks | 47.4 / 52.4 ps | 56.9 / 63.1 ps |
| Strobe reach, full / half rate | blocks | 580.7 / 1267.4 ps | 613.5 / 1288.9 ps |
| Largest strobe step, full / half rate | blocks | 5.12 / 14.48 ps | 10.03 / 14.79 ps |
| Read errors / bits | read | 0 / 168 | 0 / 168 |
| Read delay code, strobe delay through the channel | read | 2, 63.7 ps | 0, 65.2 ps |
| Read window (early / late of the clock) | read | 0.661 UI (35.8 / 46.8 ps) | 0.656 UI (36.9 / 45.1 ps) |
| Read margin beyond ±45 mV | read | 102.8 mV | 103.7 mV |

The write side hardly moves. The strobe path does:

- Code 0 through the channel is 65.2 ps at ss, past the UI/2 that centres the strobe, so the read
  runs at code 0 with the clock 2.7 ps late. The window still holds 36.9 ps before the clock.
- The full-rate step doubles to 10.0 ps. The wire on the chain's nodes lengthens every cell while
  the fine loads stay as they are, so the fine range no longer fills a cell and each change of tap
  takes the difference. The strobe step rows would fail with doubled wire at ss.

The read at ff with doubled wire (with the delay line before the half-rate bank) read 168 of 168
bits with a 0.693 UI window and 124.9 mV of margin (doc/notes/read-ff-timestep.md).

Not run with doubled wire: tt and ff for the lane and blocks benches, and the read at tt and ff
with the present delay line.
