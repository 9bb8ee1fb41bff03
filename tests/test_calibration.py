from pathlib import Path

import pytest

import calibration
from run_folder import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def test_slots_before_the_stop_only():
    # ngspice stopped at 16.09 ns, 10 ps before slot 12 (14.9 to 16.1 ns) ended, and printed slot
    # 12's delays again for slots 13 to 15
    text = (CASES / "delay_spread_stopped.log").read_text()
    found = calibration.slot_delays(text, 0, 15)
    assert sorted(found) == list(range(12))
    assert found[0] == pytest.approx((44.4493, 45.132))
    assert found[11] == pytest.approx((282.304, 284.576))
    assert found[11] != found[10]


def test_whole_run_and_half_rate_slots():
    text = "\n".join(f"rise_delay_ps_{code} = {10.0 + code}\nfall_delay_ps_{code} = {20.0 + code}"
                     for code in range(3, 6))
    assert calibration.slot_delays(text, 3, 5) == {3: (13.0, 23.0), 4: (14.0, 24.0), 5: (15.0, 25.0)}
    # A stop at 5.0 ns: at full rate every slot has ended (the last at 4.1 ns); at half rate the
    # slots last 2.4 ns and the second one ends at 5.3 ns
    stopped = text + "\nTimestep too small; time = 5.0e-09, timestep = 1e-24"
    assert sorted(calibration.slot_delays(stopped, 3, 5)) == [3, 4, 5]
    assert sorted(calibration.slot_delays(stopped, 3, 5, rate_half=1)) == [3]


def test_missing_or_garbled_delay_fails():
    with pytest.raises(BenchError):
        calibration.slot_delays("rise_delay_ps_0 = 40.1\n", 0, 0)
    with pytest.raises(BenchError):
        calibration.slot_delays("rise_delay_ps_0 = 40.1\nfall_delay_ps_0 = nan_value\n", 0, 0)


# TRIM CODES FROM THE LOGIC ON THE MODEL

def fake_zq(monkeypatch, codes):
    """calibration.logic_trims with the characterisation, the compile and the model run stood in for;
    returns the calls made to the search."""
    calls = []

    def characterise(folder, parameters):
        parameters.add("rref_ohm", 240.0)
        parameters.add("bridge_vmid_ratio", 0.5)

    def search(binary, parameters, folder, vdd, offset_mv, name):
        calls.append((binary, parameters.name, vdd, offset_mv))
        return dict(codes)
    monkeypatch.setattr(calibration, "zq_characterisation", characterise)
    monkeypatch.setattr(calibration.logic_model, "compile_model", lambda folder: "tb.vvp")
    monkeypatch.setattr(calibration.zq, "logic_search", search)
    return calls


def test_logic_trims_are_the_codes_of_the_zq_scenario(monkeypatch, tmp_path):
    calls = fake_zq(monkeypatch, {"pu_code": 12, "pd_code": 11, "zq_error": 0})
    pu, pd, parameters = calibration.logic_trims(tmp_path, 0.665, 45.0)
    assert (pu, pd) == (12, 11)
    assert calls == [("tb.vvp", "zq_model_parameters.txt", 0.665, 45.0)]
    assert parameters.values == {"rref_ohm": 240.0, "bridge_vmid_ratio": 0.5}
    assert "rref_ohm = 240" in (tmp_path / "zq_model_parameters.txt").read_text()


def test_logic_trims_refuse_a_search_that_ended_in_error(monkeypatch, tmp_path):
    fake_zq(monkeypatch, {"pu_code": 6, "pd_code": 6, "zq_error": 1})
    with pytest.raises(BenchError):
        calibration.logic_trims(tmp_path, 0.7)
