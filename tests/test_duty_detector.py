import math

import numpy as np
import pytest

import duty_detector
from measure import MeasureError

VDD = 0.7


def sweeps(ohm_high=30e3, ohm_low=30e3):
    levels = np.linspace(0.21, 0.49, 41)
    return (levels, (VDD - levels) / ohm_high), (levels, -levels / ohm_low)


def test_linear_switch_gives_vdd_per_unit_duty():
    high, low = sweeps()
    assert duty_detector.average(high, low, 0.5) == pytest.approx(VDD / 2)
    slope, offset = duty_detector.gain(high, low, VDD)
    assert slope == pytest.approx(7.0, rel=1e-3)
    assert offset == pytest.approx(0.0, abs=1e-9)


def test_weak_high_side_pulls_the_average_down():
    high, low = sweeps(ohm_high=33e3)
    expected = VDD * 30 / 63
    assert duty_detector.average(high, low, 0.5) == pytest.approx(expected, rel=1e-4)
    _, offset = duty_detector.gain(high, low, VDD)
    assert offset == pytest.approx((expected - VDD / 2) * 1e3, rel=1e-3)
    high, low = sweeps(ohm_low=33e3)
    assert duty_detector.gain(high, low, VDD)[1] > 0


def test_average_needs_one_zero_of_the_current():
    high, low = sweeps()
    with pytest.raises(MeasureError):
        duty_detector.average(high, (low[0], -low[1]), 0.5)
    with pytest.raises(MeasureError):
        duty_detector.average(high, (low[0][:-1], low[1][:-1]), 0.5)
    with pytest.raises(MeasureError):
        duty_detector.average(high, low, 1.0)


def single_pole(corner):
    frequency = np.logspace(4, 11, 300)
    return frequency, 1 / np.sqrt(1 + (frequency / corner) ** 2)


def test_ripple_of_a_single_pole():
    frequency, magnitude = single_pole(10e6)
    for fundamental in (2e9, 4e9):
        # Far above the pole harmonic n is cut to corner / (n f)
        expected = 2e3 * sum(2 * VDD / (math.pi * n) * 10e6 / (n * fundamental)
                             for n in range(1, int(1e11 / fundamental) + 1, 2))
        assert duty_detector.ripple(frequency, magnitude, fundamental, VDD) == pytest.approx(expected, rel=2e-3)
    assert duty_detector.ripple(frequency, magnitude, 2e9, VDD) > 1.9 * duty_detector.ripple(frequency, magnitude, 4e9, VDD)


def test_ripple_needs_harmonics_in_range():
    frequency, magnitude = single_pole(10e6)
    with pytest.raises(MeasureError):
        duty_detector.ripple(frequency[:200], magnitude[:200], 2e9, VDD)
    with pytest.raises(MeasureError):
        duty_detector.ripple(frequency[::-1], magnitude[::-1], 2e9, VDD)


def test_settling_of_an_exponential():
    time = np.linspace(0, 300e-9, 3001)
    values = 0.35 * (1 - np.exp(-time / 15e-9))
    assert duty_detector.settling(time, values, 0.5e-3) == pytest.approx(15 * math.log(350 / 0.5), abs=0.2)


def test_settling_fails_when_still_moving_or_flat():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(MeasureError):
        duty_detector.settling(time, 0.35 * (1 - np.exp(-time / 100e-9)), 0.5e-3)
    with pytest.raises(MeasureError):
        duty_detector.settling(time, np.full_like(time, 0.35), 0.5e-3)
    with pytest.raises(MeasureError):
        duty_detector.settling(time[:5], time[:5], 0.5e-3)
