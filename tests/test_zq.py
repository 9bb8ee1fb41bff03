import re
import subprocess
from pathlib import Path

import pytest

import zq
from run_folder import BenchError

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
TAP = VDD / 175
RREF = 240.0


# SYNTHETIC COMPARATOR
# The bridge's taps, a replica whose leg conductance grows by a fixed ratio a code, and a
# comparator whose offset changes sign with chop, each decision taken on the settled nodes.

def leg_ohm(code, base_ohm, ratio=1.045):
    return base_ohm / ratio ** code


class Synthetic:
    def __init__(self, offset=0.0, pu_base=300.0, pd_base=300.0, chop_residual=0.0, zq_open=False):
        self.offset, self.pu_base, self.pd_base = offset, pu_base, pd_base
        self.chop_residual, self.zq_open = chop_residual, zq_open
        self.runs = []

    def zq(self, pu_code):
        if self.zq_open:
            return VDD
        leg = leg_ohm(pu_code, self.pu_base)
        return VDD * RREF / (RREF + leg)

    def zqd(self, pu_code, pd_code):
        up, down = leg_ohm(pu_code, self.pu_base), leg_ohm(pd_code, self.pd_base)
        return VDD * down / (up + down)

    def __call__(self, comparisons):
        self.runs.append(list(comparisons))
        decisions = []
        for sel, tap, chop, pu_code, pd_code, enable in comparisons:
            assert 0 <= tap < zq.TAPS and enable == (sel != "vmid")
            node = {"vmid": VDD / 2, "zq": self.zq(pu_code), "zqd": self.zqd(pu_code, pd_code)}[sel]
            vref = VDD * (0.5 + (tap - 16) / 175)
            offset = self.offset * (1 - 2 * chop) + self.chop_residual
            decisions.append(node + offset > vref)
        return decisions


# OFFSET MEASUREMENT

@pytest.mark.parametrize("offset, taps", [(0.045, (28, 5)), (-0.045, (5, 28)), (0.0101, (19, 14)),
                                          (0.0, (16, 16))])
def test_flip_taps_per_phase(offset, taps):
    comparator = Synthetic(offset)
    assert zq.flip_taps(comparator) == taps
    assert len(comparator.runs) <= 12
    assert all(len(run) == 1 for run in comparator.runs)


def test_flip_taps_outside_the_bridge():
    assert zq.flip_taps(Synthetic(0.07)) == (zq.TAPS, 0)
    assert zq.calibrate(Synthetic(0.07))["error"] == 1


# SEARCH

def near_enough(nodes, code):
    """Within half the larger neighbouring step of VDDQ/2, plus half a tap of threshold residual."""
    steps = [abs(nodes[code] - nodes[other]) for other in (code - 1, code + 1) if 0 <= other < 16]
    return abs(nodes[code] - VDD / 2) <= max(steps) / 2 + TAP / 2 + 1e-12


@pytest.mark.parametrize("offset", [0.045, -0.045, 0.0, 0.0123, -0.0301])
@pytest.mark.parametrize("pu_base, pd_base", [(300.0, 280.0), (270.0, 330.0), (420.0, 250.0)])
def test_codes_are_near_enough_with_any_offset(offset, pu_base, pd_base):
    comparator = Synthetic(offset, pu_base, pd_base)
    result = zq.calibrate(comparator)
    assert result["error"] == 0
    pu, pd = result["pu_code"], result["pd_code"]
    assert near_enough([comparator.zq(code) for code in range(16)], pu)
    assert near_enough([comparator.zqd(pu, code) for code in range(16)], pd)
    assert len(comparator.runs) <= 12 + 2 * 6


def test_known_codes():
    # pull-up 300 ohm at code 0 and 4.5% a code: 240 ohm lies between codes 5 (240.7) and 6 (230.4)
    result = zq.calibrate(Synthetic(0.0, 300.0, 280.0))
    assert (result["pu_code"], result["error"]) == (5, 0)
    # pull-down against 240.7 ohm: 280 ohm at code 0, code 3 gives 245.4 and code 4 234.8
    assert result["pd_code"] == 3


def test_both_offset_signs_give_the_same_codes():
    for pu_base, pd_base in ((300.0, 280.0), (260.0, 420.0), (400.0, 260.0)):
        plus = zq.calibrate(Synthetic(0.045, pu_base, pd_base))
        minus = zq.calibrate(Synthetic(-0.045, pu_base, pd_base))
        none = zq.calibrate(Synthetic(0.0, pu_base, pd_base))
        assert (plus["pu_code"], plus["pd_code"]) == (none["pu_code"], none["pd_code"])
        assert (minus["pu_code"], minus["pd_code"]) == (none["pu_code"], none["pd_code"])


def test_quantisation_is_two_sided():
    # nodes 8 mV a code apart, code 7 at the target given: the nearer code is kept either side
    codes = []
    for target in (0.3455, 0.349, 0.351, 0.3545):
        def check(code, shift, target=target):
            node = target + (code - 7) * 0.008
            return node > VDD / 2 + shift * TAP
        codes.append(zq.search(check, rises=True))
    assert codes == [(8, False), (7, False), (7, False), (6, False)]


def test_falling_node_search():
    def check(code, shift):
        node = 0.3805 - code * 0.006
        return node > VDD / 2 + shift * TAP
    # nodes: code 4 at 356.5 mV, code 5 at 350.5 mV, code 6 at 344.5 mV
    assert zq.search(check, rises=False) == (5, False)


def test_disagreeing_phases_read_above():
    answers = iter([[True, False], [False, True], [False, False], [True, True]])
    decide = lambda comparisons: next(answers)
    assert [zq.reads_above(decide, "zq", (16, 16), 0, 5, 6) for _ in range(4)] == [True, True, False, True]


def test_each_phase_against_its_own_tap():
    seen = []
    decide = lambda comparisons: seen.extend(comparisons) or [False, False]
    zq.reads_above(decide, "zqd", (20, 11), -1, 9, 4)
    assert seen == [zq.Comparison("zqd", 19, 0, 9, 4), zq.Comparison("zqd", 10, 1, 9, 4)]


# END CODES

@pytest.mark.parametrize("rises", [True, False])
def test_end_code_within_half_a_step_is_no_error(rises):
    sign = 1 if rises else -1
    # code 15 a third of a step short of VDDQ/2, code 0 a third of a step past it
    short = lambda code, shift: VDD / 2 + sign * (code - 15 - 1 / 3) * 2 * TAP > VDD / 2 + shift * TAP
    past = lambda code, shift: VDD / 2 + sign * (code + 1 / 3) * 2 * TAP > VDD / 2 + shift * TAP
    assert zq.search(short, rises) == (15, False)
    assert zq.search(past, rises) == (0, False)


@pytest.mark.parametrize("rises", [True, False])
def test_end_code_a_step_off_is_an_error(rises):
    sign = 1 if rises else -1
    short = lambda code, shift: VDD / 2 + sign * (code - 16) * 2 * TAP > VDD / 2 + shift * TAP
    past = lambda code, shift: VDD / 2 + sign * (code + 1) * 2 * TAP > VDD / 2 + shift * TAP
    assert zq.search(short, rises) == (15, True)
    assert zq.search(past, rises) == (0, True)


def test_open_reference_keeps_the_reset_codes():
    result = zq.calibrate(Synthetic(0.02, zq_open=True))
    assert result["error"] == 1
    assert (result["pu_code"], result["pd_code"]) == (zq.RESET_CODE, zq.RESET_CODE)


def test_weak_pull_down_is_an_error():
    result = zq.calibrate(Synthetic(-0.03, 300.0, 900.0))
    assert result["error"] == 1
    assert (result["pu_code"], result["pd_code"]) == (zq.RESET_CODE, zq.RESET_CODE)


# DECK LEVELS AND DECISIONS

def test_slot_levels():
    levels = zq.slot_levels(zq.Comparison("zqd", 21, 1, 9, 4))
    assert (levels["sel1"], levels["sel0"], levels["chop"], levels["en"]) == (1, 0, 1, 1)
    assert [levels[f"s{bit}"] for bit in range(6)] == [1, 0, 1, 0, 1, 0]
    assert [levels[f"tpb{bit}"] for bit in range(4)] == [0, 1, 1, 0]
    assert [levels[f"tn{bit}"] for bit in range(4)] == [0, 0, 1, 0]
    assert (zq.slot_levels(zq.Comparison("zq", 0, 0))["sel0"], zq.slot_levels(zq.Comparison("zq", 0, 0))["sel1"]) == (1, 0)


@pytest.mark.parametrize("comparison", [("zq", 33, 0, 6, 6, 1), ("avg", 16, 0, 6, 6, 1), ("zq", 16, 2, 6, 6, 1),
                                        ("zq", 16, 0, 16, 6, 1), ("zq", 16, 0, 6, -1, 1)])
def test_bad_comparison_is_refused(comparison):
    with pytest.raises(BenchError):
        zq.slot_levels(zq.Comparison(*comparison))


def test_level_sources_step_after_each_read():
    timing = {"slot_time": 1e-9, "clock_delay": 0.05e-9, "step_delay": 0.5e-9, "read_delay": 0.45e-9}
    lines = zq.level_sources([zq.Comparison("zq", 16, 0), zq.Comparison("zq", 17, 1), zq.Comparison("zq", 17, 1)],
                             VDD, timing)
    sources = {line.split()[0]: line for line in lines}
    assert len(sources) == 18
    assert sources["Vchop_level"] == "Vchop_level chop_level 0 PWL(0 0 5.5e-10 0 5.65e-10 0.7)"
    assert sources["Vs0_level"] == "Vs0_level s0_level 0 PWL(0 0 5.5e-10 0 5.65e-10 0.7)"
    assert sources["Vs4_level"] == "Vs4_level s4_level 0 PWL(0 0.7)"
    assert sources["Vtpb0_level"] == "Vtpb0_level tpb0_level 0 PWL(0 0.7)"
    with pytest.raises(BenchError):
        zq.level_sources([], VDD, timing)


def test_deck_timing_is_read_from_the_deck():
    timing = zq.deck_timing((ROOT / "benches" / "zq_check.sp").read_text())
    assert timing["slot_time"] == pytest.approx(1e-9)
    assert timing["read_delay"] < timing["step_delay"] < timing["slot_time"]
    with pytest.raises(BenchError):
        zq.deck_timing(".param slot_time=1n clock_delay=0.1n step_delay=0.5n read_delay=0.45n")
    with pytest.raises(BenchError):
        zq.deck_timing(".param slot_time=1e-9 clock_delay=0.1e-9 step_delay=0.3e-9 read_delay=0.45e-9")


def test_decisions_known_answer():
    text = "dec_0 = 0.7\nzq_0 = 0.35\ndec_1 = 1.2e-05\ndec_2 = 0.69\n"
    assert zq.read_decisions(text, 3, VDD) == [True, False, True]


@pytest.mark.parametrize("text", ["dec_0 = 0.7\ndec_1 = 0.35\n", "dec_0 = 0.7\n", "dec_0 = 0.7\ndec_1 = nan\n",
                                  "dec_0 = 0.7\ndec_1 = high\n", "dec_0 = 0.7\ndec_1 = 0\ndec_2 = 0\n"])
def test_undecided_missing_or_garbled_decisions_fail(text):
    with pytest.raises(BenchError):
        zq.read_decisions(text, 2, VDD)


# ROWS

def sign(pu, pd, pu_lin=2.0, pd_lin=3.0, pu_tap=50.0, pd_tap=51.0):
    return {"pu_ohm": pu, "pd_ohm": pd, "pu_lin_pct": pu_lin, "pd_lin_pct": pd_lin,
            "pu_ohm_tap_on": pu_tap, "pd_ohm_tap_on": pd_tap}


def test_rows_take_the_sign_farther_from_48_ohm():
    for pos, neg in ((sign(46.0, 49.0, pu_tap=47.0), sign(50.5, 47.5, pu_tap=52.0)),
                     (sign(50.5, 47.5, pu_tap=52.0), sign(46.0, 49.0, pu_tap=47.0))):
        figures = zq.rows({"pos": pos, "neg": neg})
        assert figures["pullup_ohm"] == 50.5
        assert figures["pullup_ohm_tap_on"] == 52.0
        assert figures["pulldown_ohm"] == 49.0


def test_rows_take_the_worse_linearity():
    for pos, neg in ((sign(48, 48, 4.0, 9.0), sign(48, 48, 7.0, 3.0)), (sign(48, 48, 7.0, 3.0), sign(48, 48, 4.0, 9.0))):
        figures = zq.rows({"pos": pos, "neg": neg})
        assert (figures["pullup_linearity_pct"], figures["pulldown_linearity_pct"]) == (7.0, 9.0)


def test_rows_need_both_signs():
    with pytest.raises(BenchError):
        zq.rows({"pos": sign(48, 48)})
    with pytest.raises(KeyError):
        zq.rows({"pos": sign(48, 48), "neg": {"pu_ohm": 48.0}})


# DRIVER DECK ON A STAND-IN LEG
# Each side is a conductance that grows with its trim code, switched by its gate and enable, so a
# swapped code, gate or leg count changes the answer. bend makes the pull-up conductance grow with
# the voltage across it.

def stand_in_leg(bend=0.0):
    on_pu = "(v(gpu) > {vdd/2}) * (v(en_pu) > {vdd/2})"
    on_pd = "(v(gpd) < {vdd/2}) * (v(en_pd_b) < {vdd/2})"
    code_pu = " + ".join(f"{1 << bit} * (v(tpb{bit}) < {{vdd/2}})" for bit in range(4))
    code_pd = " + ".join(f"{1 << bit} * (v(tn{bit}) > {{vdd/2}})" for bit in range(4))
    return "\n".join([
        ".subckt tx_leg gpu gpd en_pu en_pd_b tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss params: half=0",
        f"Bpu vdd pad i = {on_pu} * v(vdd, pad) * (10 + {code_pu}) / 4000 / (1 + half) * (1 + {bend} * v(vdd, pad))",
        f"Bpd pad vss i = {on_pd} * v(pad, vss) * (10 + {code_pd}) / 3000 / (1 + half)",
        "Rleak pad vss 1e9",
        ".ends tx_leg"]) + "\n"


def run_driver_dc(tmp_path, cells, arguments=()):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text(
        f".temp 25\n.param vdd={VDD}\n.param rspread=1.0 cspread=1.0 rref=240.0 cwire=0.15e-15\n")
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "root").symlink_to(ROOT)
    done = subprocess.run(["ngspice", "-b", *arguments, "root/benches/driver_dc.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", text)}
    return done.returncode, text, figures


def test_driver_dc_known_answer(tmp_path):
    code, text, figures = run_driver_dc(tmp_path, stand_in_leg(), ["-Dtrim_pu=3", "-Dtrim_pd=9"])
    assert code == 0, text[-2000:]
    pu_leg, pd_leg = 4000 / 13, 3000 / 19
    assert figures["pu_ohm"] == pytest.approx(pu_leg / 5, rel=1e-4)
    assert figures["pd_ohm"] == pytest.approx(pd_leg / 5, rel=1e-4)
    assert figures["pu_lin_pct"] < 1e-3 and figures["pd_lin_pct"] < 1e-3
    # four legs on the bit against the tap leg on the other side
    assert figures["pu_ohm_tap_on"] == pytest.approx(1 / (4 / pu_leg + 1 / pd_leg), rel=1e-4)
    assert figures["pd_ohm_tap_on"] == pytest.approx(1 / (4 / pd_leg + 1 / pu_leg), rel=1e-4)


def test_driver_dc_linearity_of_a_bent_leg(tmp_path):
    code, text, figures = run_driver_dc(tmp_path, stand_in_leg(bend=1.0), ["-Dtrim_pu=6", "-Dtrim_pd=6"])
    assert code == 0, text[-2000:]
    # conductance 1 + v across the leg: impedance at 0.2 and 0.8 VDDQ against VDDQ/2
    ratios = [(1 + 0.35) / (1 + volts) for volts in (0.56, 0.14)]
    # the nonlinear source converges to reltol only, about 0.05% here
    assert figures["pu_lin_pct"] == pytest.approx(100 * max(abs(ratio - 1) for ratio in ratios), abs=0.1)
    assert figures["pu_ohm"] == pytest.approx(4000 / 16 / 5 / 1.35, rel=1e-3)
    assert figures["pd_lin_pct"] < 1e-3


def test_driver_dc_refuses_a_bad_code(tmp_path):
    code, text, figures = run_driver_dc(tmp_path, stand_in_leg(), ["-Dtrim_pu=16"])
    assert code != 0
    assert "pu_ohm" not in figures


def test_driver_dc_without_a_leg_fails(tmp_path):
    code, text, figures = run_driver_dc(tmp_path, "* no leg here\n")
    assert code != 0
    assert not any(name.startswith(("pu_", "pd_")) for name in figures)


# DECK RUNS

def fake_ngspice(logs, calls):
    """Stands in for ngspice_run.ngspice: each run writes the next log and fails if it holds an error."""
    def run(folder, deck, log, arguments=()):
        text = logs.pop(0)
        calls.append((deck, (folder / deck).read_text()))
        (folder / log).write_text(text)
        if "rror" in text:
            raise BenchError(f"{deck}: ngspice failed")
        return text
    return run


GOOD_LOG = "dec_0 = 0.7\nzq_0 = 0.35\nzqd_0 = 0.35\nvref_0 = 0.35\nvmid_0 = 0.35\n"


def test_failed_source_stepping_is_run_again_with_the_whole_chain(tmp_path, monkeypatch):
    calls = []
    failed = "Warning: source stepping failed\nError: The operating point could not be simulated successfully.\n"
    monkeypatch.setattr(zq, "ngspice", fake_ngspice([failed, GOOD_LOG], calls))
    deck = zq.Deck(tmp_path, "zq_pos", 0.045, VDD)
    assert deck([zq.Comparison("vmid", 16, 0, enable=0)]) == [True]
    assert deck.retries == 1
    assert zq.FAST_OPERATING_POINT in calls[0][1]
    assert zq.FAST_OPERATING_POINT not in calls[1][1] and ".options klu\n" in calls[1][1]
    assert ".param dvt=0.045 slots=1" in calls[1][1]


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(zq, "ngspice", fake_ngspice(["Error: measure dec_now find(AT) : out of interval\n", GOOD_LOG], calls))
    with pytest.raises(BenchError):
        zq.Deck(tmp_path, "zq_pos", 0.045, VDD)([zq.Comparison("vmid", 16, 0, enable=0)])
    assert len(calls) == 1


# LOGIC ON THE MODEL

def model_run(codes, failures=()):
    """A stand-in for logic_model.run that answers by offset: {offset_mv: (pu, pd, error)}."""
    calls = []

    def run(binary, scenario, parameters, log, expected, plusargs):
        calls.append((scenario, plusargs))
        pu, pd, error = codes[float(plusargs["offset_mv"])]
        return {"pu_code": float(pu), "pd_code": float(pd), "zq_error": float(error), "flip_tap_chop0": 5.0,
                "flip_tap_chop1": 27.0}, list(failures)
    return run, calls


def test_logic_search_known_answer(monkeypatch, tmp_path):
    run, calls = model_run({-45.0: (7, 5, 0)})
    monkeypatch.setattr(zq.logic_model, "run", run)
    assert zq.logic_search("tb.vvp", "p.txt", tmp_path, 0.665, -45.0, "zq_logic_neg") == \
        {"pu_code": 7, "pd_code": 5, "zq_error": 0, "flip_tap_chop0": 5, "flip_tap_chop1": 27}
    assert calls == [(zq.LOGIC_SCENARIO, {"vdd": "0.6650", "offset_mv": "-45"})]


@pytest.mark.parametrize("codes, failures", [({45.0: (6, 6, 0)}, ["power_up: a logic output was X"]),
                                             ({45.0: (16, 6, 0)}, []), ({45.0: (6, -1, 0)}, [])])
def test_logic_search_failed_check_or_no_code_fails(monkeypatch, tmp_path, codes, failures):
    monkeypatch.setattr(zq.logic_model, "run", model_run(codes, failures)[0])
    with pytest.raises(BenchError):
        zq.logic_search("tb.vvp", "p.txt", tmp_path, 0.7, 45.0, "zq_logic_pos")


def test_logic_calibration_keeps_each_sign_with_its_codes(monkeypatch, tmp_path):
    monkeypatch.setattr(zq.logic_model, "run", model_run({45.0: (5, 6, 0), -45.0: (7, 8, 0)})[0])
    measured = []

    def driver(folder, pu_code, pd_code):
        measured.append((pu_code, pd_code))
        return {figure: 40.0 + pu_code + pd_code / 10 for figure in zq.DRIVER_FIGURES}
    monkeypatch.setattr(zq, "driver_dc", driver)
    signs = zq.logic_calibration(tmp_path, "tb.vvp", "p.txt", 0.7)
    assert sorted(measured) == [(5, 6), (7, 8)]
    assert (signs["pos"]["pu_code"], signs["pos"]["pu_ohm"], signs["pos"]["offset_mv"]) == (5, 45.6, 45.0)
    assert (signs["neg"]["pd_code"], signs["neg"]["pd_ohm"], signs["neg"]["offset_mv"]) == (8, 47.8, -45.0)
    assert zq.rows(signs)["pullup_ohm"] == 45.6
