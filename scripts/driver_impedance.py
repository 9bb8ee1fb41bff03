import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

NOMINAL_OHM = 48.0  # five 240 ohm unit legs
BAND = 0.10         # settled within 48 ohm +-10%
DEAD_OHM = 100.0    # above this the driver counts as dead
COLUMNS = ["v(mux_out)", "v(dq)", "i(vforce)"]


@dataclass(frozen=True)
class Transition:
    edge: str            # "rise" or "fall" of the mux output
    crossing: float      # s, mux output at vdd/2
    dead: float          # s above DEAD_OHM between this crossing and the next
    settle: float        # s from the crossing until the impedance stays inside the band
    outside: float       # s outside the band between this crossing and the next
    settled_ohm: float   # at the end of the window


# FORCED RUNS

def load(low_path, high_path):
    """Both runs on their common time grid: time, mux, the two pad levels and the two source currents."""
    low = measure.read_wrdata(low_path, COLUMNS)
    high = measure.read_wrdata(high_path, COLUMNS)
    if low["time"].shape != high["time"].shape or not np.allclose(low["time"], high["time"], rtol=0, atol=1e-16):
        raise MeasureError(f"{low_path} and {high_path} have different time grids (linearize both runs)")
    return {"time": low["time"], "mux": low["v(mux_out)"], "mux_high": high["v(mux_out)"],
            "v_low": low["v(dq)"], "v_high": high["v(dq)"],
            "i_low": low["i(vforce)"], "i_high": high["i(vforce)"]}


def conductance(v_low, v_high, i_low, i_high):
    """Small-signal output conductance in S; i is the forcing source's current, positive from the pad into it."""
    step = np.asarray(v_high, dtype=float) - np.asarray(v_low, dtype=float)
    if step.size == 0 or np.any(step <= 0):
        raise MeasureError("the high run's pad is not above the low run's at every instant (runs swapped?)")
    if np.ptp(step) > 0.01 * np.mean(step):
        raise MeasureError(f"the pad force steps by {step.min() * 1e3:.3f} to {step.max() * 1e3:.3f} mV, "
                           "so the pad was not held by a source")
    return -(np.asarray(i_high, dtype=float) - np.asarray(i_low, dtype=float)) / step


def impedance(siemens):
    """Ohm, infinite where the conductance is zero or negative."""
    siemens = np.asarray(siemens, dtype=float)
    with np.errstate(divide="ignore"):
        return np.where(siemens > 0, 1 / np.where(siemens > 0, siemens, 1.0), np.inf)


# INTERVALS

def _window(time, values, start, stop):
    """The piecewise-linear record cut to [start, stop], with interpolated end points."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def time_below(time, values, level, start, stop):
    """Total time in [start, stop] that a piecewise-linear waveform spends below level."""
    grid, wave = _window(time, values, start, stop)
    total = 0.0
    for t0, t1, a, b in zip(grid[:-1], grid[1:], wave[:-1], wave[1:]):
        if a < level and b < level:
            total += t1 - t0
        elif (a < level) != (b < level):
            cross = t0 + (level - a) * (t1 - t0) / (b - a)
            total += (cross - t0) if a < level else (t1 - cross)
    return total


def last_entry(time, values, low, high, start, stop):
    """The instant after which values stay inside [low, high] up to stop; start if always inside."""
    grid, wave = _window(time, values, start, stop)
    inside = (wave >= low) & (wave <= high)
    if not inside[-1]:
        return None
    if inside.all():
        return start
    last_out = int(np.flatnonzero(~inside)[-1])
    a, b = wave[last_out], wave[last_out + 1]
    level = low if a < low else high
    return grid[last_out] + (level - a) * (grid[last_out + 1] - grid[last_out]) / (b - a)


# TRANSITIONS

def transitions(time, mux, siemens, vdd):
    """Dead and settle time of every mux-output crossing of vdd/2, each up to the next crossing."""
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    time, siemens = np.asarray(time, dtype=float), np.asarray(siemens, dtype=float)
    if siemens.shape != time.shape or not np.all(np.isfinite(siemens)):
        raise MeasureError("the conductance record does not match its time grid or is not finite")
    rises = measure.crossings(time, mux, vdd / 2, "rise")
    falls = measure.crossings(time, mux, vdd / 2, "fall")
    edges = sorted([(float(t), "rise") for t in rises] + [(float(t), "fall") for t in falls])
    if not rises.size or not falls.size:
        raise MeasureError("the mux output needs a rising and a falling crossing of vdd/2 in the record")

    low, high = 1 / (NOMINAL_OHM * (1 + BAND)), 1 / (NOMINAL_OHM * (1 - BAND))
    result = []
    for index, (crossing, edge) in enumerate(edges):
        stop = edges[index + 1][0] if index + 1 < len(edges) else float(time[-1])
        dead = time_below(time, siemens, 1 / DEAD_OHM, crossing, stop)
        outside = (time_below(time, siemens, low, crossing, stop)
                   + time_below(time, -siemens, -high, crossing, stop))
        settled_ohm = float(impedance(np.interp(stop, time, siemens)))
        entry = last_entry(time, siemens, low, high, crossing, stop)
        if entry is None:
            raise MeasureError(f"{edge} at {crossing * 1e12:.1f} ps: {settled_ohm:.1f} ohm at "
                               f"{stop * 1e12:.1f} ps, outside {NOMINAL_OHM:g} ohm +-{BAND:.0%} "
                               "(trim codes of another corner?)")
        result.append(Transition(edge, crossing, dead, entry - crossing, outside, settled_ohm))
    return result


def settled_ohm(time, mux, siemens, vdd):
    """{edge: the highest impedance (ohm) that a crossing of that kind settles to by the next crossing}."""
    rises = measure.crossings(time, mux, vdd / 2, "rise")
    falls = measure.crossings(time, mux, vdd / 2, "fall")
    if not rises.size or not falls.size:
        raise MeasureError("the mux output needs a rising and a falling crossing of vdd/2 in the record")
    edges = sorted([(float(t), "rise") for t in rises] + [(float(t), "fall") for t in falls])
    found = {"rise": [], "fall": []}
    for index, (crossing, edge) in enumerate(edges):
        stop = edges[index + 1][0] if index + 1 < len(edges) else float(time[-1])
        found[edge].append(float(impedance(np.interp(stop, time, siemens))))
    return {edge: max(values) for edge, values in found.items()}


def worst_of(items, edge, field):
    values = [getattr(item, field) for item in items if item.edge == edge]
    return measure.worst(values, "max")


def report(items):
    """Figures by edge and overall, the worst crossing of each kind."""
    figures = {}
    for edge in ("rise", "fall"):
        figures[f"{edge}_dead_ps"] = worst_of(items, edge, "dead") * 1e12
        figures[f"{edge}_settle_ps"] = worst_of(items, edge, "settle") * 1e12
        figures[f"{edge}_outside_ps"] = worst_of(items, edge, "outside") * 1e12
        figures[f"{edge}_settled_ohm"] = [item.settled_ohm for item in items if item.edge == edge][-1]
    figures["dead_ps"] = measure.worst([figures["rise_dead_ps"], figures["fall_dead_ps"]], "max")
    figures["settle_ps"] = measure.worst([figures["rise_settle_ps"], figures["fall_settle_ps"]], "max")
    figures["settle_mismatch_ps"] = figures["rise_settle_ps"] - figures["fall_settle_ps"]
    return figures


def characterise(low_path, high_path, vdd):
    """The two runs, the conductance against time and the figures of report()."""
    runs, siemens = conductance_runs(low_path, high_path, vdd)
    return runs, siemens, report(transitions(runs["time"], runs["mux"], siemens, vdd))


def conductance_runs(low_path, high_path, vdd):
    """The two runs and the conductance against time, with no judgement of the transitions."""
    runs = load(low_path, high_path)
    middle = np.mean(runs["v_low"] + runs["v_high"]) / 2
    if not math.isclose(middle, vdd / 2, rel_tol=0.02):
        raise MeasureError(f"the pad is forced around {middle:.4f} V, not vdd/2 = {vdd / 2:.4f} V")
    siemens = conductance(runs["v_low"], runs["v_high"], runs["i_low"], runs["i_high"])
    for edge in ("rise", "fall"):
        low = measure.crossings(runs["time"], runs["mux"], vdd / 2, edge)
        high = measure.crossings(runs["time"], runs["mux_high"], vdd / 2, edge)
        if low.shape != high.shape or np.any(np.abs(low - high) > 1e-12):
            raise MeasureError(f"the two runs' mux outputs {edge} at different times")
    return runs, siemens


def main(argv=None):
    parser = argparse.ArgumentParser(description="driver output impedance against time from the two forced-pad runs")
    parser.add_argument("low", type=Path, help="wrdata of the run with the pad at vdd/2 - 10 mV")
    parser.add_argument("high", type=Path, help="wrdata of the run with the pad at vdd/2 + 10 mV")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the runs, V")
    parser.add_argument("--table", type=Path, help="write time (ps) and impedance (ohm) here")
    args = parser.parse_args(argv)
    try:
        runs, siemens, figures = characterise(args.low, args.high, args.vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if args.table:
        ohms = np.minimum(impedance(siemens), 1e6)
        np.savetxt(args.table, np.column_stack([runs["time"] * 1e12, ohms]), fmt="%.4f",
                   header="time_ps impedance_ohm", comments="")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
