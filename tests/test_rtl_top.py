import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
RESET_BENCH = ROOT / "tests" / "rtl" / "tolzq_reset_tb.sv"
SEQUENCER_BENCH = ROOT / "tests" / "rtl" / "sequencer_tb.sv"
REGS_BENCH = ROOT / "tests" / "rtl" / "regs_tb.sv"
LOGIC_BENCH = ROOT / "tests" / "rtl" / "tolzq_logic_tb.sv"
ZQ_BENCH = ROOT / "tests" / "rtl" / "zq_cal_tb.sv"
ZQ_FAULT = ROOT / "tests" / "faults" / "zq_single_check.patch"
NOT_IN_LOGIC = {"ser8to4.sv"}  # the serialiser sits in the transistor lane, not in tolzq_logic
LOGIC_MODULES = ("tolzq_logic", "sequencer", "regs", "zq_cal", "duty_loop", "prbs7", "read_train",
                 "read_fifo", "deser4to8")
OUTPUT_BITS = 122
RESET_CHECKS = 800  # 16 at the end of reset, then both edges of 400 clocks less the last


def logic_sources():
    """Every RTL file of tolzq_logic; a module missing from rtl/ fails here, not later."""
    sources = sorted(path for path in RTL.glob("*.sv") if path.name not in NOT_IN_LOGIC)
    missing = [name for name in LOGIC_MODULES if RTL / f"{name}.sv" not in sources]
    assert not missing, f"rtl/ lacks {', '.join(missing)}"
    return sources


def replaced(folder, sources, name, old, new):
    """Sources with a mutant copy of rtl/<name>.sv in folder."""
    text = (RTL / name).read_text()
    assert old in text, f"mutation site {old!r} is gone from rtl/{name}"
    path = Path(folder) / name
    path.write_text(text.replace(old, new))
    return [path if source.name == name else source for source in sources]


def run_reset_bench(sources, folder):
    """Compile and run the reset test; returns (passed, figures, output)."""
    binary = Path(folder) / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RESET_BENCH), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        return False, {}, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", output, re.M)}
    passed = (ran.returncode == 0 and "FATAL" not in output
              and figures.get("unknown_outputs") == 0 and figures.get("reset_checks", 0) >= RESET_CHECKS)
    return passed, figures, output


def judge_unit(returncode, output, minimum_checks):
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", output, re.M)}
    passed = (returncode == 0 and "PASS" in output.split() and "ERROR" not in output
              and figures.get("errors") == 0 and figures.get("checks", 0) >= minimum_checks)
    return passed, figures, output


def run_unit_bench(bench, sources, folder, minimum_checks, arguments=()):
    """Compile and run a self-checking testbench; returns (passed, figures, output)."""
    binary = Path(folder) / f"{bench.stem}.vvp"
    if isinstance(sources, Path):
        sources = [sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        return False, {}, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    return judge_unit(ran.returncode, ran.stdout + ran.stderr, minimum_checks)


def synthesise(sources, folder):
    """Yosys with read_slang: synth -top tolzq_logic, check -assert and no latch; returns
    (passed, log)."""
    script = Path(folder) / "synth.ys"
    script.write_text("\n".join([
        "read_slang " + " ".join(map(str, sources)),
        "hierarchy -check -top tolzq_logic",
        "synth -top tolzq_logic",
        "check -assert",
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*",
        "stat",
    ]) + "\n")
    ran = subprocess.run(["yosys", "-s", str(script)], capture_output=True, text=True,
                         cwd=folder, env=os.environ | {"TMPDIR": "/tmp"})
    log = ran.stdout + ran.stderr
    passed = ran.returncode == 0 and "ERROR" not in log and "Latch inferred" not in log
    return passed, log


# RESET TEST
def test_reset_leaves_no_unknown_output(tmp_path):
    passed, figures, output = run_reset_bench(logic_sources(), tmp_path)
    assert passed, output
    assert figures["unknown_outputs"] == 0
    assert figures["reset_checks"] >= RESET_CHECKS


def test_reset_bench_sees_a_flop_without_reset(tmp_path):
    sources = replaced(tmp_path, logic_sources(), "regs.sv",
                       "      legs_pd_q  <= LegsReset;\n", "")
    passed, figures, output = run_reset_bench(sources, tmp_path)
    assert not passed, output
    assert figures["unknown_outputs"] >= 9
    assert "legs_pd_o[0]" in output and "at the end of reset" in output


def test_reset_bench_sees_an_unknown_after_release(tmp_path):
    sources = replaced(tmp_path, logic_sources(), "tolzq_logic.sv",
                       "window_q[3'(gate_words) + 3'd1]", "window_q[3'(gate_words) + 3'd5]")
    passed, figures, output = run_reset_bench(sources, tmp_path)
    assert not passed, output
    assert figures["unknown_outputs"] >= 1
    assert "rd_gate_o[0]" in output and "at the end of reset" not in output


def test_reset_bench_sees_every_register(tmp_path):
    sources = replaced(tmp_path, logic_sources(), "regs.sv",
                       "assign readback[4'hF]           = 8'h00;", "assign readback[4'hF]           = 8'hxx;")
    passed, figures, output = run_reset_bench(sources, tmp_path)
    assert not passed, output
    assert figures["unknown_outputs"] == 8


def test_reset_bench_missing_design_fails(tmp_path):
    passed, figures, output = run_reset_bench([tmp_path / "absent.sv"], tmp_path)
    assert not passed


def test_reset_bench_garbled_design_fails(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text((RTL / "sequencer.sv").read_text().replace("endmodule", ""))
    sources = [path if source.name == "sequencer.sv" else source for source in logic_sources()]
    passed, figures, output = run_reset_bench(sources, tmp_path)
    assert not passed


# SEQUENCER
def test_sequencer_passes(tmp_path):
    passed, figures, output = run_unit_bench(SEQUENCER_BENCH, RTL / "sequencer.sv", tmp_path, 41)
    assert passed, output
    assert figures["wake_clocks"] <= 12


@pytest.mark.parametrize("old, new", [
    ("""      StateIdle:
        if (!idle_i)
          state_d = StateWake;""",
     """      StateIdle:
        if (!idle_i)
          state_d = StateZqFull;"""),                                          # full search on wake
    ("else if (rate_half_i != rate_q)", "else if (1'b0)"),                     # rate change missed
    ("state_q == StateRateHalf || state_q == StateTrainHalf", "state_q == StateRateHalf"),  # request dropped
    ("if (expired && state_d != state_q)\n      timeout_d = 1'b1;",
     "if (expired && state_d != state_q)\n      timeout_d = 1'b0;"),              # time-out not flagged
    ("        else if (expired)\n          state_d = StateRateFull;",
     "        else if (expired)\n          state_d = StateTrainHalf;"),           # trains the wrong rate
    ("zq_update_o   <= state_d == StateActive && !start_i && !hold_i;",
     "zq_update_o   <= state_d == StateActive || state_d == StateIdle;"),         # update while idle
    ("        end else if (hold_i) begin\n          state_d         = StateActive;",
     "        end else if (1'b0) begin\n          state_d         = StateActive;"),  # round under override
])
def test_sequencer_bench_catches(tmp_path, old, new):
    text = (RTL / "sequencer.sv").read_text()
    assert old in text, f"mutation site {old!r} is gone"
    path = tmp_path / "sequencer.sv"
    path.write_text(text.replace(old, new))
    passed, figures, output = run_unit_bench(SEQUENCER_BENCH, path, tmp_path, 41)
    assert not passed, output


# REGISTERS
def test_regs_passes(tmp_path):
    passed, figures, output = run_unit_bench(REGS_BENCH, RTL / "regs.sv", tmp_path, 50)
    assert passed, output


@pytest.mark.parametrize("old, new", [
    ("assign write_override = we_i && override_q;", "assign write_override = we_i;"),  # no override needed
    ("9'b0_0001_1111", "9'b0_0000_1111"),                                            # four legs at reset
    ("assign ovr_half_o    = addr_i[1];", "assign ovr_half_o    = addr_i[0];"),      # wrong rate
    ("rdata_o = readback[addr_i];", "rdata_o = readback[{addr_i[3:1], ~addr_i[0]}];"),  # map shifted
    ("{phase_code1_i[6], phase_code1_i}", "{1'b0, phase_code1_i}"),                  # sign lost
])
def test_regs_bench_catches(tmp_path, old, new):
    text = (RTL / "regs.sv").read_text()
    assert old in text, f"mutation site {old!r} is gone"
    path = tmp_path / "regs.sv"
    path.write_text(text.replace(old, new))
    passed, figures, output = run_unit_bench(REGS_BENCH, path, tmp_path, 50)
    assert not passed, output


# TOP
LOGIC_CHECKS = 1000


def test_logic_top_passes(tmp_path):
    passed, figures, output = run_unit_bench(LOGIC_BENCH, logic_sources(), tmp_path, LOGIC_CHECKS)
    assert passed, output
    assert figures["wake_clocks"] <= 24


@pytest.mark.parametrize("old, new", [
    ("tx_en_q   <= duty || (active && !reading);", "tx_en_q   <= duty || active;"),          # drives over reads
    ("|(window_q & ahead[4:0]) || gate_d || gate_q;", "|(window_q & ahead[4:0]) || gate_d;"),  # back too early
    ("window_q[gate_words] || window_q[3'(gate_words) + 3'd1]", "window_q[gate_words]"),     # gate one word short
    ("assign rd_gate_ui_o = gate[2:0];", "assign rd_gate_ui_o = gate[3:1];"),               # UI field shifted
    ("localparam logic [7:0] DqsToggle = 8'b0101_0101;", "localparam logic [7:0] DqsToggle = 8'b1010_1010;"),
    ("tx_word_q <= active && wr_valid_i ? wr_word_i : '0;", "tx_word_q <= wr_valid_i ? wr_word_i : '0;"),
    ("assign cmp_sel  = duty_busy ? duty_sel : zq_sel;", "assign cmp_sel  = zq_sel;"),  # no sharing
])
def test_logic_top_bench_catches(tmp_path, old, new):
    sources = replaced(tmp_path, logic_sources(), "tolzq_logic.sv", old, new)
    passed, figures, output = run_unit_bench(LOGIC_BENCH, sources, tmp_path, LOGIC_CHECKS)
    assert not passed, output


# LOGIC FAULT
def patched_copy(folder, patch):
    """A copy of rtl/ under folder with the patch applied; fails if it does not apply cleanly."""
    shutil.copytree(RTL, Path(folder) / "rtl")
    done = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and "FAILED" not in done.stdout + done.stderr, done.stdout + done.stderr
    return Path(folder) / "rtl"


def test_zq_fault_is_marked_and_applies(tmp_path):
    text = ZQ_FAULT.read_text()
    assert text.startswith("Deliberate test bug:")
    patched = patched_copy(tmp_path, ZQ_FAULT)
    assert (patched / "zq_cal.sv").read_text() != (RTL / "zq_cal.sv").read_text()


def test_zq_fault_fails_the_zq_bench(tmp_path, zq_clean_run):
    assert zq_clean_run["compiled"], zq_clean_run["output"]
    clean, figures, output = judge_unit(zq_clean_run["returncode"], zq_clean_run["output"], 0)
    assert clean, output
    patched = patched_copy(tmp_path, ZQ_FAULT)
    passed, figures, output = run_unit_bench(ZQ_BENCH, patched / "zq_cal.sv", tmp_path, 0, ["+error_limit=1"])
    assert not passed, output
    assert "fast update moved" in output


# SYNTHESIS
def test_logic_synthesises_without_latch(tmp_path):
    passed, log = synthesise(logic_sources(), tmp_path)
    assert passed, log[-4000:]


def test_synthesis_check_sees_a_latch(tmp_path):
    sources = replaced(tmp_path, logic_sources(), "sequencer.sv",
                       "    round_d         = 1'b0;\n\n    case (state_q)", "\n    case (state_q)")
    passed, log = synthesise(sources, tmp_path)
    assert not passed, log[-4000:]


def test_tools_present():
    for tool in ("iverilog", "vvp", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
