import os
import re
import subprocess
from pathlib import Path

import pytest

import zq
from run_folder import BenchError

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
HEADER = "clock tap sel chop rep_en rep_pu rep_pd dec margin_uv"
FLOP = {"clock_to_q_ps": 50.0, "level_edge_ps": 40.0, "setup_ps": 10.0}
TIMING = {"period": 1e-9, "clock_delay": 50e-12, "clock_edge": 10e-12, "level_delay": 605e-12,
          "level_edge": 40e-12, "read_delay": 545e-12}


def trace(*lines):
    return "\n".join([HEADER, *lines]) + "\n"


# TRACE

def test_trace_known_answer():
    rows = zq.read_trace(trace("7 16 0 0 0 6 6 1 150", "8 27 1 1 1 9 4 0 -230"), 2)
    assert rows[0] == zq.Clock(7, 16, 0, 0, 0, 6, 6, 1, 150)
    assert (rows[1].tap, rows[1].sel, rows[1].chop, rows[1].rep_pu, rows[1].rep_pd, rows[1].dec) == (27, 1, 1, 9, 4, 0)
    assert rows[1].margin_uv == -230
    # a margin that rounds to 0 uV agrees with either decision
    assert [row.dec for row in zq.read_trace(trace("0 16 0 0 0 6 6 1 0", "1 16 0 0 0 6 6 0 0"), 2)] == [1, 0]


@pytest.mark.parametrize("text", [
    trace("7 16 0 0 0 6 6 1 150"),                                                # shorter than the run
    trace("7 16 0 0 0 6 6 1 150", "8 16 0 0 0 6 6 1 150", "9 16 0 0 0 6 6 1 150"),  # longer
    trace("7 16 0 0 0 6 6 1 150", "8 16 0 0 0 6 6 1"),                            # a missing column
    trace("7 16 0 0 0 6 6 1 150", "8 16 0 0 0 6 6 x -150"),                       # an unknown decision
    trace("7 16 0 0 0 6 6 1 150", "8 16.5 0 0 0 6 6 1 150"),                      # not an integer
    trace("7 16 0 0 0 6 6 1 150", "8 16 0 0 0 6 6 1 -1.5"),                       # a margin not in whole uV
    trace("7 16 0 0 0 6 6 1 150", "9 16 0 0 0 6 6 1 150"),                        # a clock left out
    trace("7 16 0 0 0 6 6 1 150", "8 64 0 0 0 6 6 1 150"),                        # no such tap
    trace("7 16 0 0 0 6 6 1 150", "8 16 0 2 0 6 6 1 150"),                        # no such chop level
    trace("7 16 0 0 0 6 6 1 150", "8 16 0 0 0 16 6 1 150"),                       # no such code
    trace("7 16 0 0 0 6 6 1 150", "8 16 0 0 0 6 6 1 -230"),                       # a margin against the decision
    "\n".join([HEADER.replace("chop", "chp"), "7 16 0 0 0 6 6 1 230", "8 16 0 0 0 6 6 1 -150"]) + "\n",
    "",
])
def test_short_garbled_or_foreign_trace_fails(text):
    with pytest.raises(BenchError):
        zq.read_trace(text, 2)


def test_slot_levels():
    levels = zq.slot_levels(zq.Clock(0, 21, 2, 1, 1, 9, 4, 0))
    assert (levels["sel1"], levels["sel0"], levels["chop"], levels["en"]) == (1, 0, 1, 1)
    assert [levels[f"s{bit}"] for bit in range(6)] == [1, 0, 1, 0, 1, 0]
    assert [levels[f"tpb{bit}"] for bit in range(4)] == [0, 1, 1, 0]
    assert [levels[f"tn{bit}"] for bit in range(4)] == [0, 0, 1, 0]
    zq_levels = zq.slot_levels(zq.Clock(0, 0, 1, 0, 1, 6, 6, 0))
    assert (zq_levels["sel1"], zq_levels["sel0"]) == (0, 1)


# TIMING

def test_replay_timing_follows_the_falling_edge():
    timing = zq.replay_timing(".param period=1e-9 clock_delay=50e-12 clock_edge=10e-12\n", FLOP)
    # the falling edge is half a period and half an edge after the rising edge starts
    assert timing["level_delay"] == pytest.approx(505e-12 + 50e-12)
    assert timing["read_delay"] == pytest.approx(505e-12 - 10e-12)
    assert timing["level_edge"] == pytest.approx(40e-12)


def test_replay_timing_refuses_a_read_after_the_levels_move():
    with pytest.raises(BenchError):
        zq.replay_timing(".param period=1e-9 clock_delay=50e-12 clock_edge=10e-12\n",
                         FLOP | {"clock_to_q_ps": 5.0, "setup_ps": -30.0})
    with pytest.raises(BenchError):
        zq.replay_timing(".param period=1e-9 clock_delay=50e-12 clock_edge=10e-12\n", FLOP | {"clock_to_q_ps": 480.0})
    with pytest.raises(BenchError):
        zq.replay_timing(".param period=1n clock_delay=50p clock_edge=10p\n", FLOP)


def test_deck_timing_is_read_from_the_deck():
    timing = zq.replay_timing((ROOT / "benches" / "zq_check.sp").read_text(), FLOP)
    assert timing["period"] == pytest.approx(1e-9)


def test_levels_step_a_flop_delay_after_the_falling_edge():
    rows = [zq.Clock(0, 16, 0, 0, 0, 6, 6, 0), zq.Clock(1, 17, 0, 1, 0, 6, 6, 0), zq.Clock(2, 17, 0, 1, 0, 6, 6, 1)]
    sources = {line.split()[0]: line for line in zq.level_sources(rows, VDD, TIMING)}
    assert len(sources) == 18
    # clock 1's levels: falling edge of clock 0 plus the flop, a 40 ps ramp centred there
    assert sources["Vchop_level"] == "Vchop_level chop_level 0 PWL(0 0 6.35e-10 0 6.75e-10 0.7)"
    assert sources["Vs0_level"] == "Vs0_level s0_level 0 PWL(0 0 6.35e-10 0 6.75e-10 0.7)"
    assert sources["Vs4_level"] == "Vs4_level s4_level 0 PWL(0 0.7)"
    assert sources["Vtpb1_level"] == "Vtpb1_level tpb1_level 0 PWL(0 0)"
    with pytest.raises(BenchError):
        zq.level_sources([], VDD, TIMING)


def test_a_change_at_clock_two_steps_a_period_later():
    rows = [zq.Clock(0, 16, 0, 0, 0, 6, 6, 0), zq.Clock(1, 16, 0, 0, 0, 6, 6, 0), zq.Clock(2, 16, 0, 0, 1, 6, 6, 0)]
    sources = {line.split()[0]: line for line in zq.level_sources(rows, VDD, TIMING)}
    assert sources["Ven_level"] == "Ven_level en_level 0 PWL(0 0 1.635e-09 0 1.675e-09 0.7)"


# DECISIONS

def test_decisions_known_answer():
    text = "dec_0 = 0.7\nzq_0 = 0.35\ndec_1 = 1.2e-05\ndec_2 = 0.69\ndec_3 = 0.35\n"
    assert zq.read_decisions(text, 4, VDD) == [1, 0, 1, None]


@pytest.mark.parametrize("text", ["dec_0 = 0.7\n", "dec_0 = 0.7\ndec_1 = nan_value\n",
                                  "dec_0 = 0.7\ndec_1 = 0\ndec_2 = 0\n", "error: no decision\n"])
def test_missing_or_garbled_decisions_fail(text):
    with pytest.raises(BenchError):
        zq.read_decisions(text, 2, VDD)


def test_compare_counts_every_differing_clock():
    rows = zq.read_trace(trace("5 16 0 0 0 6 6 1 150", "6 16 0 0 0 6 6 0 -230", "7 16 0 0 0 6 6 1 150", "8 16 0 0 0 6 6 0 -230"), 4)
    assert zq.compare(rows, [1, 0, 1, 0]) == (0, -1)
    assert zq.compare(rows, [1, 1, 0, 0]) == (2, 6)
    assert zq.compare(rows, [1, 0, 1, None]) == (1, 8)
    with pytest.raises(BenchError):
        zq.compare(rows, [1, 0, 1])


def test_settling_against_the_settled_taps():
    rows = zq.read_trace(trace("0 5 1 0 1 6 6 0 -230", "1 27 1 1 1 6 6 0 -230", "2 40 1 1 1 6 6 0 -230"), 3)
    taps = [0.4 + 0.005 * tap for tap in range(zq.TAPS)]
    nodes = [{"vref": 0.7 * 0.425 + 0.0017}, {"vref": 0.7 * 0.535 - 0.0029}, {"vref": 0.7 * 0.56}]
    assert zq.settling(rows, nodes, taps, VDD) == pytest.approx([1.7, -2.9, 0.0])
    with pytest.raises(BenchError):
        zq.settling(rows, nodes[:2], taps, VDD)
    with pytest.raises(BenchError):
        zq.settling(rows, nodes, taps[:32], VDD)


def test_mismatch_lines_give_the_input_in_the_input_sense():
    rows = zq.read_trace(trace("0 5 1 0 1 6 6 0 -230", "1 27 1 1 1 6 6 0 -1360", "2 27 1 1 1 6 6 1 150"), 3)
    taps = [0.4 + 0.005 * tap for tap in range(zq.TAPS)]
    nodes = [{"zq": 0.33, "vref": 0.2975, "ga": 0.33, "gb": 0.2975}, {"zq": 0.33, "vref": 0.3716, "ga": 0.3716, "gb": 0.33},
             {"zq": 0.33, "vref": 0.3745, "ga": 0.3745, "gb": 0.33}]
    lines = zq.mismatches(rows, [0, 1, 1], nodes, taps, VDD)
    assert len(lines) == 1
    # chop 1 puts vref on ga, so the input is gb - ga
    assert lines[0].startswith("clock 1: tap 27 (+22), sel 1, chop 1, codes 6/6, model 0, transistor 1, "
                               "zq 330.000 mV, vref 371.600 mV, model margin -1.360 mV, input -41.60 mV")
    assert lines[0].endswith("vref -2.90 mV from its settled tap")


def test_mismatch_lines_name_the_selected_node():
    rows = zq.read_trace(trace("0 16 0 0 0 6 6 0 -20", "1 5 2 1 1 6 6 1 40"), 2)
    taps = [0.4 + 0.005 * tap for tap in range(zq.TAPS)]
    nodes = [{"vmid": 0.35, "vref": 0.48, "ga": 0.35, "gb": 0.48}, {"zqd": 0.3301, "vref": 0.2875, "ga": 0.2875, "gb": 0.3301}]
    lines = zq.mismatches(rows, [1, 0], nodes, taps, VDD)
    assert "vmid 350.000 mV, vref 480.000 mV, model margin -0.020 mV" in lines[0]
    assert "zqd 330.100 mV, vref 287.500 mV, model margin +0.040 mV" in lines[1]


# REPLAY RUNS

def fake_ngspice(logs, calls):
    def run(folder, deck, log, arguments=()):
        text = logs.pop(0)
        calls.append((deck, (folder / deck).read_text()))
        (folder / log).write_text(text)
        if "rror" in text:
            raise BenchError(f"{deck}: ngspice failed")
        return text
    return run


GOOD_LOG = "".join(f"dec_0 = 0.7\n{node}_0 = 0.35\n" for node in zq.NODES)


def test_replay_writes_levels_and_reads_each_clock(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(zq, "ngspice", fake_ngspice([GOOD_LOG], calls))
    rows = zq.read_trace(trace("3 16 0 1 0 6 6 1 150"), 1)
    decisions, nodes, retries = zq.replay(tmp_path, "zq_replay_pos", rows, -0.042, VDD, FLOP)
    assert (decisions, retries) == ([1], 0)
    assert nodes == [{node: 0.35 for node in zq.NODES}]
    assert ".options method=gear\n.param dvt=-0.042 clocks=1 read_delay=4.975e-10 largest=5e-12" in calls[0][1]
    assert (tmp_path / "zq_replay_pos.csv").read_text().split("\n")[1].startswith("3,16,0,1,0,6,6,1,150,1,0.35")


def test_failed_source_stepping_is_run_again_with_the_whole_chain(tmp_path, monkeypatch):
    calls = []
    failed = "Warning: source stepping failed\nError: The operating point could not be simulated successfully.\n"
    monkeypatch.setattr(zq, "ngspice", fake_ngspice([failed, GOOD_LOG], calls))
    rows = zq.read_trace(trace("0 16 0 0 0 6 6 1 150"), 1)
    assert zq.replay(tmp_path, "zq_replay_pos", rows, 0.045, VDD, FLOP)[::2] == ([1], 1)
    assert zq.FAST_OPERATING_POINT in calls[0][1]
    assert zq.FAST_OPERATING_POINT not in calls[1][1] and ".options klu\n" in calls[1][1]


def test_a_stopped_run_is_made_again_with_a_finer_step(tmp_path, monkeypatch):
    calls = []
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 1.31e-08, timestep = 1.25e-23: trouble with node \"clk\"\n" \
              "tran simulation(s) aborted\nError: measure dec_now find(AT) : out of interval\n"
    monkeypatch.setattr(zq, "ngspice", fake_ngspice([stopped, GOOD_LOG], calls))
    rows = zq.read_trace(trace("0 16 0 0 0 6 6 1 150"), 1)
    assert zq.replay(tmp_path, "zq_replay_neg", rows, 0.045, VDD, FLOP)[::2] == ([1], 1)
    assert "largest=5e-12" in calls[0][1] and "largest=2.5e-12" in calls[1][1]
    assert calls[1][0] == "zq_replay_neg_fine.sp"


def test_a_run_stopped_at_the_finer_step_fails(tmp_path, monkeypatch):
    calls = []
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 1.31e-08\nError: out of interval\n"
    monkeypatch.setattr(zq, "ngspice", fake_ngspice([stopped, stopped, GOOD_LOG], calls))
    with pytest.raises(BenchError):
        zq.replay(tmp_path, "zq_replay_neg", zq.read_trace(trace("0 16 0 0 0 6 6 1 150"), 1), 0.045, VDD, FLOP)
    assert len(calls) == 2


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(zq, "ngspice", fake_ngspice(["Error: measure dec_now find(AT) : out of interval\n", GOOD_LOG],
                                                    calls))
    with pytest.raises(BenchError):
        zq.replay(tmp_path, "zq_replay_pos", zq.read_trace(trace("0 16 0 0 0 6 6 1 150"), 1), 0.045, VDD, FLOP)
    assert len(calls) == 1


# ROWS

def sign(pu, pd, pu_lin=2.0, pd_lin=3.0, pu_tap=50.0, pd_tap=51.0):
    return {"pu_ohm": pu, "pd_ohm": pd, "pu_lin_pct": pu_lin, "pd_lin_pct": pd_lin,
            "pu_ohm_tap_on": pu_tap, "pd_ohm_tap_on": pd_tap}


def test_rows_take_the_sign_farther_from_48_ohm():
    for pos, neg in ((sign(46.0, 49.0, pu_tap=47.0, pd_tap=53.0), sign(50.5, 47.5, pu_tap=52.0, pd_tap=50.0)),
                     (sign(50.5, 47.5, pu_tap=52.0, pd_tap=50.0), sign(46.0, 49.0, pu_tap=47.0, pd_tap=53.0))):
        figures = zq.rows({"pos": pos, "neg": neg})
        assert figures["pullup_ohm"] == 50.5
        assert figures["pulldown_ohm"] == 49.0
        assert figures["pullup_ohm_tap_on"] == 52.0
        assert figures["pulldown_ohm_tap_on"] == 53.0


def test_tap_on_rows_pick_their_own_sign():
    # the static figure of one sign is farther from 48 ohm, the tap-on figure of the other
    for pos, neg in ((sign(44.0, 48.0, pu_tap=47.0), sign(47.0, 48.0, pu_tap=51.0)),
                     (sign(47.0, 48.0, pu_tap=51.0), sign(44.0, 48.0, pu_tap=47.0))):
        figures = zq.rows({"pos": pos, "neg": neg})
        assert (figures["pullup_ohm"], figures["pullup_ohm_tap_on"]) == (44.0, 51.0)


def test_rows_take_the_worse_linearity():
    for pos, neg in ((sign(48, 48, 4.0, 9.0), sign(48, 48, 7.0, 3.0)), (sign(48, 48, 7.0, 3.0), sign(48, 48, 4.0, 9.0))):
        figures = zq.rows({"pos": pos, "neg": neg})
        assert (figures["pullup_linearity_pct"], figures["pulldown_linearity_pct"]) == (7.0, 9.0)


def test_rows_need_both_signs():
    with pytest.raises(BenchError):
        zq.rows({"pos": sign(48, 48)})
    with pytest.raises(BenchError):
        zq.rows({"pos": sign(48, 48), "zero": sign(48, 48)})
    with pytest.raises(KeyError):
        zq.rows({"pos": sign(48, 48), "neg": {"pu_ohm": 48.0}})


def test_drivers_measure_each_pair_of_codes_once(tmp_path, monkeypatch):
    measured = []

    def driver(folder, pu_code, pd_code):
        measured.append((pu_code, pd_code))
        return {figure: 40.0 + pu_code + pd_code / 10 for figure in zq.DRIVER_FIGURES}
    monkeypatch.setattr(zq, "driver_dc", driver)
    signs = zq.drivers(tmp_path, {"pos": {"pu_code": 5, "pd_code": 6}, "neg": {"pu_code": 7, "pd_code": 8},
                                  "zero": {"pu_code": 5, "pd_code": 6}})
    assert sorted(measured) == [(5, 6), (7, 8)]
    assert (signs["pos"]["pu_ohm"], signs["neg"]["pd_ohm"], signs["zero"]["pu_code"]) == (45.6, 47.8, 5)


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


def run_deck(tmp_path, deck, cells, arguments=(), kit=False):
    init, models = "set num_threads=1\n", ""
    if kit:
        # the replica's enable inverter is a pair of the kit's FinFETs
        pdk = Path(os.environ["PDK_ROOT"]) / "asap7" / "models"
        init += f"osdi {pdk / 'osdi' / 'bsimcmg.osdi'}\n"
        models = f".include {pdk / 'ngspice' / '7nm_TT.pm'}\n"
    (tmp_path / ".spiceinit").write_text(init)
    (tmp_path / "header.spice").write_text(
        f"{models}.temp 25\n.param vdd={VDD}\n.param rspread=1.0 cspread=1.0 rref=240.0 cwire=0.15e-15\n")
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "root").symlink_to(ROOT)
    done = subprocess.run(["ngspice", "-b", *arguments, f"root/benches/{deck}"], cwd=tmp_path,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", text)}
    return done.returncode, text, figures


def test_driver_dc_known_answer(tmp_path):
    code, text, figures = run_deck(tmp_path, "driver_dc.sp", stand_in_leg(), ["-Dtrim_pu=3", "-Dtrim_pd=9"])
    assert code == 0, text[-2000:]
    pu_leg, pd_leg = 4000 / 13, 3000 / 19
    assert figures["pu_ohm"] == pytest.approx(pu_leg / 5, rel=1e-4)
    assert figures["pd_ohm"] == pytest.approx(pd_leg / 5, rel=1e-4)
    assert figures["pu_lin_pct"] < 1e-3 and figures["pd_lin_pct"] < 1e-3
    # four legs on the bit against the tap leg on the other side
    assert figures["pu_ohm_tap_on"] == pytest.approx(1 / (4 / pu_leg + 1 / pd_leg), rel=1e-4)
    assert figures["pd_ohm_tap_on"] == pytest.approx(1 / (4 / pd_leg + 1 / pu_leg), rel=1e-4)


def test_driver_dc_linearity_of_a_bent_leg(tmp_path):
    code, text, figures = run_deck(tmp_path, "driver_dc.sp", stand_in_leg(bend=1.0), ["-Dtrim_pu=6", "-Dtrim_pd=6"])
    assert code == 0, text[-2000:]
    # conductance 1 + v across the leg: impedance at 0.2 and 0.8 VDDQ against VDDQ/2
    ratios = [(1 + 0.35) / (1 + volts) for volts in (0.56, 0.14)]
    # the nonlinear source converges to reltol only, about 0.05% here
    assert figures["pu_lin_pct"] == pytest.approx(100 * max(abs(ratio - 1) for ratio in ratios), abs=0.1)
    assert figures["pu_ohm"] == pytest.approx(4000 / 16 / 5 / 1.35, rel=1e-3)
    assert figures["pd_lin_pct"] < 1e-3


def test_driver_dc_refuses_a_bad_code(tmp_path):
    code, text, figures = run_deck(tmp_path, "driver_dc.sp", stand_in_leg(), ["-Dtrim_pu=16"])
    assert code != 0
    assert "pu_ohm" not in figures


def test_driver_dc_without_a_leg_fails(tmp_path):
    code, text, figures = run_deck(tmp_path, "driver_dc.sp", "* no leg here\n")
    assert code != 0
    assert not any(name.startswith(("pu_", "pd_")) for name in figures)


# REPLICA DECK ON A STAND-IN LEG

def test_replica_dc_known_answer(tmp_path):
    code, text, figures = run_deck(tmp_path, "replica_dc.sp", stand_in_leg(), kit=True)
    assert code == 0, text[-2000:]
    assert figures["supply_v"] == pytest.approx(VDD)
    # leg A at code c is 4000 / (10 + c) ohm, in series with the replica's 7.5 ohm
    for code_value in (0, 6, 15):
        assert figures[f"replica_pu_ohm_{code_value}"] == pytest.approx(4000 / (10 + code_value) + 7.5, rel=1e-4)


def test_replica_dc_without_a_leg_fails(tmp_path):
    code, text, figures = run_deck(tmp_path, "replica_dc.sp", "* no leg here\n", kit=True)
    assert code != 0
    assert not any(name.startswith("replica_pu_ohm") for name in figures)


# LOGIC ON THE MODEL

def model_run(codes, failures=(), trace_text=None, clocks=2):
    """A stand-in for logic_model.run that answers by offset: {offset_mv: (pu, pd, error)}."""
    calls = []

    def run(binary, scenario, parameters, log, expected, plusargs):
        calls.append((scenario, dict(plusargs)))
        if "trace" in plusargs and trace_text is not None:
            Path(plusargs["trace"]).write_text(trace_text)
        pu, pd, error = codes[float(plusargs["offset_mv"])]
        return {"pu_code": float(pu), "pd_code": float(pd), "zq_error": float(error), "flip_tap_chop0": 5.0,
                "flip_tap_chop1": 27.0, "sequence_clocks": float(clocks)}, list(failures)
    return run, calls


def test_logic_search_known_answer(monkeypatch, tmp_path):
    run, calls = model_run({-45.0: (7, 5, 0)})
    monkeypatch.setattr(zq.logic_model, "run", run)
    assert zq.logic_search("tb.vvp", "p.txt", tmp_path, 0.665, -45.0, "zq_logic_neg") == \
        {"pu_code": 7, "pd_code": 5, "zq_error": 0, "flip_tap_chop0": 5, "flip_tap_chop1": 27}
    assert calls == [(zq.LOGIC_SCENARIO, {"vdd": "0.6650", "offset_mv": "-45"})]


@pytest.mark.parametrize("codes, failures", [({45.0: (6, 6, 0)}, ["power_up: a logic output was X"]),
                                             ({45.0: (16, 6, 0)}, []), ({45.0: (6, -1, 0)}, []),
                                             ({45.0: (6.5, 6, 0)}, [])])
def test_logic_search_failed_check_or_no_code_fails(monkeypatch, tmp_path, codes, failures):
    monkeypatch.setattr(zq.logic_model, "run", model_run(codes, failures)[0])
    with pytest.raises(BenchError):
        zq.logic_search("tb.vvp", "p.txt", tmp_path, 0.7, 45.0, "zq_logic_pos")


def test_sequence_reads_its_trace(monkeypatch, tmp_path):
    run, calls = model_run({45.0: (7, 6, 0)}, trace_text=trace("3 16 0 0 0 6 6 1 150", "4 5 1 0 1 8 6 0 -230"))
    monkeypatch.setattr(zq.logic_model, "run", run)
    found = zq.sequence("tb.vvp", "p.txt", tmp_path, 0.7, 45.0, "zq_sequence_pos", traced=True)
    assert (found["pu_code"], found["pd_code"], found["sequence_clocks"]) == (7, 6, 2)
    assert [row.tap for row in found["trace"]] == [16, 5]
    assert calls[0][0] == zq.SEQUENCE_SCENARIO
    assert calls[0][1]["trace"] == str((tmp_path / "zq_sequence_pos_trace.txt").resolve())


def test_sequence_without_a_trace_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(zq.logic_model, "run", model_run({45.0: (7, 6, 0)})[0])
    with pytest.raises(BenchError):
        zq.sequence("tb.vvp", "p.txt", tmp_path, 0.7, 45.0, "zq_sequence_pos", traced=True)


def test_sequence_with_a_short_trace_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(zq.logic_model, "run", model_run({45.0: (7, 6, 0)}, trace_text=trace("3 16 0 0 0 6 6 1 150"),
                                                         clocks=2)[0])
    with pytest.raises(BenchError):
        zq.sequence("tb.vvp", "p.txt", tmp_path, 0.7, 45.0, "zq_sequence_pos", traced=True)


def update_output(phases, worst=None, one_step=16):
    figures = {f"zq_update_clocks_phase{phase}": float(clocks) for phase, clocks in enumerate(phases)}
    return figures | {"zq_update_phases": float(len(phases)), "zq_one_step_clocks": float(one_step),
                      "zq_update_clocks": float(max(phases) if worst is None else worst)}


def test_update_figures_known_answer():
    found = zq.update_figures(update_output([9, 14, 11, 16, 12, 10, 13, 15]), "zq_update_pos")
    assert found["phases"] == [9, 14, 11, 16, 12, 10, 13, 15]
    assert (found["worst"], found["one_step"]) == (16, 16)


@pytest.mark.parametrize("figures", [update_output([9, 14], worst=9), update_output([9, 14]) | {"zq_update_phases": 3.0},
                                     update_output([9, 14]) | {"zq_update_phases": 0.0},
                                     {key: value for key, value in update_output([9, 14]).items()
                                      if key != "zq_update_clocks_phase1"}])
def test_update_figures_that_disagree_fail(figures):
    with pytest.raises(BenchError):
        zq.update_figures(figures, "zq_update_pos")


def test_update_passes_the_settled_codes(monkeypatch, tmp_path):
    calls = []

    def run(binary, scenario, parameters, log, expected, plusargs):
        calls.append((scenario, plusargs))
        return update_output([5, 7]), ["zq_update: a phase ended at 8/7"]
    monkeypatch.setattr(zq.logic_model, "run", run)
    found, failures = zq.update("tb.vvp", "p.txt", tmp_path, -45.0, {"pu_code": 9, "pd_code": 7}, "zq_update_neg",
                                (0.70, 0.665))
    assert found["worst"] == 7 and failures == ["zq_update: a phase ended at 8/7"]
    assert calls == [(zq.UPDATE_SCENARIO, {"vdd": "0.7000", "vdd_step": "0.6650", "offset_mv": "-45",
                                           "settled_pu": 9, "settled_pd": 7})]
