"""The write lane: PRBS7 from wr_word through ser8to4, mux, driver and channel to the DRAM input.

Prints the bit errors, the far-end eye (mV, UI), the mean crossing offsets at the DRAM input (ps),
the energy of the DQ path (pJ/bit) and the write latency (ns).
"""
import json
import os

import calibration
import measure
import prbs
from netlist_check import check_transistors
from ngspice_run import ngspice
from run_folder import BenchError, standin_names
from stimulus import START, TIME_STEP, UI, WORD_PERIOD, clocks, driver_controls, phase_codes, pwl, ramp_pwl, static

BLOCKS = ["ser8to4", "tx_dcc", "tx_phase_buffer", "tx_mux4", "tx_predriver", "tx_leg", "pad_esd"]
CHANNEL_DELAY = 170e-12  # bench channel, 25 mm
PRBS_WORDS = 19
LATENCY_ALLOWANCE = 3.3e-9  # from the last word's clk_word edge to its last bit at the DRAM input
WORD_LAUNCH = 60e-12  # the controller launches each word this long after its clk_word edge
DEEMPHASIS = 1  # the de-emphasis register bit that the datasheet gives for the lane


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


def run(folder, vdd):
    check_transistors(folder, BLOCKS, ["benches/lane.sp", "benches/lane_edge.sp"])
    trims = (6, 6) if "tx_leg" in standin_names() else calibration.pick_trims(folder)
    on = deemphasis()
    delay, edge = write_edges(folder, vdd, trims)

    words, first, sent = lane_words()
    stop = START + (first + len(sent) // 8 - 1) * WORD_PERIOD + LATENCY_ALLOWANCE
    lines = [f".param tstop={stop:.6g} tstep={TIME_STEP:.6g}"] + clocks(vdd, stop) + driver_controls(vdd, *trims, enable=1)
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
    offset = float(os.environ.get("TOLZQ_AGGRESSOR_OFFSET_UI", "0")) * UI
    count = int((stop - START) / UI)
    times = [START + delay + offset + k * UI for k in range(count)]
    for name, seed in (("a", prbs.AGGRESSOR_A_SEED), ("b", prbs.AGGRESSOR_B_SEED)):
        lines.append(ramp_pwl(f"Vagg_{name}", f"agg_{name}_src", times, prbs.prbs7(count, seed), vdd, edge))
    (folder / "stimulus.spice").write_text("\n".join(lines) + "\n")

    ngspice(folder, "root/benches/lane.sp", "lane.log")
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
