from dataclasses import dataclass

import numpy as np

from measure import MeasureError

WINDOW = 125.0
PHASE_PERIOD = 4 * WINDOW
CODE_LOW, CODE_HIGH = -64, 63
TAP_MV = 4.0  # zq_bridge step


def edge_source(boundary, direction):
    """The phase edge that times a pad edge at a window boundary.

    In tx_mux4 the pull-down branch of window w opens on the rise of phi_w and its pull-up branch
    on the fall of phi_w+2, so the two pad edges at one boundary come from different phases.
    """
    if direction == "fall":
        return boundary, "rise"
    return (boundary + 2) % 4, "fall"


def transitions(pattern):
    """(window, direction) of every edge of a periodic pattern given by window, window 0 first."""
    if len(pattern) not in (4, 8) or set(pattern) - {"0", "1"}:
        raise ValueError(f"a pattern is 4 or 8 bits by window, got {pattern!r}")
    found = []
    for window, bit in enumerate(pattern):
        before = pattern[window - 1]
        if bit != before:
            found.append((window, "rise" if bit == "1" else "fall"))
    if not found:
        raise ValueError(f"pattern {pattern} has no edge")
    return found


def high_time(pattern, edges):
    """High time (ps) of one period of the pattern, its edges offset as edges[(boundary, direction)]."""
    length = len(pattern)
    found = transitions(pattern)
    total = 0.0
    for index, (window, direction) in enumerate(found):
        if direction != "rise":
            continue
        end, kind = found[(index + 1) % len(found)]
        if kind != "fall":
            raise ValueError(f"pattern {pattern} does not alternate its edges")
        span = ((end - window) % length or length) * WINDOW
        try:
            total += span + edges[(end % 4, "fall")] - edges[(window % 4, "rise")]
        except KeyError as missing:
            raise MeasureError(f"no pad edge {missing.args[0]} for pattern {pattern}") from None
    return total


class Response:
    """Pad edges of the writer against the timing of each phase at the mux, sampled by transistor
    runs with one phase at -skew, 0 and +skew and drawn straight between and beyond them.

    In tx_mux4 a pad edge moves by more than the phase edge that times it (1.1 to 1.3 times at tt),
    because its complementary phase no longer switches with it, and it moves the other edges a
    little. plain and inverse are the 1010 and 0101 edges at no skew, cases[(phase, sign)] the 1010
    edges with that phase at sign * skew. 0101 is not run with a skew, so its edge from a phase
    takes the shift of that phase's own 1010 edge.
    """

    def __init__(self, plain, inverse, cases, skew):
        self.plain, self.inverse, self.skew = plain, inverse, skew
        self.shift = {}
        for phase in range(4):
            for key in plain:
                late = cases[(phase, 1)][key] - plain[key]
                early = cases[(phase, -1)][key] - plain[key]
                self.shift[(phase, key)] = (early, late)
        self.own = {phase: next(key for key in plain if edge_source(*key)[0] == phase) for phase in range(4)}

    def move(self, phase, key, timing):
        early, late = self.shift[(phase, key)]
        return timing / self.skew * (late if timing >= 0 else -early)

    def edges(self, timing):
        """Pad edges (ps) with phase k's rising and falling edges late by timing[k] = (rise, fall) ps."""
        found = {}
        for key, offset in self.plain.items():
            source, polarity = edge_source(*key)
            for phase in range(4):
                rise, fall = timing[phase]
                if phase == source:
                    value = rise if polarity == "rise" else fall
                else:
                    value = (rise + fall) / 2
                offset += self.move(phase, key, value)
            found[key] = offset
        for key, offset in self.inverse.items():
            source, polarity = edge_source(*key)
            rise, fall = timing[source]
            found[key] = offset + self.move(source, self.own[source], rise if polarity == "rise" else fall)
        return found


def timing(case, codes, delay, skew):
    """Each phase's (rise, fall) timing (ps) in a case (phase, sign) at the codes."""
    phase_skewed, sign = case
    found = []
    for phase in range(4):
        rise = fall = sign * skew if phase == phase_skewed else 0.0
        if phase:
            change = delay(phase, codes[phase - 1])
            rise, fall = rise + change[0], fall + change[1]
        found.append((rise, fall))
    return found


def reading(pair, edges, gain):
    """First pattern of the pair against the second: the difference of their averages in mV."""
    first, second = pair
    if len(first) != len(second):
        raise ValueError(f"patterns {first} and {second} differ in length")
    period = len(first) * WINDOW
    return gain * 100 * (high_time(first, edges) - high_time(second, edges)) / period


@dataclass(frozen=True)
class Step:
    name: str
    move: dict   # code change of one step, by phase
    pair: tuple  # the reading, which rises along move


# The plan's order: phi2 first, then phi1 and phi3 together and apart.
PLAN = (Step("phase2_1100", {2: 1}, ("1100", "0011")),
        Step("together_1010", {1: 1, 3: 1}, ("1010", "0101")),
        Step("apart_0110", {1: -1, 3: 1}, ("0110", "1001")))

# The same order with readings that tx_mux4 can give. A two-window pulse rises and falls on one
# phase, so phi2 against phi0 and phi3 against phi1 are read on four-window pulses, each against
# the same pulse two windows on: both have one edge of each kind and the same duty, so the level
# and edge-shape terms cancel as they do against the inverse.
MUX = (Step("phase2_00111100", {2: 1}, ("00111100", "11110000")),
       Step("together_1010", {1: 1, 3: 1}, ("1010", "0101")),
       Step("apart_00011110", {1: -1, 3: 1}, ("00011110", "01111000")))

PLANS = {"plan": PLAN, "mux": MUX}


class SearchError(Exception):
    """An end code reached with no flip (duty_error)."""


def walk(step, codes, value, offset):
    """Codes at the nearer side of the flip of value(codes) + offset along the step's move."""
    first = value(codes) + offset
    if first == 0:
        return codes
    direction = -1 if first > 0 else 1
    previous, previous_value = codes, first
    while True:
        current = tuple(code + direction * step.move.get(phase, 0) for phase, code in zip((1, 2, 3), previous))
        if not all(CODE_LOW <= code <= CODE_HIGH for code in current):
            raise SearchError(f"{step.name}: end code reached at {previous} with no flip")
        current_value = value(current) + offset
        if current_value == 0 or (current_value > 0) != (first > 0):
            return current if abs(current_value) < abs(previous_value) else previous
        previous, previous_value = current, current_value


def search(edges, gain, steps=MUX, start=(0, 0, 0)):
    """The codes the duty loop would settle on, edges(codes) giving the pad edges at the codes.

    Each step is taken with the comparator off by up to half a tap either way and the worst end
    kept. Returns (codes, trail), trail holding each step's reading in mV at its end; raises
    SearchError when a step ends at an end code."""
    resolution = TAP_MV / 2
    codes, trail = tuple(start), []
    for step in steps:
        def value(candidate):
            return reading(step.pair, edges(candidate), gain)
        ends = {walk(step, codes, value, offset) for offset in (-resolution, 0.0, resolution)}
        codes = max(sorted(ends), key=lambda candidate: abs(value(candidate)))
        trail.append((step.name, codes, value(codes)))
    return codes, trail


def pad_edges(rises, falls, pattern, origin, delay_guess):
    """Offsets (ps) of the pad edges of a 4-window pattern from their boundaries.

    rises and falls are crossing times (ps) over whole periods; origin is a rise of phi0 at the
    source and delay_guess the nominal phase-to-pad delay. Each edge is matched to the boundary
    nearest its time less the guess, and must be one the pattern has there; repeated periods are
    averaged.
    """
    expected = {(window % 4, direction) for window, direction in transitions(pattern)}
    found = {}
    for direction, times in (("rise", rises), ("fall", falls)):
        for moment in times:
            position = (moment - origin - delay_guess) % PHASE_PERIOD
            boundary = int(round(position / WINDOW)) % 4
            offset = (position - boundary * WINDOW + PHASE_PERIOD / 2) % PHASE_PERIOD - PHASE_PERIOD / 2
            if (boundary, direction) not in expected:
                raise MeasureError(f"a {direction} at {moment:.1f} ps lands on boundary {boundary}, "
                                   f"where pattern {pattern} has none")
            found.setdefault((boundary, direction), []).append(offset)
    if set(found) != expected:
        raise MeasureError(f"pattern {pattern}: edges {sorted(expected - set(found))} are missing")
    spread = max(np.ptp(values) for values in found.values())
    if spread > 1.0:
        raise MeasureError(f"pattern {pattern}: an edge moves {spread:.2f} ps between periods, not settled")
    return {key: float(np.mean(values)) for key, values in found.items()}
