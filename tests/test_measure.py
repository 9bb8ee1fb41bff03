from pathlib import Path

import numpy as np
import pytest

import measure
import prbs
from measure import MeasureError

CASES = Path(__file__).parent / "cases"

UI = 125e-12
EDGE = 30e-12
LOW, HIGH = 0.05, 0.65
VREF = 0.35
START = 200e-12
PHASE_STEP = UI / 64


def nrz(bits, jitter=0.0, delay=0.0):
    """Trapezoid NRZ on an uneven grid, edges centred on the bit boundaries."""
    level = {0: LOW, 1: HIGH}
    corners_time, corners_value = [0.0], [level[bits[0]]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = START + k * UI + delay + (jitter if k % 2 else -jitter)
            corners_time += [centre - EDGE / 2, centre + EDGE / 2]
            corners_value += [level[bits[k - 1]], level[bits[k]]]
    end = START + (len(bits) + 2) * UI + delay
    corners_time.append(end)
    corners_value.append(level[bits[-1]])

    rng = np.random.default_rng(11)
    grid = np.cumsum(rng.uniform(0.3e-12, 2e-12, int(end / 0.3e-12)))
    grid = np.unique(np.concatenate([[0.0], grid[grid < end], corners_time]))
    return grid, np.interp(grid, corners_time, corners_value)


def balanced_bits():
    half = prbs.prbs7(32, prbs.VICTIM_SEED)
    return half + [1 - bit for bit in half]


# WRDATA FILES

def test_read_ngspice_sample():
    waves = measure.read_wrdata(CASES / "wrdata_tiny.txt", ["v(b)", "V(A)", "i(vdd_dq)"])
    assert set(waves) == {"time", "v(b)", "V(A)", "i(vdd_dq)"}
    assert len(waves["time"]) == 120
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(100e-12)
    assert np.all(np.diff(waves["time"]) > 0)
    assert np.allclose(waves["V(A)"], 0.7 * 1000 / 1100)
    assert np.allclose(waves["i(vdd_dq)"], -0.7 / 1100)


def test_sample_crossings_and_energy():
    waves = measure.read_wrdata(CASES / "wrdata_tiny.txt", ["v(b)", "i(vdd_dq)"])
    time, node = waves["time"], waves["v(b)"]

    # 20 ps ramp from 20 ps, 0.5 ps source RC
    assert measure.crossings(time, node, 0.35, "rise") == pytest.approx([30.5e-12], abs=0.2e-12)
    assert measure.crossings(time, node, 0.35, "fall") == pytest.approx([80.5e-12], abs=0.2e-12)

    energy = measure.energy_per_bit_pj(time, -waves["i(vdd_dq)"], 0.7, 0.0, 100e-12, 10)
    assert energy == pytest.approx(0.7 * 0.7 / 1100 * 100e-12 / 10 * 1e12, rel=1e-6)


@pytest.mark.parametrize("case", [
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_word.txt",
    "wrdata_short_row.txt",
    "wrdata_nan.txt",
    "wrdata_time_back.txt",
    "wrdata_no_singlescale.txt",
    "wrdata_no_names.txt",
])
def test_garbled_file_fails(case):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / case, ["v(b)", "v(a)"])


def test_missing_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(CASES / "no_such_file.txt", ["v(b)"])


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="v\\(far\\)"):
        measure.read_wrdata(CASES / "wrdata_tiny.txt", ["v(b)", "v(far)"])


def test_repeated_time_fails(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(b)\n 0 0.1\n 1e-12 0.2\n 1e-12 0.3\n 2e-12 0.4\n")
    with pytest.raises(MeasureError, match=":4: time"):
        measure.read_wrdata(path, ["v(b)"])


# CROSSINGS AND SAMPLES

def test_rise_and_fall_are_not_confused():
    # 100 ps rise at 1 ns, 200 ps fall at 3 ns
    time = np.array([0.0, 1.0, 1.1, 3.0, 3.2, 4.0]) * 1e-9
    values = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0])

    assert measure.crossings(time, values, 0.35, "rise") == pytest.approx([1.05e-9])
    assert measure.crossings(time, values, 0.35, "fall") == pytest.approx([3.1e-9])
    assert measure.crossings(time, values, 0.6125, "rise") == pytest.approx([1.0875e-9])
    assert measure.crossings(time, values, 0.6125, "fall") == pytest.approx([3.025e-9])
    assert measure.crossings(time, values, 0.35, "both") == pytest.approx([1.05e-9, 3.1e-9])
    assert measure.crossings(time, values, 0.8, "both").size == 0

    with pytest.raises(MeasureError):
        measure.crossings(time, values, 0.35, "up")


def test_at_interpolates_inside_record_only():
    time = np.array([0.0, 1e-9, 3e-9])
    values = np.array([0.0, 0.4, -0.4])
    assert measure.at(time, values, [0.5e-9, 2e-9]) == pytest.approx([0.2, 0.0])

    for outside in (-1e-12, 3.001e-9, np.nan):
        with pytest.raises(MeasureError):
            measure.at(time, values, [1e-9, outside])


def test_bad_waveform_fails():
    with pytest.raises(MeasureError):
        measure.at([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], [0.5])
    with pytest.raises(MeasureError):
        measure.at([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], [0.5])
    with pytest.raises(MeasureError):
        measure.at([0.0, 1.0, 2.0], [0.0, 1.0], [0.5])


# EYE

def test_eye_known_height_width_and_centre():
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    time, values = nrz(bits, jitter=10e-12)
    result = measure.eye(time, values, START, UI, bits, VREF)

    assert result.height == pytest.approx(HIGH - LOW, rel=0.01)
    assert result.width_ui == pytest.approx((UI - 2 * 10e-12) / UI, rel=0.02)
    assert result.centre == pytest.approx(UI / 2, abs=PHASE_STEP)
    assert result.errors == 0
    assert result.bits == 64


def test_eye_width_from_edge_around_vref():
    # 0.15 V off the middle, so rise and fall cross 7.5 ps either side of the boundary
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    time, values = nrz(bits)
    spread = 2 * EDGE * 0.15 / (HIGH - LOW)
    for vref in (VREF + 0.15, VREF - 0.15):
        result = measure.eye(time, values, START, UI, bits, vref)
        assert result.width_ui == pytest.approx((UI - spread) / UI, rel=0.02)
        assert result.height == pytest.approx(HIGH - LOW, rel=0.01)


def test_eye_scales_with_swing():
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    time, values = nrz(bits, jitter=10e-12)
    single = measure.eye(time, values, START, UI, bits, VREF)
    double = measure.eye(time, 2 * values, START, UI, bits, 2 * VREF)
    assert double.height / single.height == pytest.approx(2, rel=0.01)
    assert double.width_ui == single.width_ui


def test_inverted_eye_is_closed_with_every_bit_wrong():
    bits = balanced_bits()
    time, values = nrz(bits, jitter=10e-12)
    result = measure.eye(time, 2 * VREF - values, START, UI, bits, VREF)
    assert result.errors == result.bits == 64
    assert result.height <= 0
    assert result.width_ui == 0


def test_eye_one_ui_late_has_errors():
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    time, values = nrz(bits, delay=UI)
    result = measure.eye(time, values, START, UI, bits, VREF)
    changes = sum(a != b for a, b in zip(bits[:-1], bits[1:]))
    assert result.errors == changes > 16
    assert result.height < 0
    assert result.width_ui == 0


def test_eye_follows_a_small_delay():
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    time, values = nrz(bits, delay=-8e-12, jitter=10e-12)
    result = measure.eye(time, values, START - 8e-12, UI, bits, VREF)
    assert result.centre == pytest.approx(UI / 2, abs=PHASE_STEP)
    assert result.errors == 0


def test_eye_cut_by_window_fails():
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    time, values = nrz(bits, jitter=10e-12, delay=UI / 4)
    with pytest.raises(MeasureError, match="edge of the bit window"):
        measure.eye(time, values, START, UI, bits, VREF)


def test_eye_bad_input_fails():
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    time, values = nrz(bits)
    with pytest.raises(MeasureError):
        measure.eye(time, values, START, UI, bits[:7], VREF)
    with pytest.raises(MeasureError):
        measure.eye(time, values, START, UI, [1] * 16, VREF)
    with pytest.raises(MeasureError):
        measure.eye(time, values, START, UI, bits[:15] + [2], VREF)
    with pytest.raises(MeasureError):
        measure.eye(time, values, START, UI, bits + bits, VREF)
    with pytest.raises(MeasureError):
        measure.eye(time, values, START, -UI, bits, VREF)


# LANE DATA

def test_first_pulse_of_marker_word():
    bits = [1] * 4 + [0] * 4 + [1] + [0] * 7 + prbs.prbs7(16, prbs.VICTIM_SEED)
    time, values = nrz(bits)
    rise, fall = measure.first_pulse(time, values, VREF, after=0.0)
    assert rise == pytest.approx(START + 8 * UI, abs=0.1e-12)
    assert fall == pytest.approx(START + 9 * UI, abs=0.1e-12)

    with pytest.raises(MeasureError, match="no rising"):
        measure.first_pulse(time, values, VREF, after=time[-1] - 1e-12)


def test_first_pulse_without_fall_fails():
    time, values = nrz([0] * 8 + [1] * 8)
    with pytest.raises(MeasureError, match="no falling"):
        measure.first_pulse(time, values, VREF, after=0.0)


def test_clocked_words_sample_rising_edges_only():
    # Clock rises at 0.5, 2.5, 4.5 and 6.5 ns and falls 1 ns later; data changes between
    period = 2e-9
    time = np.linspace(0.0, 8e-9, 8001)
    clock = 0.7 * ((time - 0.5e-9) % period < period / 2) * (time >= 0.5e-9)
    at_rise = [[1, 0, 1, 1], [0, 1, 0, 0], [1, 1, 0, 1], [0, 0, 1, 0]]
    data = []
    for lane in range(4):
        levels = np.zeros_like(time)
        for edge in range(4):
            near_rise = np.abs(time - (0.5e-9 + edge * period)) < 0.4e-9
            levels[near_rise] = 0.7 * at_rise[edge][lane]
            near_fall = np.abs(time - (1.5e-9 + edge * period)) < 0.4e-9
            levels[near_fall] = 0.7 * (1 - at_rise[edge][lane])
        data.append(levels)

    assert measure.clocked_words(time, clock, data, 0.35) == at_rise
    assert measure.clocked_words(time, clock, data, 0.35, after=1e-9) == at_rise[1:]

    with pytest.raises(MeasureError):
        measure.clocked_words(time, clock, data, 0.35, after=7e-9)
    with pytest.raises(MeasureError):
        measure.clocked_words(time, clock, [], 0.35)


def test_compare_counts_by_position():
    sent = [1, 0, 1, 1, 0, 0, 1, 0]
    assert measure.compare(sent, sent) == (0, 8)
    assert measure.compare(sent, [0, 0, 1, 1, 0, 0, 1, 1]) == (2, 8)
    assert measure.compare(sent, [0] + sent[:-1]) == (6, 8)
    assert measure.compare(sent, sent[:5]) == (3, 8)
    assert measure.compare(sent, sent + [1, 1]) == (0, 8)

    with pytest.raises(MeasureError):
        measure.compare([], [1, 0])
    with pytest.raises(MeasureError):
        measure.compare(sent, [1, 0, 2])


# ENERGY

def test_energy_of_known_currents():
    rng = np.random.default_rng(5)
    time = np.unique(np.concatenate([[0.0, 12e-9], rng.uniform(0.0, 12e-9, 500)]))
    current = np.full_like(time, 2e-3)
    expected = 0.7 * 2e-3 * 10e-9 / 80 * 1e12

    assert measure.energy_per_bit_pj(time, current, 0.7, 1e-9, 11e-9, 80) == pytest.approx(expected)
    assert measure.energy_per_bit_pj(time, -current, 0.7, 1e-9, 11e-9, 80) == pytest.approx(-expected)
    supply = np.full_like(time, 0.7)
    assert measure.energy_per_bit_pj(time, current, supply, 1e-9, 11e-9, 80) == pytest.approx(expected)

    ramp = 4e-3 * time / 12e-9
    assert measure.energy_per_bit_pj(time, ramp, 0.7, 0.0, 12e-9, 1) == pytest.approx(
        0.7 * 2e-3 * 12e-9 * 1e12)


def test_energy_bad_window_fails():
    time = np.linspace(0.0, 10e-9, 101)
    current = np.full_like(time, 1e-3)
    for start, stop, bits in [(-1e-9, 5e-9, 8), (1e-9, 11e-9, 8), (5e-9, 5e-9, 8), (1e-9, 5e-9, 0)]:
        with pytest.raises(MeasureError):
            measure.energy_per_bit_pj(time, current, 0.7, start, stop, bits)


# WORST CASE

def test_worst_in_both_orders():
    assert measure.worst([0.21, 0.30, 0.27], "min") == 0.21
    assert measure.worst([0.30, 0.27, 0.21], "min") == 0.21
    assert measure.worst([4, 0, 1], "max") == 4
    assert measure.worst([0, 1, 4], "max") == 4

    for values, key in [([], "min"), ([1.0, float("nan")], "max"), ([1.0], "worst")]:
        with pytest.raises(MeasureError):
            measure.worst(values, key)


# BIT GRID

def _nrz(bits, ui, start, edge, low=0.05, high=0.65, points_per_ui=50):
    time = np.linspace(0, start + (len(bits) + 2) * ui, (len(bits) + 4) * points_per_ui)
    levels = np.full(time.shape, low)
    for index, bit in enumerate(bits):
        begin = start + index * ui
        if bit:
            rise = np.clip((time - begin + edge / 2) / edge, 0, 1)
            fall = np.clip((begin + ui + edge / 2 - time) / edge, 0, 1)
            levels = np.maximum(levels, low + (high - low) * np.minimum(rise, fall))
    return time, levels


def test_bit_boundary_finds_the_grid_either_side():
    ui, bits = 125e-12, [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0]
    for shift in (-30e-12, 12e-12):
        time, wave = _nrz(bits, ui, 400e-12 + shift, 20e-12)
        found = measure.bit_boundary(time, wave, 0.35, 400e-12, ui, len(bits))
        assert abs(found - (400e-12 + shift)) < 1e-12


def test_bit_boundary_needs_crossings():
    time = np.linspace(0, 2e-9, 200)
    with pytest.raises(measure.MeasureError):
        measure.bit_boundary(time, np.full(time.shape, 0.1), 0.35, 0.5e-9, 125e-12, 8)
    with pytest.raises(measure.MeasureError):
        measure.bit_boundary(time, np.full(time.shape, 0.1), 0.35, 0.5e-9, 0, 8)


# FINE EYE WIDTH

def test_eye_width_resolved_between_phase_steps():
    # 3.3 ps of alternating jitter is 1.7 phase steps; the interpolated width must not round it
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    for jitter in (3.3e-12, 4.1e-12):
        time, values = nrz(bits, jitter=jitter)
        result = measure.eye(time, values, START, UI, bits, VREF)
        assert result.width_ui == pytest.approx((UI - 2 * jitter) / UI, abs=0.002)
        assert result.centre == pytest.approx(UI / 2, abs=0.3e-12)


# CROSSING OFFSETS

def skewed_nrz(bits, rise_shift, fall_shift):
    """NRZ whose rising edges move by rise_shift and falling edges by fall_shift."""
    level = {0: LOW, 1: HIGH}
    corners_time, corners_value = [0.0], [level[bits[0]]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = START + k * UI + (rise_shift if bits[k] else fall_shift)
            corners_time += [centre - EDGE / 2, centre + EDGE / 2]
            corners_value += [level[bits[k - 1]], level[bits[k]]]
    end = START + (len(bits) + 2) * UI
    corners_time.append(end)
    corners_value.append(level[bits[-1]])
    grid = np.unique(np.concatenate([np.arange(0.0, end, 0.7e-12), corners_time]))
    return grid, np.interp(grid, corners_time, corners_value)


def test_crossing_offsets_known_skew_in_both_orders():
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    for rise, fall in ((6e-12, -4e-12), (-4e-12, 6e-12)):
        time, values = skewed_nrz(bits, rise, fall)
        found = measure.crossing_offsets(time, values, VREF, START, UI, len(bits))
        assert found == pytest.approx((rise, fall), abs=0.05e-12)


def test_crossing_offsets_wrap_round_the_ui():
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    time, values = skewed_nrz(bits, 0.0, 0.0)
    late, _ = measure.crossing_offsets(time, values, VREF, START - 0.45 * UI, UI, len(bits))
    assert late == pytest.approx(0.45 * UI, abs=0.05e-12)


def test_crossing_offsets_need_both_edges():
    time, values = nrz([0] * 8 + [1] * 8)
    with pytest.raises(MeasureError, match="fall"):
        measure.crossing_offsets(time, values, VREF, START, UI, 16)
    with pytest.raises(MeasureError):
        measure.crossing_offsets(time, values, VREF, START, 0.0, 16)


# SAMPLED WINDOW

def centres(bits, shift=0.0):
    return START + (np.arange(len(bits)) + 0.5) * UI + shift


def test_sampled_window_known_answer():
    # a threshold 0.15 V above the middle crosses each 30 ps edge 7.5 ps off its boundary
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    time, values = nrz(bits)
    result = measure.sampled_window(time, values, centres(bits), bits, VREF + 0.15, UI)
    assert result.early == pytest.approx(UI / 2 - 7.5e-12, abs=0.05e-12)
    assert result.late == pytest.approx(UI / 2 - 7.5e-12, abs=0.05e-12)
    assert result.width_ui == pytest.approx((UI - 15e-12) / UI, abs=0.001)
    assert result.margin == pytest.approx(HIGH - VREF - 0.15, abs=1e-6)


def test_sampled_window_late_and_early_instants():
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    time, values = nrz(bits)
    for shift in (10e-12, -10e-12):
        result = measure.sampled_window(time, values, centres(bits, shift), bits, VREF, UI)
        assert result.early == pytest.approx(UI / 2 + shift, abs=0.05e-12)
        assert result.late == pytest.approx(UI / 2 - shift, abs=0.05e-12)


def test_sampled_window_offsets_per_slicer():
    # even bits against +0.1 V, odd bits against -0.1 V, and the swap: the margin is the same, the
    # worse pair of a lopsided eye differs
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    time, values = nrz(bits)
    values = np.where(values > VREF, values, LOW + 0.5 * (values - LOW))  # zeros squashed towards LOW
    plus = np.where(np.arange(64) % 2 == 0, VREF + 0.1, VREF - 0.1)
    results = [measure.sampled_window(time, values, centres(bits), bits, thresholds, UI)
               for thresholds in (plus, 2 * VREF - plus)]
    assert results[0].margin == pytest.approx(results[1].margin, abs=1e-6)
    assert results[0].margin == pytest.approx(HIGH - VREF - 0.1, abs=1e-6)
    widths = [result.width_ui for result in results]
    assert measure.worst(widths, "min") == measure.worst(widths[::-1], "min") == min(widths)


def test_sampled_window_closed_at_the_instants():
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    time, values = nrz(bits)
    result = measure.sampled_window(time, values, centres(bits, UI / 2), bits, VREF, UI)
    assert result.width_ui == 0.0
    assert result.margin <= 0.0


def test_sampled_window_bad_input_fails():
    bits = prbs.prbs7(64, prbs.VICTIM_SEED)
    time, values = nrz(bits)
    with pytest.raises(MeasureError):
        measure.sampled_window(time, values, centres(bits)[:-1], bits, VREF, UI)
    with pytest.raises(MeasureError):
        measure.sampled_window(time, values, centres(bits), bits[:-1] + [2], VREF, UI)
    with pytest.raises(MeasureError):
        measure.sampled_window(time, values, centres(bits), bits, np.nan, UI)
    with pytest.raises(MeasureError):
        measure.sampled_window(time, values, centres(bits) + 1e-6, bits, VREF, UI)
    with pytest.raises(MeasureError):
        measure.sampled_window(time, values, centres(bits), bits, VREF, -UI)
