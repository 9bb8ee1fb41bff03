import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ser8to4.sv"
BENCH = ROOT / "tests" / "rtl" / "ser8to4_tb.sv"


def run_bench(sources, folder, release=50, deemph_first=0):
    """Compile and run the Icarus testbench; returns (passed, figures, output)."""
    binary = Path(folder) / "bench.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", f"-Pser8to4_tb.ReleaseDelay={release}",
         f"-Pser8to4_tb.DeemphFirst={deemph_first}", "-o", str(binary), str(BENCH), *map(str, sources)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        return False, {}, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", output, re.M)}
    passed = ran.returncode == 0 and "PASS" in output.split() and figures.get("errors") == 0
    return passed, figures, output


def mutant(folder, old, new):
    text = RTL.read_text()
    assert old in text, f"mutation site {old!r} is gone from the RTL"
    path = Path(folder) / "ser8to4_mutant.sv"
    path.write_text(text.replace(old, new))
    return path


# DESIGN
# The phase is taken from the clocks, so any release of rst_n works, inside the word (50 to 450 ps
# after a clk_word edge) and after the mid-word clk_ser rise (650 and 850 ps).
@pytest.mark.parametrize("release", [50, 200, 450, 650, 850])
@pytest.mark.parametrize("deemph_first", [0, 1])
def test_rtl_passes(tmp_path, release, deemph_first):
    passed, figures, output = run_bench([RTL], tmp_path, release, deemph_first)
    assert passed, output
    assert figures["unknowns"] == 0
    assert figures["checks"] >= 8 * 230
    assert figures["tap_checks"] >= 8 * 230
    assert figures["crossings"] >= 229


# BENCH AGAINST KNOWN FAULTS
@pytest.mark.parametrize("old, new", [
    ("first_nibble ? word[3:2] : held_fall", "first_nibble ? held_fall : word[3:2]"),   # nibble halves swapped
    ("first_nibble <= clk_word;", "first_nibble <= ~clk_word;"),                    # wrong phase
    ("first_nibble ? word[1:0] : held_rise", "first_nibble ? word[2:1] : held_rise"),   # bit order
    ("assign d = {d_fall, d_rise};", "assign d = {d_rise, d_fall};"),               # edges swapped
    ("held_fall <= word[7:6];", "held_fall <= word[6:5];"),                         # second nibble order
])
def test_bench_catches_wrong_data(tmp_path, old, new):
    passed, figures, output = run_bench([mutant(tmp_path, old, new)], tmp_path)
    assert not passed, output
    assert figures.get("errors", 1) > 0


TAP_RISE = "tap_rise <= deemph ? ~{next_rise[0], d_fall[1]} : next_rise;"
TAP_FALL = "tap_fall <= deemph ? ~{next_fall[0], d_rise[1]} : next_fall;"


@pytest.mark.parametrize("old, new", [
    (TAP_RISE, "tap_rise <= deemph ? ~{next_rise[0], d_fall[0]} : next_rise;"),         # wrong bit across nibbles
    (TAP_FALL, "tap_fall <= deemph ? ~{next_fall[0], d_rise[0]} : next_fall;"),         # wrong bit inside the word
    (TAP_RISE, "tap_rise <= deemph ? ~{d_rise[0], d_fall[1]} : next_rise;"),            # tap from the launched nibble
    (TAP_FALL, "tap_fall <= deemph ? {next_fall[0], d_rise[1]} : next_fall;"),          # not inverted
    (TAP_RISE, "tap_rise <= deemph ? next_rise : ~{next_rise[0], d_fall[1]};"),         # mode inverted
    (TAP_FALL, "tap_fall <= deemph ? ~{next_fall[0], d_rise[1]} : {next_fall[0], next_fall[1]};"),  # bits swapped, mode off
    ("assign d_tap = {tap_fall, tap_rise};", "assign d_tap = {tap_rise, tap_fall};"),   # tap edges swapped
])
def test_bench_catches_wrong_tap(tmp_path, old, new):
    for deemph_first in (0, 1):
        passed, figures, output = run_bench([mutant(tmp_path, old, new)], tmp_path, deemph_first=deemph_first)
        assert not passed, output
        assert figures.get("errors", 1) > 0


def test_bench_catches_late_tap(tmp_path):
    text = RTL.read_text()
    old = "  assign d_tap = {tap_fall, tap_rise};"
    new = ("  logic [3:0] tap_late;\n"
           "  always_ff @(negedge clk_ser) tap_late <= {tap_fall, tap_rise};\n"
           "  assign d_tap = tap_late;")
    assert old in text
    path = tmp_path / "ser8to4_late_tap.sv"
    path.write_text(text.replace(old, new))
    passed, figures, output = run_bench([path], tmp_path)
    assert not passed, output


def test_bench_catches_latency(tmp_path):
    text = RTL.read_text()
    old = "  assign d = {d_fall, d_rise};"
    new = ("  logic [3:0] d_late;\n"
           "  always_ff @(posedge clk_ser) d_late <= {d_fall, d_rise};\n"
           "  assign d = d_late;")
    assert old in text
    path = tmp_path / "ser8to4_late.sv"
    path.write_text(text.replace(old, new))
    passed, figures, output = run_bench([path], tmp_path)
    assert not passed, output


def test_bench_catches_word_read_outside_its_window(tmp_path):
    path = mutant(tmp_path, "first_nibble ? word[1:0] : held_rise", "first_nibble ? held_rise : word[1:0]")
    passed, figures, output = run_bench([path], tmp_path)
    assert not passed, output
    assert figures.get("unknowns", 0) > 0


def test_bench_catches_unknown_output_after_reset(tmp_path):
    path = mutant(tmp_path, "first_nibble <= clk_word;", "first_nibble <= first_nibble;")
    passed, figures, output = run_bench([path], tmp_path)
    assert not passed, output
    assert figures.get("unknowns", 0) > 0


def test_bench_catches_unknown_tap_after_reset(tmp_path):
    path = mutant(tmp_path, TAP_FALL, "tap_fall <= deemph ? ~{next_fall[0], d_rise[1]} : tap_fall;")
    passed, figures, output = run_bench([path], tmp_path)
    assert not passed, output
    assert figures.get("unknowns", 0) > 0
    assert "at the end of reset" in output


# A phase from a clk_ser toggle flop with reset holds only if rst_n rises before the first clk_ser
# fall of the word, so the bench must pass it at an early release and fail it at a late one.
TOGGLE_PHASE = ("always_ff @(negedge clk_ser or negedge rst_n)\n"
                "    if (!rst_n) first_nibble <= 1'b0;\n"
                "    else first_nibble <= ~first_nibble;")


@pytest.mark.parametrize("release, passes", [(50, True), (650, False)])
def test_bench_sees_the_release_time(tmp_path, release, passes):
    old = "always_ff @(negedge clk_ser)\n    first_nibble <= clk_word;"
    passed, figures, output = run_bench([mutant(tmp_path, old, TOGGLE_PHASE)], tmp_path, release)
    assert passed == passes, output


def test_missing_design_fails(tmp_path):
    passed, figures, output = run_bench([tmp_path / "absent.sv"], tmp_path)
    assert not passed


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "garbled.sv"
    path.write_text(RTL.read_text().replace("endmodule", ""))
    passed, figures, output = run_bench([path], tmp_path)
    assert not passed


def test_tools_present():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
