from pathlib import Path

import pytest

import bench_logic
import logic_model
from run_folder import BenchError

CASES = Path(__file__).resolve().parent / "cases"
STUB = CASES / "logic_model_stub_tb.sv"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stub")
    (folder / "parameters.txt").write_text("rref_ohm = 240\n")
    return logic_model.compile_model(folder, [STUB])


def run(binary, scenario, **options):
    return logic_model.run(binary, scenario, binary.parent / "parameters.txt", binary.parent / f"{scenario}.log",
                           **options)


# GOOD RUN
def test_figures_of_a_good_run(binary):
    figures, failures = run(binary, "good", expected=("wake_clocks_full", "code_changes"))
    assert figures["wake_clocks_full"] == 14
    assert figures["code_changes"] == 0
    assert failures == []


def test_relative_paths_are_taken_from_the_caller(binary, monkeypatch):
    # vvp runs in the log's folder, so the paths must be resolved before it starts
    monkeypatch.chdir(binary.parent.parent)
    folder = Path(binary.parent.name)
    figures, _ = logic_model.run(folder / binary.name, "good", folder / "parameters.txt", folder / "relative.log",
                                 expected=("wake_clocks_full",))
    assert figures["wake_clocks_full"] == 14


def test_failed_check_is_returned(binary):
    figures, failures = run(binary, "failed_check", expected=("wake_clocks_full",))
    assert failures == ["stub: codes moved after the wake (clock 10)"]


# BAD RUNS
def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(STUB.read_text().replace("int    clocks = 0;", "int    clocks = ;"))
    with pytest.raises(BenchError, match="iverilog failed"):
        logic_model.compile_model(tmp_path, [broken])


def test_port_width_mismatch_fails(tmp_path):
    source = tmp_path / "narrow.sv"
    source.write_text("module inner(output int count_o); assign count_o = 3; endmodule\n"
                      "module tolzq_tb; logic narrow; inner u_inner(.count_o(narrow)); endmodule\n")
    with pytest.raises(BenchError, match="Port"):
        logic_model.compile_model(tmp_path, [source])


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="missing source"):
        logic_model.compile_model(tmp_path, [tmp_path / "absent.sv"])


def test_fatal_fails(binary):
    with pytest.raises(BenchError, match="rref_ohm is missing"):
        run(binary, "fatal")


def test_missing_figure_fails(binary):
    with pytest.raises(BenchError, match="no figure for wake_clocks_full"):
        run(binary, "missing", expected=("wake_clocks_full", "code_changes"))


def test_unknown_figure_fails(binary):
    with pytest.raises(BenchError, match="unknown"):
        run(binary, "unknown", expected=("wake_clocks_full",))


def test_garbled_figure_fails(binary):
    with pytest.raises(BenchError, match="not a number"):
        run(binary, "garbled")


def test_figure_printed_twice_fails(binary):
    with pytest.raises(BenchError, match="printed twice"):
        run(binary, "twice")


def test_run_past_its_clock_count_fails(binary):
    with pytest.raises(BenchError, match="did not finish within 200 word clocks"):
        run(binary, "endless", max_clocks=200)


def test_run_ended_early_fails(binary):
    with pytest.raises(BenchError, match="without finishing"):
        run(binary, "unfinished")


def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        logic_model.run(binary, "good", tmp_path / "absent.txt", tmp_path / "good.log")


# PARSING
def test_parse_known_answer():
    figures, failures = logic_model.parse("a_clocks = 12\nnoise line\nFAIL: x: y\nb_pct = -1.5e0\n")
    assert figures == {"a_clocks": 12.0, "b_pct": -1.5}
    assert failures == ["x: y"]


@pytest.mark.parametrize("value", ["x", "X", "z", "1x", "-x"])
def test_parse_unknown_values_fail(value):
    with pytest.raises(BenchError, match="unknown"):
        logic_model.parse(f"pu_code = {value}\n")


# PARAMETER VARIANTS OF THE LOGIC BENCH
def leg_table(pu_siemens, pd_siemens):
    values = {"rref_ohm": 240.0, "strobe_full_code0_rise_ps": 30.0, "strobe_full_code8_rise_ps": 50.0}
    for supply in (665, 700, 735):
        for code in range(16):
            values[f"leg_pu_{supply}mv_code{code}_siemens"] = pu_siemens(code)
            values[f"leg_pd_{supply}mv_code{code}_siemens"] = pd_siemens(code)
    return values


def test_midway_scale_puts_vddq_half_between_two_codes():
    # G = (0.76 + 0.04 c) / 240 S: code 6 is exactly 1/240 S, so zq sits at vdd/2 there
    values = leg_table(lambda code: (0.76 + 0.04 * code) / 240, lambda code: (0.70 + 0.05 * code) / 240)
    code, pu_scale, pd_scale = bench_logic.midway_scales(values)
    assert code == 5
    nodes = [bench_logic.zq_node(pu_scale * (0.76 + 0.04 * c) / 240, 240) for c in (code, code + 1)]
    assert nodes[0] < 0.5 < nodes[1]
    assert abs(nodes[0] + nodes[1] - 1) < 1e-9
    pull_up = pu_scale * (0.76 + 0.04 * code) / 240
    zqd = [pull_up / (pull_up + pd_scale * (0.70 + 0.05 * d) / 240) for d in range(16)]
    crossing = max(d for d in range(15) if zqd[d] > 0.5)
    assert abs(zqd[crossing] + zqd[crossing + 1] - 1) < 1e-9


def test_midway_scale_fails_without_a_code_below_target():
    values = leg_table(lambda code: 2 / 240, lambda code: 1 / 240)
    with pytest.raises(BenchError):
        bench_logic.midway_scales(values)


def test_scaled_legs_touch_only_the_leg_table():
    values = leg_table(lambda code: 1 / 240, lambda code: 1 / 240)
    scaled = bench_logic.scaled_legs(values, 0.6)
    assert scaled["leg_pu_700mv_code6_siemens"] == pytest.approx(0.6 / 240)
    assert scaled["leg_pd_665mv_code0_siemens"] == pytest.approx(0.6 / 240)
    assert scaled["rref_ohm"] == 240.0


def test_clipped_strobe_squeezes_towards_code_zero():
    values = leg_table(lambda code: 1 / 240, lambda code: 1 / 240)
    clipped = bench_logic.clipped_strobe(values, 0.25)
    assert clipped["strobe_full_code0_rise_ps"] == 30.0
    assert clipped["strobe_full_code8_rise_ps"] == pytest.approx(35.0)


def test_clipped_strobe_needs_code_zero():
    values = {"strobe_full_code8_rise_ps": 50.0}
    with pytest.raises(BenchError, match="code 0"):
        bench_logic.clipped_strobe(values, 0.25)


@pytest.mark.parametrize("offset, expected", [(45, (1.0, 3.0)), (-45, (3.0, 1.0)), (0, (0.0, 0.0))])
def test_phase_thresholds_known_answer(offset, expected):
    # 0.70 V over 175 is 4 mV a tap; with 2 mV of residual chop 1 flips at 4 mV - offset
    found = bench_logic.phase_thresholds(offset, 2.0, 0.70)
    assert [value * 1e3 for value in found] == pytest.approx(list(expected), abs=1e-9)


def test_straddle_puts_the_next_code_between_the_phase_thresholds():
    values = leg_table(lambda code: (0.76 + 0.04 * code) / 240, lambda code: (0.70 + 0.05 * code) / 240)
    values["comparator_residual_mv"] = 2.0
    legs, pu_scale, pd_scale = bench_logic.straddle_legs(values, 45)
    code = bench_logic.midway_scales(values)[0]
    zq = 0.70 * bench_logic.zq_node(legs[f"leg_pu_700mv_code{code + 1}_siemens"], 240)
    assert (zq - 0.35) * 1e3 == pytest.approx(4.0 + 2.0, abs=1e-6)
    pull_up = legs[f"leg_pu_700mv_code{code}_siemens"]
    zqd = [0.70 * pull_up / (pull_up + legs[f"leg_pd_700mv_code{d}_siemens"]) for d in range(16)]
    assert any(abs((node - 0.35) * 1e3 - (-4.0 + 2.0)) < 1e-6 for node in zqd)
    assert legs["rref_ohm"] == 240.0


def test_phase_thresholds_fail_beyond_the_bridge():
    with pytest.raises(BenchError, match="no bridge tap"):
        bench_logic.phase_thresholds(-80, 2.0, 0.70)


# SCENARIOS OF THE WHOLE MODEL
# The receiver reads its pulse response and slicer figures when it starts, so those stay in.
ZQ_ONLY = ("pulse_write_", "dcc_", "detector_", "strobe_", "driver_", "zout_")
ZQ_AND_DUTY = ("pulse_write_", "strobe_", "driver_", "zout_")


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return logic_model.compile_model(tmp_path_factory.mktemp("model"))


def block_figures(folder, left_out=(), name="parameters.txt"):
    """The block figures at tt less every name that starts with one of left_out; a bridge with its
    taps on the ideal ladder is added where the file has none."""
    lines = [line for line in (CASES / "model_parameters_tt.txt").read_text().split("\n")
             if not line.startswith(tuple(left_out) or ("\0",))]
    if not any(line.startswith("bridge_") for line in lines):
        lines += [f"bridge_tap{k}_ratio = {0.5 + (k - 16) / 175:.12g}" for k in range(33)]
        lines.append("bridge_vmid_ratio = 0.5")
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("offset, low_phase", [(45, 0), (-45, 1)])
def test_zq_scenario_needs_only_the_zq_figures(model, tmp_path, offset, low_phase):
    figures, failures = logic_model.run(model, "zq", block_figures(tmp_path, ZQ_ONLY), tmp_path / "zq.log",
                                        expected=("pu_code", "pd_code", "flip_tap_chop0", "flip_tap_chop1", "zq_error"),
                                        plusargs={"offset_mv": offset, "vdd": 0.665})
    assert failures == []
    assert figures["zq_error"] == 0
    assert 0 <= figures["pu_code"] <= 15 and 0 <= figures["pd_code"] <= 15
    # a positive offset needs the input higher, so vmid flips low in chop 0 and high in chop 1
    taps = (figures["flip_tap_chop0"], figures["flip_tap_chop1"])
    assert taps[low_phase] < 16 < taps[1 - low_phase]
    assert figures["clocks"] < 100


def test_duty_scenario_pulls_a_late_phase_back(model, tmp_path):
    figures, failures = logic_model.run(model, "duty", block_figures(tmp_path, ZQ_AND_DUTY), tmp_path / "duty.log",
                                        expected=("phase_code1", "phase_code2", "phase_code3", "duty_error",
                                                  "dqs_duty_pct", "pu_code", "pd_code"),
                                        plusargs={"skew2_ps": 15})
    assert failures == []
    assert figures["duty_error"] == 0
    assert figures["phase_code2"] < -10
    assert abs(figures["dqs_duty_pct"] - 50) < 3


@pytest.mark.parametrize("scenario, left_out, name", [("zq", ("leg_pd_700mv_code9_",), "leg_pd_700mv_code9_siemens"),
                                                      ("duty", ("detector_gain",), "detector_gain_mv_per_pct")])
def test_scenario_without_a_figure_it_needs_stops(model, tmp_path, scenario, left_out, name):
    with pytest.raises(BenchError, match=name):
        logic_model.run(model, scenario, block_figures(tmp_path, ZQ_AND_DUTY + left_out), tmp_path / "run.log")
