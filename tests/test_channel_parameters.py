import numpy as np
import pytest

import channel_parameters
from channel_parameters import PULSE_START, UI
from model_parameters import Parameters
from run_folder import BenchError

VDD = 0.7


def forced_runs(ohm_rise=50.0, ohm_fall=50.0, rise=(30e-12, 10e-12), fall=(40e-12, 20e-12)):
    """Forced-pad records of a driver whose Thevenin voltage ramps over rise[1] starting rise[0]
    after the mux output's rising crossing at 100 ps, and over fall[1] after its fall at 400 ps."""
    time = np.arange(0, 700e-12, 0.5e-12)
    mux = np.where((time >= 100e-12) & (time < 400e-12), VDD, 0.0)
    up = np.clip((time - 100e-12 - rise[0]) / rise[1], 0, 1)
    down = np.clip((time - 400e-12 - fall[0]) / fall[1], 0, 1)
    thevenin = VDD * up * (1 - down)
    siemens = np.where(time < 250e-12, 1 / ohm_rise, 1 / ohm_fall)
    current = siemens * (thevenin - VDD / 2)
    runs = {"time": time, "mux": mux, "i_low": current + siemens * 0.01, "i_high": current - siemens * 0.01}
    return runs, siemens


def test_thevenin_source_known_answer():
    runs, siemens = forced_runs()
    source = channel_parameters.thevenin(runs, siemens, VDD)
    assert source.ohm == pytest.approx(50.0)
    assert source.edge == pytest.approx(15e-12, rel=0.02)  # linear ramps of 10 and 20 ps
    assert source.rise_delay == pytest.approx(35e-12, abs=0.3e-12)
    assert source.fall_delay == pytest.approx(50e-12, abs=0.3e-12)


def test_thevenin_takes_the_mean_conductance_of_both_edges():
    runs, siemens = forced_runs(ohm_rise=40.0, ohm_fall=60.0)
    source = channel_parameters.thevenin(runs, siemens, VDD)
    assert source.ohm == pytest.approx(1 / ((1 / 40 + 1 / 60) / 2))


def test_thevenin_fails_without_a_full_swing_or_an_edge():
    runs, siemens = forced_runs()
    flat = dict(runs, i_low=runs["i_low"] * 0.2, i_high=runs["i_high"] * 0.2)
    with pytest.raises(BenchError, match="Thevenin voltage"):
        channel_parameters.thevenin(flat, siemens, VDD)
    still = dict(runs, mux=np.zeros_like(runs["mux"]))
    with pytest.raises(BenchError, match="no rise"):
        channel_parameters.thevenin(still, siemens, VDD)
    with pytest.raises(BenchError):
        channel_parameters.thevenin(runs, siemens[:-1], VDD)


def test_on_grid_in_millivolts_from_the_pulse_start():
    time = np.arange(0, 3e-9, 0.5e-12)
    wave = 0.01 + np.where(time > PULSE_START, (time - PULSE_START) * 1e9, 0.0)  # 1 mV a ps after the start
    grid = channel_parameters.on_grid(time, wave, step_ps=4, window_ps=40)
    assert grid.size == 11
    assert grid == pytest.approx(np.arange(0, 41, 4), abs=1e-6)


def test_on_grid_fails_on_a_bad_record_or_step():
    time = np.arange(60e-12, 3e-9, 1e-12)
    with pytest.raises(BenchError, match="no sample before"):
        channel_parameters.on_grid(time, np.zeros_like(time))
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(BenchError, match="does not divide"):
        channel_parameters.on_grid(time, np.zeros_like(time), step_ps=7, window_ps=40)
    with pytest.raises(Exception):
        channel_parameters.on_grid(time[:100], np.zeros(100))


def test_pad_edge_of_a_linear_rise():
    time = np.arange(0, 1e-9, 0.25e-12)
    pad = np.clip((time - PULSE_START) / 20e-12 + 0.5, 0, 1) * 0.35  # 20 ps ramp centred on the start
    middle, rise = channel_parameters.pad_edge(time, pad)
    assert middle == pytest.approx(0, abs=0.3e-12)
    assert rise == pytest.approx(12e-12, abs=0.3e-12)
    with pytest.raises(BenchError):
        channel_parameters.pad_edge(time, -pad)


def test_write_names_and_grid():
    source = channel_parameters.Source(ohm=49.9, edge=12e-12, rise_delay=37e-12, fall_delay=38e-12)
    points = channel_parameters.WINDOW_PS // channel_parameters.GRID_STEP_PS + 1
    pulses = {"victim": np.arange(points, dtype=float), "aggressor_a": np.zeros(points),
              "aggressor_b": -np.ones(points)}
    parameters = Parameters()
    channel_parameters.add_write(parameters, source, pulses, 5e-12, 10e-12, 25e-12)
    values = parameters.values
    assert values["driver_source_ohm"] == 49.9
    assert values["driver_edge_ps"] == pytest.approx(12)
    assert values["driver_fall_delay_ps"] == pytest.approx(38)
    assert values["pulse_write_points_count"] == points
    assert values["pulse_write_ui_ps"] == pytest.approx(UI * 1e12)
    assert values[f"pulse_write_t{2 * channel_parameters.GRID_STEP_PS}ps_mv"] == 2
    assert values["pulse_write_aggressor_b_t0ps_mv"] == -1
    assert values["pulse_write_aggressor_edge_ps"] == pytest.approx(25)
    assert values["pulse_write_peak_ps"] == channel_parameters.WINDOW_PS
