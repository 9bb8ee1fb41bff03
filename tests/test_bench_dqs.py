import re
from pathlib import Path

import numpy as np
import pytest

import bench_dqs
import duty_decision
import duty
import model_parameters
from measure import MeasureError
from run_folder import BenchError
from stimulus import START, UI

VDD = 0.7
ROOT = Path(__file__).resolve().parents[1]


# ser8to4 sends word[3:0] and then word[7:4], and nibble bit k leaves in window k + 2
def test_nibble_is_the_nibble_of_ser8to4():
    assert bench_dqs.nibble(bench_dqs.TOGGLE) == [1, 0, 1, 0]
    assert bench_dqs.nibble(bench_dqs.INVERSE) == [0, 1, 0, 1]
    # window 0 high alone: word bits 2 and 6
    assert bench_dqs.nibble(0b0100_0100) == [0, 0, 1, 0]
    assert bench_dqs.nibble(0b0010_0010) == [0, 1, 0, 0]
    for word in (0b0000_1111, 0b0101_0100):
        with pytest.raises(ValueError):
            bench_dqs.nibble(word)


def test_toggle_is_the_idle_word_of_the_logic():
    text = (ROOT / "rtl" / "tolzq_logic.sv").read_text()
    found = re.search(r"localparam logic \[7:0\] DqsToggle = 8'b([01_]+);", text)
    assert found and int(found.group(1).replace("_", ""), 2) == bench_dqs.TOGGLE
    assert duty_decision.windows(bench_dqs.TOGGLE) == "10101010"
    assert duty_decision.windows(bench_dqs.INVERSE) == "01010101"


def test_offsets_are_the_row_signs():
    assert bench_dqs.OFFSETS_MV == {"pos": 45.0, "neg": -45.0}


def test_search_patterns_only_when_asked(monkeypatch):
    monkeypatch.delenv("TOLZQ_DUTY_PATTERNS", raising=False)
    assert bench_dqs.patterns() is None
    monkeypatch.setenv("TOLZQ_DUTY_PATTERNS", "plan")
    assert bench_dqs.patterns() == "plan"
    monkeypatch.setenv("TOLZQ_DUTY_PATTERNS", "plans")
    with pytest.raises(BenchError, match="not one of"):
        bench_dqs.patterns()


def test_codes_are_twos_complement():
    assert bench_dqs.code_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    assert bench_dqs.code_bits(-1) == [1] * 7
    assert bench_dqs.code_bits(-64) == [0] * 6 + [1]
    for code in (64, -65):
        with pytest.raises(ValueError):
            bench_dqs.code_bits(code)


def strobe(run, delay, late=0.0, stop=None):
    """1010 at the pad: rises delay after phi2's and phi0's falls, falls delay after phi1's and
    phi3's rises; the rise from phi0 is late by `late` inside the run's third segment."""
    limits = run.bounds()
    stop = stop or run.stop()
    points = [(0.0, 0.0)]
    # phi0 falls 2 UI after START and phi2 at START, a phase period apart each
    moment = START - 2 * UI
    index = 0
    while moment < stop:
        rise = moment + delay
        if index % 2 == 0 and limits[2] <= moment < limits[3]:
            rise += late
        fall = moment + UI + delay
        points += [(rise - 5e-12, 0.0), (rise + 5e-12, VDD), (fall - 5e-12, VDD), (fall + 5e-12, 0.0)]
        moment += 2 * UI
        index += 1
    time, values = np.array(points).T
    keep = np.concatenate(([True], np.diff(time) > 0))
    return {"time": time[keep], "v(dqs)": values[keep]}


def test_phase_to_pad_tells_the_rises_apart():
    run = bench_dqs.search_run()
    for delay in (180e-12, 330e-12):
        found = bench_dqs.phase_to_pad(strobe(run, delay, late=15e-12), VDD, run)
        assert found == pytest.approx(delay, abs=0.2e-12)


def test_phase_to_pad_needs_the_late_case():
    run = bench_dqs.search_run()
    with pytest.raises(BenchError):
        bench_dqs.phase_to_pad(strobe(run, 200e-12), VDD, run)


def test_windows_start_ahead_of_a_rise():
    run = bench_dqs.search_run()
    delay = 255e-12
    wave = strobe(run, delay)
    for window in run.windows(delay):
        cycle, drift = bench_dqs.worst_cycle(wave, VDD, window)
        assert cycle.duty == pytest.approx(50.0)
        assert drift == pytest.approx(0.0, abs=1e-15)


def test_a_drifting_pad_fails():
    run = bench_dqs.search_run()
    delay = 255e-12
    wave = strobe(run, delay)
    window = run.windows(delay)[3]
    wave["time"] = np.where(wave["time"] > window[1] - 100e-12, wave["time"] + 2e-12, wave["time"])
    with pytest.raises(BenchError):
        bench_dqs.worst_cycle(wave, VDD, window)


# DUTY LOOP ON THE MODEL
def test_case_skews_move_phi0_against_the_others():
    assert bench_dqs.case_skews((2, 1)) == {1: 0.0, 2: 15.0, 3: 0.0}
    assert bench_dqs.case_skews((3, -1)) == {1: 0.0, 2: 0.0, 3: -15.0}
    assert bench_dqs.case_skews((0, 1)) == {1: -15.0, 2: -15.0, 3: -15.0}
    assert bench_dqs.case_skews((0, -1)) == {1: 15.0, 2: 15.0, 3: 15.0}


def trim_delays(rise, fall):
    delays = object.__new__(bench_dqs.TrimDelays)
    delays.rise, delays.fall = rise, fall
    return delays


def detector_record(folder, time_constant):
    time = np.arange(0, 300e-9, 1e-9)
    values = 0.35 * (1 - np.exp(-time / time_constant))
    rows = ["time v(avg)"] + [f"{moment:.6e} {value:.9e}" for moment, value in zip(time, values)]
    (folder / "duty_detector_tran.txt").write_text("\n".join(rows) + "\n")


def zq_figures():
    figures = model_parameters.Parameters()
    figures.add("rref_ohm", 242.4)
    figures.add("comparator_residual_mv", 2.2)
    figures.add("bridge_vmid_ratio", 0.5)
    return figures


def test_no_mismatch_is_the_flip_at_chop_0_with_no_mismatch():
    figures = zq_figures()
    figures.add("comparator_flip_chop0_zero_mv", 1.42)
    figures.add("comparator_flip_chop1_zero_mv", 1.61)
    assert bench_dqs.no_mismatch(figures) == 1.42
    with pytest.raises(BenchError, match="not measured"):
        bench_dqs.no_mismatch(zq_figures())


# The pairs of both signs go into the file after the figures of the ZQ search
def test_zq_figures_hold_both_pairs(tmp_path, monkeypatch):
    calls = []

    def characterisation(folder, figures):
        calls.append("characterisation")
        figures.add("comparator_residual_mv", 1.5)

    def offsets(folder):
        calls.append("offsets")
        return {"pos": 0.04, "neg": -0.05}, {}

    def pairs(folder, dvts, vdd, figures):
        assert dvts == {"pos": 0.04, "neg": -0.05} and figures.values["comparator_residual_mv"] == 1.5
        calls.append("pairs")
        figures.add("comparator_flip_chop0_pos_mv", 45.1)
        figures.add("comparator_flip_chop0_neg_mv", -44.9)

    monkeypatch.setattr(bench_dqs.calibration, "zq_characterisation", characterisation)
    monkeypatch.setattr(bench_dqs.bench_blocks, "comparator_offsets", offsets)
    monkeypatch.setattr(bench_dqs.bench_blocks, "comparator_pairs", pairs)
    figures, path = bench_dqs.zq_figures(tmp_path, VDD)
    assert calls[-1] == "pairs" and sorted(calls) == ["characterisation", "offsets", "pairs"]
    values = model_parameters.read(path)
    assert values["comparator_flip_chop0_pos_mv"] == 45.1 and values["comparator_flip_chop0_neg_mv"] == -44.9
    assert list(values)[0] == "comparator_residual_mv"


def test_zq_figures_fail_when_a_pair_fails(tmp_path, monkeypatch):
    def pairs(folder, dvts, vdd, figures):
        raise BenchError("the flip lies outside the window around the guess")

    monkeypatch.setattr(bench_dqs.calibration, "zq_characterisation", lambda folder, figures: None)
    monkeypatch.setattr(bench_dqs.bench_blocks, "comparator_offsets", lambda folder: ({"pos": 0.04}, {}))
    monkeypatch.setattr(bench_dqs.bench_blocks, "comparator_pairs", pairs)
    with pytest.raises(BenchError, match="outside the window"):
        bench_dqs.zq_figures(tmp_path, VDD)
    assert not (tmp_path / "zq_model_parameters.txt").exists()


def test_duty_parameters_hold_the_bench_own_figures(tmp_path):
    detector_record(tmp_path, 17e-9)
    path = tmp_path / "duty.txt"
    bench_dqs.duty_parameters(tmp_path, path, 7.01, trim_delays(18.0, 17.0), zq_figures(), 1.9)
    values = model_parameters.read(path)
    assert values["rref_ohm"] == 242.4 and values["comparator_residual_mv"] == 2.2
    assert values["bridge_vmid_ratio"] == 0.5
    assert values["detector_gain_mv_per_pct"] == 7.01
    assert values["dqs_pulse_offset_ps"] == 1.9
    assert values["detector_time_constant_ns"] == pytest.approx(17.0, rel=1e-3)
    # the bench's straight line through code 0 and code 39, at both end codes
    assert values["dcc_code0_rise_ps"] == 0.0
    assert values["dcc_code39_rise_ps"] == 18.0 and values["dcc_code39_fall_ps"] == 17.0
    assert values["dcc_code63_fall_ps"] == pytest.approx(63 / 39 * 17.0, rel=1e-5)
    assert values["dcc_codem64_rise_ps"] == pytest.approx(-64 / 39 * 18.0, rel=1e-5)
    assert "dqs bench" in path.read_text().split("\n")[1]


def test_duty_parameters_need_the_detector_record(tmp_path):
    with pytest.raises(MeasureError):
        bench_dqs.duty_parameters(tmp_path, tmp_path / "duty.txt", 7.01, trim_delays(18.0, 17.0), zq_figures(), 1.9)


def test_duty_parameters_refuse_a_figure_given_twice(tmp_path):
    detector_record(tmp_path, 17e-9)
    figures = zq_figures()
    figures.add("detector_gain_mv_per_pct", 7.5)
    with pytest.raises(BenchError):
        bench_dqs.duty_parameters(tmp_path, tmp_path / "duty.txt", 7.01, trim_delays(18.0, 17.0), figures, 1.9)


# WRITER'S PULSE OFFSET
def toggle(width_extra, drift=0.0, stop=3e-9):
    points, moment = [], 0.0
    while moment < stop:
        rise, fall = moment, moment + UI + width_extra
        points += [(rise, 0.0), (rise + 10e-12, VDD), (fall, VDD), (fall + 10e-12, 0.0)]
        moment += 2 * UI
    time, values = np.array(points).T
    return {"time": time, "v(dqs)": values + drift * time}


def test_pulse_offset_known_answer_both_signs():
    window = (1.5e-9, 2e-9)
    assert bench_dqs.pulse_offset(toggle(2e-12), VDD, 7.0, window) == pytest.approx(2.0, abs=1e-3)
    assert bench_dqs.pulse_offset(toggle(-2e-12), VDD, 7.0, window) == pytest.approx(-2.0, abs=1e-3)
    # a detector gain twice as steep reads the same mean as half the width
    assert bench_dqs.pulse_offset(toggle(2e-12), VDD, 14.0, window) == pytest.approx(1.0, abs=1e-3)


def test_pulse_offset_refuses_a_moving_pad():
    with pytest.raises(BenchError, match="moves"):
        bench_dqs.pulse_offset(toggle(0.0, drift=1e6), VDD, 7.0, (1.5e-9, 2e-9))


def test_pulse_offset_refuses_part_of_a_period():
    with pytest.raises(BenchError, match="whole number"):
        bench_dqs.pulse_offset(toggle(0.0), VDD, 7.0, (1.5e-9, 1.75e-9))


def test_window_mean_refuses_a_window_off_the_trace():
    with pytest.raises(BenchError, match="outside"):
        bench_dqs.window_mean(toggle(0.0, stop=1e-9), (0.8e-9, 1.3e-9))


def test_pulse_offset_needs_the_period_before():
    with pytest.raises(BenchError, match="outside"):
        bench_dqs.pulse_offset(toggle(0.0), VDD, 7.0, (0.2e-9, 0.7e-9))


# FINAL RUNS AT BOTH OFFSETS
# run_writer and worst_cycle replaced: each segment's duty is 50% plus its phase_code2 in tenths,
# so a run's cycles tell which codes went into it
def fake_final(monkeypatch):
    runs = []

    def writer(folder, vdd, run, trims):
        runs.append((run.name, trims, [segment.codes for segment in run.segments]))
        return {"segments": run.segments}, 10.0

    def cycle(wave, vdd, window):
        index = cycle.windows.index(window)
        return duty.Cycle(0.0, 0.0, 250e-12, 50.0 + wave["segments"][index].codes[1] / 10), 0.0

    def windows(self, delay):
        found = [(moment, moment + 1e-9) for moment in self.bounds()[1:]]
        cycle.windows = found
        return found

    monkeypatch.setattr(bench_dqs, "run_writer", writer)
    monkeypatch.setattr(bench_dqs, "worst_cycle", cycle)
    monkeypatch.setattr(bench_dqs.Run, "windows", windows)
    return runs


def codes_by_case(second):
    return {case: (0, second + index, 0) for index, case in enumerate(bench_dqs.CASES)}


def test_final_runs_share_a_run_where_the_driver_codes_agree(tmp_path, monkeypatch):
    runs = fake_final(monkeypatch)
    found = {"pos": codes_by_case(10), "neg": codes_by_case(10)}
    found["neg"][(2, 1)] = (0, 30, 0)
    worst, drifts, cpu, simulated = bench_dqs.final_runs(tmp_path, VDD, found, {"pos": (6, 6), "neg": (6, 6)},
                                                         trim_delays(18.0, 17.0), 250e-12)
    assert len(runs) == 1 and runs[0][1] == (6, 6)
    # the eight cases of +45 mV and the one case where -45 mV found other codes
    assert len(runs[0][2]) == 9
    assert worst[("neg", (2, 1))].duty == pytest.approx(53.0)
    assert worst[("pos", (2, 1))].duty == pytest.approx(50.0 + (10 + bench_dqs.CASES.index((2, 1))) / 10)


def test_final_runs_split_by_driver_codes_in_either_order(tmp_path, monkeypatch):
    for trims in ({"pos": (12, 11), "neg": (11, 10)}, {"pos": (11, 10), "neg": (12, 11)}):
        runs = fake_final(monkeypatch)
        found = {"pos": codes_by_case(10), "neg": codes_by_case(20)}
        worst, _, cpu, _ = bench_dqs.final_runs(tmp_path, VDD, found, trims, trim_delays(18.0, 17.0), 250e-12)
        assert sorted((name, pair) for name, pair, _ in runs) == [("dqs_final_neg", trims["neg"]),
                                                                   ("dqs_final_pos", trims["pos"])]
        assert cpu == 20.0
        assert worst[("pos", (0, 1))].duty == pytest.approx(51.0)
        assert worst[("neg", (0, 1))].duty == pytest.approx(52.0)


# DETECTOR LEVEL ON PLAIN 1010
def test_pulse_width_known_answer_both_signs():
    # 7 mV above VDDQ/2 at 7 mV per % is 1%, a width of 1% of 2 UI on each of the four pulses
    assert bench_dqs.pulse_width_ps(VDD / 2 + 7e-3, VDD, 7.0) == pytest.approx(2.5)
    assert bench_dqs.pulse_width_ps(VDD / 2 - 7e-3, VDD, 7.0) == pytest.approx(-2.5)
    assert bench_dqs.pulse_width_ps(VDD / 2 + 7e-3, VDD, 14.0) == pytest.approx(1.25)


def test_level_run_switches_the_detector_on_in_a_low_bit_after_the_line_has_charged():
    for delay in (40e-12, 180e-12, 330e-12):
        run = bench_dqs.level_run(delay, 0.352)
        assert run.level == 0.352 and [segment.word for segment in run.segments] == [bench_dqs.TOGGLE]
        middle = run.on + 10e-12
        position = (middle - START - delay) / UI
        assert position % 1 == pytest.approx(0.5)
        # window 0 of the toggle is high, so a low bit sits in an odd window
        assert round(position - 0.5) % 2 == 1
        assert middle >= START + bench_dqs.SEARCH_LEAD + bench_dqs.FIRST * bench_dqs.PHASE_PERIOD
        assert middle < START + bench_dqs.SEARCH_LEAD + bench_dqs.FIRST * bench_dqs.PHASE_PERIOD + 2 * UI


def test_writer_stimulus_starts_the_detector_at_its_level():
    run = bench_dqs.level_run(180e-12, 0.3521)
    text = bench_dqs.writer_stimulus(VDD, run, (6, 6))
    assert "ic_level=0.3521" in text
    line = next(line for line in text.split("\n") if line.startswith("Vdetector_en_level "))
    values = [float(value) for value in re.search(r"PWL\((.*)\)", line).group(1).split()]
    assert values[-4] == pytest.approx(run.on) and values[-3] == 0.0
    assert values[-1] == pytest.approx(VDD)
    # a run that gives no level starts the detector at VDDQ/2 at the end of its first segment
    plain = bench_dqs.search_run()
    assert f"ic_level={VDD / 2:.6g}" in bench_dqs.writer_stimulus(VDD, plain, (6, 6))
    with pytest.raises(BenchError):
        bench_dqs.writer_stimulus(VDD, bench_dqs.Run("late", plain.segments, plain.lead, 0.35, 1e-6), (6, 6))


def level_wave(tap, average, pad=0.355, stop=4e-9):
    time = np.arange(0.0, stop, 1e-12)
    return {"time": time, "v(dqs)": np.full_like(time, pad), "v(avg)": np.full_like(time, average),
            "v(xdetector.tap)": np.full_like(time, tap)}


def scripted_levels(monkeypatch, results):
    started = []

    def writer(folder, vdd, run, trims):
        started.append(run.level)
        return level_wave(*results[len(started) - 1]), 20.0

    monkeypatch.setattr(bench_dqs, "run_writer", writer)
    return started


def test_detector_pulse_offset_takes_the_detector_level(tmp_path, monkeypatch, capsys):
    started = scripted_levels(monkeypatch, [(0.3570, 0.3568, 0.3575)])
    found = bench_dqs.detector_pulse_offset(tmp_path, VDD, 7.0, (6, 6), 180e-12, 0.3566)
    assert started == [0.3566]
    # 7 mV above VDDQ/2 on the detector, not the 7.5 mV of the pad
    assert found == pytest.approx(2.5)
    printed = capsys.readouterr().out
    assert "detector_own_offset_mv = -0.500" in printed and "dqs_level_runs = 1" in printed


def test_detector_pulse_offset_runs_again_from_the_level_found(tmp_path, monkeypatch):
    started = scripted_levels(monkeypatch, [(0.3570, 0.3550), (0.3571, 0.3569)])
    found = bench_dqs.detector_pulse_offset(tmp_path, VDD, 7.0, (6, 6), 180e-12, 0.3550)
    assert started == [0.3550, 0.3570]
    assert found == pytest.approx(0.0071 / 7.0 * 1e3 / 100 * 2 * UI * 1e12)


def test_detector_pulse_offset_fails_when_the_detector_never_gets_there(tmp_path, monkeypatch):
    scripted_levels(monkeypatch, [(0.3570, 0.3550), (0.3590, 0.3570)])
    with pytest.raises(BenchError, match="still"):
        bench_dqs.detector_pulse_offset(tmp_path, VDD, 7.0, (6, 6), 180e-12, 0.3550)


def test_detector_pulse_offset_needs_the_detector_trace(tmp_path, monkeypatch):
    def writer(folder, vdd, run, trims):
        wave = level_wave(0.357, 0.357)
        del wave["v(xdetector.tap)"]
        return wave, 20.0

    monkeypatch.setattr(bench_dqs, "run_writer", writer)
    with pytest.raises(KeyError):
        bench_dqs.detector_pulse_offset(tmp_path, VDD, 7.0, (6, 6), 180e-12, 0.357)


def test_settled_mean_refuses_a_moving_trace():
    wave = toggle(0.0, drift=1e6)
    wave["v(avg)"] = wave["v(dqs)"]
    with pytest.raises(BenchError, match="v\\(avg\\) moves"):
        bench_dqs.settled_mean(wave, (1.5e-9, 2e-9), "v(avg)")


def test_delay_modulo_two_ui():
    for delay in (30e-12, 180e-12, 330e-12):
        run = bench_dqs.search_run()
        wave = strobe(run, delay)
        window = (START + 2e-9, START + 2e-9 + bench_dqs.PHASE_PERIOD)
        assert bench_dqs.delay_modulo(wave, VDD, window) == pytest.approx(delay % (2 * UI), abs=0.2e-12)
    with pytest.raises(BenchError):
        bench_dqs.delay_modulo(wave, VDD, (START + 2e-9, START + 2e-9 + UI))
