import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import budget  # noqa: E402
import duty_conditions  # noqa: E402
import logic_model  # noqa: E402
from run_folder import BenchError  # noqa: E402

STEP = 5
POINTS = 101  # 0 to 500 ps


def shape(time, start, stop, level, ramp=10):
    """level from start to stop, with linear ramps of `ramp` ps outside them."""
    rise = np.clip((time - (start - ramp)) / ramp, 0, 1)
    fall = np.clip(((stop + ramp) - time) / ramp, 0, 1)
    return level * np.minimum(rise, fall)


def values(aggressor=0.0):
    """A main cursor of 600 mV from 100 to 200 ps and a 60 mV post-cursor from 225 to 325 ps."""
    time = np.arange(POINTS) * STEP
    main = shape(time, 100, 200, 600) + shape(time, 225, 325, 60)
    cross = shape(time, 100, 200, aggressor)
    table = {"pulse_write_ui_ps": 125, "pulse_write_step_ps": STEP, "pulse_write_points_count": POINTS,
             "pulse_write_pad_delay_ps": 0.0, "driver_rise_delay_ps": 37.0, "driver_fall_delay_ps": 34.0,
             "pulse_read_ui_ps": 125, "pulse_read_step_ps": STEP, "pulse_read_points_count": POINTS}
    for index, t in enumerate(time):
        table[f"pulse_write_t{t}ps_mv"] = main[index]
        table[f"pulse_read_dq_t{t}ps_mv"] = main[index]
        table[f"pulse_write_aggressor_a_t{t}ps_mv"] = cross[index]
        table[f"pulse_write_aggressor_b_t{t}ps_mv"] = cross[index]
    for code, delay in zip((-2, -1, 0, 1, 2), (0.0, 1.0, 2.0, 3.5, 5.0)):
        table[f"dcc_code{'m' + str(-code) if code < 0 else code}_rise_ps"] = delay
    for code, delay in zip((0, 8, 16), (40.0, 60.0, 76.0)):
        table[f"strobe_full_code{code}_rise_ps"] = delay
    return table


def lines(table, tap_share=0.0):
    return {line.name: line.value for line in budget.budget(table, tap_share)}


def test_known_budget_without_tap_or_crosstalk():
    found = lines(values())
    assert found["supply"] == pytest.approx((600 + 60) * 110 / 125)
    assert found["write_main"] == pytest.approx(600)
    assert found["write_isi"] == pytest.approx(60)
    assert found["write_crosstalk"] == 0
    assert found["write_worst_eye"] == pytest.approx(540)
    # open from where the main cursor crosses vdd/2 = 290.4 mV on its rising to its falling ramp
    assert found["write_worst_eye_width"] == pytest.approx((205.16 - 94.84) / 125, abs=0.01)
    assert found["write_isi_jitter"] == pytest.approx(125 - 110.32, abs=1.0)
    assert found["write_crosstalk_jitter"] == pytest.approx(0, abs=0.6)
    assert found["driver_skew"] == pytest.approx(3.0)
    assert found["phase_trim_residual"] == pytest.approx(0.75)
    assert found["read_worst_eye"] == pytest.approx(540)
    assert found["read_margin"] == pytest.approx(225)
    assert found["read_window"] == pytest.approx(204.41 - 95.59, abs=1.0)
    assert found["strobe_residual"] == pytest.approx(1.25)
    assert found["wake_to_active"] == 16
    assert found["wake_total"] == 24


def test_aggressors_close_the_eye_from_the_right_side():
    below = lines(values(aggressor=-20.0))
    above = lines(values(aggressor=20.0))
    for found in (below, above):
        assert found["write_crosstalk"] == pytest.approx(40)
        assert found["write_worst_eye"] == pytest.approx(500)
    # a negative aggressor pulse pulls the ones down towards vdd/2, so only it narrows the eye
    assert below["write_crosstalk_jitter"] > 1.0
    assert above["write_crosstalk_jitter"] == pytest.approx(0, abs=0.6)


def test_tap_share_lowers_the_main_cursor():
    found = lines(values(), tap_share=0.2)
    # each bit sends 0.8 of its pulse and takes 0.2 of it back one UI later
    assert found["write_main"] == pytest.approx(480)
    assert found["write_isi"] == pytest.approx(abs(0.8 * 60 - 0.2 * 600) + 0.2 * 60)
    assert found["write_worst_eye"] == pytest.approx(480 - 84)


def test_missing_name_fails():
    table = values()
    del table["driver_fall_delay_ps"]
    with pytest.raises(BenchError, match="driver_fall_delay_ps"):
        budget.budget(table)
    table = values()
    del table["pulse_write_t250ps_mv"]
    with pytest.raises(BenchError, match="pulse_write_t250ps_mv"):
        budget.budget(table)


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "model_parameters.txt"
    path.write_text("pulse_write_ui_ps = 125\nthis is not a parameter\n")
    assert budget.main([str(path)]) == 1
    assert "not 'name = value'" in capsys.readouterr().err
    assert budget.main([str(tmp_path / "absent.txt")]) == 1


def test_wake_agrees_with_the_model(tmp_path):
    binary = logic_model.compile_model(tmp_path)
    parameters = Path(__file__).resolve().parent / "cases" / "model_parameters_tt.txt"
    figures, failed = logic_model.run(binary, "wake", parameters, tmp_path / "wake.log",
                                      expected=("wake_read_clocks_full", "wake_read_clocks_half"),
                                      plusargs=duty_conditions.wake_plusargs())
    assert failed == []
    assert figures["wake_read_clocks_full"] == budget.wake_read_clocks()
    assert figures["wake_read_clocks_half"] == budget.wake_read_clocks()
