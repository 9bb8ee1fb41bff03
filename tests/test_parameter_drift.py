import pytest

import model_parameters
from parameter_drift import drift, family
from run_folder import BenchError

COMMITTED = {"leg_pu_700mv_code0_siemens": 0.004, "leg_pu_700mv_code15_siemens": 0.008,
             "slicer_aperture_ps": 10.0, "pulse_write_t0ps_mv": 0.0, "pulse_write_t5ps_mv": 400.0}


def test_family_joins_codes_and_times():
    assert family("leg_pu_700mv_code15_siemens") == family("leg_pu_665mv_code0_siemens")
    assert family("pulse_write_t5ps_mv") == "pulse_write_tNps_mv"


def test_same_values_give_no_drift():
    assert drift(dict(COMMITTED), COMMITTED) == (0.0, "leg_pu_700mv_code0_siemens", [], [])


def test_drift_is_a_share_of_the_family_full_scale():
    measured = dict(COMMITTED, leg_pu_700mv_code0_siemens=0.0042)
    pct, name, _, _ = drift(measured, COMMITTED)
    assert name == "leg_pu_700mv_code0_siemens"
    assert pct == pytest.approx(2.5)


def test_a_near_zero_point_is_judged_against_its_family():
    measured = dict(COMMITTED, pulse_write_t0ps_mv=2.0)
    pct, name, _, _ = drift(measured, COMMITTED)
    assert name == "pulse_write_t0ps_mv"
    assert pct == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(1.0, 11.0), (11.0, 1.0)])
def test_the_larger_drift_wins_in_either_order(first, second):
    measured = dict(COMMITTED, slicer_aperture_ps=COMMITTED["slicer_aperture_ps"] * (1 + first / 100),
                    pulse_write_t5ps_mv=400.0 * (1 + second / 100))
    pct, name, _, _ = drift(measured, COMMITTED)
    assert pct == pytest.approx(max(first, second))
    assert name == ("slicer_aperture_ps" if first > second else "pulse_write_t5ps_mv")


def test_missing_and_extra_names_are_listed():
    measured = dict(COMMITTED)
    del measured["slicer_aperture_ps"]
    measured["rref_ohm"] = 240.0
    _, _, missing, extra = drift(measured, COMMITTED)
    assert missing == ["slicer_aperture_ps"]
    assert extra == ["rref_ohm"]


def test_empty_or_disjoint_sets_fail():
    with pytest.raises(BenchError):
        drift({}, COMMITTED)
    with pytest.raises(BenchError):
        drift({"rref_ohm": 240.0}, COMMITTED)


def test_a_garbled_committed_file_fails(tmp_path):
    path = tmp_path / "model_parameters_tt.txt"
    path.write_text("leg_pu_700mv_code0_siemens = 0.004\nslicer_aperture_ps = ten\n")
    with pytest.raises(BenchError):
        model_parameters.read(path)
