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
    ran = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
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
SERIES_OHM = 7.5
RESIDUAL_MV = 2.0
# The case file's flips by offset sign: chop 0 and chop 1 at tap 16, then mV a tap of each phase
PAIRS = {1: (45.0, -42.0, 0.05, 0.1), -1: (-45.0, 49.5, 0.05, 0.04)}
# vmid less zq by chop: with no mismatch, and at each sign's flip taps
VMID = {0: (0.7, 0.5), 1: (1.0, 0.7), -1: (0.5, 0.8)}


def zq_node_mv(code, vdd=VDD, scale=1.0, series=SERIES_OHM):
    """Leg A and the series resistor against 240 ohm, G = (1 + (code - 6) / 20) / 240 S in the case file."""
    leg_ohm = 240 / ((1 + (code - 6) / 20) * scale)
    return 1e3 * vdd * 240 / (240 + series + leg_ohm)


def flip_mv(offset, chop, tap=16, vmid=False):
    mirror = 2 * RESIDUAL_MV - offset
    path = VMID[0][chop] if vmid else 0.0
    if offset == 0:
        return (mirror if chop else 0.0) + path
    side = 1 if offset > 0 else -1
    chop0, chop1, slope0, slope1 = PAIRS[side]
    scale = offset / chop0
    if vmid:
        path += scale * (VMID[side][chop] - VMID[0][chop])
    if chop == 0:
        return offset + scale * slope0 * (tap - 16) + path
    return mirror + scale * (chop1 - (2 * RESIDUAL_MV - chop0) + slope1 * (tap - 16)) + path


def case_file(tmp_path, drop=(), extra=None):
    """The ZQ case file less the names in drop, with the lines of extra in place of their names."""
    extra = extra or {}
    lines = [line for line in (CASES / "model_cal_zq.txt").read_text().split("\n")
             if line.split(" = ")[0] not in (*drop, *extra)]
    lines += [f"{name} = {value}" for name, value in extra.items()]
    path = tmp_path / "zq_case.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_zq_nodes_from_the_leg_table(binaries):
    figures = passed(binaries["zq"], f"+parameters={CASES / 'model_cal_zq.txt'}")
    # leg A at 240 ohm and 7.5 ohm in series against the 240 ohm reference
    assert figures["zq_code6_mv"] == pytest.approx(700 * 240 / 487.5, abs=1e-4)
    for code in range(16):
        assert figures[f"zq_code{code}_mv"] == pytest.approx(zq_node_mv(code), abs=1e-3)
        # code 6 reads below tap 16 (350 mV) because of the series resistor, code 7 above
        assert figures[f"zq_code{code}_above"] == (code >= 7)
    assert figures["zq_code6_665mv_mv"] == pytest.approx(zq_node_mv(6, 0.665, 0.98), abs=1e-3)
    assert figures["zqd_pu6_pd6_mv"] == pytest.approx(350.0, abs=1e-6)
    assert figures["zqd_pu6_pd8_mv"] == pytest.approx(1e3 * VDD / 2.1, abs=1e-3)


@pytest.mark.parametrize("series", [15.0, -7.5, 0.0])
def test_zq_series_resistor_comes_from_the_file(binaries, tmp_path, series):
    figures = passed(binaries["zq"], f"+parameters={case_file(tmp_path, extra={'replica_series_ohm': series})}")
    for code in (0, 6, 15):
        assert figures[f"zq_code{code}_mv"] == pytest.approx(zq_node_mv(code, series=series), abs=1e-3)
    assert figures["zq_code6_mv"] != pytest.approx(zq_node_mv(6), abs=0.5)


def test_zq_without_the_series_resistor_stops(binaries, tmp_path):
    output = stopped(binaries["zq"], f"+parameters={case_file(tmp_path, drop=('replica_series_ohm',))}")
    assert "replica_series_ohm is missing" in output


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
    kept = [line for line in (CASES / "model_cal_zq.txt").read_text().split("\n") if not line.startswith(("bridge_tap", "bridge_vmid"))]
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


def flip_tap(offset, chop):
    """Lowest tap at which vmid reads below vref at 0.70 V (4 mV taps)."""
    return min(tap for tap in range(33) if (16 - tap) * 4 <= flip_mv(offset, chop, tap, vmid=True))


# Flip point at chop 0 is about the offset, at chop 1 about twice the 2 mV residual less the offset
@pytest.mark.parametrize("offset, taps", [(45, (5, 27)), (-45, (27, 4)), (10, (14, 18)), (0, (16, 15))])
def test_zq_flip_taps_follow_the_offset_sign(binaries, offset, taps):
    figures = passed(binaries["zq"], f"+parameters={CASES / 'model_cal_zq.txt'}", f"+offset_mv={offset}")
    assert (figures["flip_tap_chop0"], figures["flip_tap_chop1"]) == taps
    assert taps == (flip_tap(offset, 0), flip_tap(offset, 1))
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


# At +45 mV the chop-1 flip is -42 mV at tap 16, 1 mV beyond the mirror, and -40.9 mV at tap 27;
# the chop-0 flip is 44.45 mV at tap 5. At -45 mV chop 1 is 49.5 mV at tap 16, 0.5 mV beyond it.
KNOWN_FLIPS = {45: {(0, 16): 45.0, (1, 16): -42.0, (0, 5): 44.45, (1, 5): -43.1, (0, 27): 45.55, (1, 27): -40.9},
               -45: {(0, 16): -45.0, (1, 16): 49.5, (0, 5): -45.55, (1, 5): 49.06, (0, 27): -44.45, (1, 27): 49.94},
               22.5: {(0, 16): 22.5, (1, 16): -19.0, (0, 5): 22.225, (1, 5): -19.55, (0, 27): 22.775, (1, 27): -18.45},
               0: {(0, 16): 0.0, (1, 16): 4.0, (0, 5): 0.0, (1, 5): 4.0, (0, 27): 0.0, (1, 27): 4.0}}


@pytest.mark.parametrize("offset", sorted(KNOWN_FLIPS))
def test_zq_flips_known_answer(binaries, offset):
    _, figures = probe_with(binaries["zq"], CASES / "model_cal_zq.txt", "flips", offset)
    for (chop, tap), expected in KNOWN_FLIPS[offset].items():
        assert expected == pytest.approx(flip_mv(offset, chop, tap), abs=1e-9)
        assert figures[f"flip_mv_chop{chop}_tap{tap}"] == pytest.approx(expected, abs=1e-6)
        # the decisions turn there, to the search's microvolt
        assert figures[f"flip_point_chop{chop}_tap{tap}_mv"] == pytest.approx(expected, abs=2e-3)
        assert figures[f"vmid_flip_mv_chop{chop}_tap{tap}"] == pytest.approx(flip_mv(offset, chop, tap, vmid=True),
                                                                             abs=1e-6)


# vmid at the measured offsets and flip taps is the measured vmid flip; with no offset it is the
# flip with no mismatch moved by vmid's own path
@pytest.mark.parametrize("offset, chop, tap, expected", [(45, 0, 5, 45.45), (45, 1, 27, -40.2), (-45, 0, 28, -43.9),
                                                        (-45, 1, 4, 49.82), (0, 0, 16, 0.7), (0, 1, 16, 4.5),
                                                        (22.5, 0, 16, 23.35), (-9, 1, 5, 13.572)])
def test_zq_vmid_flips_known_answer(binaries, offset, chop, tap, expected):
    assert flip_mv(offset, chop, tap, vmid=True) == pytest.approx(expected, abs=1e-9)
    if tap in (16, 5, 27):
        _, figures = probe_with(binaries["zq"], CASES / "model_cal_zq.txt", "flips", offset)
        assert figures[f"vmid_flip_mv_chop{chop}_tap{tap}"] == pytest.approx(expected, abs=1e-6)


def test_zq_flips_at_a_measured_offset(binaries, tmp_path):
    # flips measured at 44.8 mV: the model run at 44.8 mV gives them exactly
    path = case_file(tmp_path, extra={"comparator_flip_chop0_pos_mv": 44.8, "comparator_flip_chop1_pos_mv": -42.3,
                                      "comparator_flip_at_tap_chop1_pos_mv": -41.2})
    _, figures = probe_with(binaries["zq"], path, "flips", 44.8)
    assert figures["flip_mv_chop0_tap16"] == pytest.approx(44.8, abs=1e-6)
    assert figures["flip_mv_chop1_tap16"] == pytest.approx(-42.3, abs=1e-6)
    assert figures["flip_mv_chop1_tap27"] == pytest.approx(-41.2, abs=1e-6)
    assert figures["flip_point_chop1_tap27_mv"] == pytest.approx(-41.2, abs=2e-3)


SIGN_FIGURES = ("comparator_flip_chop0_{}_mv", "comparator_flip_chop1_{}_mv", "comparator_flip_tap_chop0_{}_code",
                "comparator_flip_at_tap_chop0_{}_mv", "comparator_flip_tap_chop1_{}_code",
                "comparator_flip_at_tap_chop1_{}_mv", "comparator_vmid_flip_chop0_{}_mv",
                "comparator_vmid_flip_chop1_{}_mv")
ZERO_FIGURES = ("comparator_flip_chop0_zero_mv", "comparator_flip_chop1_zero_mv", "comparator_vmid_flip_chop0_zero_mv",
                "comparator_vmid_flip_chop1_zero_mv")


@pytest.mark.parametrize("offset, name", [(45, "comparator_flip_chop0_pos_mv"), (-45, "comparator_flip_chop1_neg_mv"),
                                          (0.5, "comparator_flip_at_tap_chop1_pos_mv"),
                                          (-45, "comparator_flip_tap_chop0_neg_code"),
                                          (45, "comparator_vmid_flip_chop1_pos_mv"),
                                          (0, "comparator_vmid_flip_chop0_zero_mv"),
                                          (-45, "comparator_flip_chop1_zero_mv")])
def test_zq_offset_without_a_figure_of_its_sign_stops(binaries, tmp_path, offset, name):
    output = stopped(binaries["zq"], f"+parameters={case_file(tmp_path, drop=(name,))}", f"+offset_mv={offset}")
    assert f"{name} is missing" in output


def test_zq_zero_offset_needs_no_sign_figure(binaries, tmp_path):
    path = case_file(tmp_path, drop=tuple(name.format(side) for name in SIGN_FIGURES for side in ("pos", "neg")))
    assert passed(binaries["zq"], f"+parameters={path}")["timing_errors"] == 0
    _, figures = probe_with(binaries["zq"], path, "flips", 0)
    assert figures["flip_mv_chop1_tap27"] == pytest.approx(2 * RESIDUAL_MV, abs=1e-9)


def test_zq_other_sign_needs_only_its_own_figures(binaries, tmp_path):
    path = case_file(tmp_path, drop=tuple(name.format("neg") for name in SIGN_FIGURES))
    _, figures = probe_with(binaries["zq"], path, "flips", 45)
    assert figures["flip_mv_chop1_tap16"] == pytest.approx(-42.0, abs=1e-6)


@pytest.mark.parametrize("extra, message", [({"comparator_flip_chop0_neg_mv": 45}, "wrong sign"),
                                            ({"comparator_flip_tap_chop1_neg_code": 16}, "no second tap")])
def test_zq_bad_sign_figures_stop(binaries, tmp_path, extra, message):
    assert message in stopped(binaries["zq"], f"+parameters={case_file(tmp_path, extra=extra)}", "+offset_mv=-45")


def probe_with(binary, path, name, offset=0):
    code, output, figures = run(binary, f"+parameters={path}", f"+probe={name}", f"+offset_mv={offset}")
    assert code == 0 and figures.get("errors") == 0 and "FATAL" not in output, output
    return output, figures


# Tap 0 held, then tap 32 (128 mV higher at 0.70 V) with avg 20 mV below it: vref keeps the share
# of the step at the first edge and its square at the second.
@pytest.mark.parametrize("share, above", [(0.25, (1, 0)), (-0.25, (0, 0)), (0.0, (0, 0))])
def test_zq_bridge_settling_known_answer(binaries, tmp_path, share, above):
    _, figures = probe_with(binaries["zq"], case_file(tmp_path, extra={"bridge_settle_share": share}), "settle")
    top, bottom = figures["settle_tap32_mv"], figures["settle_tap0_mv"]
    assert top - bottom == pytest.approx(128.0, abs=1e-3)
    assert figures["settle_held_vref_mv"] == pytest.approx(bottom, abs=1e-4)
    assert figures["settle_first_vref_mv"] == pytest.approx(top - share * 128.0, abs=1e-3)
    assert figures["settle_second_vref_mv"] == pytest.approx(top - share ** 2 * 128.0, abs=1e-3)
    assert (figures["settle_first_above"], figures["settle_second_above"]) == above


def test_zq_without_the_settling_share_stops(binaries, tmp_path):
    output = stopped(binaries["zq"], f"+parameters={case_file(tmp_path, drop=('bridge_settle_share',))}")
    assert "bridge_settle_share is missing" in output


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
