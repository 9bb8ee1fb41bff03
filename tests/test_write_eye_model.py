import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / name for name in ("parameters.sv", "driver.sv", "channel.sv", "write_eye_tb.sv")]
STEP, POINTS, UI, FIRST_EDGE, PAD_DELAY = 5, 81, 125.0, 1000.0, 10.0


def triangle(time, peak, half_width, height):
    return height * np.clip(1 - np.abs(time - peak) / half_width, 0, None)


def victim_pulse(time):
    return triangle(time, 150, 50, 500)


def aggressor_pulse(time):
    return triangle(time, 200, 40, -30)


def parameter_file(folder, drop=None):
    grid = np.arange(POINTS) * STEP
    lines = [f"pulse_write_step_ps = {STEP}", f"pulse_write_points_count = {POINTS}",
             f"pulse_write_ui_ps = {UI}", f"pulse_write_pad_delay_ps = {PAD_DELAY}"]
    for t in grid:
        lines += [f"pulse_write_t{t}ps_mv = {victim_pulse(t):.6g}",
                  f"pulse_write_aggressor_a_t{t}ps_mv = {aggressor_pulse(t):.6g}",
                  f"pulse_write_aggressor_b_t{t}ps_mv = 0"]
    path = Path(folder) / "parameters.txt"
    path.write_text("\n".join(line for line in lines if not (drop and line.startswith(drop + " "))) + "\n")
    return path


def run(folder, words, bits_a, deemph, drop=None, stimulus=None):
    binary = Path(folder) / "write_eye.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    path = Path(folder) / "stimulus.txt"
    path.write_text(stimulus or "".join(f"{w:02x} {a:02x} 00\n" for w, a in zip(words, bits_a)))
    out = Path(folder) / "out.txt"
    ran = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameter_file(folder, drop)}",
                          f"+stimulus={path}", f"+deemph={deemph}", f"+out={out}"],
                         capture_output=True, text=True)
    return ran, out


def expected(time_ps, words, bits_a, deemph):
    """Sum of the slots' pulses: the victim's level per slot and the aggressor's bits PAD_DELAY later.
    The victim's first level is taken to have held for the pulse's length before the first slot."""
    bits = [(word >> index) & 1 for word in words for index in range(8)]
    aggressor = [0] * 4 + [(word >> index) & 1 for word in bits_a for index in range(8)]
    total = np.zeros_like(time_ps)
    previous = bits[0]
    for k, bit in enumerate(bits[:1] * 4 + bits, -4):
        level = (4 * bit + (1 - previous if deemph else bit)) / 5
        start = FIRST_EDGE + k * UI
        total += level * np.where(time_ps >= start, victim_pulse(time_ps - start), 0)
        total += aggressor[k + 4] * np.where(time_ps >= start + PAD_DELAY, aggressor_pulse(time_ps - start - PAD_DELAY), 0)
        previous = bit
    return total / 1000


@pytest.mark.parametrize("deemph", [0, 1])
def test_far_end_is_the_sum_of_pulses(tmp_path, deemph):
    words, bits_a = [0x00, 0x0D, 0xF0, 0x00], [0x00, 0x08, 0x00, 0x00]
    ran, out = run(tmp_path, words, bits_a, deemph)
    assert ran.returncode == 0 and "FATAL" not in ran.stdout, ran.stdout + ran.stderr
    wave = measure.read_wrdata(out, ["v(dram_dq)"])
    time_ps = wave["time"] * 1e12
    inside = time_ps < FIRST_EDGE + len(words) * 8 * UI
    assert wave["v(dram_dq)"][inside] == pytest.approx(expected(time_ps[inside], words, bits_a, deemph), abs=1e-6)


def test_bit_order_and_tap_polarity(tmp_path):
    ran, out = run(tmp_path, [0x00, 0x06, 0x00], [0, 0, 0], 1)
    wave = measure.read_wrdata(out, ["v(dram_dq)"])
    # Slots 9 and 10 carry the ones. 140 ps after its edge a slot's pulse is 400 mV and every other
    # slot's is zero, so the record there reads 0.4 V times the slot's level: a one after a zero
    # gets the tap too, a repeated one loses it, and a zero after a one is pulled below the zeros.
    for slot, level in ((8, 0.2), (9, 1.0), (10, 0.8), (11, 0.0), (12, 0.2)):
        instant = (FIRST_EDGE + slot * UI + 140) * 1e-12
        assert float(np.interp(instant, wave["time"], wave["v(dram_dq)"])) == pytest.approx(0.4 * level, abs=1e-6)


def test_missing_parameter_stops_the_run(tmp_path):
    ran, _ = run(tmp_path, [0x01], [0], 0, drop="pulse_write_t100ps_mv")
    assert ran.returncode != 0 or "FATAL" in ran.stdout
    assert "pulse_write_t100ps_mv" in ran.stdout + ran.stderr


def test_garbled_stimulus_stops_the_run(tmp_path):
    ran, _ = run(tmp_path, [], [], 0, stimulus="01 00 00\nzz\n")
    assert ran.returncode != 0 or "FATAL" in ran.stdout
    assert "line 2" in ran.stdout + ran.stderr


def test_driver_holds_each_bit_two_slots_at_half_rate(tmp_path):
    binary = tmp_path / "driver.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(SOURCES[0]), str(SOURCES[1]),
                               str(ROOT / "tests" / "model" / "driver_tb.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    path = tmp_path / "parameters.txt"
    path.write_text(f"pulse_write_ui_ps = {UI}\n")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+parameters={path}"], capture_output=True, text=True)
    slots = [line.split() for line in ran.stdout.splitlines() if line.startswith("slot ")]
    assert len(slots) == 40, ran.stdout + ran.stderr
    edges = [float(fields[2]) for fields in slots]
    levels = [float(fields[3]) for fields in slots]
    assert edges[:3] == pytest.approx([1000, 1125, 1250])
    # word 0x06 starts at slot 16: bits 1 and 2 are ones, in slots 18 to 21
    expected = [0.2] * 18 + [1.0, 1.0, 0.8, 0.8, 0.0, 0.0] + [0.2] * 16
    assert levels == pytest.approx(expected)


def test_level_changes_alone_give_the_same_far_end(tmp_path):
    binary = tmp_path / "driver_hold.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES[:3]),
                               str(ROOT / "tests" / "model" / "driver_hold_tb.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameter_file(tmp_path)}"],
                         capture_output=True, text=True)
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in ran.stdout.splitlines() if " = " in line)}
    assert figures["samples"] > 8000, ran.stdout + ran.stderr
    assert abs(figures["worst_difference_v"]) < 1e-12
    # one announcement a slot against a few dozen level changes
    assert figures["announced_every"] > 900
    assert 20 < figures["announced_changes"] < figures["announced_every"] / 3
