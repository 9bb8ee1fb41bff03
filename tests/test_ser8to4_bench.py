import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ser8to4_bench as bench  # noqa: E402

VDD = 0.7
STEP = 1.0
RAMP = 10.0


def trace(events, stop, start=0):
    """Piecewise-linear 0/1 levels in volts: events are (50% crossing time, new level)."""
    time = np.arange(0.0, stop, STEP)
    value = np.full_like(time, float(start))
    for when, level in sorted(events):
        ramp = np.clip((time - when) / RAMP + 0.5, 0.0, 1.0)
        value = value + (level - value) * ramp * (time >= when - RAMP / 2)
    return time, value * VDD


def write_case(folder, words, tcq_rise=40.0, tcq_fall=60.0, swap_high=False, stop=None,
               arrival=410.0, departure=810.0, supply_ramp=0.0, deemph=0, tap_made=None, tap_late=0.0):
    """A waveform as the design should make it, with chosen clock-to-d delays and word pin times.

    arrival and departure (ps after a word's clk_word edge) may be one value or one per word.
    d_tap follows the mode tap_made (default deemph) and leaves tap_late after d.
    """
    tap_made = deemph if tap_made is None else tap_made
    first = 3
    stop = stop or bench.CLOCK_START + (first + len(words) + 2) * bench.WORD_PERIOD
    arrival = arrival if isinstance(arrival, list) else [arrival] * len(words)
    departure = departure if isinstance(departure, list) else [departure] * len(words)
    word_clock = []
    ser_clock = []
    for k in range(int(stop // bench.SER_PERIOD) + 1):
        rise = bench.CLOCK_START + k * bench.SER_PERIOD
        ser_clock += [(rise, 1), (rise + bench.SER_PERIOD / 2, 0)]
        if k % 2 == 0:
            word_clock += [(rise, 1), (rise + bench.WORD_PERIOD / 2, 0)]
    bits = {bit: [] for bit in range(4)}
    taps = {bit: [] for bit in range(4)}
    pins = [0] + [(word >> bit) & 1 for word in words for bit in range(8)]
    word0, word2 = [], []
    for number, word in enumerate(words):
        launch_edge = bench.CLOCK_START + (first + number) * bench.WORD_PERIOD
        word0.append((launch_edge + arrival[number], word & 1))
        if number:
            word2.append((launch_edge - bench.WORD_PERIOD + departure[number - 1], (word >> 2) & 1))
        else:
            word2.append((launch_edge - 200.0, (word >> 2) & 1))
        for nibble in range(2):
            rise = launch_edge + bench.SER_PERIOD * (nibble + 1)
            for bit in range(4):
                launch = rise + (tcq_rise if bit < 2 else bench.SER_PERIOD / 2 + tcq_fall)
                source = bit ^ 1 if swap_high and bit >= 2 else bit
                bits[bit].append((launch, (word >> (4 * nibble + source)) & 1))
                pin = 8 * number + 4 * nibble + bit + 1
                taps[bit].append((launch + tap_late, 1 - pins[pin - 1] if tap_made else pins[pin]))
    time, clk_word = trace(word_clock, stop)
    columns = [time * 1e-12, clk_word, trace(ser_clock, stop)[1], trace(word0, stop)[1], trace(word2, stop)[1]]
    columns += [trace(bits[bit], stop)[1] for bit in range(4)]
    columns += [trace(taps[bit], stop)[1] for bit in range(4)]
    supply = VDD * np.clip(time / supply_ramp, 0.0, 1.0) if supply_ramp else np.full_like(time, VDD)
    if supply_ramp:
        columns[1] = np.where(time < supply_ramp, 0.6 * supply, columns[1])
    columns.append(supply)
    header = "time " + " ".join(bench.WAVE_COLUMNS)
    np.savetxt(Path(folder) / bench.WAVE_FILE, np.column_stack(columns), header=header, comments="")
    record = {"words": words, "first_launch": first, "deemph": deemph,
              "stop_ps": bench.CLOCK_START + (first + len(words) + 2) * bench.WORD_PERIOD}
    (Path(folder) / bench.WORDS_FILE).write_text(json.dumps(record))


def figures(folder):
    return bench.figures(bench.check(bench.read_wave(Path(folder) / bench.WAVE_FILE),
                                     json.loads((Path(folder) / bench.WORDS_FILE).read_text())))


WORDS = [0x01, 0x00, 0xA5, 0x5A, 0xFF, 0x00, 0x3C, 0x81]


# KNOWN ANSWERS
def test_known_delays_and_margins(tmp_path):
    write_case(tmp_path, WORDS, tcq_rise=40.0, tcq_fall=60.0)
    result = figures(tmp_path)
    assert result["bit_errors"] == 0
    assert result["bits_checked"] == 8 * len(WORDS)
    assert result["clk_to_d_max_ps"] == pytest.approx(60.0, abs=1.0)
    assert result["clk_to_d_min_ps"] == pytest.approx(40.0, abs=1.0)
    assert result["setup_min_ps"] == pytest.approx(250.0 - 60.0, abs=1.0)      # d2 into its latch
    assert result["hold_min_ps"] == pytest.approx(125.0 + 40.0, abs=1.0)       # d1 after its latch
    assert result["latency_max_ps"] == pytest.approx(500.0 + 40.0, abs=1.0)
    assert result["word_setup_min_ps"] == pytest.approx(500.0 - 410.0, abs=1.0)
    assert result["word_hold_min_ps"] == pytest.approx(810.0 - 750.0, abs=1.0)


@pytest.mark.parametrize("deemph", [0, 1])
def test_known_tap_delays(tmp_path, deemph):
    write_case(tmp_path, WORDS, tcq_rise=40.0, tcq_fall=60.0, deemph=deemph, tap_late=3.0)
    result = figures(tmp_path)
    assert result["tap_bit_errors"] == 0
    assert result["tap_bits_checked"] == 8 * len(WORDS) - deemph
    assert result["clk_to_tap_max_ps"] == pytest.approx(63.0, abs=1.0)
    assert result["clk_to_tap_min_ps"] == pytest.approx(43.0, abs=1.0)
    assert result["tap_setup_min_ps"] == pytest.approx(250.0 - 63.0, abs=1.0)
    assert result["tap_hold_min_ps"] == pytest.approx(125.0 + 43.0, abs=1.0)
    assert result["tap_skew_max_ps"] == pytest.approx(3.0, abs=0.5)
    assert result["bit_errors"] == 0


@pytest.mark.parametrize("deemph, made", [(0, 1), (1, 0)])
def test_tap_of_the_other_mode_is_an_error(tmp_path, deemph, made):
    write_case(tmp_path, WORDS, deemph=deemph, tap_made=made)
    result = figures(tmp_path)
    assert result["tap_bit_errors"] > 0
    assert result["bit_errors"] == 0


def test_late_tap_is_an_error(tmp_path):
    write_case(tmp_path, WORDS, deemph=1, tap_late=250.0)
    assert figures(tmp_path)["tap_bit_errors"] > 0


@pytest.mark.parametrize("rise, fall", [(30.0, 90.0), (90.0, 30.0)])
def test_worst_is_taken_in_either_order(tmp_path, rise, fall):
    write_case(tmp_path, WORDS, tcq_rise=rise, tcq_fall=fall)
    result = figures(tmp_path)
    assert result["clk_to_d_max_ps"] == pytest.approx(90.0, abs=1.0)
    assert result["clk_to_d_min_ps"] == pytest.approx(30.0, abs=1.0)
    assert result["setup_min_ps"] == pytest.approx(160.0, abs=1.0)
    assert result["hold_min_ps"] == pytest.approx(155.0, abs=1.0)


@pytest.mark.parametrize("late", [0, 7])
def test_worst_word_window_is_taken_in_either_order(tmp_path, late):
    arrival = [390.0] * len(WORDS)
    departure = [830.0] * len(WORDS)
    arrival[late] = 425.0
    departure[1 if late else 6] = 770.0
    write_case(tmp_path, WORDS, arrival=arrival, departure=departure)
    result = figures(tmp_path)
    assert result["word_setup_min_ps"] == pytest.approx(75.0, abs=1.0)
    assert result["word_hold_min_ps"] == pytest.approx(20.0, abs=1.0)


def test_clocks_during_the_supply_ramp_are_ignored(tmp_path):
    write_case(tmp_path, WORDS, supply_ramp=100.0)
    result = figures(tmp_path)
    assert result["bit_errors"] == 0
    assert result["latency_max_ps"] == pytest.approx(540.0, abs=1.0)


def test_swapped_bits_are_errors(tmp_path):
    write_case(tmp_path, WORDS, swap_high=True)
    assert figures(tmp_path)["bit_errors"] > 0


def test_late_data_is_an_error(tmp_path):
    write_case(tmp_path, WORDS, tcq_rise=300.0)
    assert figures(tmp_path)["bit_errors"] > 0


def test_stimulus_file(tmp_path):
    record = bench.write_stimulus(tmp_path, words=[0x00, 0x05], step_cap=3.0)
    text = (tmp_path / bench.STIMULUS_FILE).read_text()
    assert "stop_time=7200p" in text
    assert ".param step_cap=3p" in text
    assert "vreset reset_source 0 pwl(0 {vdd} 3250.0p {vdd} 3265.0p 0)" in text
    assert "vword0 word0_source 0 pwl(0.0p {vdd*1} 4600.0p {vdd*1} 4615.0p {vdd*0})" in text
    assert "vword2 word2_source 0 pwl(0.0p {vdd*1} 4000.0p {vdd*1} 4015.0p {vdd*0})" in text
    assert "vword1 word1_source 0 pwl(0.0p {vdd*1})" in text
    assert "vdeemph deemph_source 0 {vdd*0}" in text
    assert record["first_launch"] == 3
    assert record["deemph"] == 1
    bench.write_stimulus(tmp_path, words=[0x00, 0x05], deemph=0)
    assert "vdeemph deemph_source 0 {vdd*1}" in (tmp_path / bench.STIMULUS_FILE).read_text()
    assert bench.bench_words()[:len(bench.LEAD_WORDS)] == bench.LEAD_WORDS


# BAD INPUT
def test_missing_wave_fails(tmp_path):
    bench.write_stimulus(tmp_path)
    assert bench.main(["check", str(tmp_path)]) == 1


def test_garbled_wave_fails(tmp_path):
    write_case(tmp_path, WORDS)
    path = tmp_path / bench.WAVE_FILE
    path.write_text(path.read_text()[:5000] + "\nnot a number\n")
    assert bench.main(["check", str(tmp_path)]) == 1


def test_short_wave_fails(tmp_path):
    write_case(tmp_path, WORDS, stop=4000.0)
    assert bench.main(["check", str(tmp_path)]) == 1


def test_bad_step_cap_fails(tmp_path):
    assert bench.main(["stimulus", str(tmp_path), "--step-cap", "0"]) == 1
    assert not (tmp_path / bench.STIMULUS_FILE).exists()


def test_missing_column_fails(tmp_path):
    write_case(tmp_path, WORDS)
    path = tmp_path / bench.WAVE_FILE
    path.write_text(path.read_text().replace("v(d2)", "v(dx)", 1))
    assert bench.main(["check", str(tmp_path)]) == 1


def test_good_case_exits_zero(tmp_path, capsys):
    write_case(tmp_path, WORDS, deemph=1)
    assert bench.main(["check", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    assert "tap_bit_errors = 0" in out


def test_tap_error_exits_one(tmp_path):
    write_case(tmp_path, WORDS, deemph=1, tap_made=0)
    assert bench.main(["check", str(tmp_path)]) == 1
