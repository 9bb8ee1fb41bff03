# tolzq

tolzq is the DQ/DQS write-and-read slice of a memory-controller PHY for an LPDDR-style DRAM
interface: one DQ and one DQS pin at 8 Gb/s (4 Gb/s at half rate) over an unterminated 25 mm
point-to-point link, on ASAP7 LVT FinFETs at 0.70 V ±5% from 0 to 100 °C. It is a pre-layout
design on predictive models. Circuits are hand-written SPICE, the logic is synthesisable
SystemVerilog, and every figure below comes from ngspice runs of the schematic.

```
 write  wr_word[7:0] @1 GHz -> ser8to4 (RTL, kit cells) -> tx_mux4 (ph0..ph3, 2 GHz) -> tx_predriver
          -> tx_driver (8 x 240 ohm + 480 ohm tx_leg) -> DQ pad (pad_esd) => 25 mm => DRAM (open, 0.5 pF)
 read   DRAM 40 ohm => 25 mm => DQ pad -> rx_slicer x2 (against rx_vref) -> rx_deser2 -> r[3:0], clk_rd
                     DQS pad -> rx_dqs_buffer (gate) -> rx_delay_line -> dqs_d / dqs_db --^
```

## The driver that terminates the link

The write driver is what sets this lane apart. The link has no termination at either end, so the
driver's own source impedance must absorb the wave that the open far end reflects. tx_driver is built
from eight 240 ohm unit legs and one 480 ohm leg (the versatile impedance set of "Robust I/O circuit
scheme for world's first over 1.6Gbps LPDDR3", DesignCon 2013, section "Optimization of AP Driver's IO Capacitance"), with five
unit legs giving 48 ohm against the 50 ohm trace. Each leg is a base segment and four binary trim
segments per direction, and every segment is a FinFET in series with its own linearising resistor
that carries at least 60% of the leg's voltage at VDDQ/2. The impedance therefore stays within a few
percent of its VDDQ/2 value from 0.2 to 0.8 VDDQ, and one shared 4-bit code per direction covers
0.72 to 1.42 of nominal conductance. The trim switches sit on the rail side of the segments and are
static, so only one gate driver per leg and side switches with the data. It sits between
tx_predriver and the DQ pad (circuits/tx_leg.sp, circuits/tx_driver.sp).

## Results

Every figure comes from the schematic (ngspice, the kit's device models, cwire on every local net)
in `signoff run signoff/tolzq.toml`, lane and read benches; doc/lane.md has the benches and the
other corners. No figure here comes from a model: the real-number model is not built yet.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Write PRBS7 errors, 8 Gb/s (lane) | 0 | 0 of 160 bits | 0 of 160 | 0 of 160 | met |
| Read PRBS7 errors, 8 Gb/s (read) | 0 | 0 of 168 bits | 0 of 168 | 0 of 168 | met |
| Far-end eye height (lane) | 250 mV at ss | 179.7 mV | 158.6 mV | 241.9 mV | missed, pending |
| Far-end eye width (lane) | 0.55 UI at ss | 0.438 UI | 0.406 UI | 0.516 UI | missed, pending |
| Energy, DQ path (lane, stretch) | 1.2 pJ/bit at tt | 0.158 pJ/bit | 0.138 | 0.180 | met |
| Write latency, word to pad (lane, stretch) | 3 ns | 0.863 ns | 0.892 ns | 0.846 ns | met |

The bit counts prove no error rate: the simulation has no noise, and 160 bits are 160 bits. The
other rows of the specification (impedance after trim, linearity, DQS duty, ZQ update, wake, codes
kept, the logic and its flow, model agreement) wait for blocks that are not built yet; each is in
signoff/pending with its reason, and the unit leg's impedance, linearity and resistor share are
printed at every code by benches/leg_dc.sp.

## Running it

`signoff` is a tool this project needs (it is installed on the build machines and in CI). It runs
the benches at the specification's corners and holds each figure to its limit. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list (signoff/pending), which CI prints.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lane` | builds the Python environment and the ser8to4 netlist, then runs the main job: the write lane at the typical corner (it exits non-zero while a row of the lane, the eye, is unmet) |
| `make test` | the same set-up, the unit tests, then `signoff run signoff/tolzq.toml` over every corner and the planted fault |

`make read` runs the read lane at tt. `make crosstalk` runs the write lane at ss with the aggressors
bit-aligned and offset by UI/4 and UI/2 (results in doc/lane.md). `bash .ci/run` is what CI runs.

Tools used where they lie: ngspice 45, Yosys with read_slang, Icarus Verilog, the ASAP7 kit under
$PDK_ROOT and Python 3 with numpy, matplotlib and pytest (installed by the Makefile into build/venv).

## Layout

| Folder | Content |
|---|---|
| circuits/ | one leaf block a file, and the tx_driver level |
| rtl/, synth/ | ser8to4 and its synthesis to the kit's LVT cells |
| benches/ | bench decks and bench models (channel, DRAM, aggressors) |
| scripts/ | the bench script, the measurement code, generators |
| tests/ | unit tests, test cases, planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, engineering notes and plots |
