"""DQS duty at the pad after the duty search, with each phase skewed alone by +15 ps and -15 ps.

The search stands in for the duty_loop logic (scripts/duty_search.py says what it reads); the duty
itself comes from the transistor writer at the codes found, cycle by cycle at VDDQ/2 on the pad.
Prints duty in %, times in ps, gain in mV per %, ripple in mV, settling in ns, CPU in s, codes as
signed integers.
"""
import os
import resource
from dataclasses import dataclass

import numpy as np

import calibration
import duty
import duty_detector
import duty_search
import measure
from netlist_check import check_transistors
from ngspice_run import ngspice, printed
from run_folder import ROOT, BenchError, standin_names
from stimulus import START, SUPPLY_RAMP, TIME_STEP, UI, driver_controls, pwl, static

BLOCKS = ["tx_dcc", "tx_phase_buffer", "tx_mux4", "tx_predriver", "tx_leg", "pad_esd", "duty_detector"]
DECKS = ["benches/dqs.sp", "benches/duty_detector.sp", "benches/dcc.sp"]
PHASE_PERIOD = 4 * UI
SKEW = 15e-12
CODE_BITS = 7
CASES = [(phase, sign) for phase in range(4) for sign in (1, -1)]
SEGMENT_OFFSET = 50e-12  # segments start midway between two pad edges, just before a rising one
FIRST_SETTLE = 2.0       # phase periods for the line to charge after the supplies come up
SETTLE = 1.0             # phase periods after a change, the 340 ps round trip after the last edge it moves
PATTERN_SETTLE = 2.0     # phase periods after a change of pattern, whose odd cycle reflects for longer
MEASURE = 1.0            # phase periods measured, two DQS cycles

# A measured window runs on into the next segment until the rising edge that closes its last cycle.
# That edge comes from phi2's fall before the boundary and leaves the pad well before any change of
# the next segment reaches it.
TAIL = UI
SETTLE_TOLERANCE = 0.5e-3  # V, detector settling
DELAY_GUESS_RANGE = 8    # codes each side of a needed code that one tx_dcc sweep takes


def case_name(phase, sign):
    return f"phi{phase}_{'plus' if sign > 0 else 'minus'}"


def patterns():
    """The search's pattern plan: 'mux' (default) or 'plan' from TOLZQ_DUTY_PATTERNS."""
    choice = os.environ.get("TOLZQ_DUTY_PATTERNS", "mux")
    if choice not in duty_search.PLANS:
        raise BenchError(f"TOLZQ_DUTY_PATTERNS is {choice!r}, not one of {', '.join(duty_search.PLANS)}")
    return choice


# WRITER STIMULUS

@dataclass(frozen=True)
class Segment:
    """A stretch of one writer run: the pattern by window (window 0 first), a skew on one phase and
    the three phase codes; the last `measure` phase periods of it are measured."""
    pattern: str
    settle: float
    measure: float = MEASURE
    skew_phase: int = 0
    skew: float = 0.0
    codes: tuple = (0, 0, 0)

    @property
    def length(self):
        return (self.settle + self.measure) * PHASE_PERIOD


def nibble(pattern):
    """Levels of d0..d3 for a pattern given by window; nibble bit k leaves in window k+2."""
    if len(pattern) != 4 or set(pattern) - {"0", "1"}:
        raise ValueError(f"a pattern is four bits by window, got {pattern!r}")
    return [int(pattern[(bit + 2) % 4]) for bit in range(4)]


def code_bits(code):
    if not -2 ** (CODE_BITS - 1) <= code < 2 ** (CODE_BITS - 1):
        raise ValueError(f"phase code {code} is outside the signed {CODE_BITS}-bit range")
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


def bounds(segments):
    """Start of every segment and the end of the last (s)."""
    times = [START + SEGMENT_OFFSET]
    for segment in segments:
        times.append(times[-1] + segment.length)
    return times


def phase_sources(vdd, segments, stop):
    """The four 2 GHz phases, phi<k> rising at START + k UI; an edge takes the skew of the segment
    it falls in, and edges before the first segment that of the first."""
    limits = bounds(segments)

    def skew(moment, phase):
        index = max(0, int(np.searchsorted(limits, moment, side="right")) - 1)
        segment = segments[min(index, len(segments) - 1)]
        return segment.skew if segment.skew_phase == phase else 0.0

    lines = []
    for phase in range(4):
        first = START + phase * UI
        count = int((stop - first) / (PHASE_PERIOD / 2)) + 4
        edges = [(first + n * PHASE_PERIOD / 2, (n + 1) % 2) for n in range(-4, count)]
        edges = [(moment + skew(moment, phase), bit) for moment, bit in edges]
        initial = vdd * (((0.0 - first) % PHASE_PERIOD) < PHASE_PERIOD / 2)
        lines.append(pwl(f"Vph{phase}_src", f"ph{phase}_src", [edge for edge in edges if edge[0] > 0], vdd, initial))
    return lines


def stepped_level(name, values, times, vdd):
    """A register level through 1 kohm and its 1 fF of wire, values[i] (0 or 1) from times[i] on."""
    points = [(0.0, 0.0), (SUPPLY_RAMP, values[0] * vdd)]
    for moment, before, after in zip(times[1:], values, values[1:]):
        if after != before:
            points += [(moment, before * vdd), (moment + 20e-12, after * vdd)]
    body = " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points)
    return [f"V{name}_level {name}_level 0 PWL({body})",
            f"R{name}_source {name}_level {name} 1k",
            f"C{name}_wire {name} 0 1f"]


def writer_stimulus(vdd, segments, trims):
    """Stimulus of benches/dqs.sp for the segments, back to back in one transient."""
    limits = bounds(segments)
    stop = limits[-1] + TAIL
    lines = [f".param tstop={stop:.6g} tstep={TIME_STEP:.6g}"]
    lines += phase_sources(vdd, segments, stop)
    lines += driver_controls(vdd, *trims, enable=1)
    lines += static("detector_en", 1, vdd)

    # PATTERN AND CODES BY SEGMENT
    levels = [nibble(segment.pattern) for segment in segments]
    for bit in range(4):
        lines += stepped_level(f"d{bit}", [level[bit] for level in levels], limits, vdd)
    for phase in (1, 2, 3):
        bits = [code_bits(segment.codes[phase - 1]) for segment in segments]
        for bit in range(CODE_BITS):
            lines += stepped_level(f"p{phase}c{bit}", [code[bit] for code in bits], limits, vdd)
    return "\n".join(lines) + "\n"


def run_writer(folder, vdd, segments, trims, name):
    """One transient of the writer over the segments: (waveforms, measured windows, CPU seconds)."""
    (folder / "dqs_stimulus.spice").write_text(writer_stimulus(vdd, segments, trims))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice(folder, "root/benches/dqs.sp", f"{name}.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "dqs.txt").replace(folder / f"{name}.txt")
    wave = measure.read_wrdata(folder / f"{name}.txt", ["v(dqs)"])
    limits = bounds(segments)
    windows = [(end - segment.measure * PHASE_PERIOD, end + TAIL) for segment, end in zip(segments, limits[1:])]
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return wave, windows, cpu


def crossings_ps(wave, vdd, window):
    start, stop = window
    found = []
    for edge in ("rise", "fall"):
        moments = measure.crossings(wave["time"], wave["v(dqs)"], vdd / 2, edge)
        found.append([moment * 1e12 for moment in moments if start <= moment < stop])
    return found


# DETECTOR

def detector(folder, vdd):
    """Detector figures at the corner; returns the gain in mV per %."""
    ngspice(folder, "root/benches/duty_detector.sp", "duty_detector.log")
    sweeps = []
    for side in ("high", "low"):
        table = measure.read_wrdata(folder / f"duty_detector_{side}.txt", ["v-sweep", "i(vavg)"])
        sweeps.append((table["v-sweep"], table["i(vavg)"]))
    slope, offset = duty_detector.gain(*sweeps, vdd)
    response = measure.read_wrdata(folder / "duty_detector_ac.txt", ["mag(gain)"])
    step = measure.read_wrdata(folder / "duty_detector_tran.txt", ["v(avg)"])
    print(f"detector_gain_mv_per_pct = {slope:.4f}")
    print(f"detector_offset_mv = {offset:.3f}")
    for name, fundamental in (("1010", 4e9), ("1100", 2e9)):
        print(f"detector_ripple_{name}_mv = {duty_detector.ripple(response['time'], response['mag(gain)'], fundamental, vdd):.4f}")
    print(f"detector_settle_ns = {duty_detector.settling(step['time'], step['v(avg)'], SETTLE_TOLERANCE):.1f}")
    return slope


# PHASE TRIM DELAY BY CODE

class TrimDelays:
    """tx_dcc's delay change from code 0 (ps, rising and falling) by phase and code, each code
    swept once in benches/dcc.sp on its own and kept."""

    def __init__(self, folder):
        self.folder = folder
        self.table = {phase: {} for phase in (1, 2, 3)}
        self.cpu = 0.0

    def sweep(self, phase, first, last):
        first, last = max(first, duty_search.CODE_LOW), min(last, duty_search.CODE_HIGH)
        text = (ROOT / "benches" / "dcc.sp").read_text().rstrip()
        if not text.endswith(".end"):
            raise BenchError("dcc.sp does not end with .end")
        name = f"dcc_{phase}_{first}_{last}".replace("-", "m")
        values = f".param first_code={first} last_code={last} phase={phase}"
        (self.folder / f"{name}.sp").write_text(text[:-len(".end")] + values + "\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = ngspice(self.folder, f"{name}.sp", f"{name}.log")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        for code in range(first, last + 1):
            self.table[phase][code] = (printed(log, f"rise_delay_ps_{code}"), printed(log, f"fall_delay_ps_{code}"))

    def __call__(self, phase, code):
        if not self.table[phase]:
            self.sweep(phase, -DELAY_GUESS_RANGE, DELAY_GUESS_RANGE)
        if code not in self.table[phase]:
            self.sweep(phase, code - DELAY_GUESS_RANGE, code + DELAY_GUESS_RANGE)
        rise, fall = self.table[phase][code]
        zero_rise, zero_fall = self.table[phase][0]
        return rise - zero_rise, fall - zero_fall


# RUNS

def search_segments():
    """Every case on 1010 at code 0, between 1010 and 0101 with no skew."""
    segments = [Segment("1010", FIRST_SETTLE)]
    segments += [Segment("1010", SETTLE, MEASURE, phase, sign * SKEW) for phase, sign in CASES]
    segments.append(Segment("0101", PATTERN_SETTLE, 1.0))
    return segments


def final_segments(found):
    return [Segment("1010", FIRST_SETTLE if index == 0 else SETTLE, MEASURE, phase, sign * SKEW, found[(phase, sign)])
            for index, (phase, sign) in enumerate(CASES)]


def worst_cycle(wave, vdd, window):
    found = duty.cycles(wave["time"], wave["v(dqs)"], vdd / 2, *window)
    if len(found) < 2:
        raise BenchError(f"only {len(found)} whole DQS cycle in {window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns")
    return duty.worst(found), len(found)


def pad_response(folder, vdd, trims):
    """The pad's response to each phase's timing from one writer run at code 0 (duty_search.Response),
    and the worst cycle of every case."""
    segments = search_segments()
    wave, windows, cpu = run_writer(folder, vdd, segments, trims, "dqs_search")
    origin = START * 1e12
    rises, falls = crossings_ps(wave, vdd, windows[0])
    positions = np.array(rises + falls) - origin
    guess = float(np.angle(np.mean(np.exp(2j * np.pi * positions / (UI * 1e12)))) / (2 * np.pi) * UI * 1e12) % (UI * 1e12)
    plain = duty_search.pad_edges(rises, falls, "1010", origin, guess)
    inverse = duty_search.pad_edges(*crossings_ps(wave, vdd, windows[-1]), "0101", origin, guess)

    cases, uncorrected, cycles = {}, {}, 0
    for case, window in zip(CASES, windows[1:-1]):
        cases[case] = duty_search.pad_edges(*crossings_ps(wave, vdd, window), "1010", origin, guess)
        uncorrected[case], count = worst_cycle(wave, vdd, window)
        cycles += count
    response = duty_search.Response(plain, inverse, cases, SKEW * 1e12)
    return response, uncorrected, cycles, cpu, (bounds(segments)[-1] + TAIL) * 1e9


def run(folder, vdd):
    check_transistors(folder, BLOCKS, DECKS)
    if standin_names():
        raise BenchError("the duty search needs transistor blocks; unset TOLZQ_STANDIN")
    trims = calibration.pick_trims(folder)
    gain = detector(folder, vdd)
    plan = duty_search.PLANS[patterns()]

    # CODE 0, EVERY CASE
    response, uncorrected, cycles, cpu, simulated = pad_response(folder, vdd, trims)
    print(f"duty_uncorrected_pct = {duty.worst(list(uncorrected.values())).duty:.3f}")

    # SEARCH
    delays = TrimDelays(folder)
    found, errors = {}, 0
    for case in CASES:
        name = case_name(*case)
        def edges(codes, case=case):
            return response.edges(duty_search.timing(case, codes, delays, SKEW * 1e12))
        try:
            found[case], trail = duty_search.search(edges, gain, plan)
        except duty_search.SearchError as error:
            print(f"duty search {name}: {error}; codes restored")
            found[case], errors = (0, 0, 0), errors + 1
            continue
        for step, codes, value in trail:
            print(f"search_{name}_{step}_mv = {value:.3f}")
    print(f"duty_errors = {errors}")
    print(f"dcc_sweep_cpu_s = {delays.cpu:.1f}")

    # FOUND CODES, EVERY CASE
    segments = final_segments(found)
    wave, windows, final_cpu = run_writer(folder, vdd, segments, trims, "dqs_final")
    worst = []
    for case, window in zip(CASES, windows):
        cycle, count = worst_cycle(wave, vdd, window)
        worst.append(cycle)
        cycles += count
        name = case_name(*case)
        print(f"duty_pct_{name} = {cycle.duty:.3f}")
        for phase, code in zip((1, 2, 3), found[case]):
            print(f"phase_code{phase}_{name} = {code}")
    print(f"duty_pct = {duty.worst(worst).duty:.3f}")
    print(f"dqs_cycles = {cycles}")
    simulated += (bounds(segments)[-1] + TAIL) * 1e9
    print(f"writer_cpu_s_per_ns = {(cpu + final_cpu) / simulated:.2f}")
