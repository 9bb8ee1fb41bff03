import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_lane  # noqa: E402
import stimulus  # noqa: E402
from run_folder import BenchError  # noqa: E402


def test_deemphasis_setting(monkeypatch):
    monkeypatch.delenv("TOLZQ_DEEMPHASIS", raising=False)
    assert bench_lane.deemphasis() == bench_lane.DEEMPHASIS
    monkeypatch.setenv("TOLZQ_DEEMPHASIS", "1")
    assert bench_lane.deemphasis() == 1
    monkeypatch.setenv("TOLZQ_DEEMPHASIS", "on")
    with pytest.raises(BenchError):
        bench_lane.deemphasis()


def test_pwl_steps_and_holds():
    line = stimulus.pwl("Va", "a", [(1e-9, 1), (1e-9 + 5e-12, 1), (2e-9, 0)], 0.7)
    assert line == "Va a 0 PWL(0 0 1e-09 0 1.015e-09 0.7 2e-09 0.7 2.015e-09 0)"


def test_phase_codes_in_twos_complement():
    lines = stimulus.phase_codes(0.7, (5, -1, -64))
    levels = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert len(lines) == 63
    high = lambda name: levels[f"V{name}_level"].endswith(" 0.7)")
    assert [high(f"p1c{bit}") for bit in range(7)] == [True, False, True, False, False, False, False]
    assert all(high(f"p2c{bit}") for bit in range(7))
    assert [high(f"p3c{bit}") for bit in range(7)] == [False] * 6 + [True]
    zero = [line for line in stimulus.phase_codes(0.7) if line.startswith("V")]
    assert len(zero) == 21 and all(line.endswith(" 0)") for line in zero)


def test_phase_codes_out_of_range_fail():
    for codes in [(64, 0, 0), (0, -65, 0), (0, 0), (0, 0, 1.5)]:
        with pytest.raises(ValueError):
            stimulus.phase_codes(0.7, codes)
