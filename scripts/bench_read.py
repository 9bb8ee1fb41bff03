import os

import numpy as np

import calibration
import channel_parameters
import logic_model
import measure
import model_parameters
import prbs
from netlist_check import check_transistors
from ngspice_run import ngspice, printed
from run_folder import ROOT, BenchError, standin_names
from stimulus import START, TIME_STEP, UI, driver_controls, pwl, ramp_pwl, static

BLOCKS = ["tx_predriver", "tx_leg", "pad_esd", "rx_dqs_buffer", "rx_delay_line", "rx_slicer", "rx_vref", "rx_deser2"]
DECKS = ["benches/read.sp", "benches/delay_sweep.sp", "benches/slicer_timing.sp", "benches/channel_pulse_read.sp"]
DRAM_EDGE = 30e-12
READ_BITS = 152
FIXED_READ_WORDS = [0x2D, 0xB1]  # non-repeating, so a slipped gate or word shows
BURST_GAP = 1.2e-9  # longer than the deserialiser's reset delay at ss
PREAMBLE = 4 * UI  # static, two DQS cycles
SLICER_OFFSET = 0.045  # V, 3 sigma of the specification's 15 mV

# MODEL
# The figures this bench measures replace the base file's; every other block's come from it.
BASE_PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.txt"
READ_FIGURES = ("pulse_read_", "strobe_full_", "slicer_aperture_")
LOGIC_CLOCKS = 60000  # word clocks a power-up on the model may take

# The gate against the burst, in UI: the DRAM model sends bit 0 two words after the request
# (model/dram.sv, ReadLatency), and tolzq_logic raises rd_gate_o one word after it and holds it one
# word longer than the burst; the slice moves both edges by the trained gate_ui.
READ_LATENCY_UI = 16
GATE_DELAY_UI = 8

# Input-referred slicer offsets of +45 mV (even) and -45 mV (odd), 3 sigma of the specification's
# 15 mV, as delvtrand on the in-side input device; its sign is inverted (slicer_offset.sp at tt).
SLICER_DVT_PLUS = -0.04497
SLICER_DVT_MINUS = 0.04503


def slicer_aperture(folder, parameters):
    """The slicer's aperture (10-90% width of its sampling function) and the centre of that function
    after the clock edge, ps, from benches/slicer_timing.sp."""
    text = ngspice(folder, "root/benches/slicer_timing.sp", "slicer_timing.log")
    aperture, centre = printed(text, "aperture_ps"), printed(text, "aperture_centre_ps")
    if not 0 < aperture < UI * 1e12 / 2:
        raise BenchError(f"the slicer's aperture is {aperture} ps")
    parameters.add("slicer_aperture_ps", aperture)
    parameters.add("slicer_aperture_centre_ps", centre)
    print(f"slicer_aperture_ps = {aperture:.2f}")
    print(f"slicer_aperture_centre_ps = {centre:.2f}")


def model_figures(folder, path, base=BASE_PARAMETERS):
    """The read model's parameter file: this bench's read pulses, strobe delays through the channel
    and slicer aperture, and every other block's figures from the base file."""
    own = model_parameters.Parameters()
    channel_parameters.add_read(own, channel_parameters.read_pulses(folder))
    model_parameters.strobe_delay(calibration.strobe_spread(folder), "full", own)
    slicer_aperture(folder, own)
    if not base.is_file():
        raise BenchError(f"no base parameter file {base}")
    merged = model_parameters.Parameters()
    for name, value in model_parameters.read(base).items():
        if not name.startswith(READ_FIGURES):
            merged.add(name, value)
    for name, value in own.values.items():
        merged.add(name, value)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    merged.write(path, corner, f"the read bench (read pulses, strobe delay, slicer) and {base.name} (the other blocks)")


def trained(folder, vdd, parameters):
    """The full-rate strobe delay code and gate position (UI from the request) that tolzq_logic's
    read training ends on in a power-up on the model."""
    work = folder / "model"
    binary = logic_model.compile_model(work)
    wanted = ("delay_code_full", "gate_full", "align_full", "read_error")
    figures, failures = logic_model.run(binary, "power_up", parameters, work / "power_up.log", wanted,
                                        {"vdd": f"{vdd:.4f}"}, LOGIC_CLOCKS)
    for failure in failures:
        print(f"model check failed: {failure}")
    code, gate = int(figures["delay_code_full"]), int(figures["gate_full"])
    print(f"delay_code = {code}")
    print(f"gate_ui = {gate}")
    print(f"model_align = {figures['align_full']:.0f}")
    print(f"model_read_error = {figures['read_error']:.0f}")
    print(f"model_failures = {len(failures)}")
    if figures["read_error"] or failures:
        raise BenchError(f"the logic's read training on the model failed; see {work / 'power_up.log'}")
    return code, gate


def run(folder, vdd):
    check_transistors(folder, BLOCKS, DECKS)
    if "rx_delay_line" in standin_names():
        raise BenchError("the read training needs rx_delay_line's strobe delay, not a stand-in")
    model_figures(folder, folder / "model_parameters.txt")
    code, gate_ui = trained(folder, vdd, folder / "model_parameters.txt")

    # Two bursts: PRBS7, then two fixed words after the gate has shut and the line has rung out.
    bursts = [prbs.prbs7(READ_BITS, prbs.DRAM_READ_SEED), prbs.bits_of(FIXED_READ_WORDS)]
    dq, dqs, aggressor_a, aggressor_b, enable, gate = [], [], [], [], [], []
    first_edge = START + 0.5e-9 + PREAMBLE
    windows = []
    for data in bursts:
        count = len(data)
        times = [first_edge + k * UI for k in range(count)]
        dq += list(zip(times, data)) + [(times[-1] + UI, 0)]
        dqs += [(time, (k + 1) % 2) for k, time in enumerate(times)]
        for stream, seed in ((aggressor_a, prbs.AGGRESSOR_A_SEED), (aggressor_b, prbs.AGGRESSOR_B_SEED)):
            stream += list(zip(times, prbs.prbs7(count, seed))) + [(times[-1] + UI, 0)]
        enable += [(first_edge - PREAMBLE, 1), (first_edge + (count + 1) * UI, 0)]
        opening = first_edge + (gate_ui + GATE_DELAY_UI - READ_LATENCY_UI) * UI
        gate += [(opening, 1), (opening + (count + 8) * UI, 0)]
        windows.append((opening, gate[-1][0] + 1e-9, data))
        first_edge += (count + 1) * UI + BURST_GAP + PREAMBLE
    stop = windows[-1][1] + 0.2e-9

    # A burst's clk_rd edges and slicer clocks are looked for until the next gate opens
    windows = [(begin, min(end, following[0]), data) for (begin, end, data), following in zip(windows, windows[1:])] \
        + windows[-1:]

    def stream(name, node, edges):
        return ramp_pwl(name, node, [0.0] + [time for time, _ in edges], [0] + [bit for _, bit in edges], vdd, DRAM_EDGE)

    lines = [f".param tstop={stop:.6g} tstep={TIME_STEP:.6g}"]
    lines += [stream("Vdq_src", "dq_src", dq), stream("Vdqs_src", "dqs_src", dqs),
              stream("Vagg_a", "agg_a_src", aggressor_a), stream("Vagg_b", "agg_b_src", aggressor_b),
              stream("Vdram_en", "dram_en", enable)]
    lines.append(pwl("Vgate_src", "gate_src", gate, vdd))
    lines += driver_controls(vdd, 0, 0, enable=0)
    for bit in range(7):
        lines += static(f"c{bit}", (code >> bit) & 1, vdd)
    lines += static("rate_half", 0, vdd)
    lines.append(f".param dvt_plus={SLICER_DVT_PLUS:.6g} dvt_minus={SLICER_DVT_MINUS:.6g} standin_delay=40p")
    (folder / "stimulus.spice").write_text("\n".join(lines) + "\n")

    ngspice(folder, "root/benches/read.sp", "read.log")
    wave = measure.read_wrdata(folder / "read.txt", ["v(clk_rd)", "v(r0)", "v(r1)", "v(r2)", "v(r3)",
                                                     "v(dq)", "v(dqs_d)", "v(dqs_db)", "v(vref)"])
    time, clock = wave["time"], wave["v(clk_rd)"]
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    errors = bits = extra = last = fixed = 0
    for index, (begin, end, sent) in enumerate(windows):
        chosen = [edge for edge in edges if begin < edge < end]
        levels = [measure.at(time, wave[f"v(r{bit})"], chosen) for bit in range(4)] if chosen else []
        received = [int(levels[bit][n] > vdd / 2) for n in range(len(chosen)) for bit in range(4)]
        found, compared = measure.compare(sent, received)
        extra += max(0, len(chosen) - len(sent) // 4)
        errors, bits = errors + found, bits + compared
        last += measure.compare(sent[-4:], received[len(sent) - 4:len(sent)])[0]
        if index == len(windows) - 1:
            fixed = found
    print(f"read_errors = {errors + 4 * extra}")
    print(f"read_bits = {bits}")
    print(f"read_extra_nibbles = {extra}")
    print(f"read_last_nibble_errors = {last}")
    print(f"read_fixed_word_errors = {fixed}")
    margins(wave, windows, vdd)


def margins(wave, windows, vdd):
    """Window and voltage margin at the slicers' clock edges, the worse of the two offset sign pairs."""
    time = wave["time"]
    instants, sent = [], []
    for begin, end, data in windows:
        even, odd = ([edge for edge in measure.crossings(time, wave[name], vdd / 2, "rise") if begin < edge < end]
                     for name in ("v(dqs_d)", "v(dqs_db)"))
        if len(even) != len(data) // 2 or len(odd) != len(data) // 2:
            raise measure.MeasureError(f"{len(even)} even and {len(odd)} odd slicer clocks for a burst of "
                                       f"{len(data)} bits")
        instants += [edge for pair in zip(even, odd) for edge in pair]
        sent += data
    reference = measure.at(time, wave["v(vref)"], instants)
    parity = np.where(np.arange(len(sent)) % 2 == 0, 1.0, -1.0)
    results = [measure.sampled_window(time, wave["v(dq)"], instants, sent, reference + sign * SLICER_OFFSET * parity, UI)
               for sign in (1, -1)]
    worse = min(results, key=lambda result: result.width_ui)
    print(f"read_window_ui = {worse.width_ui:.4f}")
    print(f"read_window_early_ps = {worse.early * 1e12:.2f}")
    print(f"read_window_late_ps = {worse.late * 1e12:.2f}")
    print(f"read_margin_mv = {measure.worst([result.margin for result in results], 'min') * 1e3:.2f}")
