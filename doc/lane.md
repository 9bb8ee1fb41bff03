# Write and read lanes

The two lane benches carry PRBS7 through every block of the data path as transistors, through the
pads and the bench channel, and compare each bit with the one sent. Both run as command benches of
signoff/tolzq.toml (`lane` and `read`), through scripts/run_bench.py, which takes the corner's
models, temperature and parameters from $SIGNOFF_HEADER and the blocks from $SIGNOFF_NETLIST. The
script refuses a run in which an IP block is missing from the netlist or holds a behavioural
element, and a deck that defines an IP block itself. A third command bench, `blocks`, characterises
the blocks at the corner (trim codes, the driver's output impedance against time, the comparator's
offset, the ZQ search and the driver's impedance at its codes, the strobe delay by code at both
rates, the phase trim by code and the duty detector), and a fourth, `dqs`, runs the DQS writer
with each phase skewed (doc/notes/dqs-duty-search.md).

## Write lane (benches/lane.sp)

| Part | What the bench uses |
|---|---|
| Clocks | clk_word (1 GHz) and ph_in0..ph_in3 (2 GHz) as 15 ps PWL edges behind 100 ohm; clk_ser is phi0 on its own 100 ohm branch |
| Phase lines | tx_dcc with the three phase codes at 0, then tx_phase_buffer (four kit BUFx4f) loaded by the DQ mux, the DQ tap mux and the DQS mux, which sends 1010 from its own supply |
| Words | wr_word[7:0] behind 200 ohm, launched 60 ps after each clk_word edge |
| Sequence | two idle words, the single-one marker word 0x01, then 19 words of PRBS7 (seed VICTIM_SEED): 160 bits compared |
| Data path | ser8to4 (kit cells), two tx_mux4 (d and d_tap), tx_predriver with legs=7.5 for the bit legs and legs=1 for the tap leg, tx_driver (5 unit legs on, leg 4 the tap), pad_esd, all on the supply vdd_dq |
| De-emphasis | on (deemph high), the datasheet setting; `make deemphasis-off` runs ss with it off |
| Channel | channel3 (three coupled 25 mm lines), the DRAM input open with 0.5 pF on every line |
| Aggressors | PRBS7 from AGGRESSOR_A_SEED and AGGRESSOR_B_SEED through 48 ohm, bit-aligned with the victim at the pad, with the victim's incident edge |
| Codes | trim codes from benches/leg_dc.sp at the corner, nearest 240 ohm per unit leg |
| Simulation | `.tran 3p stop uic` with the supplies ramped from 0 V in 100 ps, KLU, `minbreak=1e-15`, Gear integration, rerun at 2 ps only after a "timestep too small" stop (doc/notes/lane-ff-timestep.md) |

Before the lane, benches/lane_edge.sp (phase buffers, muxes, predrivers, driver and channel, no
serialiser) gives the delay from the phase grid to the pad and the 20-80% time of the incident
step of all five legs. The aggressors take both, so that their edges leave the near end with the
victim's.

The marker's rising edge at the pad (a quarter of vdd, the middle of the incident step) gives the
write latency from the marker word's clk_word edge and, plus the channel delay, the coarse bit grid
at the DRAM input. The grid is refined to the circular mean of the crossings of VDDQ/2 over the 160
bits. The eye is data-aided: for 64 phases across the UI it takes the lowest sample of the ones
and the highest of the zeros. Height is the best opening. Width is the longest run of phases open
at VDDQ/2, with each end moved to where the opening crosses zero between its two phases, so the
width does not step in 1/64 UI. The errors are the bits that VDDQ/2 slices wrong at the centre of
that run. Bits are compared position by position from the marker, so a wrong bit order is a
stream of errors. The rising and falling crossing offsets are the circular means of each kind of
crossing against the grid; ones that arrive narrow give a late rise and an early fall. Energy is
the charge from vdd_dq (the DQ path and the shared phase buffers) over the 152 PRBS bits at the
pad, times vdd, per bit.

## Read lane (benches/read.sp)

| Part | What the bench uses |
|---|---|
| DRAM | dram_port on DQ, DQS and both neighbours: 40 ohm, 30 ps edges, 0.5 pF, edge-aligned DQ and DQS |
| Bursts | 152 bits of PRBS7 (DRAM_READ_SEED), then after 1.2 ns two fixed words 0x2D and 0xB1; each with a static preamble of two DQS cycles, then released one UI after its last bit |
| Channels | channel3 for DQ and its neighbours, channel1 for DQS |
| Pads | pad_esd and a parked tx_predriver and tx_driver on DQ and DQS; pad_esd on the neighbours |
| Receiver | rx_vref, two rx_slicer with +45 mV and -45 mV input offsets, rx_dqs_buffer, rx_delay_line, rx_deser2 |
| Gate | a bench source through 200 ohm whose edges lie on the quarter-rate phase grid: it opens on the last phase edge at least 2 UI before the first strobe edge reaches the pad and shuts on the first phase edge at least 40 ps after the last one |
| Codes | the delay code whose strobe-path delay (DQS pad to dqs_d) is nearest UI/2, found by doubling and halving the code on benches/delay_sweep.sp, which drives DQS from the DRAM port through channel1 into the same pad, parked driver, slicers and deserialiser, one code a 1.2 ns slot |

The slicer offsets are 3 sigma of the specification's 15 mV, applied as delvtrand on the in-side
input device (-0.04497 for +45 mV, +0.04503 for -45 mV, measured on benches/slicer_offset.sp at tt).
r[3:0] are sampled at every rising edge of clk_rd inside each burst and compared bit for bit from
bit 0 of the burst, with no search for alignment. A nibble more than the burst holds counts four
errors.

The window and the voltage margin are taken from the DQ pad at the slicers' own clock edges (dqs_d
for even bits, dqs_db for odd ones). Each bit's threshold is vref plus its slicer's offset, and the
two sign pairs (+45 mV on the even slicer and -45 mV on the odd one, then the reverse) are measured
apart; the worse of the two is printed. The window is the span around the clock edges over which
every bit stays on its side of its threshold (read_window_ui, with read_window_early_ps and
read_window_late_ps on each side), and the margin is the smallest distance from the threshold at
the clock edges (read_margin_mv).

## Results

Schematic, from one CI run (`bash .ci/run` on a clean clone, the run recorded under Simulation
cost), junction areas on every FinFET, de-emphasis on, tx_dcc at code 0 in the write lane. The
trim codes, the read strobe code and the gate position are those that the logic found on the
real-number model at the bench's corner.

| Figure | Bench | tt | ss | ff |
|---|---|---|---|---|
| Write errors / bits | lane | 0 / 160 | 0 / 160 | 0 / 160 |
| Eye height at the DRAM input | lane | 335.2 mV | 315.0 mV | 354.4 mV |
| Eye width at the DRAM input | lane | 0.803 UI | 0.746 UI | 0.830 UI |
| Model eye height, PRBS7 (estimate, no noise or jitter) and agreement | lane | 334.8 mV, 0.11% | 302.2 mV, 4.07% | 356.8 mV, 0.70% |
| Rising / falling crossing offset | lane | -0.20 / +0.20 ps | +1.06 / -1.10 ps | -1.24 / +1.26 ps |
| Trim code pull-up / pull-down, from the logic on the model | lane | 6 / 6 | 11 / 10 | 2 / 2 |
| Driver's settled impedance after a rise / fall at the lane's codes (forced pad) | lane | 49.5 / 50.4 ohm | 51.8 / 53.2 ohm | 49.3 / 50.7 ohm |
| Energy, DQ path | lane | 0.282 pJ/bit | 0.249 pJ/bit | 0.315 pJ/bit |
| Write latency, word edge to pad | lane | 1.004 ns | 1.078 ns | 0.959 ns |
| Driver time above 100 ohm, rise / fall (codes nearest a 240 ohm leg) | blocks | 0 / 0 ps | 0 / 0 ps | 0 / 0 ps |
| Driver time outside 48 ohm ±10%, rise / fall (same codes) | blocks | 3.1 / 3.3 ps | 7.8 / 4.5 ps | 3.0 / 4.9 ps |
| Strobe delay at code 0, full / half rate | blocks | 38.6 / 44.5 ps | 51.3 / 58.9 ps | 30.6 / 34.9 ps |
| Strobe reach, full / half rate | blocks | 342.3 / 765.4 ps | 483.3 / 1192.3 ps | 252.7 / 507.4 ps |
| Largest strobe step, full / half rate | blocks | 3.56 / 6.70 ps | 5.77 / 11.40 ps | 4.86 / 7.29 ps |
| Read errors / bits | read | 0 / 168 | 0 / 168 | 0 / 168 |
| Read delay code and gate position, trained by the logic on the model | read | 9, 8 UI | 2, 7 UI | 18, 8 UI |
| Strobe delay at code 0 through the channel | read | 44.5 ps | 59.6 ps | 35.0 ps |
| Read window, worse sign pair (early / late of the clock) | read | 0.682 UI (44.4 / 40.9 ps) | 0.657 UI (39.3 / 42.8 ps) | 0.700 UI (47.5 / 40.0 ps) |
| Read margin beyond ±45 mV | read | 125.8 mV | 109.4 mV | 140.4 mV |

The strobe figures of the blocks bench come from 44 codes a rate, the first and last cells and
both codes of every change of tap (`make delay-sweep` runs every code). The three strobe rows are
from the CI run of 0a23643, after the fine loads of rx_delay_line were resized
(doc/notes/rx_delay_line-first-tap.md). The step is the largest change either way, so at half rate it is also the line's largest step back. A run of 160 or 168
bits shows that these bits were right in a simulation with no noise; it says nothing of a bit
error rate.

The eye is set by the driver's transition, not its 20-80% edge. The first driver left 48 ohm for
about 0.6 UI of every transition while the far end's reflection came back, and gave 180 mV and
0.44 UI at tt with a 39 ps edge; the reworked driver and the tap are described in
doc/notes/tx_driver-transition-1.md, doc/notes/tx_driver-transition-2.md and
doc/notes/lane-deemphasis.md.

## Crosstalk offsets (DR10)

`make crosstalk` runs the write lane at ss with the aggressors bit-aligned and moved by UI/4 and
UI/2, with the tap on. All three runs compared 160 bits with no error (schematic, junction areas
on the write path, before tx_dcc went into the lane; not rerun since).

| Aggressor offset | Eye height | Eye width |
|---|---|---|
| 0 | 328.9 mV | 0.804 UI |
| UI/4 | 330.2 mV | 0.773 UI |
| UI/2 | 291.4 mV | 0.847 UI |

`make deemphasis-off` gave 261.3 mV and 0.657 UI at ss with the tap leg carrying the bit
(160 bits, no error, 0.189 pJ/bit), also before tx_dcc.

## Bring-up

Each lane was first closed with behavioural stand-ins of its blocks (benches/standin/, XSPICE gates
and smooth B sources, named in TOLZQ_STANDIN, which the bench script never accepts silently), and
then the blocks were made transistors one at a time. ser8to4 ran as kit cells from the first run.
All runs at tt, schematic, with the first driver (break-before-make, ramped gates, no tap) and
without junction areas, so the eyes are those of that driver, not of the lane above.

| Step | Write lane | Read lane |
|---|---|---|
| All behavioural | 0 / 160, 318 mV, 0.73 UI | 0 / 168 (after the stand-in deserialiser's reset was delayed, see doc/notes/lane-standin-deser-reset.md) |
| pad_esd | 0 / 160, 318 mV, 0.73 UI | 0 / 168 |
| tx_leg | 0 / 160, 245 mV, 0.53 UI | 0 / 168 (tx_leg and tx_predriver together) |
| tx_predriver | 0 / 160, 192 mV, 0.44 UI | |
| rx_vref | | 0 / 168 (after the supply ramp, see doc/notes/lane-operating-point.md) |
| rx_deser2 | | 0 / 168 |
| rx_slicer | | 0 / 168 |
| rx_dqs_buffer | | ngspice stopped (doc/notes/lane-standin-timestep.md) |
| All transistors | 0 / 160, 180 mV, 0.44 UI | 0 / 168 |

## Simulation cost

CPU time of one ngspice thread as the bench prints it (bench_cpu_s, Icarus included), from the CI
run of 7f10eb8 (`bash .ci/run` on a clean clone with an empty HOME, nothing else running). That
run stopped the lane at tt and ss and the blocks bench at ss at their 20-minute time-outs, so the
lane's figures and the blocks bench's ss figure are from the run of a2160a0.

| Bench | tt | ss | ff |
|---|---|---|---|
| lane (legs, bridge, comparator, ZQ on the model, forced pad, pulses, lane_edge, lane, model eye), a2160a0 | 948 s | 882 s | 1001 s |
| read (read pulses, delay spread through the channel, slicer timing, training on the model, read) | 852.5 s | 835.7 s | 884.3 s |
| blocks (legs, driver impedance, comparator, delay line, phase trim, detector, pulses, logic on the model) | 1278.3 s | 1036 s (a2160a0) | 1247.9 s |
| zq (legs by code and supply, bridge, comparator offset and flips, the logic's search, the fast update on the model at 49 offsets, replay, driver at its codes), 31e03d2 alone | 1305.7 s | 1331.2 s | 1350.7 s |
| dqs (legs, bridge, comparator, detector, dcc, writer at code 0, duty loop on the model, writer at the found codes) | 612.4 s | 753.9 s | 691.7 s |
| duty_decision (DQS writer, detector, bridge and comparator at the trained codes against the model) | 1281.7 s | 1182.1 s | 1691.4 s |
| logic (21 cases on the model and the reset test, no corners) | 254.5 s | | |

The unit tests took 691 s on 8 workers, `signoff run`'s benches 2565 s and the three planted
faults 1043 s, 4330 s in all, well over the 30 minutes that CI aims at. With six benches running
at once the machine's load was about 10, and the lane and the blocks bench ran past 20 minutes of
wall time, so their time-outs are now 40 minutes for the lane and 60 for blocks (signoff/pending, bench_cpu).
Alone on the machine, `signoff sim signoff/tolzq.toml lane --corner tt` on 366fa9b took 1059.9
CPU-s and 17 minutes of wall time, with every lane row met at tt (eye 343.22 mV and 0.8154 UI,
0 errors in 160 bits, schematic). The blocks bench at ss took 1928.4 CPU-s and 23 minutes the same way, with
every row of its corner met.
