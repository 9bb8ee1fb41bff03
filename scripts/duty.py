from dataclasses import dataclass

import numpy as np

import measure


@dataclass(frozen=True)
class Cycle:
    rise: float    # s, rising crossing that starts the cycle
    fall: float    # s, falling crossing inside it
    period: float  # s, to the next rising crossing
    duty: float    # %, high time over the period


def cycles(time, values, level, start, stop):
    """Every whole cycle whose edges lie inside start..stop.

    A glitch through the level makes a short cycle of its own, which worst() then reports.
    """
    if not stop > start:
        raise measure.MeasureError(f"the window {start:.4g} to {stop:.4g} s is empty")
    rises = measure.crossings(time, values, level, "rise")
    falls = measure.crossings(time, values, level, "fall")
    edges = sorted([(float(moment), "rise") for moment in rises if start <= moment <= stop]
                   + [(float(moment), "fall") for moment in falls if start <= moment <= stop])
    while edges and edges[0][1] != "rise":
        edges.pop(0)

    found = []
    for index in range(0, len(edges) - 2, 2):
        rise, fall, following = edges[index][0], edges[index + 1][0], edges[index + 2][0]
        period = following - rise
        found.append(Cycle(rise, fall, period, 100.0 * (fall - rise) / period))
    if not found:
        raise measure.MeasureError(f"no whole cycle crosses {level:.4g} V between {start:.4g} and {stop:.4g} s")
    return found


def worst(found):
    """The cycle farthest from 50%."""
    if not found:
        raise measure.MeasureError("no cycles to pick the worst of")
    duties = np.array([cycle.duty for cycle in found])
    if not np.all(np.isfinite(duties)):
        raise measure.MeasureError("a cycle's duty is not finite")
    return found[int(np.argmax(np.abs(duties - 50.0)))]
