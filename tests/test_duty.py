import numpy as np
import pytest

import duty
from measure import MeasureError

PERIOD = 250e-12
EDGE = 20e-12


def strobe(highs, level=0.7, start=100e-12):
    """A trapezoidal strobe, one cycle per high time, each PERIOD long, edges EDGE wide."""
    points = [(0.0, 0.0)]
    moment = start
    for high in highs:
        points += [(moment, 0.0), (moment + EDGE, level), (moment + high, level), (moment + high + EDGE, 0.0)]
        moment += PERIOD
    points.append((moment + PERIOD, 0.0))
    time, values = np.array(points).T
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], values[keep]


def test_known_duty():
    time, values = strobe([125e-12] * 6)
    found = duty.cycles(time, values, 0.35, 0, 2e-9)
    assert len(found) == 5
    for cycle in found:
        assert cycle.duty == pytest.approx(50.0)
        assert cycle.period == pytest.approx(PERIOD)


def test_long_high_time():
    time, values = strobe([150e-12] * 4)
    assert duty.cycles(time, values, 0.35, 0, 2e-9)[0].duty == pytest.approx(60.0)


def test_swapped_edges_give_the_low_time():
    time, values = strobe([100e-12] * 5)
    found = duty.cycles(time, 0.7 - values, 0.35, 0, 2e-9)
    assert found[0].duty == pytest.approx(60.0)


def test_period_runs_rise_to_rise():
    time, values = strobe([125e-12] * 5)
    time = time.copy()
    late = time > 100e-12 + 2 * PERIOD - 1e-12
    time[late] += 30e-12
    found = duty.cycles(time, values, 0.35, 0, 2e-9)
    assert found[1].period == pytest.approx(PERIOD + 30e-12)
    assert found[1].duty == pytest.approx(100 * 125 / 280)


def test_worst_above_and_below_in_either_order():
    for highs, expected in (([125e-12, 140e-12, 120e-12, 125e-12], 56.0),
                            ([125e-12, 110e-12, 130e-12, 125e-12], 44.0)):
        for order in (highs, highs[::-1]):
            time, values = strobe(order + [125e-12])
            assert duty.worst(duty.cycles(time, values, 0.35, 0, 2e-9)).duty == pytest.approx(expected)


def test_window_keeps_whole_cycles_only():
    time, values = strobe([125e-12] * 6)
    found = duty.cycles(time, values, 0.35, 300e-12, 1.0e-9)
    assert all(cycle.rise >= 300e-12 for cycle in found)
    assert len(found) == 2


def test_glitch_is_a_cycle_of_its_own():
    time, values = strobe([125e-12] * 4)
    values = values.copy()
    glitch = np.searchsorted(time, 100e-12 + PERIOD + 60e-12)
    time = np.insert(time, glitch, [100e-12 + PERIOD + 60e-12, 100e-12 + PERIOD + 61e-12, 100e-12 + PERIOD + 62e-12])
    values = np.insert(values, glitch, [0.7, 0.1, 0.7])
    assert duty.worst(duty.cycles(time, values, 0.35, 0, 2e-9)).duty > 90


def test_missing_or_garbled_input_fails():
    time, values = strobe([125e-12] * 4)
    with pytest.raises(MeasureError):
        duty.cycles(time, np.zeros_like(values), 0.35, 0, 2e-9)
    with pytest.raises(MeasureError):
        duty.cycles(time, values, 0.35, 2e-9, 0)
    broken = values.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        duty.cycles(time, broken, 0.35, 0, 2e-9)
    with pytest.raises(MeasureError):
        duty.cycles(time[:-1], values, 0.35, 0, 2e-9)
    with pytest.raises(MeasureError):
        duty.worst([])
