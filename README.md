# tolzq

tolzq is the DQ/DQS write-and-read slice of a memory-controller PHY for an LPDDR-style DRAM
interface: one DQ and one DQS pin at 8 Gb/s (4 Gb/s at half rate) over an unterminated 25 mm
point-to-point link, on ASAP7 LVT FinFETs at 0.70 V ±5% from 0 to 100 °C. It is a pre-layout
design on predictive models. Circuits are hand-written SPICE, the logic is synthesisable
SystemVerilog, and a real-number SystemVerilog model, built from block runs at each corner, runs
the calibration and training loops around the logic. Every figure below says whether it comes
from ngspice runs of the schematic or from the model.

```
 write  wr_word[7:0] @1 GHz -> ser8to4 (RTL, kit cells) -> d[3:0]     -> tx_mux4 -> tx_predriver ----> legs 0-3, 5-8 -+
                                                        -> d_tap[3:0] -> tx_mux4 -> tx_predriver ----> leg 4 (tap) ----+-> DQ pad => 25 mm => DRAM
        ph_in[3:0] @2 GHz -> tx_dcc (phase trim) -> tx_phase_buffer (kit buffers) -> ph[3:0] to the DQ, DQ tap and DQS muxes
 calib  zq_replica (tx_leg) + zq_bridge -> comparator (chopped StrongARM) <- duty_detector <- DQS pad
 read   DRAM 40 ohm => 25 mm => DQ pad -> rx_slicer x2 (against rx_vref) -> rx_deser2 -> r[3:0], clk_rd
                     DQS pad -> rx_dqs_buffer (gate) -> rx_delay_line -> dqs_d / dqs_db --^
```

## The driver that terminates the link

The write driver is what sets this lane apart. The link has no termination at either end, so the
driver's own source impedance must absorb the wave that the open far end sends back two flight
times (about 340 ps) after every edge. tx_driver is built from eight 240 ohm unit legs and one
480 ohm leg (the versatile impedance set of "Robust I/O circuit scheme for world's first over
1.6Gbps LPDDR3", DesignCon 2013, section "Optimization of AP Driver's IO Capacitance"), with five
unit legs giving 48 ohm against the 50 ohm trace. Each leg is a base segment and four binary trim
segments per direction, every one a FinFET in series with its own linearising resistor, so one
shared 4-bit code per direction covers 0.72 to 1.42 of nominal conductance.

Two things keep the source at 48 ohm when it matters:

- The output never leaves 48 ohm through a transition. There is no break-before-make interlock.
  Both sides of every leg are driven rail to rail and overlap for a few picoseconds, which the
  segment resistors bound to about 1.3 mA a leg. With the pad forced at VDDQ/2, the blocks bench
  finds no time above 100 ohm on either edge at tt, ss and ff, and 3.0 to 7.5 ps outside
  48 ohm ±10% per edge (schematic, doc/plots/driver_impedance_tt.png).
- Source-series de-emphasis. One unit leg (the tap leg) is driven by the inverted previous bit
  through its own mux and predriver, so a repeated bit leaves at 0.6 of the swing while the driver
  stays at 48 ohm. ser8to4 launches the tap nibble on the same edges and through the same cells as
  the data nibble. The mode is ser8to4's deemph input, a register bit that is off at reset; with it
  off the tap leg carries the bit. The lane runs it on, as a controller would set it.

On the 4 dB channel this gives a far-end eye of 315 mV and 0.75 UI at ss with the tap on and the
logic's ZQ codes, and 261 mV and 0.66 UI with it off (an earlier run, before tx_dcc went into the
lane), against the specification's 250 mV and 0.55 UI (lane bench, schematic, 160 bits each).

## Results

The transistor figures come from the schematic (ngspice, the kit's device models, junction areas
on every FinFET, cwire on every local net) in the benches of `signoff run signoff/tolzq.toml`;
doc/lane.md has the benches and more figures. The model figures come from the real-number model
running the logic at the same corner, on the block figures that the same bench measured there.
The rows of the zq, dqs, duty_decision, read and logic benches, and the blocks bench's tt and ff
columns, are from the CI run of 7f10eb8 (`bash .ci/run` on a clean clone), in which the lane at tt
and ss and the blocks bench at ss ran past their time-outs (signoff/pending, bench_cpu). The write
lane's rows, the blocks bench's ss column and the DQS duty before correction are from the CI run of
a2160a0. The blocks bench's tt and ff strobe and phase-trim figures were the same in both runs.
The fast ZQ update row is from `signoff sim signoff/tolzq.toml zq` at each corner on 31e03d2.
The strobe reach and step rows are from the CI run of 0a23643 (doc/notes/rx_delay_line-first-tap.md).

| Row | Bench | Source | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| Write PRBS7 errors, 8 Gb/s | lane | schematic | 0 | 0 of 160 bits | 0 of 160 | 0 of 160 | met |
| Read PRBS7 errors, 8 Gb/s | read | schematic | 0 | 0 of 168 bits | 0 of 168 | 0 of 168 | met |
| Far-end eye height | lane | schematic | 250 mV at ss | 335.2 mV | 315.0 mV | 354.4 mV | met |
| Far-end eye width | lane | schematic | 0.55 UI at ss | 0.803 UI | 0.746 UI | 0.830 UI | met |
| Model against transistors, far-end eye height | lane | model and schematic | 20% | 0.11% | 4.07% | 0.70% | met |
| Energy, DQ path (stretch) | lane | schematic | 1.2 pJ/bit at tt | 0.282 pJ/bit | 0.249 | 0.315 | met |
| Write latency, word to pad (stretch) | lane | schematic | 3 ns | 1.004 ns | 1.078 ns | 0.959 ns | met |
| Pull-up impedance at the logic's codes, +45, 0 and -45 mV comparator offset | zq | model codes, schematic driver | 48 ohm ±10% | 45.88 ohm | 45.61 ohm | 45.73 ohm | met |
| Pull-down impedance at the logic's codes, +45, 0 and -45 mV comparator offset | zq | model codes, schematic driver | 48 ohm ±10% | 45.86 ohm | 45.97 ohm | 46.36 ohm | met |
| Pull-up / pull-down incremental impedance with the tap on (project rows) | zq | model codes, schematic driver | 48 ohm ±10% | 47.53 / 47.98 ohm | 50.20 / 50.98 ohm | 46.90 / 47.70 ohm | met |
| Pull-up / pull-down linearity, 0.2 to 0.8 VDDQ | zq | schematic | 25% | 2.44 / 3.93% | 4.27 / 5.98% | 1.49 / 2.72% | met |
| Fast ZQ update after a supply step from 0.70 to 0.665 V, worst of 42 phases and of the offsets from -45 to +45 mV | zq | model | 16 word clocks | 0 | 25 | 0 | missed |
| The logic's comparator sequence replayed on the replica, bridge and comparator: clocks that differ from the model (project row) | zq | schematic and model | 0 | 0 | 1 | 1 | open |
| zq_error at +45 / -45 mV (project rows) | zq | model | 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| DQS duty at the pad, worst cycle after the logic's correction of a ±15 ps phase skew, ZQ codes of +45 and -45 mV | dqs | model codes, schematic writer | 50 ±3% | 51.33% | 49.06% | 51.66% | met |
| Duty decisions of the DQS writer, detector, bridge and comparator that differ from the model's (project row) | duty_decision | schematic and model | 0 of 12 | 0 | 0 | 0 | met |
| Wake to the first error-free word, 8 / 4 Gb/s | blocks | model | 32 word clocks | 24 / 24 | 23 / 23 (a2160a0) | 24 / 24 | met |
| Trained codes changed by idle, wake or rate change | blocks | model | 0 | 0 | 0 | 0 | met |
| Full ZQ calibrations started by a wake or rate change | blocks | model | 0 | 0 | 0 | 0 | met |
| Drift of the block figures from the committed tt file (project row) | blocks | schematic | 0.1% | 0.0000% | | | met |
| Logic bench failures (21 cases, 175 checks) / outputs unknown after reset | logic | model | 0 / 0 | 0 / 0 | | | met |
| Strobe delay reach, full / half rate (project rows) | blocks | schematic | ≥ 245 / ≥ 495 ps | 342.3 / 765.4 ps | 483.3 / 1192.3 ps | 252.7 / 507.4 ps | met |
| Largest strobe delay step, full / half rate (project rows) | blocks | schematic | ≤ 6 / ≤ 12 ps | 3.56 / 6.70 ps | 5.77 / 11.40 ps | 4.86 / 7.29 ps | met |

| Figure (printed, no limit of the specification) | Bench | Source | tt | ss | ff |
|---|---|---|---|---|---|
| Model far-end eye height, PRBS7 / worst case by peak distortion (estimates, no noise or jitter assumed) | lane | model | 334.8 / 288.3 mV | 302.2 / 257.8 mV | 356.8 / 302.9 mV |
| Rising / falling crossing offset at the DRAM input | lane | schematic | -0.20 / +0.20 ps | +1.06 / -1.10 ps | -1.24 / +1.26 ps |
| Driver time above 100 ohm, rise / fall | blocks | schematic | 0.0 / 0.0 ps | 0.0 / 0.0 ps | 0.0 / 0.0 ps |
| Driver time outside 48 ohm ±10%, rise / fall (codes nearest a 240 ohm leg) | blocks | schematic | 3.1 / 3.3 ps | 7.8 / 4.5 ps | 3.0 / 4.9 ps |
| Read window at the slicer clocks, beyond ±45 mV offsets | read | schematic | 0.682 UI | 0.657 UI | 0.700 UI |
| Read voltage margin beyond ±45 mV offsets | read | schematic | 125.8 mV | 109.4 mV | 140.4 mV |
| Setup slack before placement, slow / fast (make sta, 5% derate, ideal clocks, at ded530f) | sta | kit synthesis and OpenSTA | -37.40 ps / -4.20 ps, only read_fifo's rd_nibble input (signoff/pending) | | |
| Read strobe code and gate position trained by the logic | read | model | 9, 8 UI | 2, 7 UI | 18, 8 UI |
| ZQ codes of the logic on the model (pull-up / pull-down), +45 / 0 / -45 mV | zq | model | 7/7, 7/7, 7/7 | 12/11, 12/11, 13/12 | 3/3, 3/3, 3/3 |
| One fast ZQ step from an override | zq | model | 20 word clocks | 20 | 20 |
| Phase trim range early / late, largest step | blocks | schematic | 29.6 / 28.5 ps, 0.49 ps | 32.2 / 31.0 ps, 0.51 ps | 29.2 / 28.4 ps, 0.48 ps |
| DQS duty, worst cycle before correction | dqs | schematic | 59.03% | 41.19% | 59.21% |

The bit counts prove no error rate: the simulation has no noise, and 160 bits are 160 bits. The
model's eyes are estimates with no noise or jitter in them. The impedance rows take, of the three
comparator offsets, the impedance farther from 48 ohm. The ZQ target is 3% strong, so that the
run-state impedance with the tap on also fits the band. The ZQ codes, the DQS phase codes
and the read strobe code and gate come from the logic running on the model at the bench's corner,
from figures the same bench measured there (the read bench's power-up takes the ZQ and duty
figures of a tt blocks run, signoff/pending). The DQS duty is measured over four cycles in each of
the eight cases, one phase skewed alone by +15 or -15 ps, at the codes that the logic finds with
+45 mV and with -45 mV of comparator offset; the row holds for bench phases of 50% duty with one
phase skewed, since the loop corrects skew between phases and not a duty error common to every
pulse (doc/logic.md, The loops). The read bench drives the DQS gate from a bench source placed
from the trained gate position, because the gate retimer is not built. The wake rows are taken
at 0.665 V with +45 mV of offset and every phase skewed, so that each trained code sits away from its reset value. The dqs
bench also runs the DQS writer into the duty detector, bridge and comparator on transistors and
compares their decisions with the model's (duty_decision bench). The fast ZQ update runs at the
three measured offsets and at every odd millivolt from -45 to +45 mV. At tt and ff the supply step
moves no ZQ code at any of them, so the row reads 0 there. At ss a step that moves a flip tap
together with a code takes up to 25 word clocks (-43 mV), and at -41 mV the codes do not come back
once the supply returns (row zq_update_checks). Both stay open in signoff/pending. The flow rows
of the specification wait for the logic's OpenROAD flow; each is in signoff/pending with its
reason.

## Running it

`signoff` is a tool this project needs (it is installed on the build machines and in CI). It runs
the benches at the specification's corners and holds each figure to its limit. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list (signoff/pending), which CI prints.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lane` | builds the Python environment and the ser8to4 netlist, then runs the main job: the write lane at the typical corner |
| `make test` | the same set-up, the unit tests, then `signoff run signoff/tolzq.toml` over every corner, the logic bench and the three planted faults |

`make read`, `make blocks`, `make zq`, `make dqs` and `make duty-decision` run the read lane,
the block characterisation (with the logic's wake on the model), the ZQ bench (legs, bridge,
comparator, the logic's search and fast update on the model, the replay of its comparator sequence
on transistors and the impedance rows), the DQS duty bench and the duty decision deck at tt, and
`make logic` runs the logic bench (the self-checking cases around the model and the Icarus reset
test). `make sta` runs the kit's stock synthesis of the logic and times it with OpenSTA at the slow
and fast corners before placement (doc/logic.md, Timing before placement). `make
training-plot` draws doc/plots/training.png from one model run at tt. `make
crosstalk` runs the write lane at ss with the aggressors bit-aligned and offset by UI/4 and UI/2,
and `make deemphasis-off` runs it at ss with the tap off (results in doc/lane.md). `make
delay-sweep` runs the blocks bench with every code of the strobe delay line at both rates, and
`make dcc-sweep` with every code of the phase trim. `make crossed` runs the blocks, zq, lane, read
and dqs benches at the four crossings of process, supply, temperature and passives that the
locked corners leave out (results in doc/corners.md).
`bash .ci/run` is what CI runs.

Tools used where they lie: ngspice 45, Yosys with read_slang, Icarus Verilog 13, OpenSTA and
OpenROAD-flow-scripts under $FLOW_HOME, the ASAP7 kit under $PDK_ROOT and Python 3 with numpy, matplotlib, pytest and pytest-xdist (installed by the Makefile
into build/venv).

## Layout

| Folder | Content |
|---|---|
| circuits/ | one leaf block a file, and the tx_driver and zq_replica levels |
| rtl/, synth/ | the logic (calibration loops, read training and FIFO, sequencer, registers; doc/logic.md) and ser8to4's synthesis to the kit's LVT cells |
| model/ | the real-number model of the slice, the testbench that runs the logic around it, and the timing and voltage budget |
| benches/ | bench decks and bench models (channel, DRAM, aggressors) |
| scripts/ | the bench script (one file a concern and a bench), the measurements, generators, plots |
| tests/ | unit tests, test cases, planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the cells and their pins, the lane results, the crossed corners, engineering notes and plots |
