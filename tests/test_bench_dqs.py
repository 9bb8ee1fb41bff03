import numpy as np
import pytest

import bench_dqs
from run_folder import BenchError
from stimulus import START, UI

VDD = 0.7


def test_nibble_puts_bit_k_in_window_k_plus_2():
    assert bench_dqs.nibble("1010") == [1, 0, 1, 0]
    assert bench_dqs.nibble("1000") == [0, 0, 1, 0]
    assert bench_dqs.nibble("0001") == [0, 1, 0, 0]
    with pytest.raises(ValueError):
        bench_dqs.nibble("10100")


def test_codes_are_twos_complement():
    assert bench_dqs.code_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    assert bench_dqs.code_bits(-1) == [1] * 7
    assert bench_dqs.code_bits(-64) == [0] * 6 + [1]
    for code in (64, -65):
        with pytest.raises(ValueError):
            bench_dqs.code_bits(code)


def strobe(run, delay, late=0.0, stop=None):
    """1010 at the pad: rises delay after phi2's and phi0's falls, falls delay after phi1's and
    phi3's rises; the rise from phi0 is late by `late` inside the run's third segment."""
    limits = run.bounds()
    stop = stop or run.stop()
    points = [(0.0, 0.0)]
    # phi0 falls 2 UI after START and phi2 at START, a phase period apart each
    moment = START - 2 * UI
    index = 0
    while moment < stop:
        rise = moment + delay
        if index % 2 == 0 and limits[2] <= moment < limits[3]:
            rise += late
        fall = moment + UI + delay
        points += [(rise - 5e-12, 0.0), (rise + 5e-12, VDD), (fall - 5e-12, VDD), (fall + 5e-12, 0.0)]
        moment += 2 * UI
        index += 1
    time, values = np.array(points).T
    keep = np.concatenate(([True], np.diff(time) > 0))
    return {"time": time[keep], "v(dqs)": values[keep]}


def test_phase_to_pad_tells_the_rises_apart():
    run = bench_dqs.search_run()
    for delay in (180e-12, 330e-12):
        found = bench_dqs.phase_to_pad(strobe(run, delay, late=15e-12), VDD, run)
        assert found == pytest.approx(delay, abs=0.2e-12)


def test_phase_to_pad_needs_the_late_case():
    run = bench_dqs.search_run()
    with pytest.raises(BenchError):
        bench_dqs.phase_to_pad(strobe(run, 200e-12), VDD, run)


def test_windows_start_ahead_of_a_rise():
    run = bench_dqs.search_run()
    delay = 255e-12
    wave = strobe(run, delay)
    for window in run.windows(delay):
        cycle, drift = bench_dqs.worst_cycle(wave, VDD, window)
        assert cycle.duty == pytest.approx(50.0)
        assert drift == pytest.approx(0.0, abs=1e-15)


def test_a_drifting_pad_fails():
    run = bench_dqs.search_run()
    delay = 255e-12
    wave = strobe(run, delay)
    window = run.windows(delay)[3]
    wave["time"] = np.where(wave["time"] > window[1] - 100e-12, wave["time"] + 2e-12, wave["time"])
    with pytest.raises(BenchError):
        bench_dqs.worst_cycle(wave, VDD, window)
