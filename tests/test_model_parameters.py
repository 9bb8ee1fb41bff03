import numpy as np
import pytest

import model_parameters
from measure import MeasureError
from model_parameters import Parameters
from run_folder import BenchError


def record(rise_at=100e-12, fall_at=400e-12, settle=20e-12):
    """A mux output that rises and falls, and a conductance that drops to zero at each crossing
    and climbs back to 1/48 S over `settle`."""
    time = np.arange(0, 700e-12, 1e-12)
    mux = np.where((time >= rise_at) & (time < fall_at), 0.7, 0.0)
    since = np.minimum(np.abs(time - rise_at), np.abs(time - fall_at))
    siemens = np.clip(since / settle, 0, 1) / 48
    return {"time": time, "mux": mux}, siemens


def test_output_conductance_follows_each_edge():
    runs, siemens = record(settle=20e-12)
    parameters = Parameters()
    model_parameters.output_conductance(runs, siemens, parameters, grid_ps=(0, 5, 10, 25))
    values = parameters.values
    assert values["zout_rise_t10ps_siemens"] == pytest.approx(0.5 / 48, rel=0.1)
    assert values["zout_rise_t25ps_siemens"] == pytest.approx(1 / 48)
    assert values["zout_fall_t5ps_siemens"] == pytest.approx(0.25 / 48, rel=0.15)


def test_rise_and_fall_are_not_swapped():
    runs, siemens = record()
    siemens = np.where(runs["time"] > 400e-12, 2 * siemens, siemens)
    parameters = Parameters()
    model_parameters.output_conductance(runs, siemens, parameters, grid_ps=(50,))
    assert parameters.values["zout_rise_t50ps_siemens"] == pytest.approx(1 / 48)
    assert parameters.values["zout_fall_t50ps_siemens"] == pytest.approx(2 / 48)


def test_record_too_short_fails():
    runs, siemens = record(fall_at=650e-12)
    with pytest.raises(BenchError):
        model_parameters.output_conductance(runs, siemens, Parameters(), grid_ps=(0, 100))


def test_repeated_or_bad_values_fail():
    parameters = Parameters()
    parameters.add("leg_pu_700mv_code6_siemens", 1 / 240)
    with pytest.raises(BenchError):
        parameters.add("leg_pu_700mv_code6_siemens", 1 / 240)
    with pytest.raises(BenchError):
        parameters.add("detector_gain", float("nan"))
    with pytest.raises(BenchError):
        parameters.add("Bad Name", 1.0)
    with pytest.raises(BenchError):
        parameters.add("detector_gain", "high")


def test_written_file_reads_back(tmp_path):
    parameters = Parameters()
    parameters.add("strobe_full_code0_rise_ps", 36.36)
    parameters.add("comparator_flip_tap_chop0_code", 27)
    path = tmp_path / "model_parameters.txt"
    parameters.write(path, "tt")
    assert model_parameters.read(path) == {"strobe_full_code0_rise_ps": 36.36, "comparator_flip_tap_chop0_code": 27}


@pytest.mark.parametrize("text", ["", "# only a comment\n", "gain 0.5\n", "gain = fast\n", "gain = 1\ngain = 2\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "model_parameters.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model_parameters.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_parameters.read(tmp_path / "model_parameters.txt")


def bridge_log(supply=0.7, bottom=71.5, top=71.5, vmid_shift=0.0, skip=None):
    """A bridge_taps.sp log of a ladder with the given end sections, in units of one step."""
    total = bottom + 32 + top
    lines = [f"supply_v = {supply}"]
    for code in range(33):
        if code != skip:
            lines.append(f"vref_code{code} = {supply * (bottom + code) / total:.9f}")
        lines.append(f"vmid_code{code} = {supply * (bottom + 16) / total + (vmid_shift if code == 20 else 0):.9f}")
    return "\n".join(lines) + "\n"


def test_bridge_ratios_of_the_ideal_ladder():
    parameters = Parameters()
    taps, vmid = model_parameters.bridge_ratios(bridge_log(), parameters)
    assert parameters.values["bridge_tap0_ratio"] == pytest.approx(0.5 - 16 / 175, abs=1e-8)
    assert parameters.values["bridge_tap32_ratio"] == pytest.approx(0.5 + 16 / 175, abs=1e-8)
    assert parameters.values["bridge_vmid_ratio"] == pytest.approx(0.5, abs=1e-8)
    assert len(taps) == 33 and vmid == parameters.values["bridge_vmid_ratio"]


def test_bridge_ratios_of_a_short_bottom_section():
    parameters = Parameters()
    model_parameters.bridge_ratios(bridge_log(supply=0.665, bottom=61.5), parameters)
    assert parameters.values["bridge_tap0_ratio"] == pytest.approx(61.5 / 165, abs=1e-8)
    assert parameters.values["bridge_tap17_ratio"] == pytest.approx(78.5 / 165, abs=1e-8)
    assert parameters.values["bridge_vmid_ratio"] == pytest.approx(77.5 / 165, abs=1e-8)


@pytest.mark.parametrize("text", [bridge_log(skip=7), bridge_log(vmid_shift=0.2e-3),
                                  bridge_log().replace("vref_code3 = ", "vref_code3 = 0.9 #"),
                                  bridge_log().replace("supply_v = 0.7", "supply_v = 0"), ""])
def test_bridge_ratios_missing_falling_or_garbled_fail(text):
    with pytest.raises(BenchError):
        model_parameters.bridge_ratios(text, Parameters())


def test_residual_at_zero_is_one_run_at_chop_0(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(model_parameters, "offset_flip", lambda folder, dvt, chop: calls.append((dvt, chop)) or 2.04)
    parameters = Parameters()
    assert model_parameters.comparator_residual_at_zero(tmp_path, parameters) == 2.04
    assert calls == [(0.0, 0)] and parameters.values["comparator_residual_mv"] == 2.04


def test_phase_trim_names_negative_codes():
    parameters = Parameters()
    model_parameters.phase_trim({-64: (-27.0, -26.5), 0: (0.1, 0.2), 63: (28.0, 27.5)}, parameters)
    assert parameters.values["dcc_codem64_rise_ps"] == -27.0
    assert parameters.values["dcc_code63_fall_ps"] == 27.5
    assert parameters.values["dcc_code0_rise_ps"] == pytest.approx(0.1)


def test_phase_trim_without_code_zero_fails():
    with pytest.raises(BenchError):
        model_parameters.phase_trim({-64: (-27.0, -26.5), 63: (28.0, 27.5), 1: (0.4, 0.4)}, Parameters())


def test_detector_gain_must_be_positive():
    parameters = Parameters()
    model_parameters.detector(7.01, parameters)
    assert parameters.values["detector_gain_mv_per_pct"] == 7.01
    with pytest.raises(BenchError):
        model_parameters.detector(-7.01, Parameters())


def test_reference_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text("* ss\n.param vdd=0.665\n.param rref=242.4\n.param cwire=1.5e-16\n")
    parameters = Parameters()
    model_parameters.reference(tmp_path, parameters)
    assert parameters.values["rref_ohm"] == 242.4


@pytest.mark.parametrize("text", ["* tt\n.param vdd=0.7\n", ".param rref=240.0\n.param rref=242.4\n",
                                  ".param rref={240*rspread}\n", ".param rref=2.4\n"])
def test_reference_missing_or_garbled_fails(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(BenchError):
        model_parameters.reference(tmp_path, Parameters())


@pytest.mark.parametrize("probes", [{0.045: -43.158, -0.045: 47.642}, {-0.045: 47.642, 0.045: -43.158}])
def test_comparator_residual_is_the_flip_at_zero_mismatch(probes):
    parameters = Parameters()
    model_parameters.comparator_residual(probes, parameters)
    assert parameters.values["comparator_residual_mv"] == pytest.approx(2.242, abs=1e-6)


@pytest.mark.parametrize("probes", [{0.045: -43.158}, {0.02: 25.0, 0.045: -43.158}])
def test_comparator_residual_needs_two_probes_around_zero(probes):
    with pytest.raises(BenchError):
        model_parameters.comparator_residual(probes, Parameters())


def settling(time, slow=15e-9, fast=None, start=0.0, final=0.35):
    """A step from start to final through a pole at slow, and one at fast if given."""
    if fast is None:
        shape = np.exp(-time / slow)
    else:
        shape = (slow * np.exp(-time / slow) - fast * np.exp(-time / fast)) / (slow - fast)
    return final + (start - final) * shape


def test_time_constant_of_one_pole():
    time = np.arange(0, 300e-9, 1e-9)
    assert model_parameters.time_constant_ns(time, settling(time)) == pytest.approx(15.0, rel=1e-3)
    longer = np.arange(0, 600e-9, 1e-9)
    assert model_parameters.time_constant_ns(longer, settling(longer, 30e-9)) == pytest.approx(30.0, rel=1e-3)


def test_time_constant_follows_the_slow_pole_either_way():
    time = np.arange(0, 300e-9, 1e-9)
    rising = settling(time, 17e-9, 3e-9)
    falling = settling(time, 17e-9, 3e-9, start=0.35, final=0.30)
    assert model_parameters.time_constant_ns(time, rising) == pytest.approx(17.0, rel=0.02)
    assert model_parameters.time_constant_ns(time, falling) == pytest.approx(17.0, rel=0.02)


def test_time_constant_without_a_step_or_tail_fails():
    time = np.arange(0, 300e-9, 1e-9)
    with pytest.raises(MeasureError):
        model_parameters.time_constant_ns(time, np.full_like(time, 0.35))
    with pytest.raises(MeasureError):
        model_parameters.time_constant_ns(time[:8], settling(time[:8]))
    # a step that is over within a few samples leaves no tail to fit
    with pytest.raises(MeasureError):
        model_parameters.time_constant_ns(time, settling(time, 1e-9))
    with pytest.raises(MeasureError):
        model_parameters.time_constant_ns(time, np.where(time > 0, np.nan, 0.0))


def test_detector_time_constant_from_its_record(tmp_path):
    time = np.arange(0, 300e-9, 1e-9)
    rows = ["time v(avg)"] + [f"{moment:.6e} {value:.9e}" for moment, value in zip(time, settling(time, 16e-9))]
    (tmp_path / "duty_detector_tran.txt").write_text("\n".join(rows) + "\n")
    parameters = Parameters()
    model_parameters.detector_time_constant(tmp_path, parameters)
    assert parameters.values["detector_time_constant_ns"] == pytest.approx(16.0, rel=1e-3)
    (tmp_path / "duty_detector_tran.txt").write_text("time v(out)\n0 0\n1e-9 0.1\n2e-9 0.2\n")
    with pytest.raises(MeasureError):
        model_parameters.detector_time_constant(tmp_path, Parameters())


# COMPARATOR AT CHOP 1

def with_residual(value=2.24):
    parameters = Parameters()
    parameters.add("comparator_residual_mv", value)
    return parameters


def test_chop1_flips_known_answer():
    parameters = with_residual()
    beyond = model_parameters.comparator_chop1({"pos": -41.33, "neg": 50.43}, parameters)
    assert parameters.values["comparator_flip_chop1_pos_mv"] == -41.33
    assert parameters.values["comparator_flip_chop1_neg_mv"] == 50.43
    # the mirrors are 2 * 2.24 - 45 = -40.52 and 2 * 2.24 + 45 = 49.48, so both lie farther out
    assert beyond["pos"] == pytest.approx(0.81)
    assert beyond["neg"] == pytest.approx(0.95)


def test_chop1_flip_inside_the_mirror_is_negative():
    beyond = model_parameters.comparator_chop1({"pos": -40.0, "neg": 49.0}, with_residual())
    assert beyond["pos"] == pytest.approx(-0.52)
    assert beyond["neg"] == pytest.approx(-0.48)


@pytest.mark.parametrize("flips", [{"pos": 50.43, "neg": -41.33},   # signs swapped
                                   {"pos": -82.66, "neg": 100.86},  # twice the offset
                                   {"pos": -41.33},                 # a sign missing
                                   {"pos": -41.33, "neg": 50.43, "zero": 2.2}])
def test_chop1_flips_swapped_scaled_or_missing_fail(flips):
    with pytest.raises(BenchError):
        model_parameters.comparator_chop1(flips, with_residual())


def test_chop1_flips_need_the_residual_first():
    with pytest.raises(BenchError):
        model_parameters.comparator_chop1({"pos": -41.33, "neg": 50.43}, Parameters())


# BRIDGE SETTLING

def test_bridge_settling_writes_the_worst_share(monkeypatch, tmp_path, capsys):
    up = model_parameters.bridge_settle.Change(3, 29, 0, 1, 98.8, -0.013, 0.013 / 98.8)
    down = model_parameters.bridge_settle.Change(29, 3, 1, 0, -98.8, 0.02, 0.02 / 98.8)
    monkeypatch.setattr(model_parameters.bridge_settle, "measure", lambda folder, vdd, flop: [up, down])
    parameters = Parameters()
    share = model_parameters.bridge_settling(tmp_path, 0.665, {}, parameters)
    assert share == pytest.approx(0.02 / 98.8)
    assert parameters.values["bridge_settle_share"] == share
    assert "bridge_settle_share = 0.000202" in capsys.readouterr().out
