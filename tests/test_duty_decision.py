import re
from pathlib import Path

import pytest

import duty_decision
from duty_decision import Point, Run
from run_folder import BenchError
from stimulus import START, UI, WORD_PERIOD

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.txt"
SKEWS = {2: 15.0}


# PATTERNS AND PLAN
def test_words_are_sent_bit_0_first():
    assert duty_decision.pattern(0b0011_1100) == "00111100"
    assert duty_decision.pattern(0b0000_1111) == "11110000"
    assert duty_decision.pattern(0b0111_1000) == "00011110"
    for word in (0, 255, 256, -1):
        with pytest.raises(ValueError):
            duty_decision.pattern(word)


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


def test_plan_reads_each_pattern_and_mirror_around_the_trained_value():
    points = duty_decision.plan((-22, 32, -12), SKEWS, 1)
    assert len(points) == 18
    names = {point.name: point for point in points}
    assert names["phase2_31_pattern"].codes == (0, 31, 0)
    assert names["phase2_31_pattern"].step == -1 and names["phase2_31_pattern"].stage == 0
    assert names["phase2_33_mirror"].word == 0b0000_1111
    assert names["together_m17_mirror"].codes == (-17, 32, -17)
    assert names["together_m17_mirror"].step == 0 and names["together_m17_mirror"].stage == 1
    assert names["apart_6_pattern"].codes == (-23, 32, -11)
    assert all(point.chop == 1 and point.skews == SKEWS for point in points)


def test_plan_refuses_codes_beyond_the_range():
    with pytest.raises(BenchError):
        duty_decision.plan((0, 63, 0), SKEWS, 0)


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
    points = duty_decision.plan((0, -33, 0), SKEWS, 0)
    model = {point.name: (0.35, 16) for point in points}
    model["phase2_m32_mirror"] = (0.3521, 17)
    model["together_m1_pattern"] = (0.348, 15)
    chosen = {point.name: point for point in duty_decision.choose(points, model)}
    assert len(chosen) == 18
    assert chosen["phase2_m32_mirror"].taps == (16, 17)
    assert chosen["together_m1_pattern"].taps == (14, 15)
    assert chosen["apart_0_pattern"].taps == (15, 16)


def test_measure_pattern_starts_the_neighbours_from_the_trained_level(tmp_path, monkeypatch):
    points = [point for point in duty_decision.plan((0, -33, 0), SKEWS, 0) if point.name.endswith("_pattern")
              and point.stage == 0]
    model = {"phase2_m34_pattern": (0.3497, 16), "phase2_m33_pattern": (0.3500, 16), "phase2_m32_pattern": (0.3504, 16)}
    levels = []

    def fake(folder, vdd, point, trims, corner, pad_offset):
        levels.append((point.name, point.level))
        # the trained value is accepted on a second run started 1.2 mV higher
        start = point.level + 0.0012 if point.step == 0 else point.level
        run = Run([1, 0], [point.level], point.level, 4e-9, 0.0, start)
        return [run, run], run

    monkeypatch.setattr(duty_decision, "settle", fake)
    duty_decision.measure_pattern(tmp_path, 0.7, list(reversed(points)), (6, 6), "tt", 0.0, model)
    assert levels[0] == ("phase2_m33_pattern", 0.3500)
    assert dict(levels)["phase2_m34_pattern"] == pytest.approx(0.3512 - 0.0003)
    assert dict(levels)["phase2_m32_pattern"] == pytest.approx(0.3512 + 0.0004)


# DECK TIMING
def test_run_middles():
    assert duty_decision.run_middles("00111100") == [0.0, 4.0]
    assert duty_decision.run_middles("01111000") == [3.0, 7.0]
    assert duty_decision.run_middles("10101010") == [0.5 + index for index in range(8)]
    with pytest.raises(ValueError):
        duty_decision.run_middles("11111111")


def test_layout_starts_the_detector_in_a_run_before_the_first_decision():
    for bits in ("00111100", "11110000", "10101010", "00011110"):
        on, edges = duty_decision.layout(bits, 5e-12, 2)
        position = ((on - START - 5e-12) / UI) % 8
        assert min(abs(position - middle) for middle in duty_decision.run_middles(bits)) < 1e-6
        assert on >= duty_decision.DETECTOR_EARLIEST
        assert edges[0] - on >= WORD_PERIOD / 4
        assert edges[1] - edges[0] == pytest.approx(WORD_PERIOD)
        assert ((edges[0] - START) / WORD_PERIOD) == pytest.approx(round((edges[0] - START) / WORD_PERIOD))


def test_nibble_bit_k_carries_window_k_plus_2():
    nibbles = duty_decision.nibble_edges("01111000", START + 3e-9)
    # source window n carries pattern bit n mod 8; d0 serves windows 2, 6, 10, ... and d3 windows 5, 9, ...
    assert [bit for _, bit in nibbles[0][:4]] == [1, 0, 1, 0]
    assert [bit for _, bit in nibbles[2][:4]] == [1, 0, 1, 0]
    assert [bit for _, bit in nibbles[3][:4]] == [0, 1, 0, 1]
    assert nibbles[0][1][0] - nibbles[0][0][0] == pytest.approx(4 * UI)
    assert nibbles[0][1][0] == pytest.approx(START + 4 * UI + duty_decision.LINE_DELAY)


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


def test_run_deck_reads_decisions_and_levels(folder, monkeypatch):
    monkeypatch.setattr(duty_decision, "ngspice", lambda *arguments: deck_log((0.7, 1e-6), (0.3511, 0.3512), 0.3514))
    point = Point("probe", 60, (0, -33, 0), SKEWS, 0, (15, 16), 0.351)
    run = duty_decision.run_deck(folder / "probe_0", 0.7, point, (6, 6), "tt", 5e-12)
    assert run.decisions == [1, 0]
    assert run.averages == [0.3511, 0.3512]
    assert run.settled == 0.3514
    assert run.pad_drift == pytest.approx(0.0002)
    assert run.start == 0.351


def test_run_deck_refuses_an_undecided_read(folder, monkeypatch):
    monkeypatch.setattr(duty_decision, "ngspice", lambda *arguments: deck_log((0.7, 0.35), (0.35, 0.35), 0.35))
    point = Point("probe", 60, (0, -33, 0), SKEWS, 0, (15, 16), 0.351)
    with pytest.raises(BenchError, match="undecided"):
        duty_decision.run_deck(folder / "probe_0", 0.7, point, (6, 6), "tt", 5e-12)


def test_run_deck_refuses_a_missing_figure(folder, monkeypatch):
    monkeypatch.setattr(duty_decision, "ngspice", lambda *arguments: "dec_0 = 0.7\navg_mean_0 = 0.35\n")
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
        return {point.name: (0.350, 16) for point in points}

    def deck(folder, vdd, point, trims, corner, pad_offset):
        drift = 0.002 if point.name == "apart_1_mirror" else 0.0
        return Run([1, 0], [point.level, point.level], point.level + drift, 4e-9)

    monkeypatch.setattr(duty_decision, "model_points", model)
    monkeypatch.setattr(duty_decision, "run_deck", deck)
    duty_decision.compare(tmp_path, 0.7, "tt", PARAMETERS, 2.0, (6, 6), (0, -33, 0), SKEWS, 0, 5e-12)
    printed = capsys.readouterr().out
    assert "duty_decision_unsettled_points = 1" in printed
    assert "duty_decisions_compared = 34" in printed
    assert "duty_decision_mismatches = 0" in printed


def test_compare_counts_mismatches_in_both_directions(tmp_path, monkeypatch, capsys):
    def model(folder, parameters, vdd, offset_mv, points):
        return {point.name: (0.350, 16) for point in points}

    def deck(folder, vdd, point, trims, corner, pad_offset):
        # the trained pattern of phase2 reads above at both taps, the trained mirror of apart below at both
        decisions = [1, 0]
        if point.name == "phase2_m33_pattern":
            decisions = [1, 1]
        if point.name == "apart_0_mirror":
            decisions = [0, 0]
        return Run(decisions, [point.level, point.level], point.level, 4e-9)

    monkeypatch.setattr(duty_decision, "model_points", model)
    monkeypatch.setattr(duty_decision, "run_deck", deck)
    mismatches = duty_decision.compare(tmp_path, 0.7, "tt", PARAMETERS, 2.0, (6, 6), (0, -33, 0), SKEWS, 0, 5e-12)
    printed = capsys.readouterr().out
    assert mismatches == 2
    assert "duty_decisions_compared = 36" in printed
    assert "duty_decision_mismatches = 2" in printed
    assert "duty_decision_points = 18" in printed
    assert "phase2_m33_pattern at tap 16: transistors read above, the model below" in printed
    assert "apart_0_mirror at tap 15: transistors read below, the model above" in printed
    assert "duty_decision_bits = 576" in printed
    assert "decision_phase2_m33_pattern_settled_mv = 350.000" in printed


# MODEL PROBE
def block_figures(folder, pulse_offset_ps):
    lines = [line for line in PARAMETERS.read_text().split("\n") if not line.startswith("dqs_pulse_offset_ps")]
    path = folder / f"parameters_{pulse_offset_ps:g}.txt"
    path.write_text("\n".join(lines + [f"dqs_pulse_offset_ps = {pulse_offset_ps}"]) + "\n")
    return path


def test_model_probe_known_answer(tmp_path):
    points = [Point("centre", 0b0011_1100, (0, -33, 0), SKEWS, 0), Point("mirror", 0b0000_1111, (0, -33, 0), SKEWS, 0),
              Point("late", 0b0011_1100, (0, -20, 0), SKEWS, 0), Point("toggle", 0b0101_0101, (0, -33, 0), SKEWS, 0)]
    found = duty_decision.model_points(tmp_path, block_figures(tmp_path, 0), 0.7, 0.0, points)
    # phi2 is 0.18 ps early of phi0 at code -33, so the pattern reads 0.25 mV below its mirror;
    # at code -20 phi2 is 6 ps late, 4.2 mV up in the pattern's average
    assert found["centre"][0] == pytest.approx(0.34988, abs=2e-5)
    assert found["mirror"][0] - found["centre"][0] == pytest.approx(0.25e-3, abs=0.03e-3)
    assert found["late"][0] - found["centre"][0] == pytest.approx(4.2e-3, abs=0.3e-3)
    assert (found["centre"][1], found["mirror"][1]) == (16, 17)
    # the comparator's offset at chop 0 raises every flip by its size in taps
    shifted = duty_decision.model_points(tmp_path / "shifted", block_figures(tmp_path, 0), 0.7, 8.0, points)
    assert shifted["centre"][1] == 14 and shifted["mirror"][1] == 15
    # a pulse offset of 2 ps adds 0.2% for one pulse a word and 0.8% for four, through 7.01 mV per %
    wide = duty_decision.model_points(tmp_path / "wide", block_figures(tmp_path, 2), 0.7, 0.0, points)
    assert wide["centre"][0] - found["centre"][0] == pytest.approx(1.402e-3, abs=0.01e-3)
    assert wide["toggle"][0] - found["toggle"][0] == pytest.approx(5.609e-3, abs=0.02e-3)
    narrow = duty_decision.model_points(tmp_path / "narrow", block_figures(tmp_path, -2), 0.7, 0.0, points)
    assert narrow["toggle"][0] - found["toggle"][0] == pytest.approx(-5.609e-3, abs=0.02e-3)


def test_model_probe_needs_the_pulse_offset(tmp_path):
    lines = [line for line in PARAMETERS.read_text().split("\n") if not line.startswith("dqs_pulse_offset_ps")]
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="dqs_pulse_offset_ps"):
        duty_decision.model_points(tmp_path, path, 0.7, 0.0, [Point("centre", 60, (0, -33, 0), SKEWS, 0)])


def test_model_probe_refuses_a_garbled_point(tmp_path):
    points = [Point("centre x", 0b0011_1100, (0, -33, 0), SKEWS, 0)]
    with pytest.raises(BenchError):
        duty_decision.model_points(tmp_path, block_figures(tmp_path, 0), 0.7, 0.0, points)
