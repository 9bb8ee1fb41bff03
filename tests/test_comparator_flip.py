import math

import pytest

import comparator_flip
from run_folder import BenchError


def test_deck_sets_the_tap_bits_and_the_search():
    text = comparator_flip.deck_text(-0.0430485, 1, 27, -42.6)
    assert text.endswith(".param dvt=-0.0430485 chop=1 guess_mv=-42.6 window_mv=6 decisions=11 path=1 largest=5e-12\n"
                         ".param tap_s0=1 tap_s1=1 tap_s2=0 tap_s3=1 tap_s4=1 tap_s5=0\n.end\n")
    assert text.count("\n.end\n") == 1
    assert ".param tap_s0=0 tap_s1=0 tap_s2=1 tap_s3=0 tap_s4=0 tap_s5=0" in comparator_flip.deck_text(0.0, 0, 4, 1.5)
    assert "decisions=11 path=0 largest=5e-12\n" in comparator_flip.deck_text(0.0, 0, 4, 1.5, "vmid")
    assert "decisions=11 path=2 largest=5e-12\n" in comparator_flip.deck_text(0.0, 0, 4, 1.5, "zqd")


@pytest.mark.parametrize("arguments", [(0.0, 2, 16, 1.0), (0.0, 0, 33, 1.0), (0.0, 0, -1, 1.0),
                                       (math.nan, 0, 16, 1.0), (0.0, 0, 16, math.inf), (0.0, 0, 16, 1.0, "avg")])
def test_deck_refuses_a_run_that_is_no_flip(arguments):
    with pytest.raises(BenchError):
        comparator_flip.deck_text(*arguments)


def test_deck_refuses_a_window_that_resolves_nothing():
    with pytest.raises(BenchError):
        comparator_flip.deck_text(0.0, 0, 16, 1.0, window_mv=0.0)
    with pytest.raises(BenchError):
        comparator_flip.deck_text(0.0, 0, 16, 1.0, decisions=2)


def test_flip_from_a_log():
    assert comparator_flip.flip_from_log("flip_mv = -41.4716\nflip_step_mv = 0.008\n") == pytest.approx(-41.4716)


@pytest.mark.parametrize("text", ["flip_mv = -41.47\nflip_step_mv = 0.4\n", "flip_mv = -41.47\n",
                                  "flip_mv = -41.47\nflip_step_mv = 0\n", "flip_step_mv = 0.008\n",
                                  "error: the flip lies outside the window around the guess\n",
                                  "flip_mv = -41.47\nflip_step_mv = 0.008\nerror: no input at decision 3\n"])
def test_wide_missing_or_failed_flip_fails(text):
    with pytest.raises(BenchError):
        comparator_flip.flip_from_log(text)


# 4 mV taps at 0.70 V, 3.8 mV at 0.665 V
@pytest.mark.parametrize("flip_mv, vdd, tap", [(44.97, 0.70, 5), (-42.45, 0.70, 27), (-45.03, 0.70, 28),
                                               (48.62, 0.70, 4), (45.0, 0.665, 5), (44.0, 0.70, 5), (-44.0, 0.70, 27)])
def test_flip_tap_known_answer(flip_mv, vdd, tap):
    assert comparator_flip.flip_tap(flip_mv, vdd) == tap


@pytest.mark.parametrize("flip_mv", [1.5, 3.9, 0.0, 70.0, -70.0])
def test_flip_tap_at_the_middle_or_the_ends_fails(flip_mv):
    with pytest.raises(BenchError):
        comparator_flip.flip_tap(flip_mv, 0.70)


def test_pairs_run_both_phases_at_both_taps_of_each_sign(monkeypatch):
    found = {(-0.043, 0, 16, "zq"): 44.9, (-0.043, 0, 5, "zq"): 44.5, (-0.043, 1, 16, "zq"): -42.4,
             (-0.043, 1, 27, "zq"): -41.5, (0.046, 0, 16, "zq"): -45.1, (0.046, 0, 28, "zq"): -44.3,
             (0.046, 1, 16, "zq"): 48.6, (0.046, 1, 4, "zq"): 48.3, (-0.043, 0, 5, "vmid"): 45.4,
             (-0.043, 1, 27, "vmid"): -40.8, (0.046, 0, 28, "vmid"): -43.8, (0.046, 1, 4, "vmid"): 49.0}
    monkeypatch.setattr(comparator_flip, "flip", lambda folder, dvt, chop, tap, guess, path: found[(dvt, chop, tap, path)])
    pairs = comparator_flip.pairs("folder", {"pos": (-0.043, 45.0), "neg": (0.046, -45.0)}, 1.5, 0.70)
    assert pairs["pos"] == {"chop0_mv": 44.9, "tap_chop0": 5, "at_tap_chop0_mv": 44.5, "vmid_chop0_mv": 45.4,
                            "chop1_mv": -42.4, "tap_chop1": 27, "at_tap_chop1_mv": -41.5, "vmid_chop1_mv": -40.8}
    assert pairs["neg"] == {"chop0_mv": -45.1, "tap_chop0": 28, "at_tap_chop0_mv": -44.3, "vmid_chop0_mv": -43.8,
                            "chop1_mv": 48.6, "tap_chop1": 4, "at_tap_chop1_mv": 48.3, "vmid_chop1_mv": 49.0}


def test_zero_runs_both_phases_on_both_paths_with_no_mismatch(monkeypatch):
    calls = []

    def flip(folder, dvt, chop, tap, guess, path):
        calls.append((dvt, tap, guess))
        return {("zq", 0): 1.48, ("zq", 1): 1.49, ("vmid", 0): 2.23, ("vmid", 1): 2.21}[(path, chop)]
    monkeypatch.setattr(comparator_flip, "flip", flip)
    assert comparator_flip.zero("folder", 1.5) == {"zq_chop0_mv": 1.48, "zq_chop1_mv": 1.49,
                                                   "vmid_chop0_mv": 2.23, "vmid_chop1_mv": 2.21}
    assert set(calls) == {(0.0, 16, 1.5)}


def fake_ngspice(logs, calls):
    def run(folder, deck, log, arguments=()):
        text = logs.pop(0)
        calls.append((deck, (folder / deck).read_text()))
        (folder / log).write_text(text)
        if "rror" in text or "too small" in text:
            raise BenchError(f"{deck}: ngspice failed")
        return text
    return run


STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 8.5e-09\n"
GOOD = "flip_mv = 48.32\nflip_step_mv = 0.006\n"


def test_a_stopped_flip_is_made_again_with_a_finer_step(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(comparator_flip, "ngspice", fake_ngspice([STOPPED, GOOD], calls))
    assert comparator_flip.flip(tmp_path, 0.046, 1, 5, 48.3, "vmid") == pytest.approx(48.32)
    assert "largest=5e-12" in calls[0][1] and "largest=2.5e-12" in calls[1][1]
    assert calls[1][0] == "comparator_flip_vmid_p46000uv_chop1_tap5_fine.sp"


@pytest.mark.parametrize("logs", [[STOPPED, STOPPED], ["error: the flip lies outside the window around the guess\n"]])
def test_a_flip_stopped_twice_or_failed_otherwise_fails(tmp_path, monkeypatch, logs):
    calls = []
    monkeypatch.setattr(comparator_flip, "ngspice", fake_ngspice(list(logs), calls))
    with pytest.raises(BenchError):
        comparator_flip.flip(tmp_path, 0.046, 1, 5, 48.3)
    assert len(calls) == len(logs)
