from pathlib import Path

import pytest

import comparator
from run_folder import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def test_flip_from_a_log():
    assert comparator.flip_from_log((CASES / "comparator_offset.log").read_text()) == pytest.approx(-27.9583)


def test_flip_takes_the_last_value_printed():
    assert comparator.flip_from_log("flip_mv = 1.5\nflip_mv = -2.25\n") == pytest.approx(-2.25)


def test_missing_flip_fails():
    with pytest.raises(BenchError):
        comparator.flip_from_log("flip_step_mv = 0.4\n")


def test_garbled_flip_fails():
    for text in ("flip_mv = abc\n", "flip_mv = nan\n", "flip_mv = \n"):
        with pytest.raises(BenchError):
            comparator.flip_from_log(text)


def test_error_line_fails():
    with pytest.raises(BenchError):
        comparator.flip_from_log((CASES / "comparator_offset_no_flip.log").read_text())


def test_error_line_fails_even_with_a_value():
    with pytest.raises(BenchError):
        comparator.flip_from_log("flip_mv = 3.0\nerror: no flip in the ramp\n")


def test_line_known_answer():
    slope, zero = comparator.line((-0.045, 47.0), (0.045, -43.0))
    assert slope == pytest.approx(-1.0)
    assert zero == pytest.approx(2.0)


def test_line_either_order_and_sign():
    assert comparator.line((0.045, -43.0), (-0.045, 47.0)) == pytest.approx((-1.0, 2.0))
    assert comparator.line((-0.045, -43.0), (0.045, 47.0)) == pytest.approx((1.0, 2.0))


def test_line_needs_two_dvt_and_a_slope():
    with pytest.raises(BenchError):
        comparator.line((0.01, 5.0), (0.01, 6.0))
    with pytest.raises(BenchError):
        comparator.line((-0.045, 2.0), (0.045, 2.001))


def test_dvt_for_targets():
    assert comparator.dvt_for(45.0, -1.0, 2.0) == pytest.approx(-0.043)
    assert comparator.dvt_for(-45.0, -1.0, 2.0) == pytest.approx(0.047)
    assert comparator.dvt_for(45.0, -0.5, 0.0) == pytest.approx(-0.090)


def runs(slope0, slope1, zero=2.0, step=0.045):
    return {(dvt, chop): zero + slope * dvt * 1e3
            for chop, slope in ((0, slope0), (1, slope1)) for dvt in (-step, 0.0, step)}


def test_chop_ratios_known_answer():
    assert comparator.chop_ratios(runs(-1.0, 0.98), 0.045) == pytest.approx([-1.0, 0.98])


def test_chop_ratios_refuse_a_chop_that_does_not_swap():
    with pytest.raises(BenchError):
        comparator.chop_ratios(runs(-1.0, -1.0), 0.045)


def test_chop_ratios_need_every_run():
    offsets = runs(-1.0, 1.0)
    del offsets[(0.045, 1)]
    with pytest.raises(KeyError):
        comparator.chop_ratios(offsets, 0.045)


def test_targets_interpolate_and_check(tmp_path, monkeypatch):
    def fake(folder, dvt, chop):
        assert chop == 0
        return 2.0 - 1.0 * dvt * 1e3
    monkeypatch.setattr(comparator, "flip", fake)
    ratio, dvt_pos, dvt_neg, offset_pos, offset_neg, probes = comparator.targets(tmp_path)
    assert ratio == pytest.approx(-1.0)
    assert dvt_pos == pytest.approx(-0.043)
    assert dvt_neg == pytest.approx(0.047)
    assert offset_pos == pytest.approx(45.0)
    assert offset_neg == pytest.approx(-45.0)
    assert set(probes) == {0.045, -0.045}


def test_deck_text_appends_the_run_line():
    text = comparator.deck_text(-0.043, 1)
    assert text.splitlines()[0].startswith("tolzq comparator")
    assert text.rstrip().endswith(".param dvt=-0.043 chop=1\n.end")


def test_deck_text_refuses_a_bad_run():
    with pytest.raises(BenchError):
        comparator.deck_text(0.01, 2)
    with pytest.raises(BenchError):
        comparator.deck_text(float("nan"), 0)


def test_chop1_flips_run_chop_1_at_each_sign(tmp_path, monkeypatch):
    calls = []

    def fake(folder, dvt, chop):
        calls.append((dvt, chop))
        return 2.0 + 1.02 * dvt * 1e3
    monkeypatch.setattr(comparator, "flip", fake)
    found = comparator.chop1_flips(tmp_path, {"pos": -0.043, "neg": 0.047})
    assert found == pytest.approx({"pos": 2.0 - 43.86, "neg": 2.0 + 47.94})
    assert sorted(calls) == [(-0.043, 1), (0.047, 1)]
