import os
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

import bench_blocks
import calibration
import dcc
import duty
import duty_conditions
import duty_decision
import duty_detector
import duty_search
import logic_model
import measure
import model_parameters
import zq
from netlist_check import check_transistors
from ngspice_run import ngspice
from run_folder import BenchError, standin_names
from stimulus import START, SUPPLY_RAMP, TIME_STEP, UI, driver_controls, pwl, static

BLOCKS = ["tx_dcc", "tx_phase_buffer", "tx_mux4", "tx_predriver", "tx_leg", "pad_esd", "duty_detector",
          "comparator", "zq_bridge"]
DECKS = ["benches/dqs.sp", "benches/duty_detector.sp", "benches/dcc.sp", "benches/leg_dc.sp",
         "benches/replica_dc.sp", "benches/bridge_taps.sp", "benches/bridge_settle.sp", "benches/comparator_offset.sp",
         "benches/comparator_flip.sp", "benches/duty_decision.sp"]
OFFSETS_MV = {sign: zq.OFFSETS_MV[sign] for sign in zq.ROW_SIGNS}  # the 3-sigma offset of either sign at chop 0
PHASE_PERIOD = 4 * UI
SKEW = 15e-12
CODE_BITS = 7
CASES = [(phase, sign) for phase in range(4) for sign in (1, -1)]
TRIM_CODE = 39           # tx_dcc code run on its own, about 18 ps at tt
SETTLE_TOLERANCE = 0.5e-3  # V, detector settling
LOGIC_SCENARIO = "duty"  # power-up from reset to the end of the duty loop
LOGIC_CLOCKS = 60000  # word clocks a power-up on the model may take
LOGIC_WORKERS = 3

# SEGMENT TIMING
# Every segment is measured over its last phase period and the rise that closes its last cycle.
# That rise comes from a phase fall `lead` before the segment's end, so no change of the next
# segment reaches the pad before it; where codes change, tx_dcc must have passed that fall first.
# Segments are whole half periods, so every boundary sits `lead` after a phase fall.
SEARCH_LEAD = 50e-12
FINAL_LEAD = 300e-12     # above tx_dcc's own delay (145 ps at tt) and its codes' settling
RISE_MARGIN = 60e-12     # window start ahead of its first rise
TAIL = 1.5 * UI          # window runs on past its period to the closing rise
RUN_TAIL = 400e-12       # simulated after the last boundary, for a phase-to-pad delay up to 450 ps
FIRST = 2.0              # phase periods: the line charges from the supply ramp, 0.5 ns before
PATTERN = 2.5            # after a change of pattern, whose odd cycle reflects for longer
PLAIN = PATTERN + 3      # plain 1010, whose last two periods give the writer's pulse offset once the line has settled
CASE = 2.5               # after one phase moves by the skew
CORRECTED = 2.5          # after a change of codes that moves no phase by more than SMALL_CHANGE
MOVED = 2.5              # after every phase moves together, as between corrected cases with phi0 early and late
SMALL_CHANGE = 3e-12

PULSE_DRIFT = 0.3e-3     # V, the pad's mean over the pulse offset's window and the phase period before
PULSE_GUESS = 250e-12    # phase-to-pad delay taken for the pulse offset's window in the short run

# Largest drift of the pad over a measured period. A rise that is still 1 ps from its settled time
# moves a cycle's duty by 0.4% at most.
DRIFT = 1.0e-12


def case_name(phase, sign):
    return f"phi{phase}_{'plus' if sign > 0 else 'minus'}"


def patterns():
    """The search's pattern plan from TOLZQ_DUTY_PATTERNS ('mux' or 'plan'), None for no search."""
    choice = os.environ.get("TOLZQ_DUTY_PATTERNS")
    if choice is None:
        return None
    if choice not in duty_search.PLANS:
        raise BenchError(f"TOLZQ_DUTY_PATTERNS is {choice!r}, not one of {', '.join(duty_search.PLANS)}")
    return choice


# WRITER STIMULUS

# The logic's idle DQS word, 1010 by window with window 0 high, and its inverse
TOGGLE = 0b0101_0101
INVERSE = 0b1010_1010


@dataclass(frozen=True)
class Segment:
    """A stretch of one writer run, whole half periods long: the logic's DQS word, a skew on one
    phase and the three phase codes."""
    word: int
    periods: float
    skew_phase: int = 0
    skew: float = 0.0
    codes: tuple = (0, 0, 0)


@dataclass(frozen=True)
class Run:
    name: str
    segments: list
    lead: float
    level: float = None      # V, the detector's starting level, VDDQ/2 if not given
    on: float = None         # s, the detector is switched on, at the end of the first segment if not given

    def bounds(self):
        """Start of every segment and the end of the last (s)."""
        times = [START + self.lead]
        for segment in self.segments:
            times.append(times[-1] + segment.periods * PHASE_PERIOD)
        return times

    def stop(self):
        return self.bounds()[-1] + RUN_TAIL

    def windows(self, delay):
        """The measured period of every segment (s) for a phase-to-pad delay, starting RISE_MARGIN
        ahead of a rise."""
        return [(end - self.lead + delay - PHASE_PERIOD - RISE_MARGIN, end - self.lead + delay - RISE_MARGIN)
                for end in self.bounds()[1:]]


# The writer holds the nibble as static levels, so both nibbles that ser8to4 makes of the word
# must be the same
def nibble(word):
    first, second = duty_decision.nibbles(word)
    if first != second:
        raise ValueError(f"word {word:08b} makes the nibbles {first:04b} and {second:04b}, which static levels cannot hold")
    return [first >> bit & 1 for bit in range(4)]


def code_bits(code):
    if not -2 ** (CODE_BITS - 1) <= code < 2 ** (CODE_BITS - 1):
        raise ValueError(f"phase code {code} is outside the signed {CODE_BITS}-bit range")
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


def phase_sources(vdd, run):
    """The four 2 GHz phases, phi<k> rising at START + k UI; an edge takes the skew of the segment
    it falls in, and edges before the first segment that of the first."""
    limits, stop = run.bounds(), run.stop()

    def skew(moment, phase):
        index = max(0, int(np.searchsorted(limits, moment, side="right")) - 1)
        segment = run.segments[min(index, len(run.segments) - 1)]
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


def writer_stimulus(vdd, run, trims):
    """Stimulus of benches/dqs.sp for the run's segments, back to back in one transient."""
    limits = run.bounds()
    level = vdd / 2 if run.level is None else run.level
    on = limits[1] if run.on is None else run.on
    if not limits[0] < on < limits[-1]:
        raise BenchError(f"{run.name}: the detector would come on at {on * 1e9:.3f} ns, outside the run")
    lines = [f".param tstop={run.stop():.6g} tstep={TIME_STEP:.6g} ic_level={level:.6g}"]
    lines += phase_sources(vdd, run)
    lines += driver_controls(vdd, *trims, enable=1)
    lines += stepped_level("detector_en", [0, 1], [0.0, on], vdd)

    # PATTERN AND CODES BY SEGMENT
    levels = [nibble(segment.word) for segment in run.segments]
    for bit in range(4):
        lines += stepped_level(f"d{bit}", [level[bit] for level in levels], limits, vdd)
    for phase in (1, 2, 3):
        bits = [code_bits(segment.codes[phase - 1]) for segment in run.segments]
        for bit in range(CODE_BITS):
            lines += stepped_level(f"p{phase}c{bit}", [code[bit] for code in bits], limits, vdd)
    return "\n".join(lines) + "\n"


def run_writer(folder, vdd, run, trims):
    """One transient of the writer over the run's segments: (waveforms, CPU seconds)."""
    (folder / "dqs_stimulus.spice").write_text(writer_stimulus(vdd, run, trims))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice(folder, "root/benches/dqs.sp", f"{run.name}.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "dqs.txt").replace(folder / f"{run.name}.txt")
    wave = measure.read_wrdata(folder / f"{run.name}.txt", ["v(dqs)", "v(avg)", "v(xdetector.tap)"])
    return wave, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def crossings_ps(wave, vdd, window):
    start, stop = window
    found = []
    for edge in ("rise", "fall"):
        moments = measure.crossings(wave["time"], wave["v(dqs)"], vdd / 2, edge)
        found.append([moment * 1e12 for moment in moments if start <= moment < stop])
    return found


def worst_cycle(wave, vdd, window):
    """The worse of the two cycles that start in the window, and how far the pad drifts over it."""
    found = duty.cycles(wave["time"], wave["v(dqs)"], vdd / 2, window[0], window[1] + TAIL)
    found = [cycle for cycle in found if cycle.rise < window[1]]
    if len(found) != 2:
        raise BenchError(f"{len(found)} DQS cycles start between {window[0] * 1e9:.3f} and {window[1] * 1e9:.3f} ns, not 2")
    drift = found[0].period + found[1].period - PHASE_PERIOD
    if abs(drift) > DRIFT:
        raise BenchError(f"the pad moves {drift * 1e12:.2f} ps over the period from {window[0] * 1e9:.3f} ns: not settled")
    return duty.worst(found), abs(drift)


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
    print(f"detector_time_constant_ns = {model_parameters.time_constant_ns(step['time'], step['v(avg)']):.2f}")
    return slope


# PHASE TRIM DELAY BY CODE

class TrimDelays:
    """tx_dcc's delay change from code 0 (ps, rising and falling) by code: straight through code 0
    and TRIM_CODE, from one run of benches/dcc.sp on phi2.

    The three trimmed lines are one design, so phi2 serves phi1 and phi3 too. Code 0 is taken at
    phi0's timing, which tx_dcc keeps within 0.35 ps, and negative codes mirror positive ones (code
    -40 lies within 0.25 ps of the mirror of 39 at tt). A run costs 8 to 14 CPU-s a code.
    """

    def __init__(self, folder):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        found, _, _ = dcc.run_codes(folder, 2, TRIM_CODE, TRIM_CODE)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        self.rise, self.fall = found[TRIM_CODE]
        if not (self.rise > 0 and self.fall > 0):
            raise BenchError(f"tx_dcc at code {TRIM_CODE} does not delay phi2: {self.rise} and {self.fall} ps")
        print(f"dcc_rise_ps_{TRIM_CODE} = {self.rise:.3f}")
        print(f"dcc_fall_ps_{TRIM_CODE} = {self.fall:.3f}")

    def __call__(self, phase, code):
        return code / TRIM_CODE * self.rise, code / TRIM_CODE * self.fall

    def table(self, parameters):
        """The same line as the duty model's dcc table: code 0, TRIM_CODE and both end codes."""
        model_parameters.phase_trim({code: self(2, code) for code in (dcc.LOWEST, 0, TRIM_CODE, dcc.HIGHEST)},
                                    parameters)


# RUNS

def search_run():
    """0101 and 1010 with no skew, then every case on 1010, all at code 0.

    tx_dcc delays the latch clocks by about 100 ps, so a new pattern would reach the window that
    closes the last cycle before it; 0101 comes first, where no cycle is measured.
    """
    segments = [Segment(INVERSE, FIRST), Segment(TOGGLE, PLAIN)]
    segments += [Segment(TOGGLE, CASE, phase, sign * SKEW) for phase, sign in CASES]
    return Run("dqs_search", segments, SEARCH_LEAD)


def final_run(found, delays, name="dqs_final"):
    """Every case at its codes on 1010, found as {key: (case, codes)}, the cases that move every phase
    at the ends, so that only the first and last change of case moves the whole strobe; returns the
    run and the keys in its order."""
    timings = {key: np.array(duty_search.timing(case, codes, delays, SKEW * 1e12))
               for key, (case, codes) in found.items()}
    order = sorted(found, key=lambda key: float(np.mean(timings[key])))
    segments, previous = [], None
    for key in order:
        if previous is None:
            periods = FIRST
        elif np.max(np.abs(timings[key] - timings[previous])) > SMALL_CHANGE * 1e12:
            periods = MOVED
        else:
            periods = CORRECTED
        (phase, sign), codes = found[key]
        segments.append(Segment(TOGGLE, periods, phase, sign * SKEW, codes))
        previous = key
    return Run(name, segments, FINAL_LEAD), order


def phase_to_pad(wave, vdd, run):
    """The delay (s) from a phase edge at the source to the pad edge it times.

    1010 rises on phi2's and phi0's falls alike, so the plain run fixes the delay modulo 2 UI; the
    case with phi0 late tells which rise is phi0's.
    """
    limits = run.bounds()
    span = 2 * UI
    rises = measure.crossings(wave["time"], wave["v(dqs)"], vdd / 2, "rise")
    plain = rises[(rises >= limits[2] - PHASE_PERIOD) & (rises < limits[2])]
    if plain.size != 2:
        raise BenchError(f"{plain.size} rises in the last period of the plain run, not 2")
    guess = float(np.angle(np.mean(np.exp(2j * np.pi * (plain - START) / span))) / (2 * np.pi) * span) % span
    late = rises[(rises >= limits[3] - PHASE_PERIOD) & (rises < limits[3])]
    shifts = {}
    for moment in late:
        position = (moment - START - guess) % PHASE_PERIOD
        nearest = int(round(position / span))
        shifts[nearest % 2] = position - nearest * span
    if sorted(shifts) != [0, 1]:
        raise BenchError("the case with phi0 late does not show both rises")
    moved = max(shifts, key=lambda slot: shifts[slot])
    if not shifts[moved] > SKEW / 2 > abs(shifts[1 - moved]):
        raise BenchError(f"phi0 late by {SKEW * 1e12:.0f} ps moves the rises by {shifts[0] * 1e12:.1f} and "
                         f"{shifts[1] * 1e12:.1f} ps, not one of them")
    # phi0 falls 2 UI after its rise at START, so the rise it times sits 2 UI past the delay
    return guess if moved == 1 else guess + span


def pad_response(folder, vdd, trims):
    """The pad's response to each phase's timing from one writer run at code 0 (duty_search.Response),
    the worst cycle of every case, the phase-to-pad delay (s), CPU (s), time simulated (ns), and the
    trace with the measured period of plain 1010."""
    run = search_run()
    wave, cpu = run_writer(folder, vdd, run, trims)
    delay = phase_to_pad(wave, vdd, run)
    periods = run.windows(delay)
    origin, guess = START * 1e12, delay * 1e12
    inverse = duty_search.pad_edges(*crossings_ps(wave, vdd, periods[0]), "0101", origin, guess)
    plain = duty_search.pad_edges(*crossings_ps(wave, vdd, periods[1]), "1010", origin, guess)

    cases, uncorrected, drifts = {}, {}, []
    for case, period in zip(CASES, periods[2:]):
        cases[case] = duty_search.pad_edges(*crossings_ps(wave, vdd, period), "1010", origin, guess)
        uncorrected[case], drift = worst_cycle(wave, vdd, period)
        drifts.append(drift)
    print(f"phase_to_pad_ps = {delay * 1e12:.2f}")
    print(f"search_drift_ps = {max(drifts) * 1e12:.3f}")
    response = duty_search.Response(plain, inverse, cases, SKEW * 1e12)
    return response, delay, uncorrected, cpu, run.stop() * 1e9, wave, periods[1]


def window_mean(wave, window, name="v(dqs)"):
    time, values = np.asarray(wave["time"], float), np.asarray(wave[name], float)
    start, stop = window
    if not (time[0] <= start < stop <= time[-1]):
        raise BenchError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the trace")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(levels, points) / (stop - start))


# The mean of a trace over whole phase periods; the period before must give the same mean, or the
# trace has not settled
def settled_mean(wave, window, name="v(dqs)"):
    start, stop = window
    periods = (stop - start) / PHASE_PERIOD
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise BenchError(f"a window of {(stop - start) * 1e12:.1f} ps holds no whole number of phase periods")
    mean = window_mean(wave, window, name)
    before = window_mean(wave, (start - PHASE_PERIOD, stop - PHASE_PERIOD), name)
    if abs(mean - before) > PULSE_DRIFT:
        raise BenchError(f"the mean of {name} moves {abs(mean - before) * 1e3:.3f} mV from one phase period to the next")
    return mean


# A level above VDDQ/2 on plain 1010 as the width that each of its four high pulses a word adds
# through the detector's gain
def pulse_width_ps(level, vdd, gain):
    percent = (level - vdd / 2) * 1e3 / gain
    return percent / 100 * 2 * UI * 1e12


# The pad's mean over whole phase periods of plain 1010, as a pulse width
def pulse_offset(wave, vdd, gain, window):
    return pulse_width_ps(settled_mean(wave, window), vdd, gain)


# DETECTOR LEVEL ON PLAIN 1010
# The writer's pulse offset for the model is the detector's own settled level on 1010 at code 0, so
# that it holds the detector's response to the real pad as well as the pad's shape. The level is
# the mean of the detector's input after its pass gate, which equals the level of its capacitors
# once no current flows into the ladder. The capacitors start at the pad's mean from an earlier run
# and the detector comes on in the middle of a low bit once the line has charged. The input's mean
# moves by about a tenth of the capacitors' distance from their level, so a run counts only if the
# average lies within LEVEL_START of the input's mean; otherwise it runs again from the level found.
LEVEL = 3.0               # phase periods of 1010 after FIRST
LEVEL_START = 0.5e-3      # V
LEVEL_RUNS = 2


def level_run(delay, prior):
    earliest = START + SEARCH_LEAD + FIRST * PHASE_PERIOD
    low = [START + delay + (index + 0.5) * UI for index in range(1, 64, 2)]
    on = next(moment for moment in low if moment >= earliest)
    return Run("dqs_level", [Segment(TOGGLE, FIRST + LEVEL)], SEARCH_LEAD, prior, on - 10e-12)


def detector_pulse_offset(folder, vdd, gain, trims, delay, prior):
    level, cpu = prior, 0.0
    for attempt in range(LEVEL_RUNS):
        run = level_run(delay, level)
        wave, used = run_writer(folder, vdd, run, trims)
        cpu += used
        end = run.bounds()[-1] + delay - RISE_MARGIN
        window = (end - PHASE_PERIOD, end)
        level = settled_mean(wave, window, "v(xdetector.tap)")
        average = window_mean(wave, window, "v(avg)")
        pad = window_mean(wave, window)
        if abs(level - average) <= LEVEL_START:
            break
    else:
        raise BenchError(f"the detector's average was still {abs(level - average) * 1e3:.3f} mV from its level "
                         f"after {LEVEL_RUNS} runs")
    print(f"dqs_level_mv = {level * 1e3:.3f}")
    print(f"dqs_level_runs = {attempt + 1}")
    print(f"dqs_level_cpu_s = {cpu:.1f}")
    print(f"detector_own_offset_mv = {(level - pad) * 1e3:.3f}")
    found = pulse_width_ps(level, vdd, gain)
    print(f"dqs_pulse_offset_ps = {found:.3f}")
    return found


# The delay from a phase edge at the source to the pad modulo 2 UI, from the rises of plain 1010
def delay_modulo(wave, vdd, window):
    rises = measure.crossings(wave["time"], wave["v(dqs)"], vdd / 2, "rise")
    found = rises[(rises >= window[0]) & (rises < window[1])]
    if found.size != 2:
        raise BenchError(f"{found.size} rises in a phase period of plain 1010, not 2")
    span = 2 * UI
    return float(np.angle(np.mean(np.exp(2j * np.pi * (found - START) / span))) / (2 * np.pi) * span) % span


# For a bench that runs no other writer transient: a run of plain 1010 gives the pad's mean, on
# which the detector then starts
def writer_pulse_offset(folder, vdd, gain, trims):
    run = Run("dqs_pulse", [Segment(INVERSE, FIRST), Segment(TOGGLE, PLAIN)], SEARCH_LEAD)
    wave, _ = run_writer(folder, vdd, run, trims)
    end = run.bounds()[-1] + PULSE_GUESS
    window = (end - PHASE_PERIOD, end)
    print(f"dqs_pad_pulse_offset_ps = {pulse_offset(wave, vdd, gain, window):.3f}")
    return detector_pulse_offset(folder, vdd, gain, trims, delay_modulo(wave, vdd, window), window_mean(wave, window))


# DUTY LOOP ON THE MODEL

def case_skews(case):
    """Skews (ps) of phi1 to phi3 against phi0 in a case (phase, sign). phi0 late is the other three
    early, because only the phases' timing against each other reaches the duty."""
    phase, sign = case
    skew = sign * SKEW * 1e12
    if phase == 0:
        return {other: -skew for other in (1, 2, 3)}
    return {other: skew if other == phase else 0.0 for other in (1, 2, 3)}


def duty_parameters(folder, path, gain, delays, zq_figures, pulse_offset_ps):
    """The parameter file of the duty loop's runs: this bench's ZQ figures, dcc line, detector gain
    and time constant, and the writer's pulse offset."""
    parameters = model_parameters.Parameters()
    for name, value in zq_figures.values.items():
        parameters.add(name, value)
    delays.table(parameters)
    model_parameters.detector(gain, parameters)
    model_parameters.detector_time_constant(folder, parameters)
    parameters.add("dqs_pulse_offset_ps", pulse_offset_ps)
    parameters.write(path, os.environ.get("SIGNOFF_CORNER", "unknown"), "the dqs bench")


def logic_codes(binary, work, vdd, parameters, offset_mv, sign):
    """The phase codes that tolzq_logic's duty loop ends on in a power-up on the model with the
    comparator offset given, for every case: ({case: codes}, count of cases that ended with
    duty_error, {case: (pu, pd)})."""
    wanted = ("phase_code1", "phase_code2", "phase_code3", "duty_error", "pu_code", "pd_code")

    def one(case):
        plusargs = {"vdd": f"{vdd:.4f}", "offset_mv": f"{offset_mv:g}"}
        plusargs |= {f"skew{phase}_ps": f"{skew:.3f}" for phase, skew in case_skews(case).items()}
        return logic_model.run(binary, LOGIC_SCENARIO, parameters, work / f"{case_name(*case)}_{sign}.log", wanted,
                               plusargs, LOGIC_CLOCKS)

    with ThreadPoolExecutor(LOGIC_WORKERS) as pool:
        results = dict(zip(CASES, pool.map(one, CASES)))
    found, errors, failed, trims = {}, 0, 0, {}
    for case, (figures, failures) in results.items():
        found[case] = tuple(int(figures[f"phase_code{phase}"]) for phase in (1, 2, 3))
        trims[case] = (int(figures["pu_code"]), int(figures["pd_code"]))
        for failure in failures:
            print(f"logic on the model, {case_name(*case)} {sign}: {failure}")
        errors += int(figures["duty_error"])
        failed += len(failures)
    print(f"logic_failures_{sign} = {failed}")
    return found, errors, trims


def search_codes(response, delays, gain, plan):
    """duty_search.py's codes for every case on the same characterisation, printed only."""
    errors = 0
    for case in CASES:
        name = case_name(*case)

        def edges(codes, case=case):
            return response.edges(duty_search.timing(case, codes, delays, SKEW * 1e12))
        try:
            codes, trail = duty_search.search(edges, gain, plan)
        except duty_search.SearchError as error:
            print(f"duty search {name}: {error}")
            errors += 1
            continue
        for step, _, value in trail:
            print(f"search_{name}_{step}_mv = {value:.3f}")
        for phase, code in zip((1, 2, 3), codes):
            print(f"search_phase_code{phase}_{name} = {code}")
    print(f"search_errors = {errors}")


# ZQ FIGURES
# The model's comparator at an offset other than 0 reads the flips measured at a mismatch of that
# sign, so both signs' pairs are measured here as the zq bench measures them.
def zq_figures(folder, vdd):
    figures = model_parameters.Parameters()
    with ThreadPoolExecutor(1) as pool:
        offsets = pool.submit(bench_blocks.comparator_offsets, folder)
        calibration.zq_characterisation(folder, figures)
        dvts, _ = offsets.result()
    bench_blocks.comparator_pairs(folder, dvts, vdd, figures)
    path = folder / "zq_model_parameters.txt"
    figures.write(path, os.environ.get("SIGNOFF_CORNER", "unknown"), "the ZQ figures of this bench")
    return figures, path


def zq_trims(folder, vdd):
    figures, path = zq_figures(folder, vdd)
    binary = logic_model.compile_model(folder / "zq_logic")
    found = {}
    for sign, offset_mv in OFFSETS_MV.items():
        codes = zq.logic_search(binary, path, folder, vdd, offset_mv, f"zq_logic_{sign}")
        if codes["zq_error"]:
            raise BenchError(f"the logic's ZQ search on the model ended with zq_error at {offset_mv:g} mV")
        found[sign] = (codes["pu_code"], codes["pd_code"])
        print(f"trim_pu_code_{sign} = {codes['pu_code']}")
        print(f"trim_pd_code_{sign} = {codes['pd_code']}")
    return found, figures


# One writer run for each pair of driver codes, each distinct set of phase codes once
def final_runs(folder, vdd, found, trims, delays, delay):
    worst, drifts, cpu, simulated = {}, [], 0.0, 0.0
    for pair in sorted(set(trims.values())):
        signs = [sign for sign in OFFSETS_MV if trims[sign] == pair]
        keys = {(case, found[sign][case]) for sign in signs for case in CASES}
        run, order = final_run({key: key for key in keys}, delays, f"dqs_final_{'_'.join(signs)}")
        wave, used = run_writer(folder, vdd, run, pair)
        cpu += used
        simulated += run.stop() * 1e9
        cycles = {}
        for key, window in zip(order, run.windows(delay)):
            cycles[key], drift = worst_cycle(wave, vdd, window)
            drifts.append(drift)
        for sign in signs:
            for case in CASES:
                worst[(sign, case)] = cycles[(case, found[sign][case])]
    return worst, drifts, cpu, simulated


# The comparator as drawn has no mismatch. The model's offset is its flip at chop 0 and tap 16, as
# the zq bench sets it for each sign, so here it is the flip measured with no mismatch.
def no_mismatch(figures):
    if "comparator_flip_chop0_zero_mv" not in figures.values:
        raise BenchError("the comparator's flip with no mismatch is not measured")
    return figures.values["comparator_flip_chop0_zero_mv"]


def decision_comparison(folder, vdd, binary, parameters, figures, delay, writer_trims):
    offset = no_mismatch(figures)
    skews = duty_conditions.WAKE_SKEWS_PS
    plusargs = {"vdd": f"{vdd:.4f}", "offset_mv": f"{offset:g}"}
    plusargs |= {f"skew{phase}_ps": f"{skew:g}" for phase, skew in skews.items()}
    wanted = ("phase_code1", "phase_code2", "phase_code3", "duty_error", "pu_code", "pd_code", "duty_chop")
    found, failures = logic_model.run(binary, LOGIC_SCENARIO, parameters, folder / "logic" / "decision.log", wanted,
                                      plusargs, LOGIC_CLOCKS)
    if failures or found["duty_error"]:
        raise BenchError(f"the duty loop on the model failed for the decision deck: {failures or 'duty_error'}")
    trained = tuple(int(found[f"phase_code{phase}"]) for phase in (1, 2, 3))
    trims = (int(found["pu_code"]), int(found["pd_code"]))
    if trims != writer_trims:
        raise BenchError(f"the power-up found driver codes {trims}, and the writer's pulse offset was taken at {writer_trims}")
    for phase, code in zip((1, 2, 3), trained):
        print(f"decision_trained_phase_code{phase} = {code}")
    print(f"decision_offset_mv = {offset:.3f}")
    return duty_decision.compare(folder, vdd, os.environ.get("SIGNOFF_CORNER", "unknown"), parameters, offset,
                                 trims, trained, skews, int(found["duty_chop"]), delay)


def run(folder, vdd):
    check_transistors(folder, BLOCKS, DECKS)
    if standin_names():
        raise BenchError("the duty codes need transistor blocks; unset TOLZQ_STANDIN")
    trims, zq_figures = zq_trims(folder, vdd)
    gain = detector(folder, vdd)
    choice = patterns()

    # CODE 0
    # The skewed cases at code 0 feed only the printed search, so CI runs plain 1010 and phi0 late,
    # which fix the phase-to-pad delay, about 120 CPU-s less.
    first = next(iter(OFFSETS_MV))
    if choice is None:
        short = delay_run()
        wave, cpu = run_writer(folder, vdd, short, trims[first])
        delay = phase_to_pad(wave, vdd, short)
        plain = short.windows(delay)[1]
        simulated = short.stop() * 1e9
        print(f"phase_to_pad_ps = {delay * 1e12:.2f}")
    else:
        response, delay, uncorrected, cpu, simulated, wave, plain = pad_response(folder, vdd, trims[first])
        print(f"duty_uncorrected_pct = {duty.worst(list(uncorrected.values())).duty:.3f}")
    print(f"dqs_pad_pulse_offset_ps = {pulse_offset(wave, vdd, gain, plain):.3f}")
    offset_ps = detector_pulse_offset(folder, vdd, gain, trims[first], delay, window_mean(wave, plain))

    # DUTY LOOP ON THE MODEL AT EACH OFFSET
    delays = TrimDelays(folder)
    print(f"dcc_cpu_s = {delays.cpu:.1f}")
    parameters = folder / "model_parameters_duty.txt"
    duty_parameters(folder, parameters, gain, delays, zq_figures, offset_ps)
    work = (folder / "logic").resolve()
    binary = logic_model.compile_model(work)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found, errors = {}, 0
    for sign, offset_mv in OFFSETS_MV.items():
        found[sign], failed, searched = logic_codes(binary, work, vdd, parameters, offset_mv, sign)
        errors += failed
        # The driver runs at the codes of the ZQ search alone, and each power-up must find them again
        if moved := [case for case, pair in searched.items() if pair != trims[sign]]:
            raise BenchError(f"the power-up of {case_name(*moved[0])} at {offset_mv:g} mV found driver codes "
                             f"{searched[moved[0]]}, not {trims[sign]}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"duty_errors = {errors}")
    print(f"logic_cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f}")
    if choice is not None:
        search_codes(response, delays, gain, duty_search.PLANS[choice])

    # FOUND CODES, EVERY CASE AND OFFSET
    worst, drifts, final_cpu, final_ns = final_runs(folder, vdd, found, trims, delays, delay)
    for (sign, case), cycle in sorted(worst.items()):
        name = f"{case_name(*case)}_{sign}"
        print(f"duty_pct_{name} = {cycle.duty:.3f}")
        for phase, code in zip((1, 2, 3), found[sign][case]):
            print(f"phase_code{phase}_{name} = {code}")
    for sign in OFFSETS_MV:
        print(f"duty_pct_{sign} = {duty.worst([cycle for key, cycle in worst.items() if key[0] == sign]).duty:.3f}")
    print(f"final_drift_ps = {max(drifts) * 1e12:.3f}")
    print(f"duty_pct = {duty.worst(list(worst.values())).duty:.3f}")
    print(f"dqs_cycles = {2 * len(worst)}")
    simulated += final_ns
    print(f"writer_cpu_s = {cpu + final_cpu:.1f}")
    print(f"writer_cpu_s_per_ns = {(cpu + final_cpu) / simulated:.2f}")


# DETECTOR, COMPARATOR AND BRIDGE ON TRANSISTORS AGAINST THE MODEL
# A bench of its own, so that it runs beside the dqs bench. It measures what the model needs at the
# corner again: the ZQ figures, the detector, tx_dcc at code 39 and the writer's pulse offset. The
# writer runs at the driver codes of the logic's ZQ search with the comparator's flip at no mismatch.
def delay_run():
    segments = [Segment(INVERSE, FIRST), Segment(TOGGLE, PLAIN), Segment(TOGGLE, CASE, 0, SKEW)]
    return Run("dqs_delay", segments, SEARCH_LEAD)


def run_decisions(folder, vdd):
    check_transistors(folder, BLOCKS, DECKS)
    if standin_names():
        raise BenchError("the duty decisions need transistor blocks; unset TOLZQ_STANDIN")
    figures, path = zq_figures(folder, vdd)
    offset = no_mismatch(figures)
    codes = zq.logic_search(logic_model.compile_model(folder / "zq_logic"), path, folder, vdd, offset, "zq_logic")
    if codes["zq_error"]:
        raise BenchError(f"the logic's ZQ search on the model ended with zq_error at {offset:g} mV")
    trims = (codes["pu_code"], codes["pd_code"])
    gain = detector(folder, vdd)

    run = delay_run()
    wave, cpu = run_writer(folder, vdd, run, trims)
    delay = phase_to_pad(wave, vdd, run)
    plain = run.windows(delay)[1]
    print(f"dqs_pad_pulse_offset_ps = {pulse_offset(wave, vdd, gain, plain):.3f}")
    print(f"delay_run_cpu_s = {cpu:.1f}")
    offset_ps = detector_pulse_offset(folder, vdd, gain, trims, delay, window_mean(wave, plain))
    delays = TrimDelays(folder)
    parameters = folder / "model_parameters_duty.txt"
    duty_parameters(folder, parameters, gain, delays, figures, offset_ps)
    binary = logic_model.compile_model((folder / "logic").resolve())
    decision_comparison(folder, vdd, binary, parameters, figures, delay, trims)
