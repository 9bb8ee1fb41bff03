import math
import os
from concurrent.futures import ThreadPoolExecutor

from ngspice_run import ngspice, printed
from run_folder import ROOT, BenchError

CODES = 128
CELL = 8  # codes a coarse cell, c2 to c0 being the fine bits
WORKERS = 2


def boundary_ranges():
    """The first and last cells whole, and both codes of every change of tap between them.

    The fine loads are the same for every tap, so a cell's fine steps nearly repeat along the line
    (within 0.1 ps at ss), while each change of tap has a step of its own.
    """
    return ([(0, CELL)] + [(tap * CELL - 1, tap * CELL) for tap in range(2, CODES // CELL - 1)]
            + [(CODES - CELL - 1, CODES - 1)])


def code_ranges():
    """Every code when TOLZQ_DELAY_SWEEP is 'full' (make delay-sweep), else the tap boundaries."""
    choice = os.environ.get("TOLZQ_DELAY_SWEEP", "boundaries")
    if choice not in ("full", "boundaries"):
        raise BenchError(f"TOLZQ_DELAY_SWEEP is {choice!r}, not 'full' or 'boundaries'")
    if choice == "full":
        return [(first, first + 15) for first in range(0, CODES, 16)]
    return boundary_ranges()


# Delays are in ps from the pad to the even slicer's clock, for the rising and the falling strobe edge.
def run_codes(folder, deck, name, first, last, rate_half):
    """{code: (rise, fall)} for codes first to last from one run of a strobe deck of benches/
    (delay_line.sp or delay_sweep.sp), which takes first_code, last_code and rate_half as .param
    and prints rise_delay_ps_N and fall_delay_ps_N."""
    text = (ROOT / "benches" / deck).read_text().rstrip()
    if not text.endswith(".end"):
        raise BenchError(f"{deck} does not end with .end")
    values = f".param first_code={first} last_code={last} rate_half={rate_half}"
    (folder / f"{name}.sp").write_text(text[:-len(".end")] + values + "\n.end\n")
    log = ngspice(folder, f"{name}.sp", f"{name}.log")
    return {code: (printed(log, f"rise_delay_ps_{code}"), printed(log, f"fall_delay_ps_{code}"))
            for code in range(first, last + 1)}


def sweep_range(folder, rate_half, first, last):
    """{code: (rise, fall)} for codes first to last at one rate, from one run of delay_line.sp."""
    name = f"delay_line_{'half' if rate_half else 'full'}_{first}_{last}"
    return run_codes(folder, "delay_line.sp", name, first, last, rate_half)


def sweep(folder, rate_half, ranges):
    """{code: (rise, fall)} over the code ranges, two runs at a time."""
    with ThreadPoolExecutor(WORKERS) as pool:
        parts = list(pool.map(lambda limits: sweep_range(folder, rate_half, *limits), ranges))
    return {code: pair for part in parts for code, pair in part.items()}


def figures(delays):
    """Code-0 delay, reach and steps of a sweep, each the worse of the two edges.

    reach is code 127 less code 0, the smaller of the two edges; step is the largest change
    between neighbouring codes either way, over the neighbours that the sweep holds; back is the
    largest fall in delay for a higher code.
    """
    if 0 not in delays or CODES - 1 not in delays or any(code not in range(CODES) for code in delays):
        raise BenchError(f"the delay sweep lacks code 0 or {CODES - 1}, or holds others")
    for code, pair in delays.items():
        if len(pair) != 2 or not all(isinstance(value, float) and math.isfinite(value) for value in pair):
            raise BenchError(f"code {code} has no finite rising and falling delay: {pair}")
    pairs = [code for code in delays if code + 1 in delays]
    if not pairs:
        raise BenchError("the delay sweep holds no two neighbouring codes")
    last = CODES - 1
    steps = [delays[code + 1][edge] - delays[code][edge] for code in pairs for edge in (0, 1)]
    return {"code0": max(delays[0]),
            "reach": min(delays[last][edge] - delays[0][edge] for edge in (0, 1)),
            "step": max(abs(step) for step in steps),
            "back": max(0.0, -min(steps)),
            "codes": len(delays)}
