import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import run_zq_bench

ROOT = Path(__file__).resolve().parents[1]
ZQ_RTL = ROOT / "rtl" / "zq_cal.sv"
DUTY_RTL = ROOT / "rtl" / "duty_loop.sv"
SER_RTL = ROOT / "rtl" / "ser8to4.sv"  # the duty bench sends duty_loop's words through it
ZQ_BENCH = ROOT / "tests" / "rtl" / "zq_cal_tb.sv"
DUTY_BENCH = ROOT / "tests" / "rtl" / "duty_loop_tb.sv"
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$", re.M)
ERROR_LINE = re.compile(r"^\s*ERROR\b", re.M)


def judge(run):
    """(passed, figures, output) of a compiled and run testbench. A run passes only with PASS
    printed, errors = 0 and no ERROR line."""
    output = run["output"]
    if not run["compiled"]:
        return False, {}, output
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    passed = (run["returncode"] == 0 and "PASS" in output.split() and "FAIL" not in output.split()
              and figures.get("errors") == 0 and not ERROR_LINE.search(output))
    return passed, figures, output


def run_bench(bench, top, design, folder, arguments=()):
    """Compile and run an Icarus testbench; returns (passed, figures, output)."""
    if bench == ZQ_BENCH:
        return judge(run_zq_bench(design, folder, arguments))
    binary = Path(folder) / f"{top}.vvp"
    sources = [design, SER_RTL] if top == "duty_loop_tb" else [design]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), str(bench), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        return False, {}, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    return judge({"compiled": True, "returncode": ran.returncode, "output": ran.stdout + ran.stderr})


def mutant(folder, design, old, new):
    changes = [(old, new)] if isinstance(old, str) else old
    text = design.read_text()
    for before, after in changes:
        assert before in text, f"mutation site {before!r} is gone from {design.name}"
        text = text.replace(before, after)
    path = Path(folder) / f"{design.stem}_mutant.sv"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def zq_run(zq_clean_run):
    return judge(zq_clean_run)


@pytest.fixture(scope="module")
def duty_run(tmp_path_factory):
    return run_bench(DUTY_BENCH, "duty_loop_tb", DUTY_RTL, tmp_path_factory.mktemp("duty"))


# ZQ_CAL
def test_zq_bench_passes(zq_run):
    passed, figures, output = zq_run
    assert passed, output
    assert figures["unknowns"] == 0
    assert figures["cases"] >= 800
    assert figures["band_cases"] > 0
    assert figures["fast_comparisons"] >= 150000


# Offset +45 mV with 1 mV that chop does not reverse, both nodes crossing VDDQ/2 midway between
# codes 6 and 7. Chop 0 reads vmid below from vref >= 305 mV (tap 5) and chop 1 from 393 mV
# (tap 27), so each phase reads a node below the tap k above its flip tap when it is at most
# 351 + 4k mV. The pull-up node is 346 mV at code 6 and 354 mV at code 7: the binary search
# keeps 6, and code 7 reads below 355 mV one tap up, so 7 is kept. With pull-up code 7 the
# pull-down node is 356, 348 and 340 mV at codes 6, 7 and 8: the search keeps 6 and code 7 reads
# above 347 mV one tap down, so 7 is kept.
def test_zq_known_answer(zq_run):
    passed, figures, output = zq_run
    assert (figures["known_flip_tap0"], figures["known_flip_tap1"]) == (5, 27), output
    assert (figures["known_pu_code"], figures["known_pd_code"]) == (7, 7), output
    assert figures["known_error"] == 0


# Word clocks of the testbench's linear node model; the pull-up alone and a supply step at offsets
# other than the blocks' are slower than a step of both nodes, which the supply step of the
# model at the corners makes (doc/logic.md).
def test_zq_update_speed(zq_run):
    passed, figures, output = zq_run
    assert figures["update_both_clocks_max"] <= 14
    assert figures["update_pd_clocks_max"] <= 14
    assert figures["update_pu_clocks_max"] <= 24
    assert figures["update_band_clocks_max"] <= 24
    assert figures["update_supply_clocks_max"] <= 40
    assert figures["round_clocks"] <= 18


@pytest.mark.xfail(strict=True, reason="listed miss: zq_cal_tb's supply steps take up to 31 word clocks against "
                                       "the 16 of the specification's fast update")
def test_zq_update_supply_steps_within_16(zq_run):
    passed, figures, output = zq_run
    assert figures["update_supply_clocks_max"] <= 16


def test_zq_fault_moves_one_code_at_most(zq_run):
    passed, figures, output = zq_run
    assert figures["fault_open_distance"] <= 1 and figures["fault_short_distance"] <= 1, output


ZQ_FAULTS = [
    # fast readings against the unmoved reference
    ("default:  source[{phase, 2'(dir ? 1 : 2)}] = 1'b1;", "default:  source[{phase, 2'(0)}] = 1'b1;"),
    # one chop phase enough to read below in the full search
    ("above       = pair_first || pair_second;", "above       = pair_first && pair_second;"),
    # a pull-up rise on one phase reading below
    ("raise = (seen & UpNext) == UpNext && (above & UpNext) == '0;", "raise = (seen & ~above & UpNext) != '0;"),
    # a pull-down fall on one phase reading below
    ("lower = (seen & DownCur) == DownCur && (above & DownCur) == '0;", "lower = (seen & ~above & DownCur) != '0;"),
    # readings in flight against an old flip tap kept
    pytest.param("    phase_moved = moved_flip ? (moved_phase ? Phase1 : ~Phase1) : '0;", "    phase_moved = '0;",
                 marks=pytest.mark.xfail(strict=True, reason="listed miss: zq_cal_tb passes, its supply steps "
                                         "settle in 23 word clocks against 20 unchanged")),
    # a flip tap tracked the wrong way
    ("  assign flip1_target = got_vmid_q[2] ? flip1_more_q : flip1_less_q;",
     "  assign flip1_target = got_vmid_q[2] ? flip1_less_q : flip1_more_q;"),
    # pull-down readings at the old pull-up code kept after a pull-up step
    ("      UpRaise, UpRaiseFollowed: return (mask & UpNext) >> 2;\n"
     "      UpLower, UpLowerFollowed: return (mask & UpCur) << 2;",
     "      UpRaise, UpRaiseFollowed: return ((mask & UpNext) >> 2) | (mask & (DownCur | DownNext));\n"
     "      UpLower, UpLowerFollowed: return ((mask & UpCur) << 2) | (mask & (DownCur | DownNext));"),
    # codes not restored on an open or shorted reference
    ("            error_after = 1'b1;\n            restores    = 1'b1;\n          end\n        end else begin",
     "            error_after = 1'b1;\n          end\n        end else begin"),
    # no end-tap check before a second step
    ("    return want != '0 && (homeward || (ends & (4'd1 << {dir, top_end(dir, want)})) != '0);",
     "    return want != '0;"),
    # flip tap 32 accepted
    ("new_low1 == 6'd0 || new_low1 >= TopTap", "new_low1 == 6'd0 || new_low1 > TopTap"),
    # a round that reads nothing afresh
    ([("        round_d = 1'b1;\n        seen_d  = '0;", "        round_d = 1'b1;"),
      ("        view_seen[index] = '0;\n        view_ask[index]  = round_ask;", "        view_ask[index]  = round_ask;")], None),
]


# A mutant run stops at its first error; the clean run goes on to the twentieth.
@pytest.mark.parametrize("old, new", ZQ_FAULTS)
def test_zq_bench_catches(tmp_path, old, new):
    passed, figures, output = run_bench(ZQ_BENCH, "zq_cal_tb", mutant(tmp_path, ZQ_RTL, old, new), tmp_path,
                                        ["+error_limit=1"])
    assert not passed, output


# DUTY_LOOP
def test_duty_bench_passes(duty_run):
    passed, figures, output = duty_run
    assert passed, output
    assert figures["unknowns"] == 0
    assert figures["cases"] == 22
    assert figures["worst_code_error"] <= 2
    assert figures["pin_checks"] >= 100000


# phi2 15 ps late and 0.47 ps a code: phase_code2 cancels it at -15 / 0.47 = -31.9, and phi1 and
# phi3 need no code.
def test_duty_known_answer(duty_run):
    passed, figures, output = duty_run
    assert abs(figures["known_code2"] + 32) <= 2, output
    assert abs(figures["known_code1"]) <= 2
    assert abs(figures["known_code3"]) <= 2


DUTY_FAULTS = [
    # stage 3 moved the wrong way
    ("default: found = {7'(centre + value), 7'(codes >> 7), 7'(centre - value)};",
     "default: found = {7'(centre - value), 7'(codes >> 7), 7'(centre + value)};"),
    # stage 1 read against the wrong mirror
    ("2'd0:    return mirror ? Centre2Mir : Centre2;", "2'd0:    return mirror ? Centre2 : Centre2Mir;"),
    # the two patterns of a reading in opposite chop phases
    ("assign chop_o        = chop_q;", "assign chop_o        = chop_q ^ mirror_q;"),
    # starting codes not restored
    ("code_d  = start_q;\n          error_d = 1'b1;", "error_d = 1'b1;"),
    # mirror pattern read before the detector settles
    ("mirror_d       = 1'b1;\n            state_d        = Settle;\n            settle_d       = SettleWidth'(SettleClocks - 1);",
     "mirror_d       = 1'b1;\n            state_d        = Settle;\n            settle_d       = SettleWidth'(8);"),
    # code left on the lower edge of the band that reads zero
    ("result_d = (lower_edge_q + low_q - 9'sd1) >>> 1;", "result_d = lower_edge_q;"),
    # patterns sent bit i in window i, so ser8to4 puts every four-window pulse on its mirror
    ("return 8'(windows >> 2) | 8'(windows << 6);", "return windows;"),
    # patterns rotated one bit, so each lands one window late and reads another phase
    ("return 8'(windows >> 2) | 8'(windows << 6);", "return 8'(windows >> 1) | 8'(windows << 7);"),
]


@pytest.mark.parametrize("old, new", DUTY_FAULTS)
def test_duty_bench_catches(tmp_path, old, new):
    passed, figures, output = run_bench(DUTY_BENCH, "duty_loop_tb", mutant(tmp_path, DUTY_RTL, old, new), tmp_path)
    assert not passed, output


# BOTH
def test_missing_design_fails(tmp_path):
    passed, figures, output = run_bench(ZQ_BENCH, "zq_cal_tb", tmp_path / "absent.sv", tmp_path)
    assert not passed


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "garbled.sv"
    path.write_text(DUTY_RTL.read_text().replace("endmodule", ""))
    passed, figures, output = run_bench(DUTY_BENCH, "duty_loop_tb", path, tmp_path)
    assert not passed


@pytest.mark.parametrize("design, top", [(ZQ_RTL, "zq_cal"), (DUTY_RTL, "duty_loop")])
def test_synthesis_check(tmp_path, design, top):
    assert shutil.which("yosys"), "yosys is not on PATH"
    script = f"read_slang {design}; hierarchy -top {top}; synth -top {top}; check -assert"
    done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=tmp_path,
                          env={**os.environ, "TMPDIR": "/tmp"})
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-4000:]
    assert "Found and reported 0 problems." in output


def test_rtl_rules():
    for design in (ZQ_RTL, DUTY_RTL):
        text = re.sub(r"//.*", "", design.read_text())
        assert not re.search(r"#\s*\d|\binitial\b|\breal\b|\$display", text), design.name


def test_tools_present():
    for tool in ("iverilog", "vvp", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
