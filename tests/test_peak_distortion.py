import numpy as np
import pytest

import peak_distortion
from run_folder import BenchError

STEP, UI = 5, 125


def shape(start, stop, level, ramp=10, points=101):
    time = np.arange(points) * STEP
    rise = np.clip((time - (start - ramp)) / ramp, 0, 1)
    fall = np.clip(((stop + ramp) - time) / ramp, 0, 1)
    return level * np.minimum(rise, fall)


def test_pre_and_post_cursors_count_by_size():
    pulse = shape(200, 300, 600) + shape(325, 425, 60) + shape(75, 175, -30)
    eye = peak_distortion.worst_eye(pulse, STEP, UI, 300)
    assert eye.main_mv == pytest.approx(600)
    assert eye.isi_mv == pytest.approx(90)
    assert eye.height_mv == pytest.approx(510)
    assert 200 <= eye.instant_ps <= 300


def test_aggressor_delay_moves_its_cursors():
    pulse = shape(100, 200, 600)
    # an aggressor pulse that meets the victim's open window only when it is not delayed
    aggressor = shape(100, 200, -50)
    aligned = peak_distortion.worst_eye(pulse, STEP, UI, 300, aggressors=[aggressor])
    late = peak_distortion.worst_eye(pulse, STEP, UI, 300, aggressors=[aggressor], aggressor_delay_ps=60)
    assert aligned.crosstalk_mv == pytest.approx(50)
    assert aligned.height_mv == pytest.approx(550)
    assert late.height_mv == pytest.approx(600)


def test_offset_narrows_the_window():
    pulse = shape(100, 200, 600)
    plain = peak_distortion.worst_eye(pulse, STEP, UI, 300)
    banded = peak_distortion.worst_eye(pulse, STEP, UI, 300, offset_mv=150)
    # the ramps cross 300 mV 5 ps and 450 mV 7.5 ps inside their feet
    assert plain.width_ui * UI == pytest.approx(110, abs=0.6)
    assert banded.width_ui * UI == pytest.approx(105, abs=0.6)


def test_closed_eye_has_no_width():
    pulse = shape(100, 200, 200) + shape(225, 325, 150)
    eye = peak_distortion.worst_eye(pulse, STEP, UI, 300)
    assert eye.height_mv == pytest.approx(50)
    assert eye.width_ui == 0


@pytest.mark.parametrize("pulse", [[1.0], [0.0, float("nan"), 1.0], [[1.0, 2.0]]])
def test_garbled_pulse_fails(pulse):
    with pytest.raises(BenchError):
        peak_distortion.worst_eye(pulse, STEP, UI, 300)


def test_bad_arguments_fail():
    pulse = shape(100, 200, 600)
    with pytest.raises(BenchError):
        peak_distortion.worst_eye(pulse, 0, UI, 300)
    with pytest.raises(BenchError):
        peak_distortion.worst_eye(pulse, STEP, UI, 300, tap_share=0.6)
    with pytest.raises(BenchError):
        peak_distortion.worst_eye(pulse, STEP, UI, 300, offset_mv=-1)
