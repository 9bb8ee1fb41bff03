import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import duty_decision
from duty_decision import Model, Point, Run
from measure import MeasureError
from run_folder import BenchError
from stimulus import START, UI, WORD_PERIOD

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.txt"
SKEWS = {2: 15.0}


# SERIALISER
# Word bit i leaves in window i + 2: 0x0F (bits 0 to 3) on windows 2 to 5, 0xC3 on windows 6, 7, 0, 1
def test_windows_of_a_word_follow_ser8to4():
    assert duty_decision.windows(0b0000_1111) == "00111100"
    assert duty_decision.windows(0b1100_0011) == "11110000"
    assert duty_decision.windows(0b0101_0101) == "10101010"
    assert duty_decision.windows(0b0000_0001) == "00100000"
    assert duty_decision.windows(0b1000_0000) == "01000000"
    assert duty_decision.nibbles(0b1100_0011) == (0b0011, 0b1100)
    for word in (256, -1):
        with pytest.raises(ValueError):
            duty_decision.windows(word)


def test_word_of_puts_each_pattern_on_its_windows():
    for _, pattern, mirror in duty_decision.STAGES:
        for shown in (pattern, mirror):
            by_window = "".join(str(shown >> window & 1) for window in range(8))
            assert duty_decision.windows(duty_decision.word_of(shown)) == by_window
    with pytest.raises(ValueError):
        duty_decision.word_of(256)


# duty_loop's own words through the RTL ser8to4, read on the windows as tx_mux4 sends them
@pytest.fixture(scope="module")
def rtl_words(tmp_path_factory):
    binary = tmp_path_factory.mktemp("words") / "words.vvp"
    sources = [ROOT / "tests" / "rtl" / "duty_words_tb.sv", ROOT / "rtl" / "duty_loop.sv", ROOT / "rtl" / "ser8to4.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "duty_words_tb", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0 and "PASS" in ran.stdout.split(), ran.stdout + ran.stderr
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", ran.stdout)}


def test_words_are_those_duty_loop_sends(rtl_words):
    for stage, (_, pattern, mirror) in enumerate(duty_decision.STAGES):
        assert rtl_words[f"stage{stage}_pattern_word"] == duty_decision.word_of(pattern)
        assert rtl_words[f"stage{stage}_mirror_word"] == duty_decision.word_of(mirror)
    assert rtl_words["idle_word"] == 0b0101_0101


# Two phase periods on is the same pattern on the windows
def test_windows_are_those_of_the_rtl_serialiser(rtl_words):
    for name in [f"stage{stage}_{kind}" for stage in range(3) for kind in ("pattern", "mirror")] + ["idle"]:
        pins = rtl_words[f"{name}_pins"]
        shown = {"".join(str(value >> window & 1) for window in range(8)) for value in (pins, pins >> 4 | pins << 4 & 0xFF)}
        assert duty_decision.windows(rtl_words[f"{name}_word"]) in shown, name


# PATTERNS AND PLAN


def test_stages_use_the_words_of_duty_loop():
    text = (ROOT / "rtl" / "duty_loop.sv").read_text()
    words = {name: int(bits.replace("_", ""), 2) for name, bits in
             re.findall(r"localparam logic \[7:0\] (\w+)\s*= 8'b([01_]+);", text)}
    expected = ((words["Centre2"], words["Centre2Mir"]), (words["Sum13"], words["Sum13Mir"]),
                (words["Diff31"], words["Diff31Mir"]))
    assert tuple((word, mirror) for _, word, mirror in duty_decision.STAGES) == expected


def test_stage_values_from_trained_codes():
    assert duty_decision.stage_values((-22, 32, -12)) == (32, -17, 5)
    assert duty_decision.stage_values((3, -5, -7)) == (-5, -2, -5)
    with pytest.raises(BenchError):
        duty_decision.stage_values((-22, 32, -11))


def test_stage_codes_move_each_stage_own_codes():
    trained = (-22, 32, -12)
    assert duty_decision.stage_codes(0, 31, trained) == (0, 31, 0)
    assert duty_decision.stage_codes(1, -16, trained) == (-16, 32, -16)
    assert duty_decision.stage_codes(2, 6, trained) == (-23, 32, -11)
    # the trained value of each stage gives the trained codes by the end
    assert duty_decision.stage_codes(2, 5, trained) == trained


def test_plan_reads_each_pattern_and_mirror_at_the_trained_value():
    points = duty_decision.plan((-22, 32, -12), SKEWS, 1)
    assert [point.name for point in points] == ["phase2_32_pattern", "phase2_32_mirror", "together_m17_pattern",
                                                "together_m17_mirror", "apart_5_pattern", "apart_5_mirror"]
    assert points[0].codes == (0, 32, 0) and points[5].codes == (-22, 32, -12)
    # the words that the logic sends, not the patterns by window
    assert points[0].word == 0b0000_1111 and points[1].word == 0b1100_0011
    assert points[4].word == 0b0001_1110 and points[5].word == 0b1000_0111


def test_plan_reads_each_pattern_and_mirror_around_the_trained_value():
    points = duty_decision.plan((-22, 32, -12), SKEWS, 1, (-1, 0, 1))
    assert len(points) == 18
    names = {point.name: point for point in points}
    assert names["phase2_31_pattern"].codes == (0, 31, 0)
    assert names["phase2_31_pattern"].step == -1 and names["phase2_31_pattern"].stage == 0
    assert names["phase2_33_mirror"].word == 0b1100_0011
    assert names["together_m17_mirror"].codes == (-17, 32, -17)
    assert names["together_m17_mirror"].step == 0 and names["together_m17_mirror"].stage == 1
    assert names["apart_6_pattern"].codes == (-23, 32, -11)
    assert all(point.chop == 1 and point.skews == SKEWS for point in points)


def test_plan_refuses_codes_beyond_the_range():
    with pytest.raises(BenchError):
        duty_decision.plan((0, 63, 0), SKEWS, 0, (0, 1))


def test_steps_from_the_environment(monkeypatch):
    monkeypatch.delenv("TOLZQ_DECISION_STEPS", raising=False)
    assert duty_decision.steps() == (0,)
    monkeypatch.setenv("TOLZQ_DECISION_STEPS", "1,-1,0")
    assert duty_decision.steps() == (-1, 0, 1)
    for text in ("1,2", "0,x", "0,5", ""):
        monkeypatch.setenv("TOLZQ_DECISION_STEPS", text)
        with pytest.raises(BenchError):
            duty_decision.steps()


# TAPS AND DECISIONS
def test_flip_taps_bracket_the_flip():
    assert duty_decision.flip_taps(16) == (15, 16)
    assert duty_decision.flip_taps(0) == (0, 1)
    assert duty_decision.flip_taps(33) == (31, 32)


def test_model_decision_reads_above_below_the_flip_tap():
    assert duty_decision.model_decision(16, 15) == 1
    assert duty_decision.model_decision(16, 16) == 0
    assert duty_decision.model_decision(33, 32) == 1
    assert duty_decision.model_decision(0, 0) == 0


def test_choose_decides_each_point_around_its_own_flip():
    points = duty_decision.plan((0, -33, 0), SKEWS, 0, (-1, 0, 1))
    model = {point.name: Model(0.35, 16, 50.0) for point in points}
    model["phase2_m32_mirror"] = Model(0.3521, 17, 50.0)
    model["together_m1_pattern"] = Model(0.348, 15, 50.0)
    chosen = {point.name: point for point in duty_decision.choose(points, model)}
    assert len(chosen) == 18
    assert chosen["phase2_m32_mirror"].taps == (16, 17)
    assert chosen["together_m1_pattern"].taps == (14, 15)
    assert chosen["apart_0_pattern"].taps == (15, 16)


def test_measure_stage_starts_the_mirror_and_neighbours_from_the_trained_pattern(tmp_path, monkeypatch):
    points = [point for point in duty_decision.plan((0, -33, 0), SKEWS, 0, (-1, 0, 1)) if point.stage == 0]
    model = {"phase2_m34_pattern": Model(0.3497, 16, 50.0), "phase2_m33_pattern": Model(0.3500, 16, 50.0),
             "phase2_m32_pattern": Model(0.3504, 16, 50.0), "phase2_m34_mirror": Model(0.3503, 16, 50.0),
             "phase2_m33_mirror": Model(0.3501, 16, 50.0), "phase2_m32_mirror": Model(0.3496, 16, 50.0)}
    levels = []

    def fake(folder, vdd, point, trims, corner, pad_offset):
        levels.append((point.name, point.level))
        # the trained pattern is accepted on a second run started 1.2 mV higher
        start = point.level + 0.0012 if point.name == "phase2_m33_pattern" else point.level
        run = Run([1, 0], [point.level], point.level, 4e-9, 0.0, start)
        return [run, run], run

    monkeypatch.setattr(duty_decision, "settle", fake)
    starts = duty_decision.Starts(points)
    duty_decision.measure_stage(tmp_path, 0.7, list(reversed(points)), (6, 6), "tt", 0.0, model, starts)
    assert levels[:2] == [("phase2_m33_pattern", 0.3500), ("phase2_m33_mirror", pytest.approx(0.3513))]
    assert dict(levels)["phase2_m34_pattern"] == pytest.approx(0.3512 - 0.0003)
    assert dict(levels)["phase2_m32_mirror"] == pytest.approx(0.3512 - 0.0004)


def test_pulses_of_the_training_words():
    assert [duty_decision.pulses(duty_decision.word_of(shown)) for _, pattern, mirror in duty_decision.STAGES
            for shown in (pattern, mirror)] == [1, 1, 4, 4, 1, 1]


# phase2 leads the four-window pulses and together leads 1010; apart starts where phase2's accepted
# start lay from the model, whichever order they finish in
def test_starts_follow_the_leader_of_the_same_pulses():
    points = duty_decision.plan((-22, 32, -12), SKEWS, 1)
    starts = duty_decision.Starts(points)
    phase2, together, apart = points[0], points[2], points[4]
    assert starts.guess(phase2, 0.3510) == 0.3510
    assert starts.guess(together, 0.3550) == 0.3550
    starts.learn(together, 0.3550, Run([1, 0], [0.355], 0.355, 4e-9, 0.0, 0.3546))
    starts.learn(phase2, 0.3510, Run([1, 0], [0.351], 0.351, 4e-9, 0.0, 0.3519))
    assert starts.guess(apart, 0.3500) == pytest.approx(0.3509)
    # a later point of the leading stage teaches nothing
    starts.learn(points[1], 0.3510, Run([1, 0], [0.351], 0.351, 4e-9, 0.0, 0.3490))
    assert starts.guess(apart, 0.3500) == pytest.approx(0.3509)


def test_starts_fall_back_to_the_model_when_the_leader_never_settled():
    points = duty_decision.plan((-22, 32, -12), SKEWS, 1)
    starts = duty_decision.Starts(points)
    starts.learn(points[0], 0.3510, None)
    assert starts.guess(points[4], 0.3500) == 0.3500


def test_starts_release_a_follower_when_the_leader_fails():
    points = duty_decision.plan((-22, 32, -12), SKEWS, 1)
    starts = duty_decision.Starts(points)
    starts.release(0)
    assert starts.guess(points[4], 0.3500) == 0.3500


# DECK TIMING
def test_run_middles():
    assert duty_decision.run_middles("00111100") == [0.0, 4.0]
    assert duty_decision.run_middles("01111000") == [3.0, 7.0]
    assert duty_decision.run_middles("10101010") == [0.5 + index for index in range(8)]
    with pytest.raises(ValueError):
        duty_decision.run_middles("11111111")


def test_low_middles():
    assert duty_decision.low_middles("00111100") == [0.0]
    assert duty_decision.low_middles("11110000") == [6.0]
    assert duty_decision.low_middles("10101010") == [1.5, 3.5, 5.5, 7.5]


def test_layout_starts_the_detector_in_a_low_run_before_the_first_decision():
    for bits in ("00111100", "11110000", "10101010", "00011110", "01111000"):
        on, edges = duty_decision.layout(bits, 5e-12, 2)
        position = ((on - START - 5e-12) / UI) % 8
        assert min(abs(position - middle) for middle in duty_decision.low_middles(bits)) < 1e-6
        assert bits[int(position)] == "0"
        assert on >= duty_decision.DETECTOR_EARLIEST
        assert edges[0] - on >= WORD_PERIOD / 4
        assert edges[1] - edges[0] == pytest.approx(WORD_PERIOD)
        assert ((edges[0] - START) / WORD_PERIOD) == pytest.approx(round((edges[0] - START) / WORD_PERIOD))


def test_nibbles_are_those_of_ser8to4():
    # 01111000 by window is the word 0x1E: nibbles 1110 and 0001
    nibbles = duty_decision.nibble_edges(0b0001_1110, START + 3e-9)
    assert [bit for _, bit in nibbles[0][:4]] == [0, 1, 0, 1]
    assert [bit for _, bit in nibbles[1][:4]] == [1, 0, 1, 0]
    assert [bit for _, bit in nibbles[3][:4]] == [1, 0, 1, 0]
    # d1 serves windows 3, 7, 11, ..., which carry 1, 0, 1 of 01111000
    assert nibbles[0][1][0] - nibbles[0][0][0] == pytest.approx(4 * UI)
    assert nibbles[0][1][0] == pytest.approx(START + 4 * UI + duty_decision.LINE_DELAY)
    assert nibbles[3][0][0] == pytest.approx(START + 3 * UI + duty_decision.LINE_DELAY)


def level_changes(text, name):
    line = next(line for line in text.split("\n") if line.startswith(f"V{name}_level "))
    values = [float(value) for value in re.search(r"PWL\((.*)\)", line).group(1).split()]
    return list(zip(values[::2], values[1::2]))


def test_taps_change_a_clock_to_q_after_the_falling_edge():
    point = Point("probe", 0b0011_1100, (0, -33, 0), SKEWS, 1, (15, 16), 0.351)
    text, stop, edges = duty_decision.stimulus(0.7, point, (6, 6), "ss", 5e-12)
    # tap 15 is 001111 and tap 16 is 010000: s0 falls and s4 rises for the second slot
    falling = [moment for moment, value in level_changes(text, "s0") if value == 0.7]
    change = edges[1] - WORD_PERIOD / 2 + 71e-12
    assert falling[-1] == pytest.approx(change)
    assert level_changes(text, "s4")[-1][0] == pytest.approx(change + duty_decision.EDGE)
    assert "ic_level=0.351" in text
    assert ".csparam slots=2" in text
    assert stop == pytest.approx(edges[-1] + WORD_PERIOD / 2 + 20e-12)
    assert level_changes(text, "chop")[-1][1] == pytest.approx(0.7)


def test_stimulus_refuses_what_it_cannot_time():
    point = Point("probe", 0b0011_1100, (0, -33, 0), SKEWS, 0, (15, 16), 0.351)
    with pytest.raises(BenchError):
        duty_decision.stimulus(0.7, point, (6, 6), "nokit", 5e-12)
    for taps in ((), (15, 33)):
        with pytest.raises(BenchError):
            duty_decision.stimulus(0.7, Point("probe", 60, (0, 0, 0), {}, 0, taps, 0.35), (6, 6), "tt", 5e-12)


# DECK RESULTS
def deck_log(decisions, averages, last_tap):
    lines = []
    for slot, (dec, average) in enumerate(zip(decisions, averages)):
        lines += [f"dec_{slot} = {dec}", f"avg_mean_{slot} = {average}", f"tap_mean_{slot} = {last_tap}",
                  f"pad_mean_{slot} = {0.3511 + 0.0002 * slot}"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def folder(tmp_path):
    for name in ("header.spice", "cells.spice", "standins.spice", "root"):
        (tmp_path / name).write_text("")
    return tmp_path / "duty_decision"


# The pad as the deck writes it: high from 0.1 to 0.6 of every word period
def pad_record(folder, stop=8e-9):
    time = np.arange(0.0, stop, 1e-12)
    values = np.where((time / 1e-9) % 1.0 < 0.1, 0.0, np.where((time / 1e-9) % 1.0 < 0.6, 0.7, 0.0))
    rows = ["time v(dqs)"] + [f"{moment:.6e} {value:.6e}" for moment, value in zip(time, values)]
    (folder / "duty_decision_pad.txt").write_text("\n".join(rows) + "\n")


def fake_ngspice(text, record=True):
    def run(folder, deck, log):
        if record:
            pad_record(folder)
        return text
    return run


def test_run_deck_reads_decisions_and_levels(folder, monkeypatch):
    monkeypatch.setattr(duty_decision, "ngspice", fake_ngspice(deck_log((0.7, 1e-6), (0.3511, 0.3512), 0.3514)))
    point = Point("probe", 60, (0, -33, 0), SKEWS, 0, (15, 16), 0.351)
    run = duty_decision.run_deck(folder / "probe_0", 0.7, point, (6, 6), "tt", 5e-12)
    assert run.decisions == [1, 0]
    assert run.averages == [0.3511, 0.3512]
    assert run.settled == 0.3514
    assert run.pad_drift == pytest.approx(0.0002)
    assert run.pad_mean == pytest.approx(0.3513)
    assert run.pad_duty == pytest.approx(50.0, abs=0.01)
    assert run.start == 0.351


def test_run_deck_needs_the_pad_record(folder, monkeypatch):
    monkeypatch.setattr(duty_decision, "ngspice", fake_ngspice(deck_log((0.7, 1e-6), (0.3511, 0.3512), 0.3514), False))
    point = Point("probe", 60, (0, -33, 0), SKEWS, 0, (15, 16), 0.351)
    with pytest.raises(MeasureError):
        duty_decision.run_deck(folder / "probe_0", 0.7, point, (6, 6), "tt", 5e-12)


def test_run_deck_refuses_an_undecided_read(folder, monkeypatch):
    monkeypatch.setattr(duty_decision, "ngspice", fake_ngspice(deck_log((0.7, 0.35), (0.35, 0.35), 0.35)))
    point = Point("probe", 60, (0, -33, 0), SKEWS, 0, (15, 16), 0.351)
    with pytest.raises(BenchError, match="undecided"):
        duty_decision.run_deck(folder / "probe_0", 0.7, point, (6, 6), "tt", 5e-12)


def test_run_deck_refuses_a_missing_figure(folder, monkeypatch):
    monkeypatch.setattr(duty_decision, "ngspice", fake_ngspice("dec_0 = 0.7\navg_mean_0 = 0.35\n"))
    point = Point("probe", 60, (0, -33, 0), SKEWS, 0, (15, 16), 0.351)
    with pytest.raises(BenchError):
        duty_decision.run_deck(folder / "probe_0", 0.7, point, (6, 6), "tt", 5e-12)


def scripted_runs(monkeypatch, settled):
    levels = []

    def fake(folder, vdd, point, trims, corner, pad_offset):
        levels.append(point.level)
        return Run([1, 0], [point.level, point.level], settled, 4e-9)

    monkeypatch.setattr(duty_decision, "run_deck", fake)
    return levels


def test_settle_accepts_a_start_within_the_distance(tmp_path, monkeypatch):
    levels = scripted_runs(monkeypatch, 0.35115)
    runs, accepted = duty_decision.settle(tmp_path, 0.7, Point("p", 60, (0, 0, 0), {}, 0, (15, 16), 0.3510),
                                          (6, 6), "tt", 0.0)
    assert len(runs) == 1 and levels == [0.3510]


def test_settle_starts_again_from_the_level_found(tmp_path, monkeypatch):
    levels = scripted_runs(monkeypatch, 0.3522)
    runs, accepted = duty_decision.settle(tmp_path, 0.7, Point("p", 60, (0, 0, 0), {}, 0, (15, 16), 0.3510),
                                          (6, 6), "tt", 0.0)
    assert len(runs) == 2
    assert levels[1] == pytest.approx(0.3522)
    # a start 1.2 mV below is refused whichever side it lies on
    levels = scripted_runs(monkeypatch, 0.3498)
    runs, _ = duty_decision.settle(tmp_path, 0.7, Point("p", 60, (0, 0, 0), {}, 0, (15, 16), 0.3510),
                                   (6, 6), "tt", 0.0)
    assert len(runs) == 2 and levels[1] == pytest.approx(0.3498)


def test_settle_gives_up_when_the_detector_never_settles(tmp_path, monkeypatch, capsys):
    def wandering(folder, vdd, point, trims, corner, pad_offset):
        return Run([1, 0], [point.level, point.level], point.level + 0.002, 4e-9)

    monkeypatch.setattr(duty_decision, "run_deck", wandering)
    runs, accepted = duty_decision.settle(tmp_path, 0.7, Point("p", 60, (0, 0, 0), {}, 0, (15, 16), 0.351), (6, 6),
                                          "tt", 0.0)
    assert accepted is None and len(runs) == duty_decision.RUNS
    assert "still 2.000 mV" in capsys.readouterr().out


def test_compare_counts_an_unsettled_point_and_compares_the_rest(tmp_path, monkeypatch, capsys):
    def model(folder, parameters, vdd, offset_mv, points):
        return {point.name: Model(0.350, 16, 50.0) for point in points}

    def deck(folder, vdd, point, trims, corner, pad_offset):
        drift = 0.002 if point.name == "apart_0_mirror" else 0.0
        return Run([1, 0], [point.level, point.level], point.level + drift, 4e-9)

    monkeypatch.delenv("TOLZQ_DECISION_STEPS", raising=False)
    monkeypatch.setattr(duty_decision, "model_points", model)
    monkeypatch.setattr(duty_decision, "run_deck", deck)
    duty_decision.compare(tmp_path, 0.7, "tt", PARAMETERS, 2.0, (6, 6), (0, -33, 0), SKEWS, 0, 5e-12)
    printed = capsys.readouterr().out
    assert "duty_decision_unsettled_points = 1" in printed
    assert "duty_decisions_compared = 10" in printed
    assert "duty_decision_mismatches = 0" in printed


def test_compare_counts_mismatches_in_both_directions(tmp_path, monkeypatch, capsys):
    def model(folder, parameters, vdd, offset_mv, points):
        return {point.name: Model(0.350, 16, 50.0) for point in points}

    def deck(folder, vdd, point, trims, corner, pad_offset):
        # the trained pattern of phase2 reads above at both taps, the trained mirror of apart below at both
        decisions = [1, 0]
        if point.name == "phase2_m33_pattern":
            decisions = [1, 1]
        if point.name == "apart_0_mirror":
            decisions = [0, 0]
        return Run(decisions, [point.level, point.level], point.level, 4e-9)

    monkeypatch.delenv("TOLZQ_DECISION_STEPS", raising=False)
    monkeypatch.setattr(duty_decision, "model_points", model)
    monkeypatch.setattr(duty_decision, "run_deck", deck)
    mismatches = duty_decision.compare(tmp_path, 0.7, "tt", PARAMETERS, 2.0, (6, 6), (0, -33, 0), SKEWS, 0, 5e-12)
    printed = capsys.readouterr().out
    assert mismatches == 2
    assert "duty_decisions_compared = 12" in printed
    assert "duty_decision_mismatches = 2" in printed
    assert "duty_decision_points = 6" in printed
    assert "phase2_m33_pattern at tap 16: transistors read above, the model below" in printed
    assert "apart_0_mirror at tap 15: transistors read below, the model above" in printed
    assert "duty_decision_bits = 192" in printed
    assert "decision_phase2_m33_pattern_settled_mv = 350.000" in printed


# PAD DUTY
def test_high_share_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    # above 0.5 from 0.5 to 2.5 of 4
    assert duty_decision.high_share(time, values, 0.5, (0.0, 4.0)) == pytest.approx(50.0)
    assert duty_decision.high_share(time, values, 0.25, (0.0, 4.0)) == pytest.approx(100 * 2.5 / 4)
    assert duty_decision.high_share(time, values, 0.5, (1.0, 2.0)) == pytest.approx(100.0)
    # a window that starts and ends part way along a line
    assert duty_decision.high_share(time, values, 0.5, (0.25, 0.75)) == pytest.approx(50.0)


def test_high_share_refuses_a_bad_record():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        duty_decision.high_share(time, np.array([0.0, np.nan, 1.0]), 0.5, (0.0, 2.0))
    with pytest.raises(MeasureError):
        duty_decision.high_share(time, np.array([0.0, 1.0, 1.0]), 0.5, (0.5, 3.0))
    with pytest.raises(MeasureError):
        duty_decision.high_share(time, np.array([0.0, 1.0]), 0.5, (0.0, 1.0))


# MODEL PROBE
def block_figures(folder, pulse_offset_ps):
    lines = [line for line in PARAMETERS.read_text().split("\n") if not line.startswith("dqs_pulse_offset_ps")]
    path = folder / f"parameters_{pulse_offset_ps:g}.txt"
    path.write_text("\n".join(lines + [f"dqs_pulse_offset_ps = {pulse_offset_ps}"]) + "\n")
    return path


def test_model_probe_known_answer(tmp_path):
    # the logic's words for 00111100, 11110000 and 10101010 by window
    points = [Point("centre", 0b0000_1111, (0, -33, 0), SKEWS, 0), Point("mirror", 0b1100_0011, (0, -33, 0), SKEWS, 0),
              Point("late", 0b0000_1111, (0, -20, 0), SKEWS, 0), Point("toggle", 0b0101_0101, (0, -33, 0), SKEWS, 0)]
    found = duty_decision.model_points(tmp_path, block_figures(tmp_path, 0), 0.7, 0.0, points)
    # phi2 is 0.18 ps early of phi0 at code -33, so the pattern reads 0.25 mV below its mirror;
    # at code -20 phi2 is 6 ps late, 4.2 mV up in the pattern's average
    assert found["centre"].average == pytest.approx(0.34988, abs=2e-5)
    assert found["centre"].duty == pytest.approx(100 * (500 - 0.18) / 1000, abs=0.003)
    assert found["centre"].duty + found["mirror"].duty == pytest.approx(100.0, abs=0.005)
    assert found["mirror"].average - found["centre"].average == pytest.approx(0.25e-3, abs=0.03e-3)
    assert found["late"].average - found["centre"].average == pytest.approx(4.2e-3, abs=0.3e-3)
    assert (found["centre"].flip, found["mirror"].flip) == (16, 17)
    # the comparator's offset at chop 0 raises every flip by its size in taps
    shifted = duty_decision.model_points(tmp_path / "shifted", block_figures(tmp_path, 0), 0.7, 8.0, points)
    assert shifted["centre"].flip == 14 and shifted["mirror"].flip == 15
    # a pulse offset of 2 ps adds 0.2% for one pulse a word and 0.8% for four, through 7.01 mV per %
    wide = duty_decision.model_points(tmp_path / "wide", block_figures(tmp_path, 2), 0.7, 0.0, points)
    assert wide["centre"].average - found["centre"].average == pytest.approx(1.402e-3, abs=0.01e-3)
    assert wide["toggle"].average - found["toggle"].average == pytest.approx(5.609e-3, abs=0.02e-3)
    narrow = duty_decision.model_points(tmp_path / "narrow", block_figures(tmp_path, -2), 0.7, 0.0, points)
    assert narrow["toggle"].average - found["toggle"].average == pytest.approx(-5.609e-3, abs=0.02e-3)


def test_model_probe_needs_the_pulse_offset(tmp_path):
    lines = [line for line in PARAMETERS.read_text().split("\n") if not line.startswith("dqs_pulse_offset_ps")]
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="dqs_pulse_offset_ps"):
        duty_decision.model_points(tmp_path, path, 0.7, 0.0, [Point("centre", 60, (0, -33, 0), SKEWS, 0)])


def test_model_probe_refuses_a_garbled_point(tmp_path):
    points = [Point("centre x", 0b0000_1111, (0, -33, 0), SKEWS, 0)]
    with pytest.raises(BenchError):
        duty_decision.model_points(tmp_path, block_figures(tmp_path, 0), 0.7, 0.0, points)
