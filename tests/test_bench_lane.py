import pytest

import bench_lane
from run_folder import BenchError

LINES = [".param tstop=2.48e-08 tstep=3e-12", "Vclk clk 0 0"]


def stand_in(monkeypatch, outcomes):
    calls = []

    def ngspice(folder, deck, log, arguments=()):
        calls.append((log, (folder / "stimulus.spice").read_text().split("\n")[0]))
        outcome = outcomes[len(calls) - 1]
        if outcome:
            raise BenchError(f"{deck}: ngspice failed ({outcome}); see {folder / log}")
        return ""
    monkeypatch.setattr(bench_lane, "ngspice", ngspice)
    return calls


def test_lane_runs_once_at_its_step(tmp_path, monkeypatch):
    calls = stand_in(monkeypatch, [None])
    assert bench_lane.simulate(tmp_path, LINES, 2.48e-08) == 3e-12
    assert calls == [("lane.log", ".param tstop=2.48e-08 tstep=3e-12")]


def test_lane_retries_a_timestep_stop_at_two_ps(tmp_path, monkeypatch):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 9.32626e-09, timestep = 3.75e-24"
    calls = stand_in(monkeypatch, [stop, None])
    assert bench_lane.simulate(tmp_path, LINES, 2.48e-08) == 2e-12
    assert calls[1] == ("lane_retry.log", ".param tstop=2.48e-08 tstep=2e-12")
    assert (tmp_path / "stimulus.spice").read_text().split("\n")[1] == "Vclk clk 0 0"


def test_lane_other_failures_are_not_retried(tmp_path, monkeypatch):
    calls = stand_in(monkeypatch, ["Error: unknown subckt: tx_mux4", None])
    with pytest.raises(BenchError, match="unknown subckt"):
        bench_lane.simulate(tmp_path, LINES, 2.48e-08)
    assert len(calls) == 1


def test_lane_a_second_stop_fails(tmp_path, monkeypatch):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 9.3e-09"
    stand_in(monkeypatch, [stop, stop])
    with pytest.raises(BenchError, match="Timestep too small"):
        bench_lane.simulate(tmp_path, LINES, 2.48e-08)
