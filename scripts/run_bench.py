import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import prbs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
WORD_PERIOD = 8 * UI
START = 0.5e-9  # first clk_word rising edge, after the operating point settles
SOURCE_EDGE = 15e-12  # bench clock and data sources, behind 100 or 200 ohm
TIME_STEP = 3e-12  # also the largest step ngspice takes
READ_STEP = {"ff": 1.5e-12}  # ngspice stops the read at ff with 2 and 3 ps (doc/notes/read-ff-timestep.md)
SUPPLY_RAMP = 100e-12  # every run starts from 0 V with the supplies ramping up
DRAM_EDGE = 30e-12
CHANNEL_DELAY = 170e-12  # bench channel, 25 mm
PRBS_WORDS = 19
LATENCY_ALLOWANCE = 3.3e-9  # from the last word's clk_word edge to its last bit at the DRAM input
WORD_LAUNCH = 60e-12  # the controller launches each word this long after its clk_word edge
UNIT_LEG_OHM = 240.0
LEGS_ON = 5  # 5 x 240 ohm = 48 ohm
READ_BITS = 152
FIXED_READ_WORDS = [0x2D, 0xB1]  # non-repeating, so a slipped gate or word shows
BURST_GAP = 1.2e-9  # longer than the deserialiser's reset delay at ss
PREAMBLE = 4 * UI  # static, two DQS cycles
GATE_LEAD = 2 * UI  # gate opens this long before the first strobe edge reaches the pad
GATE_LAG = 70e-12  # and shuts this long after the last falling edge reaches it
SWEEP_STOP = 700e-12  # long enough for the falling edge at any code

IP_BLOCKS = ["ser8to4", "tx_mux4", "tx_predriver", "tx_leg", "pad_esd",
             "rx_dqs_buffer", "rx_delay_line", "rx_slicer", "rx_vref", "rx_deser2"]
LANE_BLOCKS = ["ser8to4", "tx_mux4", "tx_predriver", "tx_leg", "pad_esd"]
READ_BLOCKS = ["tx_predriver", "tx_leg", "pad_esd", "rx_dqs_buffer", "rx_delay_line",
               "rx_slicer", "rx_vref", "rx_deser2"]
PASSIVE_BLOCKS = ["pad_esd", "rx_vref"]  # capacitors and resistors only
BEHAVIOURAL = re.compile(r"^\s*[abefghostw]\w*\s", re.I)

# Input-referred slicer offsets of +45 mV (even) and -45 mV (odd), 3 sigma of the specification's
# 15 mV, as delvtrand on the in-side input device; its sign is inverted (slicer_offset.sp at tt).
SLICER_DVT_PLUS = -0.04490
SLICER_DVT_MINUS = 0.04510


class BenchError(Exception):
    pass


# RUN FOLDER

def run_folder():
    names = ["SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise BenchError(f"run me through signoff (sim or run): {', '.join(missing)} not set")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BenchError("SPICE_USERINIT_DIR is not set, so ngspice would load no device models")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, source in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        path = Path(os.environ[source])
        if not path.is_file():
            raise BenchError(f"{source} names {path}, which does not exist")
        if path.resolve() != (folder / name).resolve():
            (folder / name).unlink(missing_ok=True)
            (folder / name).symlink_to(path.resolve())
    link = folder / "root"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT)
    (folder / "standins.spice").write_text(standins())
    return folder


def standins():
    """Behavioural stand-ins for bring-up, named in TOLZQ_STANDIN; ngspice keeps the first definition."""
    names = [name for name in os.environ.get("TOLZQ_STANDIN", "").split(",") if name]
    text = ["* behavioural stand-ins: " + (" ".join(names) or "none")]
    for name in names:
        path = ROOT / "benches" / "standin" / f"{name}.sp"
        if not path.is_file():
            raise BenchError(f"no stand-in for {name} ({path})")
        text.append(path.read_text())
    return "\n".join(text) + "\n"


def check_transistors(folder, blocks):
    """Every IP block of the run comes from the netlist as FinFETs, with no behavioural element in it."""
    text = (folder / "cells.spice").read_text()
    bodies = {match[1].lower(): match[2] for match in
              re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text)}
    used = set(os.environ.get("TOLZQ_STANDIN", "").split(","))
    for block in blocks:
        if block in used:
            print(f"stand-in in place of {block}: not a sign-off run", file=sys.stderr)
            continue
        body = bodies.get(block.lower())
        if body is None:
            raise BenchError(f"{block} is not in $SIGNOFF_NETLIST")
        lines = [line for line in body.split("\n") if line.strip() and not line.lstrip().startswith("*")]
        if bad := [line for line in lines if BEHAVIOURAL.match(line)]:
            raise BenchError(f"{block} holds a behavioural element: {bad[0].strip()}")
        if block not in PASSIVE_BLOCKS and not any(re.match(r"\s*[nx]", line, re.I) for line in lines):
            raise BenchError(f"{block} holds no transistor")
    for deck in (ROOT / "circuits" / "tx_driver.sp", ROOT / "benches" / "lane.sp", ROOT / "benches" / "read.sp"):
        defined = re.findall(r"(?im)^\.subckt\s+(\S+)", deck.read_text())
        if clash := [name for name in defined if name.lower() in IP_BLOCKS]:
            raise BenchError(f"{deck.name} defines {clash[0]} itself")


def ngspice(folder, deck, log):
    """Run a deck, named from the run folder, in the run folder; any error fails the bench."""
    with open(folder / log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    errors = [line for line in text.split("\n") if re.search(
        r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
        r"unable to open|no such command|is not a valid|undefined parameter|could not find", line, re.I)]
    if done.returncode or errors:
        raise BenchError(f"{deck}: ngspice failed ({errors[0].strip() if errors else f'exit {done.returncode}'}); "
                         f"see {folder / log}")
    return text


def printed(text, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"no value printed for {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is not a number") from None


# STIMULUS

def pwl(name, node, edges, level, initial=0.0):
    """A PWL source stepping between 0 and level at the given (time, 0 or 1) edges, SOURCE_EDGE long."""
    points, state = [(0.0, initial)], initial
    for time, bit in edges:
        value = level * bit
        if value == state:
            continue
        points += [(time, state), (time + SOURCE_EDGE, value)]
        state = value
    body = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 PWL({body})"


def ramp_pwl(name, node, times, bits, level, edge):
    """A bit stream with linear edges of the given duration, each centred on its bit boundary."""
    points, state = [(0.0, level * bits[0])], bits[0]
    for time, bit in zip(times, bits):
        if bit != state:
            points += [(time - edge / 2, level * state), (time + edge / 2, level * bit)]
            state = bit
    body = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 PWL({body})"


def clocks(vdd, stop):
    """clk_word and the four quarter-rate phases; phi0 and clk_word rise together at START."""

    def square(name, node, first_rise, period):
        high = lambda time: ((time - first_rise) % period) < period / 2
        count = int((stop - first_rise) / (period / 2)) + 4
        edges = [(first_rise + n * period / 2, (n + 1) % 2) for n in range(-4, count)]
        return pwl(name, node, [(time, bit) for time, bit in edges if time > 0], vdd, vdd * high(0.0))

    lines = [square("Vclk_word_src", "clk_word_src", START, WORD_PERIOD)]
    lines += [square(f"Vph{phase}_src", f"ph{phase}_src", START + phase * UI, 4 * UI) for phase in range(4)]
    return lines


def static(name, level, vdd):
    """A register level through 1 kohm, coming up with the supplies."""
    return [f"V{name}_level {name}_level 0 PWL(0 0 {SUPPLY_RAMP:.6g} {level * vdd:.6g})", f"R{name}_source {name}_level {name} 1k"]


def driver_controls(vdd, trim_pu, trim_pd, enable):
    """Register levels: leg and trim enables, the pull-up trim and pull-down leg enables active low."""
    lines = static("en_pu", enable, vdd) + static("en_pd", enable, vdd)
    for leg in range(9):
        on = 1 if leg < LEGS_ON else 0
        lines += static(f"lpu{leg}", on, vdd) + static(f"lpdb{leg}", 1 - on, vdd)
    for bit in range(4):
        lines += static(f"tpb{bit}", 1 - ((trim_pu >> bit) & 1), vdd) + static(f"tn{bit}", (trim_pd >> bit) & 1, vdd)
    return lines


# WRITE LANE

def pick_trims(folder):
    text = ngspice(folder, "root/benches/leg_dc.sp", "leg_dc.log")
    codes = {}
    for side in ("pu", "pd"):
        ohms = {code: printed(text, f"{side}_ohm_{code}") for code in range(16)}
        codes[side] = min(ohms, key=lambda code: abs(ohms[code] - UNIT_LEG_OHM))
        print(f"trim_{side}_code = {codes[side]}")
        print(f"{side}_unit_leg_ohm = {ohms[codes[side]]:.2f}")
    return codes["pu"], codes["pd"]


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
    for bit in range(4):
        lines += [pwl(f"Vd{bit}_src", f"d{bit}_src", [(rise_at, 1)], vdd)]
    (folder / "edge_stimulus.spice").write_text("\n".join(lines) + "\n")
    ngspice(folder, "root/benches/lane_edge.sp", "lane_edge.log")
    wave = measure.read_wrdata(folder / "lane_edge.txt", ["v(dq)"])
    time, pad = wave["time"], wave["v(dq)"]

    # The incident step holds until the far end's reflection returns, two channel delays later.
    start = [edge for edge in measure.crossings(time, pad, 0.15 * vdd, "rise") if edge > rise_at]
    if not start:
        raise BenchError("edge run: no rising edge at the pad")
    plateau = float(measure.at(time, pad, [start[0] + 150e-12])[0])
    if not 0.3 * vdd < plateau < 0.7 * vdd:
        raise BenchError(f"edge run: the incident step at the pad is {plateau:.3f} V, not about vdd/2")
    middle, low, high = (next(edge for edge in measure.crossings(time, pad, share * plateau, "rise") if edge > rise_at)
                         for share in (0.5, 0.2, 0.8))
    delay = (middle - START) % UI
    edge = (high - low) / 0.6
    print(f"pad_edge_2080_ps = {(high - low) * 1e12:.2f}")
    return delay, edge


def lane(folder, vdd):
    check_transistors(folder, LANE_BLOCKS)
    trims = (6, 6) if "tx_leg" in os.environ.get("TOLZQ_STANDIN", "") else pick_trims(folder)
    delay, edge = write_edges(folder, vdd, trims)

    words, first, sent = lane_words()
    stop = START + (first + len(sent) // 8 - 1) * WORD_PERIOD + LATENCY_ALLOWANCE
    lines = [f".param tstop={stop:.6g} tstep={TIME_STEP:.6g}"] + clocks(vdd, stop) + driver_controls(vdd, *trims, enable=1)

    # WORDS AND RESET
    release = START + WORD_PERIOD + 0.15e-9
    lines.append(pwl("Vrst_n_src", "rst_n_src", [(release, 1)], vdd))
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
    energy = measure.energy_per_bit_pj(time, -wave["i(vdq)"], vdd, pad_rise + 8 * UI,
                                       pad_rise + len(sent) * UI, len(sent) - 8)

    (folder / "lane_eye.json").write_text(json.dumps({"origin": origin, "ui": UI, "vdd": vdd, "bits": len(sent),
                                                       "centre": eye.centre}) + "\n")
    print(f"write_errors = {eye.errors}")
    print(f"write_bits = {eye.bits}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    print(f"eye_centre_ui = {eye.centre / UI:.4f}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"write_latency_ns = {(pad_rise - launch) * 1e9:.4f}")
    print(f"aggressor_offset_ui = {offset / UI:.3f}")


# READ LANE

def strobe_delay(folder, code):
    """The strobe path's delay at one code, from the sweep deck cut down to that code."""
    text = (ROOT / "benches" / "delay_sweep.sp").read_text()
    for old, new in (("let code = 0", f"let code = {code}"), ("while code < 128", f"while code < {code + 1}"),
                     ("let stop = 260p", f"let stop = {SWEEP_STOP * 1e12:.0f}p")):
        if text.count(old) != 1:
            raise BenchError(f"delay_sweep.sp no longer holds '{old}' once")
        text = text.replace(old, new)
    (folder / f"delay_code{code}.sp").write_text(text)
    log = ngspice(folder, f"delay_code{code}.sp", f"delay_code{code}.log")
    return printed(log, f"delay_ps_{code}")


def pick_delay(folder):
    """The code nearest UI/2 in all, found by doubling and then halving; the delay rises with the code."""
    target = UI / 2 * 1e12
    delays = {0: strobe_delay(folder, 0)}
    low, high = 0, None
    code = 1
    while delays[low] < target and high is None and code <= 127:
        delays[code] = strobe_delay(folder, code)
        if delays[code] >= target:
            high = code
        else:
            low = code
            code = min(127, code * 2) if code < 127 else 128
    while high is not None and high - low > 1:
        middle = (low + high) // 2
        delays[middle] = strobe_delay(folder, middle)
        low, high = (middle, high) if delays[middle] < target else (low, middle)
    code = min(delays, key=lambda code: abs(delays[code] - target))
    print(f"read_delay_code = {code}")
    print(f"read_strobe_delay_ps = {delays[code]:.2f}")
    print(f"read_strobe_delay_code0_ps = {delays[0]:.2f}")
    return code


def read(folder, vdd):
    check_transistors(folder, READ_BLOCKS)
    if "rx_delay_line" in os.environ.get("TOLZQ_STANDIN", ""):
        code = 0
    else:
        code = pick_delay(folder)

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
        gate += [(first_edge + CHANNEL_DELAY - GATE_LEAD, 1),
                 (first_edge + (count - 1) * UI + CHANNEL_DELAY + GATE_LAG, 0)]
        windows.append((first_edge + CHANNEL_DELAY, gate[-1][0] + 1e-9, data))
        first_edge += (count + 1) * UI + BURST_GAP + PREAMBLE
    stop = windows[-1][1] + 0.2e-9

    def stream(name, node, edges):
        return ramp_pwl(name, node, [0.0] + [time for time, _ in edges], [0] + [bit for _, bit in edges], vdd, DRAM_EDGE)

    step = READ_STEP.get(os.environ["SIGNOFF_CORNER"], TIME_STEP)
    lines = [f".param tstop={stop:.6g} tstep={step:.6g}"]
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
    wave = measure.read_wrdata(folder / "read.txt", ["v(clk_rd)", "v(r0)", "v(r1)", "v(r2)", "v(r3)"])
    time, clock = wave["time"], wave["v(clk_rd)"]
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    errors = bits = extra = 0
    for begin, end, sent in windows:
        chosen = [edge for edge in edges if begin < edge < end]
        levels = [measure.at(time, wave[f"v(r{bit})"], chosen) for bit in range(4)] if chosen else []
        received = [int(levels[bit][n] > vdd / 2) for n in range(len(chosen)) for bit in range(4)]
        found, compared = measure.compare(sent, received)
        extra += max(0, len(chosen) - len(sent) // 4)
        errors, bits = errors + found, bits + compared
    print(f"read_errors = {errors + 4 * extra}")
    print(f"read_bits = {bits}")
    print(f"read_extra_nibbles = {extra}")


def main():
    parser = argparse.ArgumentParser(description="the transistor lanes at the corner that signoff sets")
    parser.add_argument("bench", choices=["lane", "read"])
    args = parser.parse_args()
    try:
        folder = run_folder()
        vdd = float(os.environ["SIGNOFF_VDD"])
        (lane if args.bench == "lane" else read)(folder, vdd)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
