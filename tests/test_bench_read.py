import pytest

import bench_read
import model_parameters
from run_folder import BenchError

SLICER_LOG = "tcq_rise_250mv_ps = 24.9358\naperture_ps = 10.8398\naperture_centre_ps = 9.49158\n"


def test_slicer_aperture_known_answer(monkeypatch, tmp_path):
    monkeypatch.setattr(bench_read, "ngspice", lambda folder, deck, log: SLICER_LOG)
    parameters = model_parameters.Parameters()
    bench_read.slicer_aperture(tmp_path, parameters)
    assert parameters.values == {"slicer_aperture_ps": pytest.approx(10.8398),
                                 "slicer_aperture_centre_ps": pytest.approx(9.49158)}


@pytest.mark.parametrize("text", ["aperture_ps = 10.8\n", "aperture_ps = -3\naperture_centre_ps = 1\n",
                                  "aperture_ps = 80\naperture_centre_ps = 1\n",
                                  "aperture_ps = ten\naperture_centre_ps = 1\n"])
def test_slicer_aperture_bad_log_fails(monkeypatch, tmp_path, text):
    monkeypatch.setattr(bench_read, "ngspice", lambda folder, deck, log: text)
    with pytest.raises(BenchError):
        bench_read.slicer_aperture(tmp_path, model_parameters.Parameters())


def fake_characterisation(monkeypatch):
    monkeypatch.setattr(bench_read.channel_parameters, "read_pulses",
                        lambda folder: {"dq": [0.0, 350.0, 0.0], "dqs": [0.0, 340.0, 0.0]})
    monkeypatch.setattr(bench_read.calibration, "strobe_spread", lambda folder: {0: (44.0, 45.0), 127: (386.0, 388.0)})
    monkeypatch.setattr(bench_read, "ngspice", lambda folder, deck, log: SLICER_LOG)


def test_own_figures_replace_the_base(monkeypatch, tmp_path):
    fake_characterisation(monkeypatch)
    base = tmp_path / "base.txt"
    base.write_text("# base\nleg_pu_700mv_code6_siemens = 0.004\nstrobe_full_code0_rise_ps = 38.3\n"
                    "strobe_full_code5_rise_ps = 50\nstrobe_half_code0_rise_ps = 43.5\nslicer_aperture_ps = 99\n")
    path = tmp_path / "model_parameters.txt"
    bench_read.model_figures(tmp_path, path, base)
    values = model_parameters.read(path)
    assert values["leg_pu_700mv_code6_siemens"] == 0.004
    assert values["strobe_half_code0_rise_ps"] == 43.5
    assert values["strobe_full_code0_rise_ps"] == 44.0
    assert values["strobe_full_code127_fall_ps"] == 388.0
    assert "strobe_full_code5_rise_ps" not in values
    assert values["slicer_aperture_ps"] == pytest.approx(10.8398)
    assert values["pulse_read_dqs_t4ps_mv"] == 340.0
    assert "read bench" in path.read_text().split("\n")[1]


def test_missing_base_fails(monkeypatch, tmp_path):
    fake_characterisation(monkeypatch)
    with pytest.raises(BenchError):
        bench_read.model_figures(tmp_path, tmp_path / "model_parameters.txt", tmp_path / "none.txt")


def fake_model(monkeypatch, figures, failures=()):
    monkeypatch.setattr(bench_read.logic_model, "compile_model", lambda folder: folder / "binary")
    monkeypatch.setattr(bench_read.logic_model, "run", lambda *arguments: (figures, list(failures)))


GOOD = {"delay_code_full": 9.0, "gate_full": 8.0, "align_full": 0.0, "read_error": 0.0}


def test_trained_codes(monkeypatch, tmp_path, capsys):
    fake_model(monkeypatch, GOOD)
    assert bench_read.trained(tmp_path, 0.7, tmp_path / "parameters.txt") == (9, 8)
    printed = capsys.readouterr().out
    assert "delay_code = 9" in printed and "gate_ui = 8" in printed


@pytest.mark.parametrize("figures, failures", [(GOOD | {"read_error": 1.0}, ()),
                                               (GOOD, ("power_up: read_error is set",))])
def test_failed_training_fails(monkeypatch, tmp_path, figures, failures):
    fake_model(monkeypatch, figures, failures)
    with pytest.raises(BenchError):
        bench_read.trained(tmp_path, 0.7, tmp_path / "parameters.txt")
