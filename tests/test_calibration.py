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
