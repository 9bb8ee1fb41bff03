import math

import pytest

import dcc
from run_folder import BenchError


def linear(step=0.45, fall_shift=0.2):
    return {code: (step * code, fall_shift + step * code) for code in range(-64, 64)}


def held(rise=0.1, fall=-0.1):
    return {1: (rise, fall), 3: (rise, fall)}


def test_known_sweep():
    result = dcc.figures(linear(), held())
    assert result["range_early"] == pytest.approx(28.8)
    assert result["range_late"] == pytest.approx(28.35)
    assert result["step"] == pytest.approx(0.45)
    assert result["back"] == 0.0
    assert result["duty_shift"] == pytest.approx(0.2)
    assert result["code0_skew"] == pytest.approx(0.2)
    assert result["codes"] == 128


def test_ranges_take_the_shorter_edge_either_way():
    for edge in (0, 1):
        delays = linear()
        pair = list(delays[-64])
        pair[edge] += 3.0
        delays[-64] = tuple(pair)
        assert dcc.figures(delays, held())["range_early"] == pytest.approx(25.8)
        delays = linear()
        pair = list(delays[63])
        pair[edge] -= 3.0
        delays[63] = tuple(pair)
        assert dcc.figures(delays, held())["range_late"] == pytest.approx(25.35)


def test_a_negative_range_is_kept():
    delays = linear(step=-0.45, fall_shift=0.0)
    result = dcc.figures(delays, held())
    assert result["range_early"] == pytest.approx(-28.8)
    assert result["range_late"] == pytest.approx(-28.35)
    assert result["back"] == pytest.approx(0.45)


def test_largest_step_on_either_edge():
    for edge in (0, 1):
        delays = linear()
        pair = list(delays[10])
        pair[edge] += 1.2
        delays[10] = tuple(pair)
        result = dcc.figures(delays, held())
        assert result["step"] == pytest.approx(1.65)
        assert result["back"] == pytest.approx(0.75)


def test_duty_shift_either_sign_and_code():
    delays = linear(fall_shift=0.0)
    delays[40] = (delays[40][0] + 0.7, delays[40][1])
    delays[-40] = (delays[-40][0], delays[-40][1] + 1.1)
    assert dcc.figures(delays, held())["duty_shift"] == pytest.approx(1.1)
    delays[-40] = (delays[-40][0], delays[-40][1] - 1.1)
    assert dcc.figures(delays, held())["duty_shift"] == pytest.approx(0.7)


def test_code0_skew_from_the_swept_or_a_held_phase():
    delays = linear(fall_shift=0.0)
    delays[0] = (0.0, -0.4)
    assert dcc.figures(delays, held(0.1, 0.1))["code0_skew"] == pytest.approx(0.4)
    assert dcc.figures(delays, {1: (0.1, 0.1), 3: (0.1, -0.6)})["code0_skew"] == pytest.approx(0.6)
    assert dcc.figures(delays, {1: (0.7, 0.1), 3: (0.1, 0.1)})["code0_skew"] == pytest.approx(0.7)


def test_boundary_sweep_takes_steps_from_neighbours_only():
    whole = linear()
    whole[20] = (whole[20][0] + 5.0, whole[20][1] + 5.0)
    codes = {code for first, last in dcc.boundary_ranges() for code in range(first, last + 1)}
    delays = {code: whole[code] for code in codes}
    result = dcc.figures(delays, held())
    assert result["codes"] == 8
    assert result["step"] == pytest.approx(0.45)


def test_boundaries_hold_the_ends_and_every_change_of_the_two_top_bits():
    codes = {code for first, last in dcc.boundary_ranges() for code in range(first, last + 1)}
    assert codes == {-64, -33, -32, -1, 0, 31, 32, 63}


def test_full_sweep_holds_every_code(monkeypatch):
    monkeypatch.setenv("TOLZQ_DCC_SWEEP", "full")
    codes = [code for first, last in dcc.code_ranges() for code in range(first, last + 1)]
    assert codes == list(range(-64, 64))
    monkeypatch.setenv("TOLZQ_DCC_SWEEP", "every")
    with pytest.raises(BenchError):
        dcc.code_ranges()


def test_missing_code_fails():
    for code in (-64, 0, 63):
        delays = linear()
        del delays[code]
        with pytest.raises(BenchError):
            dcc.figures(delays, held())


def test_code_out_of_range_fails():
    delays = linear()
    delays[64] = (30.0, 30.0)
    with pytest.raises(BenchError):
        dcc.figures(delays, held())


def test_no_neighbours_fails():
    with pytest.raises(BenchError):
        dcc.figures({-64: (-28.0, -28.0), 0: (0.0, 0.0), 63: (28.0, 28.0)}, held())


def test_garbled_value_fails():
    for bad in [(math.nan, 1.0), (1.0, math.inf), (1.0,), (1.0, 2.0, 3.0), ("1.0", 2.0)]:
        delays = linear()
        delays[5] = bad
        with pytest.raises(BenchError):
            dcc.figures(delays, held())


def test_missing_or_garbled_held_phase_fails():
    for others in [{}, {1: (math.nan, 0.0)}, {1: (0.0,)}, {1: (0.0, 0.1, 0.2)}]:
        with pytest.raises(BenchError):
            dcc.figures(linear(), others)


def printed_log(first, last, skip=None, garble=None):
    lines = []
    for code in range(first, last + 1):
        for edge in ("rise", "fall"):
            name = f"{edge}_delay_ps_{code}"
            lines.append(f"{name} = {'x1' if name == garble else 0.45 * code}")
        for other, (rise, fall) in ((1, (0.3 + code, -0.2)), (3, (0.1, -0.2 + code))):
            lines += [f"held_rise_ps_phase{other}_{code} = {rise}", f"held_fall_ps_phase{other}_{code} = {fall}"]
    lines += [f"edge_rise_2080_ps = {6.5 + first}", "edge_fall_2080_ps = 6.0",
              "line_rise_ps = 145.1", "line_fall_ps = 145.8"]
    return "\n".join(line for line in lines if not line.startswith(f"{skip} ")) + "\n"


def test_run_reads_negative_codes_and_the_held_phases(tmp_path, monkeypatch):
    monkeypatch.setattr(dcc, "ngspice", lambda folder, deck, log: printed_log(-2, 1))
    delays, others, timing = dcc.run_codes(tmp_path, 2, -2, 1)
    assert delays[-2] == pytest.approx((-0.9, -0.9)) and delays[1] == pytest.approx((0.45, 0.45))
    assert others == {1: (0.3, -0.2), 3: (0.1, -0.2)}
    assert timing == {"edge_2080": (4.5, 6.0), "line": (145.1, 145.8)}
    delays, others, timing = dcc.run_codes(tmp_path, 2, 1, 1)
    assert others == {1: (1.3, -0.2), 3: (0.1, 0.8)}
    deck = (tmp_path / "dcc_phase2_m2_1.sp").read_text()
    assert deck.rstrip().endswith(".param first_code=-2 last_code=1 phase=2\n.end")


def test_run_without_printed_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dcc, "ngspice", lambda folder, deck, log: printed_log(-2, 1, skip="fall_delay_ps_-1"))
    with pytest.raises(BenchError):
        dcc.sweep(tmp_path, [(-2, 1)])
    monkeypatch.setattr(dcc, "ngspice", lambda folder, deck, log: printed_log(-2, 1, garble="rise_delay_ps_0"))
    with pytest.raises(BenchError):
        dcc.sweep(tmp_path, [(-2, 1)])
    for name in ("held_fall_ps_phase3_0", "line_fall_ps", "edge_rise_2080_ps"):
        monkeypatch.setattr(dcc, "ngspice", lambda folder, deck, log: printed_log(-2, 1, skip=name))
        with pytest.raises(BenchError):
            dcc.sweep(tmp_path, [(-2, 1)])


def test_run_refuses_a_bad_phase_or_range(tmp_path):
    for phase, first, last in [(0, 0, 0), (4, 0, 0), (2, -65, 0), (2, 0, 64), (2, 3, 2)]:
        with pytest.raises(BenchError):
            dcc.run_codes(tmp_path, phase, first, last)


def test_sweep_takes_the_held_phases_beside_code_0(tmp_path, monkeypatch):
    def fake(folder, deck, log):
        text = (folder / deck).read_text()
        first, last = (int(value) for value in
                       text.split("first_code=")[1].split(" phase=")[0].split(" last_code="))
        return printed_log(first, last)

    monkeypatch.setattr(dcc, "ngspice", fake)
    delays, others, timing = dcc.sweep(tmp_path, [(-64, -64), (-1, 0), (63, 63)])
    assert sorted(delays) == [-64, -1, 0, 63]
    assert others == {1: (0.3, -0.2), 3: (0.1, -0.2)}
    assert timing["edge_2080"] == (-57.5, 6.0)
    delays, others, timing = dcc.sweep(tmp_path, [(5, 6), (63, 63)])
    assert others == {1: (5.3, -0.2), 3: (0.1, 4.8)}
