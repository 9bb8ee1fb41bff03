import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_lane  # noqa: E402
import bench_read  # noqa: E402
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


def test_gate_lands_on_the_phase_grid():
    ui, start = stimulus.UI, stimulus.START
    assert bench_read.on_phase_grid(start + 3.2 * ui, math.floor) == pytest.approx(start + 3 * ui)
    assert bench_read.on_phase_grid(start + 3.2 * ui, math.ceil) == pytest.approx(start + 4 * ui)
    assert bench_read.on_phase_grid(start + 3 * ui, math.ceil) == pytest.approx(start + 3 * ui)
    assert bench_read.on_phase_grid(start + 3 * ui, math.floor) == pytest.approx(start + 3 * ui)


def test_pwl_steps_and_holds():
    line = stimulus.pwl("Va", "a", [(1e-9, 1), (1e-9 + 5e-12, 1), (2e-9, 0)], 0.7)
    assert line == "Va a 0 PWL(0 0 1e-09 0 1.015e-09 0.7 2e-09 0.7 2.015e-09 0)"
