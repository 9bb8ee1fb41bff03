import re
from pathlib import Path

import pytest

import logic_model
import model_parameters
from run_folder import BenchError

ROOT = Path(__file__).resolve().parents[1]
TT = ROOT / "tests" / "cases" / "model_parameters_tt.txt"
SUPPLIES = (0.665, 0.700, 0.735)
TRACE_HEADER = "clock tap sel chop rep_en rep_pu rep_pd dec margin_uv"


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return logic_model.compile_model(tmp_path_factory.mktemp("model"))


# The comparator of model/zq_model.sv on the same figures, written out again
def leg(values, side, code, vdd):
    table = [values[f"leg_{side}_{round(v * 1000)}mv_code{code}_siemens"] for v in SUPPLIES]
    low = 0 if vdd < SUPPLIES[1] else 1
    return table[low] + (table[low + 1] - table[low]) * (vdd - SUPPLIES[low]) / (SUPPLIES[low + 1] - SUPPLIES[low])


def flip_mv(values, offset_mv, chop, tap, on_vmid):
    residual = values["comparator_residual_mv"]
    mirror = 2 * residual - offset_mv
    path = 0.0
    if on_vmid:
        path = values[f"comparator_vmid_flip_chop{chop}_zero_mv"] - values[f"comparator_flip_chop{chop}_zero_mv"]
    if offset_mv == 0:
        return (mirror if chop else 0.0) + path
    side = "pos" if offset_mv > 0 else "neg"
    chop0, chop1 = values[f"comparator_flip_chop0_{side}_mv"], values[f"comparator_flip_chop1_{side}_mv"]
    at_tap = values[f"comparator_flip_at_tap_chop{chop}_{side}_mv"]
    flip_tap = values[f"comparator_flip_tap_chop{chop}_{side}_code"]
    slope = (at_tap - (chop1 if chop else chop0)) / (flip_tap - 16)
    scale = offset_mv / chop0
    if on_vmid:
        path += scale * (values[f"comparator_vmid_flip_chop{chop}_{side}_mv"] - at_tap - path)
    excess = slope * (min(tap, 32) - 16)
    if chop == 0:
        return offset_mv + scale * excess + path
    return mirror + scale * (excess + chop1 - (2 * residual - chop0)) + path


def margin_mv(values, vdd, offset_mv, tap, vref_ratio, sel, chop, enable, pu, pd):
    if sel == 0:
        node = vdd * values["bridge_vmid_ratio"]
    elif not enable:
        node = 0.0
    elif sel == 1:
        node = vdd * values["rref_ohm"] / (values["rref_ohm"] + values["replica_series_ohm"] + 1 / leg(values, "pu", pu, vdd))
    else:
        up, down = leg(values, "pu", pu, vdd), leg(values, "pd", pd, vdd)
        node = vdd * up / (up + down)
    return (node - vdd * vref_ratio) * 1e3 - flip_mv(values, offset_mv, chop, tap, sel == 0)


# vref keeps bridge_settle_share of each change at the next edge
def vref_ratios(values, taps):
    share, ratios = values["bridge_settle_share"], []
    for tap in taps:
        settled = values[f"bridge_tap{min(tap, 32)}_ratio"]
        ratios.append(settled + share * (ratios[-1] - settled) if ratios else settled)
    return ratios


def read_trace(path):
    lines = Path(path).read_text().strip().split("\n")
    rows = [[int(field) for field in line.split()] for line in lines[1:]]
    return lines[0], rows


# ZQ SEQUENCE
@pytest.mark.parametrize("offset, flips", [(45, (5, 27)), (-45, (27, 4))])
def test_sequence_trace_replays_on_the_comparator(model, tmp_path, offset, flips):
    trace = tmp_path / "trace.txt"
    figures, failures = logic_model.run(model, "zq_sequence", TT, tmp_path / "sequence.log",
                                        expected=("pu_code", "pd_code", "zq_error", "flip_tap_chop0", "flip_tap_chop1",
                                                  "sequence_clocks"),
                                        plusargs={"vdd": 0.70, "offset_mv": offset, "trace": trace})
    assert failures == []
    assert (figures["flip_tap_chop0"], figures["flip_tap_chop1"]) == flips
    assert (figures["pu_code"], figures["pd_code"], figures["zq_error"]) == (7, 7, 0)
    header, rows = read_trace(trace)
    assert header == TRACE_HEADER
    assert len(rows) == figures["sequence_clocks"] > 80
    assert [row[0] for row in rows] == list(range(len(rows)))
    values = model_parameters.read(TT)
    # every decision the logic took is the one the comparator makes on the levels at that edge
    ratios = vref_ratios(values, [row[1] for row in rows])
    margins = [margin_mv(values, 0.70, offset, row[1], ratio, *row[2:7]) for ratio, row in zip(ratios, rows)]
    assert [int(margin > 0) for margin in margins] == [row[7] for row in rows]
    # and the model's own margin in the trace is the same, to the microvolt
    assert [row[8] for row in rows] == pytest.approx([margin * 1e3 for margin in margins], abs=1.0)
    # the search opens on vmid against tap 16, and the round reads both codes of both directions
    assert rows[0][1:5] == [16, 0, 0, 0]
    round_rows = rows[-20:]
    assert {(row[2], row[5], row[6]) for row in round_rows if row[4]} >= {(1, 7, 7), (1, 8, 7), (2, 7, 7), (2, 7, 8)}


def test_sequence_without_a_trace_runs(model, tmp_path):
    figures, failures = logic_model.run(model, "zq_sequence", TT, tmp_path / "sequence.log",
                                        expected=("sequence_clocks",), plusargs={"offset_mv": 0})
    assert failures == [] and figures["sequence_clocks"] > 80


def test_sequence_trace_to_an_unwritable_path_stops(model, tmp_path):
    with pytest.raises(BenchError, match="cannot write the trace"):
        logic_model.run(model, "zq_sequence", TT, tmp_path / "sequence.log",
                        plusargs={"offset_mv": 0, "trace": tmp_path / "absent" / "trace.txt"})


# ZQ UPDATE
UPDATE_FIGURES = ("zq_update_clocks", "zq_update_phases", "zq_one_step_clocks")


def update(model, folder, offset, settled, supplies=(0.735, 0.70)):
    return logic_model.run(model, "zq_update", TT, folder / "update.log", expected=UPDATE_FIGURES,
                           plusargs={"vdd": supplies[0], "vdd_step": supplies[1], "offset_mv": offset,
                                     "settled_pu": settled[0], "settled_pd": settled[1]})


# At tt and 0 mV both codes move from 6 at 0.735 V to 7 at 0.70 V (zq_sequence scenario at each)
def test_update_worst_phase(model, tmp_path):
    figures, failures = update(model, tmp_path, 0, (7, 7))
    assert failures == []
    phases = int(figures["zq_update_phases"])
    clocks = [figures[f"zq_update_clocks_phase{k}"] for k in range(phases)]
    assert phases >= 8
    assert figures["zq_update_clocks"] == max(clocks) >= 6
    # the schedule makes a phase one clock later wait one clock less, except where a pass starts
    assert sum(1 for a, b in zip(clocks, clocks[1:]) if b == a - 1) >= phases // 2
    assert (figures["zq_update_pu_before"], figures["zq_update_pd_before"]) == (6, 6)


# A listed miss: this step takes up to 32 word clocks, with four code steps in the worst phase
@pytest.mark.xfail(strict=True, reason="the fast update takes 32 word clocks for one step of both codes at tt, "
                                       "0 mV, 0.735 to 0.70 V (model, committed tt figures)")
def test_update_of_one_step_meets_the_limit(model, tmp_path):
    figures, _ = update(model, tmp_path, 0, (7, 7))
    assert figures["zq_update_clocks"] <= 16


def test_update_to_other_codes_fails_every_phase(model, tmp_path):
    figures, failures = update(model, tmp_path, 0, (8, 7))
    assert len([text for text in failures if "not 8/7 of a search there" in text]) == figures["zq_update_phases"]


def test_update_without_settled_codes_stops(model, tmp_path):
    with pytest.raises(BenchError, match="settled_pu"):
        logic_model.run(model, "zq_update", TT, tmp_path / "update.log", plusargs={"offset_mv": 0})
