import json
import os
import subprocess

import calibration
import channel_parameters
import driver_impedance
import measure
import model_parameters
import peak_distortion
import prbs
from netlist_check import check_transistors
from ngspice_run import ngspice
from run_folder import ROOT, BenchError, standin_names
from stimulus import START, TIME_STEP, UI, WORD_PERIOD, clocks, driver_controls, phase_codes, pwl, ramp_pwl, static

BLOCKS = ["ser8to4", "tx_dcc", "tx_phase_buffer", "tx_mux4", "tx_predriver", "tx_leg", "pad_esd"]
ZQ_BLOCKS = ["comparator", "zq_bridge"]  # characterised for the ZQ search on the model, not in the lane deck
ZQ_OFFSET_MV = 0.0  # the comparator of a nominal lane
CHANNEL_DELAY = 170e-12  # bench channel, 25 mm
PRBS_WORDS = 19
LATENCY_ALLOWANCE = 3.3e-9  # from the last word's clk_word edge to its last bit at the DRAM input
RETRY_TIME_STEP = 2e-12
WORD_LAUNCH = 60e-12  # the controller launches each word this long after its clk_word edge
DEEMPHASIS = 1  # the de-emphasis register bit that the datasheet gives for the lane
TAP_SHARE = 0.2  # one leg of five on the tap
MODEL_FILES = ["model/parameters.sv", "model/driver.sv", "model/channel.sv", "model/write_eye_tb.sv"]
MODEL_FIRST_EDGE = 1e-9  # first clk_word edge of model/write_eye_tb.sv


def deemphasis():
    """The de-emphasis bit of this run: DEEMPHASIS, or TOLZQ_DEEMPHASIS for a study."""
    value = os.environ.get("TOLZQ_DEEMPHASIS", str(DEEMPHASIS))
    if value not in ("0", "1"):
        raise BenchError(f"TOLZQ_DEEMPHASIS is {value!r}, not 0 or 1")
    return int(value)


def lane_words():
    """Idle words under reset, the single-one marker word, then PRBS7; bit 0 of each word first."""
    marker = [1] + [0] * 7
    sent = marker + prbs.prbs7(8 * PRBS_WORDS, prbs.VICTIM_SEED)
    idle = [0] * 2
    return idle + prbs.words(sent) + [0] * 2, len(idle), sent


def write_edges(folder, vdd, trims):
    """Phase-edge-to-pad delay and the pad edge of the incident wave, for the aggressors."""
    rise_at = START + WORD_PERIOD + 20e-12
    stop = rise_at + 0.8e-9
    lines = [f".param tstop={stop:.6g} tstep={TIME_STEP:.6g}"] + clocks(vdd, stop) + driver_controls(vdd, *trims, enable=1)
    lines += phase_codes(vdd)

    # A step of every nibble bit from 0 to 1. The tap leg takes the bit too, so the step is that of
    # all five legs whatever the mode: the nibble sources here are not timed like ser8to4's launch,
    # and a tap nibble would land in the wrong windows.
    for name in ("d", "d_tap"):
        lines += [pwl(f"V{name}{bit}_src", f"{name}{bit}_src", [(rise_at, 1)], vdd) for bit in range(4)]
    (folder / "edge_stimulus.spice").write_text("\n".join(lines) + "\n")
    ngspice(folder, "root/benches/lane_edge.sp", "lane_edge.log")
    wave = measure.read_wrdata(folder / "lane_edge.txt", ["v(dq)"])
    time, pad = wave["time"], wave["v(dq)"]

    # The incident step holds until the far end's reflection returns, two channel delays later, and
    # with de-emphasis until the tap leg follows one UI later, so its level is taken inside the UI.
    start = [edge for edge in measure.crossings(time, pad, 0.15 * vdd, "rise") if edge > rise_at]
    if not start:
        raise BenchError("edge run: no rising edge at the pad")
    plateau = float(measure.at(time, pad, [start[0] + 100e-12])[0])
    if not 0.3 * vdd < plateau < 0.7 * vdd:
        raise BenchError(f"edge run: the incident step at the pad is {plateau:.3f} V, not about vdd/2")
    middle, low, high = (next(edge for edge in measure.crossings(time, pad, share * plateau, "rise") if edge > rise_at)
                         for share in (0.5, 0.2, 0.8))
    delay = (middle - START) % UI
    edge = (high - low) / 0.6
    print(f"pad_edge_2080_ps = {(high - low) * 1e12:.2f}")
    return delay, edge


# MODEL

def driver_source(folder, vdd, trims):
    """The driver as a Thevenin source, from the forced-pad runs of benches/driver_impedance.sp at the lane's codes."""
    ngspice(folder, "root/benches/driver_impedance.sp", "driver_impedance.log",
            [f"-Dtrim_pu={trims[0]}", f"-Dtrim_pd={trims[1]}"])
    # The band of the driver_outside_band rows is judged by the blocks bench at its own codes; here
    # the conductance only sets the model's source, so the settled impedance at the lane's codes is
    # printed and not judged.
    runs, siemens = driver_impedance.conductance_runs(folder / "driver_impedance_low.txt",
                                                      folder / "driver_impedance_high.txt", vdd)
    for edge, ohm in driver_impedance.settled_ohm(runs["time"], runs["mux"], siemens, vdd).items():
        print(f"zout_{edge}_settled_ohm = {ohm:.2f}")
    return channel_parameters.thevenin(runs, siemens, vdd)


def model_setup(folder, vdd, trims, aggressor_edge):
    """Pulse responses behind the lane's own driver source, written as the model's parameter file,
    and the model compiled; returns the file and the figures for the worst-case eye."""
    source = driver_source(folder, vdd, trims)
    pulses, pad_delay, pad_rise, edge = channel_parameters.write_pulses(folder, source, aggressor_edge)
    parameters = model_parameters.Parameters()
    channel_parameters.add_write(parameters, source, pulses, pad_delay, pad_rise, edge)
    path = folder / "lane_model_parameters.txt"
    parameters.write(path, os.environ.get("SIGNOFF_CORNER", "unknown"))
    print(f"model_source_ohm = {source.ohm:.2f}")
    print(f"model_source_edge_ps = {source.edge * 1e12:.2f}")
    print(f"model_pad_edge_2080_ps = {pad_rise * 1e12:.2f}")

    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "write_eye.vvp"),
                           *[str(ROOT / name) for name in MODEL_FILES]],
                          capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"the write eye model does not compile: {(done.stderr or done.stdout).strip()}")
    return path, pulses, pad_delay


def model_stimulus(words, shift):
    """Lines of model/write_eye_tb.sv's stimulus: each word with the aggressor bits that meet its
    eight slots at the pad, the aggressor bit k + shift meeting victim slot k."""
    if shift < 0:
        raise BenchError(f"the aggressors would start {-shift} bits after the victim's first word")
    count = 8 * len(words) + shift
    streams = [prbs.prbs7(count, seed) for seed in (prbs.AGGRESSOR_A_SEED, prbs.AGGRESSOR_B_SEED)]
    lines = []
    for index, word in enumerate(words):
        start = 8 * index + shift
        a, b = (prbs.words(stream[start:start + 8])[0] for stream in streams)
        lines.append(f"{word:02x} {a:02x} {b:02x}")
    return "\n".join(lines) + "\n"


def model_eye(folder, parameters, words, first, sent, shift, on, offset, vref):
    """The model's far-end waveform for the lane's words, measured as the transistor eye is."""
    (folder / "write_eye_stimulus.txt").write_text(model_stimulus(words, shift))
    out = folder / "write_eye_model.txt"
    command = ["vvp", "-n", str(folder / "write_eye.vvp"), f"+parameters={parameters}",
               f"+stimulus={folder / 'write_eye_stimulus.txt'}", f"+deemph={on}", f"+out={out}",
               f"+aggressor_offset_ps={offset * 1e12:.4f}"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "write_eye_model.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr or "error" in (done.stdout + done.stderr).lower():
        raise BenchError(f"the write eye model failed; see {folder / 'write_eye_model.log'}")
    wave = measure.read_wrdata(out, ["v(dram_dq)"])
    time, far = wave["time"], wave["v(dram_dq)"]

    # The marker's slot edge plus the pad delay stands for the transistor's marker edge at the pad
    delay = model_parameters.read(parameters)["pulse_write_pad_delay_ps"] * 1e-12
    pad_rise = MODEL_FIRST_EDGE + 8 * first * UI + delay
    origin = measure.bit_boundary(time, far, vref, pad_rise + CHANNEL_DELAY, UI, len(sent))
    return measure.eye(time, far, origin, UI, sent, vref)


def worst_case(pulses, pad_delay, on, offset, vdd):
    return peak_distortion.worst_eye(pulses["victim"], channel_parameters.GRID_STEP_PS, UI * 1e12, vdd / 2 * 1e3,
                                     TAP_SHARE if on else 0.0, [pulses["aggressor_a"], pulses["aggressor_b"]],
                                     (pad_delay + offset) * 1e12)


# LANE

def simulate(folder, lines, stop):
    """Run lane.sp on the stimulus lines and return the largest time step that carried it."""
    (folder / "stimulus.spice").write_text("\n".join(lines) + "\n")
    try:
        ngspice(folder, "root/benches/lane.sp", "lane.log")
        return TIME_STEP
    except BenchError as error:
        # Gear at 3 ps stopped with "timestep too small" at ff transistors with passives +15%, and
        # 2 ps carried the same deck through (doc/notes/lane-ff-timestep.md). Only that stop retries.
        if "timestep too small" not in str(error).lower():
            raise
    lines = [f".param tstop={stop:.6g} tstep={RETRY_TIME_STEP:.6g}"] + lines[1:]
    (folder / "stimulus.spice").write_text("\n".join(lines) + "\n")
    ngspice(folder, "root/benches/lane.sp", "lane_retry.log")
    return RETRY_TIME_STEP


def run(folder, vdd):
    check_transistors(folder, BLOCKS + ZQ_BLOCKS, ["benches/lane.sp", "benches/lane_edge.sp",
                                                   "benches/driver_impedance.sp", "benches/channel_pulse_write.sp",
                                                   "benches/leg_dc.sp", "benches/bridge_taps.sp",
                                                   "benches/comparator_offset.sp"])
    trims = (6, 6) if "tx_leg" in standin_names() else calibration.logic_trims(folder, vdd, ZQ_OFFSET_MV)[:2]
    on = deemphasis()
    delay, edge = write_edges(folder, vdd, trims)
    offset = float(os.environ.get("TOLZQ_AGGRESSOR_OFFSET_UI", "0")) * UI
    parameters, pulses, pad_delay = model_setup(folder, vdd, trims, edge)

    words, first, sent = lane_words()
    stop = START + (first + len(sent) // 8 - 1) * WORD_PERIOD + LATENCY_ALLOWANCE
    lines = [f".param tstop={stop:.6g} tstep={TIME_STEP:.6g}"] + clocks(vdd, stop) + driver_controls(vdd, *trims, enable=1)
    # Phase codes stay at 0 without a duty run. The duty model has no skew unless a bench sets one, and
    # with none the duty loop ends at code 0 on every phase (the blocks bench's wake run at tt).
    lines += phase_codes(vdd)

    # WORDS AND RESET
    release = START + WORD_PERIOD + 0.15e-9
    lines.append(pwl("Vrst_n_src", "rst_n_src", [(release, 1)], vdd))
    lines += static("deemph", on, vdd)
    for bit in range(8):
        edges = [(START + n * WORD_PERIOD + WORD_LAUNCH, (word >> bit) & 1) for n, word in enumerate(words)]
        lines.append(pwl(f"Vword{bit}_src", f"word{bit}_src", edges, vdd))
    launch = START + first * WORD_PERIOD

    # AGGRESSORS
    count = int((stop - START) / UI)
    times = [START + delay + offset + k * UI for k in range(count)]
    for name, seed in (("a", prbs.AGGRESSOR_A_SEED), ("b", prbs.AGGRESSOR_B_SEED)):
        lines.append(ramp_pwl(f"Vagg_{name}", f"agg_{name}_src", times, prbs.prbs7(count, seed), vdd, edge))

    step = simulate(folder, lines, stop)
    print(f"lane_time_step_ps = {step * 1e12:.1f}")
    wave = measure.read_wrdata(folder / "lane.txt", ["v(dq)", "v(dram_dq)", "i(vdq)"])
    time = wave["time"]
    vref = vdd / 2

    # The pad sees the incident half step first, so its marker edge is taken at a quarter of vdd.
    pad_rise, _ = measure.first_pulse(time, wave["v(dq)"], vdd / 4, launch)
    origin = measure.bit_boundary(time, wave["v(dram_dq)"], vref, pad_rise + CHANNEL_DELAY, UI, len(sent))
    eye = measure.eye(time, wave["v(dram_dq)"], origin, UI, sent, vref)
    rise, fall = measure.crossing_offsets(time, wave["v(dram_dq)"], vref, origin, UI, len(sent))
    energy = measure.energy_per_bit_pj(time, -wave["i(vdq)"], vdd, pad_rise + 8 * UI,
                                       pad_rise + len(sent) * UI, len(sent) - 8)

    (folder / "lane_eye.json").write_text(json.dumps({"origin": origin, "ui": UI, "vdd": vdd, "bits": len(sent),
                                                       "centre": eye.centre}) + "\n")
    print(f"write_errors = {eye.errors}")
    print(f"write_bits = {eye.bits}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    print(f"eye_centre_ui = {eye.centre / UI:.4f}")
    print(f"rise_offset_ps = {rise * 1e12:.2f}")
    print(f"fall_offset_ps = {fall * 1e12:.2f}")
    print(f"deemphasis = {on}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"write_latency_ns = {(pad_rise - launch) * 1e9:.4f}")
    print(f"aggressor_offset_ui = {offset / UI:.3f}")

    # MODEL AGAINST TRANSISTORS
    # The aggressor bit whose ramp meets the marker at the pad sets the model's aggressor phase.
    shift = round((pad_rise - START - delay - offset) / UI) - 8 * first
    model = model_eye(folder, parameters, words, first, sent, shift, on, offset, vref)
    worst = worst_case(pulses, pad_delay, on, offset, vdd)
    print(f"model_errors = {model.errors}")
    print(f"model_eye_mv = {model.height * 1e3:.2f}")
    print(f"model_eye_width_ui = {model.width_ui:.4f}")
    print(f"model_worst_eye_mv = {worst.height_mv:.2f}")
    print(f"model_worst_eye_width_ui = {worst.width_ui:.4f}")
    print(f"model_worst_isi_mv = {worst.isi_mv:.2f}")
    print(f"model_worst_crosstalk_mv = {worst.crosstalk_mv:.2f}")
    print("model_noise_mv = 0")
    print("model_jitter_ps = 0")
    print(f"eye_agreement_pct = {100 * abs(model.height - eye.height) / eye.height:.2f}")
