import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import prbs

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$", re.M)
ERROR_LINE = re.compile(r"\berror\b|\bsorry\b", re.I)

PRBS_SOURCES = ("prbs7.sv",)
FIFO_SOURCES = ("read_fifo.sv", "deser4to8.sv")
TRAIN_SOURCES = ("read_train.sv", "prbs7.sv", "read_fifo.sv", "deser4to8.sv")


def sources(names, folder=None, mutation=None):
    """Paths of the named RTL files; mutation = (file, old, new) puts a changed copy in folder."""
    paths = [RTL / name for name in names]
    if mutation:
        name, old, new = mutation
        text = (RTL / name).read_text()
        assert old in text, f"mutation site {old!r} is gone from rtl/{name}"
        path = Path(folder) / name
        path.write_text(text.replace(old, new))
        paths = [path if source.name == name else source for source in paths]
    return paths


def run_bench(top, design, folder, parameters=None, benches=BENCHES):
    """Compile and run <benches>/<top>.sv; returns (passed, figures, output).

    A line with the word error (any case) or sorry (a construct Icarus does not handle) is a
    failure, and so is a bench that prints no PASS or an error or unknown count other than 0.
    """
    binary = Path(folder) / f"{top}.vvp"
    options = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-o", str(binary),
                               str(Path(benches) / f"{top}.sv"), *map(str, design)],
                              capture_output=True, text=True)
    output = compiled.stdout + compiled.stderr
    if compiled.returncode != 0 or ERROR_LINE.search(output):
        return False, {}, output
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    output += ran.stdout + ran.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    passed = (ran.returncode == 0 and "PASS" in output.split() and "FAIL" not in output.split()
              and not ERROR_LINE.search(output)
              and figures.get("errors") == 0 and figures.get("unknowns") == 0)
    return passed, figures, output


# PRBS7
def test_prbs7_known_answer(tmp_path):
    passed, figures, output = run_bench("prbs7_tb", sources(PRBS_SOURCES), tmp_path)
    assert passed, output
    first, second = prbs.words(prbs.prbs7(16, 0x7F))
    assert (first, second) == (0x40, 0x30)
    assert figures["gen_bits_0_to_7"] == first
    assert figures["gen_bits_8_to_15"] == second
    assert figures["errors_one_flip"] == 1
    assert figures["errors_counting"] == 4800
    assert figures["errors_saturated"] == 65535
    assert figures["locked_zero_stream"] == 0


@pytest.mark.parametrize("old, new", [
    ("word[i] = next[6] ^ next[5];", "word[i] = next[6] ^ next[4];"),              # wrong tap
    ("next = {next[5:0], word[i]};", "next = {next[5:0], ~word[i]};"),              # inverted feedback
    ("chk_state_d = predicted_state;", "chk_state_d = {chk_word_i[1], chk_word_i[2], chk_word_i[3], "
     "chk_word_i[4], chk_word_i[5], chk_word_i[6], chk_word_i[7]};"),                   # self-synchronising
    ("if (seed != '0) begin", "if (1'b1) begin"),                                  # zero seed taken
    (": upper_full  ? 16'hFFFF", ": 1'b0        ? 16'hFFFF"),                      # count wraps
    ("!low_sum[4] ? {base[15:4], low_sum[3:0]}", "!low_sum[4] ? {base[15:4], mismatches}"),  # count replaced
    ("{upper_next, low_sum[3:0]}", "{base[15:4], low_sum[3:0]}"),                  # carry lost
    ("carry = carry & value[i];", "carry = value[i];"),                            # increment wrong
    ("locked_d    = check_clear_i ? 1'b0 : locked_q;", "locked_d    = locked_q;"),   # clear keeps the seed
])
def test_prbs7_bench_catches(tmp_path, old, new):
    passed, figures, output = run_bench("prbs7_tb", sources(PRBS_SOURCES, tmp_path, ("prbs7.sv", old, new)),
                                        tmp_path)
    assert not passed, output


# READ FIFO AND DESERIALISER
@pytest.mark.parametrize("word_period, read_period", [(1000, 500), (2000, 1000), (2000, 500), (1000, 1000)])
def test_fifo_bursts(tmp_path, word_period, read_period):
    passed, figures, output = run_bench("read_fifo_tb", sources(FIFO_SOURCES), tmp_path,
                                        {"WordPeriod": word_period, "RdPeriod": read_period})
    assert passed, output
    assert figures["words_checked"] == 40 * 11 + 8
    assert figures["single_word_bursts"] == 48
    assert figures["aligned_bursts"] >= 50
    if word_period == 2 * read_period:
        # two nibbles a word clock, so an 8-word burst drains within the synchroniser's clocks
        assert figures["drain_clocks_max"] <= 5, figures


@pytest.mark.parametrize("name, old, new", [
    ("read_fifo.sv", "parameter int AddrBits = 5", "parameter int AddrBits = 2"),   # too shallow
    ("deser4to8.sv", "assign pop_o = !empty_i;", "assign pop_o = 1'b1;"),
    ("read_fifo.sv", "write_select_q <= Depth'(1);", "write_select_q <= Depth'(2);"),  # slot ahead of pointer
    ("read_fifo.sv", "assign pair_o        = !empty_o && !one_waiting;",
     "assign pair_o        = !empty_o;"),                                          # one nibble taken as two
    ("read_fifo.sv", "read_next_gray_q <= to_gray(read_plus_three);",
     "read_next_gray_q <= to_gray(read_plus_two);"),                               # Gray pointers apart
    ("read_fifo.sv", "read_gray_q      <= read_next_gray_q;",
     "read_gray_q      <= read_gray_q;"),                                          # Gray pointer left behind
    ("deser4to8.sv", "assign skip = burst_start_i ? align_i : skip_q;",
     "assign skip = burst_start_i ? 3'd0 : skip_q;"),                              # alignment ignored
    ("deser4to8.sv", "assign held = burst_start_i ? '0 : held_q;",
     "assign held = held_q;"),                                                     # half word kept
    ("deser4to8.sv", "assign fill = burst_start_i ? 4'd0 : fill_q;",
     "assign fill = fill_q;"),                                                     # fill kept
    ("deser4to8.sv", "taken = {nibble_next_i, nibble_i};", "taken = {nibble_i, nibble_next_i};"),  # nibbles swapped
    ("deser4to8.sv", "taken = {4'b0, nibble_i};",
     "taken = {4'b0, nibble_i[0], nibble_i[1], nibble_i[2], nibble_i[3]};"),       # bits reversed
    ("deser4to8.sv", "taken = '0;", "taken = {4'b0, nibble_i};"),                  # nibble not popped joined
    ("deser4to8.sv", "skip_q  <= skip - drop[2:0];", "skip_q  <= skip;"),          # dropped bits not counted
    ("deser4to8.sv", "assign pop_two_o = pair_i;", "assign pop_two_o = 1'b0;"),              # one nibble a clock
])
def test_fifo_bench_catches(tmp_path, name, old, new):
    faults = 0
    for word_period, read_period in [(1000, 500), (2000, 500)]:
        passed, figures, output = run_bench("read_fifo_tb", sources(FIFO_SOURCES, tmp_path, (name, old, new)),
                                            tmp_path, {"WordPeriod": word_period, "RdPeriod": read_period})
        faults += not passed
    assert faults > 0


# READ TRAINING
# The testbench receiver has full rate with the bit-0 window clipped at code 0 (code 16 expected,
# 62 ps of strobe for a 62.5 ps bit centre), half rate with a whole window at codes 11 to 57 and two
# unknown bits ahead of each burst, a silent DRAM, clipped windows (at code 0 with the next window
# at code 127, at code 0 with no next window, at code 127), gate pass ranges cut at gate 0 and 31,
# overrides, and
# full rate again with three unknown bits, where an early gate also passes one alignment higher.
@pytest.mark.parametrize("delay_step", [1, 2])
def test_read_train(tmp_path, delay_step):
    passed, figures, output = run_bench("read_train_tb", sources(TRAIN_SOURCES), tmp_path,
                                        {"DelayStep": delay_step})
    assert passed, output
    assert figures["trainings"] == 9
    if delay_step == 1:
        assert figures["full_delay_code"] == 16
        assert figures["half_delay_code"] == 34
        assert figures["retrain_delay_code"] == 23
    assert (figures["full_gate_ui"], figures["half_gate_ui"], figures["retrain_gate_ui"]) == (17, 17, 19)
    assert (figures["full_align"], figures["half_align"], figures["retrain_align"]) == (0, 2, 3)
    for name in ("full", "half", "retrain"):
        assert abs(figures[f"{name}_strobe_from_bit_centre_ps"]) <= 1.5 * 2.0 * delay_step + 1e-9
    assert figures["silent_bursts"] <= 32
    assert figures["full_bursts"] < 200


TRAIN_FAULTS = [
    ("7'(w1_centre_q - ui_codes_q)", "7'(w1_centre_q)"),                           # no UI below w1
    ("7'(w1_centre_q - ui_codes_q)", "7'(w1_centre_q - ui_codes_q - 8'd1)"),       # one code off
    ("assign takes_run       = burst_match_q && run_length >= 6'(GateRunMin);",
     "assign takes_run       = burst_match_q && run_length >= 6'(GateRunMin) && !kept_found_q;"),  # first run
    ("parameter int GateRunMin    = 2", "parameter int GateRunMin    = 1"),        # single positions
    ("assign w0_whole    = w0_found_q && !w0_top_q && w0_start_q != '0;",
     "assign w0_whole    = w0_found_q && w0_start_q != '0;"),                      # clipped at 127
    ("&& w1_whole && w1_centre_q >= ui_codes_q", "&& w1_found_q && w1_centre_q >= ui_codes_q"),  # w1 at 127
    ("assign kept_clipped    = kept_start_q == '0 || kept_end_q == 5'(GateLast);",
     "assign kept_clipped    = kept_end_q == 5'(GateLast);"),                     # gate range at 0
    ("assign kept_clipped    = kept_start_q == '0 || kept_end_q == 5'(GateLast);",
     "assign kept_clipped    = kept_start_q == '0;"),                             # gate range at 31
    ("assign prbs_pass     = words_q == 4'(PrbsWords) && locked && errors == '0;",
     "assign prbs_pass     = words_q == 4'(PrbsWords) && locked;"),                # errors ignored
    ("if (place_ok && rate_q) begin", "if (place_ok && !rate_q) begin"),          # other rate written
    ("end else if (place_ok) begin", "end else begin"),                           # failure stores
    ("7'(({1'b0, w0_start_q} + {1'b0, w0_end_q}) >> 1)", "w0_start_q"),           # window edge, not centre
]


@pytest.mark.parametrize("old, new", TRAIN_FAULTS)
def test_read_train_bench_catches(tmp_path, old, new):
    design = sources(TRAIN_SOURCES, tmp_path, ("read_train.sv", old, new))
    passed, figures, output = run_bench("read_train_tb", design, tmp_path)
    assert not passed, output


# SYNTHESIS
@pytest.mark.parametrize("top, files", [
    ("prbs7", ("prbs7.sv",)),
    ("read_fifo", ("read_fifo.sv",)),
    ("deser4to8", ("deser4to8.sv",)),
    ("read_train", ("read_train.sv", "prbs7.sv")),
])
def test_yosys_check(tmp_path, top, files):
    script = (f"read_slang {' '.join(str(RTL / name) for name in files)}; hierarchy -top {top}; "
              f"synth -top {top}; check -assert; stat")
    ran = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=tmp_path,
                         env={**os.environ, "TMPDIR": "/tmp"})
    output = ran.stdout + ran.stderr
    assert ran.returncode == 0, output
    assert "Found and reported 0 problems" in output, output
    assert not re.search(r"^ERROR|Latch inferred|\$_?DLATCH", output, re.M | re.I), output
    assert re.search(r"\$_DFF", output), output


# BROKEN INPUTS
def test_missing_design_fails(tmp_path):
    passed, figures, output = run_bench("prbs7_tb", [tmp_path / "absent.sv"], tmp_path)
    assert not passed


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "read_fifo.sv"
    path.write_text((RTL / "read_fifo.sv").read_text().replace("endmodule", ""))
    passed, figures, output = run_bench("read_fifo_tb", [path, RTL / "deser4to8.sv"], tmp_path)
    assert not passed


def test_missing_pass_line_fails(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    text = (BENCHES / "prbs7_tb.sv").read_text()
    assert '$display("PASS");' in text
    (benches / "prbs7_tb.sv").write_text(text.replace('$display("PASS");', ""))
    passed, figures, output = run_bench("prbs7_tb", sources(PRBS_SOURCES), tmp_path, benches=benches)
    assert not passed, output


def test_error_line_fails(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    text = (BENCHES / "prbs7_tb.sv").read_text()
    assert '$display("errors = %0d", errors);' in text
    (benches / "prbs7_tb.sv").write_text(
        text.replace('$display("errors = %0d", errors);', '$display("ERROR late");\n    $display("errors = 0");'))
    passed, figures, output = run_bench("prbs7_tb", sources(PRBS_SOURCES), tmp_path, benches=benches)
    assert figures.get("errors") == 0
    assert not passed, output


def test_tools_present():
    for tool in ("iverilog", "vvp", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
