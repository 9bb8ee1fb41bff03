import math
from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Eye:
    height: float    # V, best lowest-one minus highest-zero
    width_ui: float  # opening at vref as a fraction of the UI, its ends interpolated
    centre: float    # s after the bit start
    errors: int      # bits sliced wrong at the centre
    bits: int


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into arrays by column name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read waveform file {path}: {error.strerror}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty waveform file")

    header = [name.lower() for name in rows[0][1]]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: no header line of names (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column names (set wr_singlescale)")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} among {' '.join(header)}")
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    body = rows[1:]
    for number, fields in body:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} values, the header has {len(header)}")
    try:
        table = np.array([fields for _, fields in body], dtype=float)
    except ValueError:
        number, fields = next(((number, fields) for number, fields in body
                               if not all(map(_is_number, fields))), body[0])
        raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        raise MeasureError(f"{path}:{body[int(np.argmin(finite))][0]}: NaN or infinite value")

    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        number = rows[2 + int(np.argmax(steps <= 0))][0]
        raise MeasureError(f"{path}:{number}: time does not increase")

    result = {"time": table[:, 0]}
    for name in names:
        result[name] = table[:, header.index(name.lower())]
    return result


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _waveform(time, values):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("waveform is not numeric") from None
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError(f"time ({time.shape}) and values ({values.shape}) do not match")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, values


# CROSSINGS AND SAMPLES

def crossings(time, values, level, edge):
    """Times where values cross level, by linear interpolation; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, got {edge!r}")
    time, values = _waveform(time, values)

    above = values > level
    start = np.flatnonzero(above[:-1] != above[1:])
    if edge == "rise":
        start = start[~above[start]]
    elif edge == "fall":
        start = start[above[start]]

    before, after = values[start], values[start + 1]
    return time[start] + (level - before) * (time[start + 1] - time[start]) / (after - before)


def at(time, values, instants):
    """Values interpolated at the instants, which must lie inside the record."""
    time, values = _waveform(time, values)
    instants = np.asarray(instants, dtype=float)
    if not np.all(np.isfinite(instants)):
        raise MeasureError("sampling instants hold NaN or infinite values")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"instants {instants.min():.4g} to {instants.max():.4g} s "
                           f"leave the record {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)


# EYE

def eye(time, values, first_bit_start, ui, bits, vref, points=64):
    """Data-aided eye of a known bit sequence, bit k starting at first_bit_start + k * ui."""
    bits = np.asarray(bits)
    if bits.size < 8:
        raise MeasureError(f"an eye needs at least 8 bits, got {bits.size}")
    if set(bits.tolist()) != {0, 1}:
        raise MeasureError("an eye needs both 0 and 1 bits and nothing else")
    if not ui > 0 or int(points) != points or points < 2:
        raise MeasureError(f"bad UI {ui} or phase count {points}")

    phases = (np.arange(points) + 0.5) * ui / points
    starts = first_bit_start + np.arange(bits.size) * ui
    samples = at(time, values, starts[:, None] + phases)

    ones = bits == 1
    lowest_one = samples[ones].min(axis=0)
    highest_zero = samples[~ones].max(axis=0)
    opening = lowest_one - highest_zero
    margin = np.minimum(lowest_one - vref, vref - highest_zero)
    run_start, run_length = _longest_run(margin > 0)

    # Each window is judged against its own bit, so a misplaced first_bit_start cuts the eye at
    # the window edge instead of wrapping it. Refuse a run that ends at exactly one edge.
    run_end = (run_start + run_length - 1) % points
    if 0 < run_length < points and (run_start == 0) != (run_end == points - 1):
        raise MeasureError(f"eye is cut at the edge of the bit window; first_bit_start "
                           f"{first_bit_start:.4g} s is off by part of a UI")

    # The run's ends are refined to where the margin crosses zero between phases, so the width
    # and centre do not move in whole phase steps.
    if 0 < run_length < points:
        left = run_start - 1 + _zero_between(margin[run_start - 1], margin[run_start])
        right = run_end + _zero_between(margin[run_end], margin[(run_end + 1) % points])
        width = (right - left) / points
        centre_phase = (left + right) / 2
    else:
        # A closed eye, or one open at every phase, is centred on its flat top. Phases within a
        # nanovolt of the top count as tied, so a tie does not pull the centre onto an edge.
        width = run_length / points
        top = opening >= opening.max() - 1e-9 * max(np.ptp(samples), 1.0)
        centre_start, centre_length = _longest_run(top)
        centre_phase = centre_start + (centre_length - 1) / 2
    centre = (centre_phase % points + 0.5) * ui / points

    sliced = at(time, values, starts + centre) > vref
    return Eye(height=float(opening.max()), width_ui=float(width), centre=float(centre),
               errors=int(np.count_nonzero(sliced != ones)), bits=int(bits.size))


def _zero_between(before, after):
    """Where a line from before (at 0) to after (at 1) crosses zero; the two must differ in sign."""
    return float(before / (before - after))


def _longest_run(flags):
    count = len(flags)
    if flags.all():
        return 0, count

    # Walk once round from a closed phase, so a run that wraps is counted whole.
    first_closed = int(np.argmin(flags))
    best_start, best_length, length = 0, 0, 0
    for step in range(1, count + 1):
        index = (first_closed + step) % count
        length = length + 1 if flags[index] else 0
        if length > best_length:
            best_start, best_length = (index - length + 1) % count, length
    return best_start, best_length


# LANE DATA

def first_pulse(time, values, vref, after):
    """First rising crossing of vref after the given time and the falling crossing behind it."""
    rises = crossings(time, values, vref, "rise")
    rises = rises[rises > after]
    if not rises.size:
        raise MeasureError(f"no rising crossing of {vref} V after {after:.4g} s")
    falls = crossings(time, values, vref, "fall")
    falls = falls[falls > rises[0]]
    if not falls.size:
        raise MeasureError(f"no falling crossing of {vref} V after the rise at {rises[0]:.4g} s")
    return float(rises[0]), float(falls[0])


def bit_boundary(time, values, vref, coarse, ui, bits):
    """The bit grid's origin near coarse: the circular mean of the vref crossings over the bits that follow."""
    if not ui > 0 or not bits >= 2:
        raise MeasureError(f"a bit grid needs a positive UI and two bits or more, got {ui} and {bits}")
    edges = crossings(time, values, vref, "both")
    edges = edges[(edges > coarse - ui / 2) & (edges < coarse + bits * ui)]
    if edges.size < 2:
        raise MeasureError(f"fewer than two crossings of {vref} V in {bits} bits from {coarse:.4g} s")
    offset = np.angle(np.mean(np.exp(2j * np.pi * (edges - coarse) / ui))) / (2 * np.pi) * ui
    return float(coarse + offset)


def crossing_offsets(time, values, vref, origin, ui, bits):
    """Mean offsets (s) of the rising and of the falling vref crossings from the bit grid at origin.

    Each offset is a circular mean over the bits from origin on, in -ui/2 to ui/2; a positive
    value is late. Ones that arrive narrow give a late rise and an early fall.
    """
    if not ui > 0 or not bits >= 2:
        raise MeasureError(f"a bit grid needs a positive UI and two bits or more, got {ui} and {bits}")
    offsets = []
    for edge in ("rise", "fall"):
        found = crossings(time, values, vref, edge)
        found = found[(found > origin - ui / 2) & (found < origin + (bits - 0.5) * ui)]
        if not found.size:
            raise MeasureError(f"no {edge} crossing of {vref} V in {bits} bits from {origin:.4g} s")
        angle = np.angle(np.mean(np.exp(2j * np.pi * (found - origin) / ui)))
        offsets.append(float(angle / (2 * np.pi) * ui))
    return tuple(offsets)


@dataclass(frozen=True)
class Window:
    width_ui: float   # passing range of sampling shifts around the strobe instants
    early: float      # s that the sampling instants can move earlier before a bit fails
    late: float       # s that they can move later
    margin: float     # V, the smallest distance beyond its threshold of any bit at the instants


def sampled_window(time, values, instants, bits, thresholds, ui, points=256):
    """Timing window and voltage margin of bits sampled at known instants against their thresholds.

    Every bit k is sampled at instants[k] + shift for shifts from -ui to +ui; the window is the
    passing range of shifts that holds zero, its ends interpolated. thresholds holds one level for
    every bit (the reference plus the offset of the slicer that takes it).
    """
    bits = np.asarray(bits)
    instants = np.asarray(instants, dtype=float)
    thresholds = np.broadcast_to(np.asarray(thresholds, dtype=float), bits.shape)
    if bits.size < 2 or set(bits.tolist()) - {0, 1}:
        raise MeasureError("a window needs two bits or more, each 0 or 1")
    if instants.shape != bits.shape:
        raise MeasureError(f"{instants.size} sampling instants for {bits.size} bits")
    if not ui > 0 or int(points) != points or points < 4:
        raise MeasureError(f"bad UI {ui} or shift count {points}")
    if not np.all(np.isfinite(thresholds)):
        raise MeasureError("thresholds hold NaN or infinite values")

    shifts = np.linspace(-ui, ui, 2 * points + 1)
    samples = at(time, values, instants[:, None] + shifts)
    sign = np.where(bits == 1, 1.0, -1.0)[:, None]
    margin = (sign * (samples - thresholds[:, None])).min(axis=0)
    middle = points
    if margin[middle] <= 0:
        return Window(width_ui=0.0, early=0.0, late=0.0, margin=float(margin[middle]))

    step = shifts[1] - shifts[0]
    ends = []
    for direction in (-1, 1):
        index = middle
        while 0 <= index + direction <= 2 * points and margin[index + direction] > 0:
            index += direction
        if not 0 <= index + direction <= 2 * points:
            raise MeasureError(f"the window reaches {direction * ui:.4g} s, a whole UI from the instants")
        fraction = _zero_between(margin[index], margin[index + direction])
        ends.append(shifts[index] + direction * fraction * step)
    early, late = -ends[0], ends[1]
    return Window(width_ui=float((early + late) / ui), early=float(early), late=float(late),
                  margin=float(margin[middle]))


def clocked_words(time, clock, data, vth, after=None):
    """Bits of each data waveform at every rising clock crossing, as [r0, r1, ...] per edge."""
    if not len(data):
        raise MeasureError("no data waveforms to sample")
    edges = crossings(time, clock, vth, "rise")
    if after is not None:
        edges = edges[edges > after]
    if not edges.size:
        raise MeasureError("no rising clock edge to sample on")

    levels = [at(time, waveform, edges) > vth for waveform in data]
    return [[int(level[index]) for level in levels] for index in range(edges.size)]


def compare(sent, received):
    """Bit errors position by position; missing received bits count as errors."""
    sent, received = list(sent), list(received)
    if not sent:
        raise MeasureError("nothing was sent to compare against")
    if any(bit not in (0, 1) for bit in sent + received):
        raise MeasureError("bits must be 0 or 1")

    errors = sum(a != b for a, b in zip(sent, received))
    errors += max(0, len(sent) - len(received))
    return errors, len(sent)


# ENERGY

def energy_per_bit_pj(time, supply_current, supply_volts, start, stop, bits):
    """Energy a supply delivers from start to stop, per bit, in pJ (current positive when delivering)."""
    time, current = _waveform(time, supply_current)
    volts = np.asarray(supply_volts, dtype=float)
    if volts.ndim:
        time, volts = _waveform(time, volts)
    elif not np.isfinite(volts):
        raise MeasureError(f"supply voltage {supply_volts} is not a number")
    if not bits >= 1:
        raise MeasureError(f"energy per bit needs at least one bit, got {bits}")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty or leaves the record "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = np.interp(grid, time, current) * np.interp(grid, time, np.broadcast_to(volts, time.shape))
    energy = np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2
    return float(energy / bits * 1e12)


# WORST CASE

def worst(values, key):
    """The worst of several figures: key "min" when smaller is worse, "max" when larger is."""
    pick = {"min": min, "max": max}.get(key)
    values = list(values)
    if pick is None or not values or any(math.isnan(value) for value in values):
        raise MeasureError(f"cannot pick the {key!r} of {values}")
    return pick(values)
