import os
import resource
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

import logic_model
import measure
from ngspice_run import ngspice, printed
from run_folder import ROOT, BenchError
from stimulus import START, SUPPLY_RAMP, TIME_STEP, UI, WORD_PERIOD, driver_controls, phase_codes, pwl, static

DECK = "root/benches/duty_decision.sp"
PROBE_TOP = "duty_probe_tb"
PROBE_FILES = [ROOT / "model" / name for name in ("parameters.sv", "duty_model.sv", "zq_model.sv", "duty_probe_tb.sv")]

# SERIALISER
# ser8to4 sends word[3:0] and then word[7:4], and tx_mux4 sends nibble bit k in window k + 2, so
# word bit i leaves in window i + 2. duty_loop rotates each pattern by two bits to match.
def word_of(windows):
    if not 0 <= windows < 256:
        raise ValueError(f"{windows} is no pattern of eight windows")
    return (windows >> 2 | windows << 6) & 0xFF


def nibbles(word):
    if not 0 <= word < 256:
        raise ValueError(f"{word} is no word")
    return word & 0xF, word >> 4


# The pattern on the pins, window 0 first
def windows(word):
    first, second = nibbles(word)
    sent = [first >> bit & 1 for bit in range(4)] + [second >> bit & 1 for bit in range(4)]
    return "".join(str(sent[(window - 2) % 8]) for window in range(8))


# TRAINING PATTERNS
# duty_loop's patterns by stage, by window with window 0 in bit 0: the pattern, then its mirror.
# Each stage moves its own codes: phase_code2 alone, then phase_code1 and phase_code3 together and
# apart.
STAGES = (("phase2", 0b0011_1100, 0b0000_1111), ("together", 0b0101_0101, 0b1010_1010),
          ("apart", 0b0111_1000, 0b0001_1110))

# Codes from the trained value of each stage. CI compares at the trained codes; TOLZQ_DECISION_STEPS
# (say -1,0,1) adds neighbours for design runs.
STEPS = (0,)

# TIMING OF THE LOGIC
# The logic changes tap and chop a kit flop's clock-to-q after the falling edge of clk_word and
# reads dec on the next falling edge. Clock-to-q of DFFHQNx1 from the kit's LVT NLDM Liberty at
# 20 ps of clock transition and 2.88 fF, the mean of the rising and falling output.
CLOCK_TO_Q_PS = {"tt": 50.0, "ss": 71.0, "ff": 37.0}
EDGE = 15e-12
LOGIC_HIGH, LOGIC_LOW = 0.8, 0.2

# Nibble bit k must hold while its latch closes at the fall of phi_k. It changes 2 UI earlier, at
# the rise of phi_k at the source plus the phase lines' delay (tx_dcc and the buffers, 145 to 216
# ps over the corners), which leaves at least 90 ps either way.
LINE_DELAY = 180e-12

# DETECTOR START
# The line charges from the supply ramp with the detector off. The detector is switched on in the
# middle of a run of equal bits at the pad, where its input ripple crosses its mean, so that a
# detector started at its settled level stays on its periodic orbit.
DETECTOR_EARLIEST = START + 2 * WORD_PERIOD
SETTLED_MV = 0.2          # largest distance of the average from its settled level at a decision
RUNS = 3                  # runs a point may take to start within that distance
WORKERS = 3


@dataclass(frozen=True)
class Point:
    name: str
    word: int         # as the logic sends it to ser8to4
    codes: tuple
    skews: dict       # ps of phi1..phi3 against phi0 at the source
    chop: int
    taps: tuple = ()
    level: float = 0.0  # V, the detector's starting level
    stage: int = 0
    step: int = 0       # from the stage's trained value


def steps():
    text = os.environ.get("TOLZQ_DECISION_STEPS")
    if text is None:
        return STEPS
    try:
        found = tuple(sorted({int(part) for part in text.split(",")}))
    except ValueError:
        raise BenchError(f"TOLZQ_DECISION_STEPS is {text!r}, not a list of whole numbers") from None
    if 0 not in found or any(abs(step) > 3 for step in found):
        raise BenchError(f"TOLZQ_DECISION_STEPS is {text!r}: it must hold 0 and stay within 3 codes")
    return found


# PLAN
def stage_values(trained):
    first, second, third = trained
    if (first + third) % 2:
        raise BenchError(f"codes {trained}: phase_code1 and phase_code3 do not sit symmetrically about a centre")
    return second, (first + third) // 2, (third - first) // 2


# A power-up starts the loop from codes 0
def stage_codes(stage, value, trained):
    _, second, _ = trained
    centre = stage_values(trained)[1]
    if stage == 0:
        return (0, value, 0)
    if stage == 1:
        return (value, second, value)
    return (centre - value, second, centre + value)


# Points are named <stage>_<value>_<pattern or mirror>, m for a minus sign
def plan(trained, skews, chop, chosen_steps=STEPS):
    found = []
    for stage, (title, pattern, mirror) in enumerate(STAGES):
        trained_value = stage_values(trained)[stage]
        for step in chosen_steps:
            value = trained_value + step
            codes = stage_codes(stage, value, trained)
            if not all(-64 <= code <= 63 for code in codes):
                raise BenchError(f"{title}: codes {codes} leave the code range")
            label = f"m{-value}" if value < 0 else f"{value}"
            for kind, shown in (("pattern", pattern), ("mirror", mirror)):
                found.append(Point(f"{title}_{label}_{kind}", word_of(shown), codes, dict(skews), chop, stage=stage,
                                   step=step))
    return found


# MODEL
@dataclass(frozen=True)
class Model:
    average: float    # V, settled
    flip: int         # lowest tap that reads the average below vref, 33 for none
    duty: float       # %, the pad's duty between crossings


def model_points(folder, parameters, vdd, offset_mv, points):
    work = (folder / "probe").resolve()
    binary = logic_model.compile_model(work, PROBE_FILES, top=PROBE_TOP)
    rows = [f"{point.name} {point.word} {' '.join(str(code) for code in point.codes)} "
            f"{' '.join(f'{point.skews.get(phase, 0.0):g}' for phase in (1, 2, 3))} {point.chop}" for point in points]
    (work / "points.txt").write_text("\n".join(rows) + "\n")
    expected = [f"{point.name}_{figure}" for point in points
                for figure in ("avg_mv", "duty_pct", "flip_tap", "decision_changes")]
    figures, failures = logic_model.run(binary, "probe", parameters, work / "probe.log", expected,
                                        {"points": work / "points.txt", "vdd": f"{vdd:.4f}", "offset_mv": f"{offset_mv:g}"})
    if failures or figures.get("points") != len(points):
        raise BenchError(f"the model's probe did not read every point; see {work / 'probe.log'}")
    found = {}
    for point in points:
        flip = int(figures[f"{point.name}_flip_tap"])
        if figures[f"{point.name}_decision_changes"] > 1:
            raise BenchError(f"{point.name}: the model's decisions are not monotonic in the tap")
        found[point.name] = Model(figures[f"{point.name}_avg_mv"] * 1e-3, flip, figures[f"{point.name}_duty_pct"])
    return found


def model_decision(flip, tap):
    return int(tap < flip)


# The two decisions that place the average in its tap
def flip_taps(flip):
    low = min(max(flip, 1), 32)
    return (low - 1, low)


# DECK
def run_middles(bits):
    length = len(bits)
    starts = [index for index in range(length) if bits[index] != bits[index - 1]]
    if not starts:
        raise ValueError(f"pattern {bits} has no edge")
    ends = starts[1:] + [starts[0] + length]
    return sorted(((start + end) / 2) % length for start, end in zip(starts, ends))


def low_middles(bits):
    return [middle for middle in run_middles(bits) if bits[int(middle)] == "0"]


# The detector starts in the middle of a low run at the pad, a quarter clock or more before the
# first decision. Its average is kicked by about 0.5 mV one way when it starts in a low run of a
# four-window pulse and the other way in a high run, so every point starts in a low run, and the
# mirror and the neighbours of a pattern are kicked as the pattern is.
def layout(bits, pad_offset, slots):
    for first in (START + count * WORD_PERIOD for count in range(1, 8)):
        for middle in low_middles(bits):
            on = START + pad_offset + middle * UI
            on += -(-(DETECTOR_EARLIEST - on) // WORD_PERIOD) * WORD_PERIOD
            if on <= first - WORD_PERIOD / 4:
                return on, [first + slot * WORD_PERIOD for slot in range(slots)]
    raise BenchError(f"no start for the detector on pattern {bits}")


# ser8to4's nibbles, word[3:0] then word[7:4]. Bit k of nibble n leaves in window 4n + k + 2 and
# changes 2 UI before, where its latch opens.
def nibble_edges(word, stop):
    lines = []
    for bit in range(4):
        edges, nibble = [], 0
        while START + (4 * nibble + bit) * UI + LINE_DELAY < stop:
            edges.append((max(START + (4 * nibble + bit) * UI + LINE_DELAY, 0.0), nibbles(word)[nibble % 2] >> bit & 1))
            nibble += 1
        lines.append(edges)
    return lines


def level_lines(name, edges, vdd):
    state = edges[0][1]
    points = [(0.0, 0.0), (SUPPLY_RAMP, state * vdd)]
    for moment, bit in edges[1:]:
        if bit != state:
            points += [(moment, state * vdd), (moment + EDGE, bit * vdd)]
            state = bit
    body = " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points)
    return [f"V{name}_level {name}_level 0 PWL({body})", f"R{name}_source {name}_level {name} 1k",
            f"C{name}_wire {name} 0 1f"]


def phase_sources(vdd, skews, stop):
    lines = []
    period = 4 * UI
    for phase in range(4):
        first = START + phase * UI + skews.get(phase, 0.0) * 1e-12
        count = int((stop - first) / (period / 2)) + 4
        edges = [(first + n * period / 2, (n + 1) % 2) for n in range(-4, count)]
        initial = vdd * (((0.0 - first) % period) < period / 2)
        lines.append(pwl(f"Vph{phase}_src", f"ph{phase}_src", [edge for edge in edges if edge[0] > 0], vdd, initial))
    return lines


def stimulus(vdd, point, trims, corner, pad_offset):
    if corner not in CLOCK_TO_Q_PS:
        raise BenchError(f"no kit flop clock-to-q for corner {corner!r}")
    if not point.taps or any(not 0 <= tap <= 32 for tap in point.taps) or point.chop not in (0, 1):
        raise BenchError(f"{point.name}: taps {point.taps} and chop {point.chop} are no comparison")
    on, edges = layout(windows(point.word), pad_offset, len(point.taps))
    stop = edges[-1] + WORD_PERIOD / 2 + 20e-12
    delay = CLOCK_TO_Q_PS[corner] * 1e-12
    lines = [f".param tstop={stop:.6g} tstep={TIME_STEP:.6g} ic_level={point.level:.6g}",
             f".csparam slots={len(edges)}", f".csparam first_edge={edges[0]:.6g}",
             f".csparam slot_time={WORD_PERIOD:.6g}", f".csparam read_delay={WORD_PERIOD / 2:.6g}"]
    lines += phase_sources(vdd, point.skews, stop)
    clock = [(START + n * WORD_PERIOD / 2, (n + 1) % 2) for n in range(int((stop - START) / (WORD_PERIOD / 2)) + 2)]
    lines.append(pwl("Vclk_word_src", "clk_word_src", clock, vdd, 0.0))
    lines += driver_controls(vdd, *trims, enable=1)
    lines += phase_codes(vdd, point.codes)
    for bit, nibble in enumerate(nibble_edges(point.word, stop)):
        lines += level_lines(f"d{bit}", nibble, vdd)
    lines += level_lines("detector_en", [(0.0, 0), (on - EDGE / 2, 1)], vdd)
    lines += static("sel0", 1, vdd) + static("sel1", 1, vdd) + static("chop", point.chop, vdd)
    for bit in range(6):
        levels = [(0.0, point.taps[0] >> bit & 1)]
        levels += [(edge - WORD_PERIOD / 2 + delay, tap >> bit & 1) for edge, tap in zip(edges[1:], point.taps[1:])]
        lines += level_lines(f"s{bit}", levels, vdd)
    return "\n".join(lines) + "\n", stop, edges


@dataclass
class Run:
    decisions: list     # 1 where dec read the average above vref
    averages: list      # V, mean of avg over the clock centred on each decision
    settled: float      # V, the detector's settled level from the last clock
    simulated: float    # s
    pad_drift: float = 0.0  # V, change of the pad's mean from the first decision's clock to the last
    start: float = 0.0      # V, the level the capacitors started at
    pad_mean: float = 0.0   # V, over the last clock
    pad_duty: float = 0.0   # %, time above VDDQ/2 over the last clock


# Share of the window (%) in which the values lie above the level, on straight lines between samples
def high_share(time, values, level, window):
    time, values = np.asarray(time, float), np.asarray(values, float)
    start, stop = window
    if time.size < 2 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise measure.MeasureError("the record is too short, uneven or not finite")
    if not (time[0] <= start < stop <= time[-1]):
        raise measure.MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    width = np.diff(points)
    low, high = np.minimum(levels[:-1], levels[1:]), np.maximum(levels[:-1], levels[1:])
    span = np.where(high > low, high - low, 1.0)
    above = np.where(low >= level, 1.0, np.where(high <= level, 0.0, (high - level) / span))
    return 100.0 * float(np.sum(width * above)) / (stop - start)


def run_deck(folder, vdd, point, trims, corner, pad_offset):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice", "standins.spice", "root"):
        link = folder / name
        if not link.is_symlink():
            link.symlink_to((folder.parent.parent / name).resolve())
    text, stop, edges = stimulus(vdd, point, trims, corner, pad_offset)
    (folder / "duty_decision_stimulus.spice").write_text(text)
    log = ngspice(folder, DECK, "duty_decision.log")
    decisions, averages = [], []
    for slot in range(len(point.taps)):
        level = printed(log, f"dec_{slot}")
        if LOGIC_LOW * vdd < level < LOGIC_HIGH * vdd:
            raise BenchError(f"{point.name}: dec is {level:.3f} V at the read of slot {slot}, undecided; see {folder}")
        decisions.append(int(level >= LOGIC_HIGH * vdd))
        averages.append(printed(log, f"avg_mean_{slot}"))
    # With no current into the ladder the mean of its input after the pass gate equals the level
    # of its capacitors, so the input's mean over the last clock is taken as the settled level.
    last = len(point.taps) - 1
    settled = printed(log, f"tap_mean_{last}")
    pad_mean = printed(log, f"pad_mean_{last}")
    drift = pad_mean - printed(log, "pad_mean_0")
    wave = measure.read_wrdata(folder / "duty_decision_pad.txt", ["v(dqs)"])
    duty = high_share(wave["time"], wave["v(dqs)"], vdd / 2, (edges[-1] - WORD_PERIOD / 2, edges[-1] + WORD_PERIOD / 2))
    return Run(decisions, averages, settled, stop, drift, point.level, pad_mean, duty)


# A point runs again from the level found until its average lies within SETTLED_MV of it at
# every decision. A point that never gets there is returned with no accepted run, and counts as
# unsettled rather than compared.
def settle(folder, vdd, point, trims, corner, pad_offset):
    runs = []
    level = point.level
    for attempt in range(RUNS):
        current = run_deck(folder / f"{point.name}_{attempt}", vdd, replace(point, level=level), trims, corner,
                           pad_offset)
        runs.append(current)
        distance = max(abs(current.settled - average) for average in current.averages)
        if distance <= SETTLED_MV * 1e-3:
            return runs, current
        level += current.settled - sum(current.averages) / len(current.averages)
    print(f"duty decision point {point.name}: the detector was still {distance * 1e3:.3f} mV from its settled "
          f"level after {RUNS} runs")
    return runs, None


# COMPARISON
def choose(candidates, model):
    return [replace(point, taps=flip_taps(model[point.name].flip)) for point in candidates]


def pulses(word):
    bits = windows(word)
    return sum(1 for index in range(8) if bits[index] == "1" and bits[index - 1] == "0")


# Where a start lies from the model's level, learnt from the first point of the stages whose words
# have as many high pulses, because the detector's kick at switch-on and the model's error go with
# the pulse shape. The first stage of each count leads, and the others wait for its first point.
class Starts:
    def __init__(self, points):
        self.leaders, self.events, self.offsets = {}, {}, {}
        for point in points:
            self.leaders.setdefault(pulses(point.word), point.stage)
        self.events = {count: threading.Event() for count in self.leaders}

    def guess(self, point, average):
        count = pulses(point.word)
        if self.leaders[count] == point.stage:
            return average
        self.events[count].wait()
        return average + self.offsets.get(count, 0.0)

    def learn(self, point, average, accepted):
        count = pulses(point.word)
        if self.leaders[count] == point.stage and not self.events[count].is_set():
            if accepted is not None:
                self.offsets[count] = accepted.start - average
            self.events[count].set()

    def release(self, stage):
        for count, leader in self.leaders.items():
            if leader == stage:
                self.events[count].set()


# A stage's pattern at its trained value goes first, from the model's average moved as its leader
# learnt. The others start where its accepted run started, moved by the model's change, because
# every point of a stage starts in a low run of the same pulse shape.
def measure_stage(folder, vdd, points, trims, corner, pad_offset, model, starts):
    found, base = {}, None
    try:
        for point in sorted(points, key=lambda point: (abs(point.step), point.name.endswith("_mirror"))):
            if base is None:
                guess = starts.guess(point, model[point.name].average)
            else:
                guess = base[1] + model[point.name].average - model[base[0]].average
            runs, accepted = settle(folder, vdd, replace(point, level=guess), trims, corner, pad_offset)
            found[point.name] = (runs, accepted)
            if base is None:
                starts.learn(point, model[point.name].average, accepted)
            if base is None and accepted is not None:
                base = (point.name, accepted.start)
    finally:
        starts.release(points[0].stage)
    return found


def compare(folder, vdd, corner, parameters, offset_mv, trims, trained, skews, chop, pad_offset):
    work = folder / "duty_decision"
    work.mkdir(exist_ok=True)
    candidates = plan(trained, skews, chop, steps())
    model = model_points(work, parameters, vdd, offset_mv, candidates)
    chosen = choose(candidates, model)
    groups = {}
    for point in chosen:
        groups.setdefault(point.stage, []).append(point)
    starts = Starts(chosen)
    if len(groups) > WORKERS:
        raise BenchError(f"{len(groups)} stages need as many workers, and {WORKERS} are set")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda points: measure_stage(work, vdd, points, trims, corner, pad_offset, model,
                                                             starts), groups.values()))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = {name: result for group in results for name, result in group.items()}

    compared = mismatches = runs = unsettled = 0
    simulated = drift = 0.0
    for point in chosen:
        tried, accepted = measured[point.name]
        expected = model[point.name]
        runs += len(tried)
        simulated += sum(run.simulated for run in tried)
        print(f"decision_{point.name}_runs = {len(tried)}")
        if accepted is None:
            unsettled += 1
            continue
        drift = max(drift, abs(accepted.pad_drift))
        for tap, decision in zip(point.taps, accepted.decisions):
            compared += 1
            wanted = model_decision(expected.flip, tap)
            if decision != wanted:
                mismatches += 1
                print(f"duty decision mismatch: {point.name} at tap {tap}: transistors read "
                      f"{'above' if decision else 'below'}, the model {'above' if wanted else 'below'}")
        print(f"decision_{point.name}_step = {point.step}")
        print(f"decision_{point.name}_model_flip_tap = {expected.flip}")
        print(f"decision_{point.name}_model_avg_mv = {expected.average * 1e3:.3f}")
        print(f"decision_{point.name}_settled_mv = {accepted.settled * 1e3:.3f}")
        print(f"decision_{point.name}_model_duty_pct = {expected.duty:.4f}")
        print(f"decision_{point.name}_pad_duty_pct = {accepted.pad_duty:.4f}")
        print(f"decision_{point.name}_pad_mean_mv = {accepted.pad_mean * 1e3:.3f}")
    print(f"duty_decisions_compared = {compared}")
    print(f"duty_decision_unsettled_points = {unsettled}")
    print(f"duty_decision_mismatches = {mismatches}")
    print(f"duty_decision_points = {len(chosen)}")
    print(f"duty_decision_runs = {runs}")
    print(f"duty_decision_pad_drift_mv = {drift * 1e3:.3f}")
    print(f"duty_decision_bits = {round(simulated / UI)}")
    print(f"duty_decision_cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f}")
    return mismatches
