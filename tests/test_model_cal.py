import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = {"parameters": ["model/parameters.sv", "tests/model/parameters_tb.sv"],
           "zq": ["model/parameters.sv", "model/zq_model.sv", "tests/model/zq_model_tb.sv"],
           "duty": ["model/parameters.sv", "model/duty_model.sv", "tests/model/duty_model_tb.sv"]}
VDD = 0.70


@pytest.fixture(scope="module")
def binaries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_cal")
    built = {}
    for name, sources in BENCHES.items():
        binary = folder / f"{name}.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / source) for source in sources)],
                                  capture_output=True, text=True)
        assert compiled.returncode == 0, compiled.stdout + compiled.stderr
        built[name] = binary
    return built


def run(binary, *arguments):
    """(exit code, output, figures) of one vvp run."""
    ran = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=300)
    output = ran.stdout + ran.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", output)}
    return ran.returncode, output, figures


def passed(binary, *arguments):
    code, output, figures = run(binary, *arguments)
    assert code == 0 and "FATAL" not in output and re.search(r"(?m)^PASS$", output), output
    assert figures.get("errors", 0) == 0, output
    return figures


def stopped(binary, *arguments):
    code, output, _ = run(binary, *arguments)
    assert code != 0 and "FATAL" in output and "PASS" not in output, output
    return output


# PARAMETER FILE
def test_parameters_known_values(binaries):
    figures = passed(binaries["parameters"], f"+parameters={CASES / 'model_cal_zq.txt'}")
    assert figures["rref_ohm"] == 240
    assert figures["leg_pu_code6_700mv_siemens"] == pytest.approx(1 / 240, rel=1e-9)
    # halfway between 0.665 and 0.70 V, and between 0.70 and 0.735 V
    assert figures["leg_pu_code6_6825mv_siemens"] == pytest.approx(0.99 / 240, rel=1e-9)
    assert figures["leg_pd_code10_735mv_siemens"] == pytest.approx(1.2 * 1.02 / 240, rel=1e-9)
    assert figures["leg_pd_code10_7175mv_siemens"] == pytest.approx(1.2 * 1.01 / 240, rel=1e-9)
    assert figures["has_residual"] == 1 and figures["has_gain"] == 0


def test_parameters_name_of_a_negative_code(binaries):
    code, output, _ = run(binaries["parameters"], f"+parameters={CASES / 'model_cal_zq.txt'}")
    assert code == 0
    assert "name_of_code_m64 = dcc_codem64_rise_ps" in output


@pytest.mark.parametrize("case, message", [("model_cal_garbled.txt", "not 'name = value'"),
                                           ("model_cal_repeated.txt", "given twice")])
def test_parameters_bad_file_stops(binaries, case, message):
    output = stopped(binaries["parameters"], f"+parameters={CASES / case}")
    assert message in output and case in output


def test_parameters_missing_name_stops(binaries):
    output = stopped(binaries["parameters"], f"+parameters={CASES / 'model_cal_zq.txt'}", "+name=detector_gain_mv_per_pct")
    assert "detector_gain_mv_per_pct is missing" in output


@pytest.mark.parametrize("text, message", [("x = 3x\n", "not a finite number"), ("x = nan\n", "not a finite number"),
                                           ("Gain = 1\n", "not 'name = value'"), ("x =\n", "has no value"),
                                           ("# only a comment\n\n", "holds no parameter")])
def test_parameters_garbled_values_stop(binaries, tmp_path, text, message):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    assert message in stopped(binaries["parameters"], f"+parameters={path}")


def test_parameters_unreadable_or_absent_file_stops(binaries, tmp_path):
    assert "cannot be read" in stopped(binaries["parameters"], f"+parameters={tmp_path / 'none.txt'}")
    assert "+parameters=" in stopped(binaries["parameters"])


# ZQ MODEL
def zq_node_mv(code, vdd=VDD, scale=1.0):
    """Leg A against 240 ohm with the case file's G = (1 + (code - 6) / 20) / 240 S."""
    ratio = (1 + (code - 6) / 20) * scale
    return 1e3 * vdd * ratio / (1 + ratio)


def test_zq_nodes_from_the_leg_table(binaries):
    figures = passed(binaries["zq"], f"+parameters={CASES / 'model_cal_zq.txt'}")
    assert figures["zq_code6_mv"] == pytest.approx(350.0, abs=1e-6)
    for code in range(16):
        assert figures[f"zq_code{code}_mv"] == pytest.approx(zq_node_mv(code), abs=1e-3)
        assert figures[f"zq_code{code}_above"] == (code >= 6)
    assert figures["zq_code6_665mv_mv"] == pytest.approx(zq_node_mv(6, 0.665, 0.98), abs=1e-3)
    assert figures["zqd_pu6_pd6_mv"] == pytest.approx(350.0, abs=1e-6)
    assert figures["zqd_pu6_pd8_mv"] == pytest.approx(1e3 * VDD / 2.1, abs=1e-3)


def test_zq_bridge_taps(binaries):
    figures = passed(binaries["zq"], f"+parameters={CASES / 'model_cal_zq.txt'}")
    assert figures["tap0_mv"] == pytest.approx(1e3 * VDD * (0.5 - 16 / 175))
    assert figures["tap32_mv"] == pytest.approx(1e3 * VDD * (0.5 + 16 / 175))
    assert figures["tap63_mv"] == figures["tap32_mv"]
    assert figures["vmid_mv"] == pytest.approx(350.0)


def bridge_file(tmp_path, bottom_units, drop=None):
    """The ZQ case file with the taps of a ladder whose bottom end section is bottom_units long;
    vmid is tap 16 of that ladder. A name in drop is left out."""
    total = bottom_units + 32 + 71.5
    ratios = {f"bridge_tap{k}_ratio": (bottom_units + k) / total for k in range(33)}
    ratios["bridge_vmid_ratio"] = ratios["bridge_tap16_ratio"]
    kept = [line for line in (CASES / "model_cal_zq.txt").read_text().split("\n") if not line.startswith("bridge_")]
    kept += [f"{name} = {value:.12g}" for name, value in ratios.items() if name != drop]
    path = tmp_path / "bridge.txt"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_zq_bridge_taps_come_from_the_file(binaries, tmp_path):
    figures = passed(binaries["zq"], f"+parameters={bridge_file(tmp_path, 61.5)}")
    assert figures["tap0_mv"] == pytest.approx(1e3 * VDD * 61.5 / 165, abs=1e-3)
    assert figures["tap17_mv"] == pytest.approx(1e3 * VDD * 78.5 / 165, abs=1e-3)
    assert figures["tap63_mv"] == pytest.approx(1e3 * VDD * 93.5 / 165, abs=1e-3)
    assert figures["vmid_mv"] == pytest.approx(1e3 * VDD * 77.5 / 165, abs=1e-3)


@pytest.mark.parametrize("name", ["bridge_tap20_ratio", "bridge_tap32_ratio", "bridge_vmid_ratio"])
def test_zq_missing_bridge_figure_stops(binaries, tmp_path, name):
    output = stopped(binaries["zq"], f"+parameters={bridge_file(tmp_path, 71.5, drop=name)}")
    assert f"{name} is missing" in output


def flip_tap(flip_mv):
    """Lowest tap at which vmid reads below vref for a flip point of flip_mv at 0.70 V (4 mV taps)."""
    return math.ceil(16 - flip_mv / 4)


# Flip point at chop 0 is the offset, at chop 1 twice the 2 mV residual less the offset
@pytest.mark.parametrize("offset, taps", [(45, (5, 27)), (-45, (28, 4)), (10, (14, 18))])
def test_zq_flip_taps_follow_the_offset_sign(binaries, offset, taps):
    figures = passed(binaries["zq"], f"+parameters={CASES / 'model_cal_zq.txt'}", f"+offset_mv={offset}")
    assert (figures["flip_tap_chop0"], figures["flip_tap_chop1"]) == taps
    assert taps == (flip_tap(offset), flip_tap(2 * 2 - offset))
    # avg of 400 mV is 2 mV above tap 28: read above only when the flip point lies below 2 mV
    assert figures["avg_400mv_tap28_above"] == (offset < 2)


def test_zq_decision_timing(binaries):
    figures = passed(binaries["zq"], f"+parameters={CASES / 'model_cal_zq.txt'}")
    assert figures["dec_before_edge"] == 0
    # vmid above tap 0, decided at the rising edge and read at the next falling edge
    assert figures["dec_at_read"] == 1
    # the latch holds its decision until the next rising edge
    assert figures["dec_held"] == 1 and figures["dec_next_edge"] == 0
    # decided at chop 1, the output gates invert the latch while chop stays, and not after it turns
    assert figures["dec_at_read_chop1"] == 1 and figures["dec_chop_turned"] == 0
    assert figures["timing_errors"] == 0


def probe(binary, name):
    code, output, figures = run(binary, f"+parameters={CASES / 'model_cal_zq.txt'}", f"+probe={name}")
    assert code == 0 and figures.get("errors") == 0, output
    return output, figures


def test_zq_old_timing_reads_inverted_and_fails(binaries):
    output, figures = probe(binaries["zq"], "old_timing")
    assert figures["old_timing_above"] == 0
    assert figures["old_timing_errors"] == 2
    assert "ERROR: zq_model: a level changed 40 ps after the deciding edge" in output


def test_zq_late_level_fails(binaries):
    output, figures = probe(binaries["zq"], "late_level")
    assert figures["late_level_errors"] == 1
    assert "ERROR: zq_model: a level changed 300 ps before the deciding edge" in output


def test_zq_level_timing_unchecked_in_reset(binaries):
    output, figures = probe(binaries["zq"], "unchecked")
    assert figures["unchecked_errors"] == 0 and "ERROR" not in output


@pytest.mark.parametrize("fault, above", [(0, (0, 1)), (1, (1, 1)), (2, (0, 0))])
def test_zq_open_and_shorted(binaries, fault, above):
    figures = passed(binaries["zq"], f"+parameters={CASES / 'model_cal_zq.txt'}", f"+fault={fault}")
    assert (figures["zq_above_tap32"], figures["zq_above_tap0"]) == above


def test_zq_missing_residual_stops(binaries):
    output = stopped(binaries["zq"], f"+parameters={CASES / 'model_cal_no_residual.txt'}")
    assert "comparator_residual_mv is missing" in output


# DUTY MODEL
def test_duty_of_a_late_phi2(binaries):
    figures = passed(binaries["duty"], f"+parameters={CASES / 'model_cal_duty.txt'}")
    # 00111100 rises on phi0's fall and falls on phi2's rise: (500 + 15) / 1000 ps
    assert figures["duty_00111100_phi2_late_pct"] == pytest.approx(51.5, abs=1e-4)
    assert figures["duty_11110000_phi2_late_pct"] == pytest.approx(48.5, abs=1e-4)
    assert figures["duty_00111100_phi2_late_half_pct"] == pytest.approx(50.75, abs=1e-4)


def test_duty_worst_cycle_either_way(binaries):
    figures = passed(binaries["duty"], f"+parameters={CASES / 'model_cal_duty.txt'}")
    # 10101010 with phi2 late: the cycle rising on phi2 is (125 - 15) / (250 - 15) ps
    assert figures["dqs_duty_phi2_late_pct"] == pytest.approx(100 * 110 / 235, abs=1e-4)
    # early: the cycle after it is 125 / (250 - 15) ps
    assert figures["dqs_duty_phi2_early_pct"] == pytest.approx(100 * 125 / 235, abs=1e-4)


def test_duty_codes_through_the_dcc_table(binaries):
    figures = passed(binaries["duty"], f"+parameters={CASES / 'model_cal_duty.txt'}")
    # code 20 is halfway to code 40 on the rising table, less code 0: 10 ps on phi2's rise
    assert figures["duty_00111100_code2_20_pct"] == pytest.approx(51.0, abs=1e-4)
    # code -32 on phi1's falling table: -13.05 ps, so the rise of 00011110 comes early
    assert figures["duty_00011110_code1_m32_pct"] == pytest.approx(100 * (500 + 13.05) / 1000, abs=1e-4)


# ser8to4 sends word bit i in window i + 2: the word 0x0F leaves as 00111100 by window (bits 2 to 5,
# 60), 0xC3 as 11110000 (15) and the idle toggle 0x55 as 10101010 (85)
def test_duty_words_reach_the_windows_as_ser8to4_sends_them(binaries):
    figures = passed(binaries["duty"], f"+parameters={CASES / 'model_cal_duty.txt'}")
    assert figures["windows_of_word_0f"] == 0b0011_1100
    assert figures["windows_of_word_c3"] == 0b0000_1111
    assert figures["windows_of_word_55"] == 0b0101_0101


# The word 0x0F is 00111100 on the pins, which reads phi2 15 ps late as 51.5%, and 0xC3 is its mirror
def test_duty_detector_settles_and_holds(binaries):
    figures = passed(binaries["duty"], f"+parameters={CASES / 'model_cal_duty.txt'}")
    target = 350 + 7 * 1.5
    assert figures["avg_after_20ns_mv"] == pytest.approx(target * (1 - math.exp(-1)), abs=1e-3)
    assert figures["avg_after_420ns_mv"] == pytest.approx(target, abs=1e-3)
    assert figures["avg_stuck_mv"] == pytest.approx(target, abs=1e-3)
    assert figures["avg_disabled_mv"] == pytest.approx(target, abs=1e-3)
    assert figures["avg_11110000_mv"] == pytest.approx(350 - 7 * 1.5, abs=1e-3)


def test_duty_without_dcc_table_stops(binaries):
    assert "dcc table" in stopped(binaries["duty"], f"+parameters={CASES / 'model_cal_zq.txt'}")
