import math
import os
from concurrent.futures import ThreadPoolExecutor

from ngspice_run import ngspice, printed
from run_folder import ROOT, BenchError

LOWEST = -64
HIGHEST = 63
SWEPT = 2  # the phase that every sweep covers; phases 1 and 3 are held at code 0 beside it
BLOCK = 16  # codes a run in a whole sweep
WORKERS = 2


def boundary_ranges():
    """Both end codes and both codes of every change of the two top bits (-33/-32, -1/0, 31/32)."""
    changes = [(first - 1, first) for first in range(LOWEST + 32, HIGHEST, 32)]
    return [(LOWEST, LOWEST)] + changes + [(HIGHEST, HIGHEST)]


def code_ranges():
    """Every code when TOLZQ_DCC_SWEEP is 'full' (make dcc-sweep), else boundary_ranges()."""
    choice = os.environ.get("TOLZQ_DCC_SWEEP", "boundaries")
    if choice not in ("full", "boundaries"):
        raise BenchError(f"TOLZQ_DCC_SWEEP is {choice!r}, not 'full' or 'boundaries'")
    if choice == "full":
        return [(first, first + BLOCK - 1) for first in range(LOWEST, HIGHEST + 1, BLOCK)]
    return boundary_ranges()


# A skew is the edge of ph<k> at the mux phase inputs less phi0's edge, less k quarter periods of
# 125 ps, in ps for the rising and the falling edge.
def run_codes(folder, phase, first, last):
    """One run of dcc.sp: ({code: (rise, fall)} of the swept phase, {other phase: (rise, fall)} of
    the two phases held at code 0, taken in the slot of code 0 if the run holds it, else in the
    first slot, {"edge_2080": (rise, fall), "line": (rise, fall)} from the first slot)."""
    if phase not in (1, 2, 3) or not LOWEST <= first <= last <= HIGHEST:
        raise BenchError(f"no dcc run for phase {phase}, codes {first} to {last}")
    text = (ROOT / "benches" / "dcc.sp").read_text().rstrip()
    if not text.endswith(".end"):
        raise BenchError("dcc.sp does not end with .end")
    name = f"dcc_phase{phase}_{first}_{last}".replace("-", "m")
    values = f".param first_code={first} last_code={last} phase={phase}"
    (folder / f"{name}.sp").write_text(text[:-len(".end")] + values + "\n.end\n")
    log = ngspice(folder, f"{name}.sp", f"{name}.log")
    delays = {code: (printed(log, f"rise_delay_ps_{code}"), printed(log, f"fall_delay_ps_{code}"))
              for code in range(first, last + 1)}
    beside = 0 if first <= 0 <= last else first
    others = {other: (printed(log, f"held_rise_ps_phase{other}_{beside}"), printed(log, f"held_fall_ps_phase{other}_{beside}"))
              for other in (1, 2, 3) if other != phase}
    timing = {"edge_2080": (printed(log, "edge_rise_2080_ps"), printed(log, "edge_fall_2080_ps")),
              "line": (printed(log, "line_rise_ps"), printed(log, "line_fall_ps"))}
    return delays, others, timing


def sweep(folder, ranges, phase=SWEPT):
    """Runs over the code ranges, two at a time: ({code: (rise, fall)}, {other phase: (rise, fall)
    at code 0}, timing), the held phases from the run that holds code 0, else from the first run,
    and the timing of run_codes() from the first run."""
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda limits: run_codes(folder, phase, *limits), ranges))
    delays, others, timing = {}, {}, {}
    for (first, last), (part, held, times) in zip(ranges, runs):
        delays.update(part)
        if not others or first <= 0 <= last:
            others = held
        timing = timing or times
    return delays, others, timing


def check_pair(name, pair):
    if len(pair) != 2 or not all(isinstance(value, float) and math.isfinite(value) for value in pair):
        raise BenchError(f"{name} has no finite rising and falling skew: {pair}")


def reach(delays):
    """Code 0 less code -64 (early) and code 63 less code 0 (late), each the smaller of the two edges."""
    if any(code not in delays for code in (LOWEST, 0, HIGHEST)):
        raise BenchError(f"the dcc sweep lacks code {LOWEST}, 0 or {HIGHEST}")
    for code in (LOWEST, 0, HIGHEST):
        check_pair(f"code {code}", delays[code])
    return (min(delays[0][edge] - delays[LOWEST][edge] for edge in (0, 1)),
            min(delays[HIGHEST][edge] - delays[0][edge] for edge in (0, 1)))


def figures(delays, others):
    """Figures of one phase's sweep, each the worse of the two edges.

    code0_skew is the largest skew with every phase at code 0, of the swept phase and of the
    phases held beside it; range_early is code 0 less code -64 and range_late code 63 less code 0; step is the
    largest change between neighbouring codes either way, over the neighbours that the sweep
    holds, and back the largest fall in skew for a higher code; duty_shift is the largest
    difference between the rising and the falling skew at one code.
    """
    if any(code not in delays for code in (LOWEST, 0, HIGHEST)) or \
            any(code not in range(LOWEST, HIGHEST + 1) for code in delays):
        raise BenchError(f"the dcc sweep lacks code {LOWEST}, 0 or {HIGHEST}, or holds others")
    for code, pair in delays.items():
        check_pair(f"code {code}", pair)
    if not others:
        raise BenchError("the dcc sweep holds no phase at code 0 beside the swept one")
    for other, pair in others.items():
        check_pair(f"phase {other} at code 0", pair)
    pairs = [code for code in delays if code + 1 in delays]
    if not pairs:
        raise BenchError("the dcc sweep holds no two neighbouring codes")
    steps = [delays[code + 1][edge] - delays[code][edge] for code in pairs for edge in (0, 1)]
    held = [value for pair in others.values() for value in pair]
    early, late = reach(delays)
    return {"code0_skew": max(abs(value) for value in [*delays[0], *held]),
            "range_early": early,
            "range_late": late,
            "step": max(abs(step) for step in steps),
            "back": max(0.0, -min(steps)),
            "duty_shift": max(abs(rise - fall) for rise, fall in delays.values()),
            "codes": len(delays)}
