import math

import numpy as np

import measure


def average(high, low, share):
    """The forced average (V) at which the mean switch current vanishes when the pad sits high for
    the given share of the time: share * i_high(avg) + (1 - share) * i_low(avg) = 0.

    high and low are (avg, current) arrays from the sweeps with the pad at VDDQ and at 0 V; the
    switch and resistors settle much more slowly than a pad cycle, so the mean current decides.
    """
    if not 0 < share < 1:
        raise measure.MeasureError(f"a duty share must lie between 0 and 1, got {share}")
    (levels, current_high), (levels_low, current_low) = high, low
    if levels.shape != levels_low.shape or not np.allclose(levels, levels_low):
        raise measure.MeasureError("the two switch sweeps do not share their average levels")
    mean = share * current_high + (1 - share) * current_low
    if not np.all(np.diff(mean) < 0) or not mean[0] >= 0 >= mean[-1]:
        raise measure.MeasureError("the mean switch current does not fall through zero over the sweep")
    return float(np.interp(0.0, mean[::-1], levels[::-1]))


def gain(high, low, vdd):
    """Slope of the average against duty around 50% (mV per %) and the offset at 50% (mV)."""
    slope = (average(high, low, 0.55) - average(high, low, 0.45)) / 10 * 1e3
    offset = (average(high, low, 0.5) - vdd / 2) * 1e3
    if not 0.5 * vdd * 10 < slope < 1.5 * vdd * 10:
        raise measure.MeasureError(f"detector gain {slope:.3f} mV/% is far from VDDQ per unit duty")
    return slope, offset


def ripple(frequency, magnitude, fundamental, vdd):
    """Bound on the peak-to-peak ripple (mV) of a 0-to-VDDQ square pad at the fundamental (Hz):
    twice the sum over its odd harmonics of their amplitude through the response."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(magnitude)):
        raise measure.MeasureError("the response has no rising frequency axis or holds no finite values")
    if fundamental * 9 > frequency[-1]:
        raise measure.MeasureError(f"the response stops at {frequency[-1]:.3g} Hz, below the 9th harmonic")
    total = 0.0
    for harmonic in range(1, 10**6, 2):
        if harmonic * fundamental > frequency[-1]:
            break
        response = np.exp(np.interp(math.log(harmonic * fundamental), np.log(frequency), np.log(magnitude)))
        total += 2 * vdd / (math.pi * harmonic) * response
    return 2 * total * 1e3


def settling(time, values, tolerance):
    """Time (ns) after which the average stays within the tolerance (V) of its final value; the
    record must end flat, inside a tenth of the tolerance over its last tenth."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 10 or time.shape != values.shape:
        raise measure.MeasureError("the settling record is too short or its columns do not match")
    final = values[-1]
    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    if np.max(np.abs(values[tail] - final)) > tolerance / 10:
        raise measure.MeasureError("the average is still moving at the end of the settling run")
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if not outside.size:
        raise measure.MeasureError("the average never left its final value: no step reached it")
    return float(time[outside[-1] + 1]) * 1e9
