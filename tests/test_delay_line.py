import pytest

import delay_line
from run_folder import BenchError


def linear(first=30.0, step=2.0, fall_shift=1.0):
    return {code: (first + step * code, first + fall_shift + step * code) for code in range(128)}


def test_known_line():
    result = delay_line.figures(linear())
    assert result["code0"] == pytest.approx(31.0)
    assert result["reach"] == pytest.approx(254.0)
    assert result["step"] == pytest.approx(2.0)
    assert result["back"] == 0.0
    assert result["codes"] == 128


def test_half_rate_line_is_twice_the_full():
    result = delay_line.figures(linear(60.0, 4.0))
    assert result["reach"] == pytest.approx(508.0)
    assert result["step"] == pytest.approx(4.0)


def test_reach_is_the_shorter_edge_either_way():
    delays = linear()
    delays[127] = (delays[127][0] - 5.0, delays[127][1])
    assert delay_line.figures(delays)["reach"] == pytest.approx(249.0)
    delays = linear()
    delays[127] = (delays[127][0], delays[127][1] - 5.0)
    assert delay_line.figures(delays)["reach"] == pytest.approx(249.0)


def test_largest_step_on_either_edge():
    delays = linear()
    delays[64] = (delays[64][0] + 7.0, delays[64][1])
    result = delay_line.figures(delays)
    assert result["step"] == pytest.approx(9.0)
    assert result["back"] == pytest.approx(5.0)
    delays = linear()
    delays[64] = (delays[64][0], delays[64][1] + 7.0)
    result = delay_line.figures(delays)
    assert result["step"] == pytest.approx(9.0)
    assert result["back"] == pytest.approx(5.0)


def test_a_drop_counts_as_a_step():
    delays = linear()
    delays[16] = (delays[15][0] - 6.0, delays[16][1])
    result = delay_line.figures(delays)
    assert result["back"] == pytest.approx(6.0)
    assert result["step"] == pytest.approx(delays[17][0] - delays[16][0])


def test_code0_is_the_slower_edge():
    assert delay_line.figures(linear(fall_shift=-3.0))["code0"] == pytest.approx(30.0)
    assert delay_line.figures(linear(fall_shift=3.0))["code0"] == pytest.approx(33.0)


def test_boundary_sweep_takes_steps_from_neighbours_only():
    whole = linear()
    whole[40] = (whole[40][0] + 10.0, whole[40][1])
    codes = {code for first, last in delay_line.boundary_ranges() for code in range(first, last + 1)}
    delays = {code: whole[code] for code in codes}
    result = delay_line.figures(delays)
    assert result["codes"] == 44
    assert result["step"] == pytest.approx(12.0)
    delays[41] = whole[41]
    assert delay_line.figures(delays)["back"] == pytest.approx(8.0)


def test_boundaries_hold_every_change_of_tap():
    codes = {code for first, last in delay_line.boundary_ranges() for code in range(first, last + 1)}
    for tap in range(1, 16):
        assert {8 * tap - 1, 8 * tap} <= codes
    assert set(range(9)) <= codes and set(range(119, 128)) <= codes


def test_full_sweep_holds_every_code(monkeypatch):
    monkeypatch.setenv("TOLZQ_DELAY_SWEEP", "full")
    codes = [code for first, last in delay_line.code_ranges() for code in range(first, last + 1)]
    assert codes == list(range(128))
    monkeypatch.setenv("TOLZQ_DELAY_SWEEP", "some")
    with pytest.raises(BenchError):
        delay_line.code_ranges()


def test_missing_end_code_fails():
    for code in (0, 127):
        delays = linear()
        del delays[code]
        with pytest.raises(BenchError):
            delay_line.figures(delays)


def test_no_neighbours_fails():
    with pytest.raises(BenchError):
        delay_line.figures({0: (30.0, 31.0), 127: (284.0, 285.0)})


def test_garbled_value_fails():
    delays = linear()
    delays[5] = (float("nan"), 40.0)
    with pytest.raises(BenchError):
        delay_line.figures(delays)
    delays[5] = (40.0,)
    with pytest.raises(BenchError):
        delay_line.figures(delays)


def test_sweep_without_printed_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(delay_line, "ngspice", lambda folder, deck, log: "rise_delay_ps_0 = 30\n")
    with pytest.raises(BenchError):
        delay_line.sweep(tmp_path, 0, [(0, 0)])
