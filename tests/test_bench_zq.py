import re
from concurrent.futures import ThreadPoolExecutor

import pytest

import bench_zq
import model_parameters
from run_folder import BenchError

OFFSETS = {"pos": 45.0, "zero": 0.0, "neg": -45.0}


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text)}


def stand_ins(monkeypatch, by_offset, settled_error=0, failures=(), grid=(([5], 12))):
    calls = []

    def sequence(binary, path, folder, vdd, offset_mv, name, traced=False):
        calls.append(("sequence", vdd, offset_mv))
        return {"pu_code": 9, "pd_code": 8, "zq_error": settled_error}

    def update(binary, path, folder, offset_mv, settled, name, supplies):
        calls.append(("update", supplies, offset_mv, settled["pu_code"]))
        phases, one_step = by_offset.get(offset_mv, grid)
        return {"phases": phases, "worst": max(phases), "one_step": one_step}, list(failures)
    monkeypatch.setattr(bench_zq.zq, "sequence", sequence)
    monkeypatch.setattr(bench_zq.zq, "update", update)
    return calls


def run_updates(offsets):
    with ThreadPoolExecutor(2) as pool:
        bench_zq.updates("tb.vvp", "p.txt", "folder", offsets, pool)


@pytest.mark.parametrize("order", [(45.0, 0.0, -45.0), (-45.0, 0.0, 45.0)])
def test_updates_print_the_worst_offset_either_way(monkeypatch, capsys, order):
    by_offset = {order[0]: ([9, 15, 11], 16), order[1]: ([3, 4, 5], 12), order[2]: ([7, 8, 14], 14)}
    calls = stand_ins(monkeypatch, by_offset)
    run_updates(dict(zip(OFFSETS, order)))
    found = figures(capsys.readouterr().out)
    assert (found["zq_update_clocks"], found["zq_one_step_clocks"], found["zq_update_failures"]) == (15, 16, 0)
    assert found["zq_update_clocks_zero"] == 5 and found["zq_update_worst_offset_mv"] == order[0]
    # the settled codes come from a search at the stepped supply
    assert ("sequence", 0.665, 45.0) in calls and ("update", (0.70, 0.665), -45.0, 9) in calls


@pytest.mark.parametrize("slow", [-41.0, 25.0])
def test_a_slow_offset_of_the_grid_sets_the_worst(monkeypatch, capsys, slow):
    by_offset = {45.0: ([9, 11], 12), 0.0: ([14, 3], 12), -45.0: ([13, 2], 12), slow: ([45, 8], 20), -slow: ([17, 2], 12)}
    calls = stand_ins(monkeypatch, by_offset)
    run_updates(OFFSETS)
    found = figures(capsys.readouterr().out)
    assert (found["zq_update_clocks"], found["zq_update_worst_offset_mv"], found["zq_one_step_clocks"]) == (45, slow, 12)
    assert found[f"zq_update_clocks_{bench_zq.grid_name(slow)}"] == 45
    assert found[f"zq_update_clocks_{bench_zq.grid_name(-slow)}"] == 17
    # every odd millivolt from -45 to +45 besides the three measured offsets, each searched at 0.665 V
    ran = sorted(call[2] for call in calls if call[0] == "update")
    assert ran == sorted([45.0, 0.0, -45.0] + [float(mv) for mv in range(-45, 46, 2)])
    assert sum(call[:2] == ("sequence", 0.665) for call in calls) == len(ran)


def test_grid_names():
    assert [bench_zq.grid_name(mv) for mv in (-45.0, 3.0, -0.5)] == ["m45", "p3", "m0_5"]


def test_failed_checks_and_a_settling_error_are_counted(monkeypatch, capsys):
    by_offset = {offset: ([5, 6], 16) for offset in (45.0, 0.0, -45.0)}
    stand_ins(monkeypatch, by_offset, settled_error=1, failures=["zq_update: phase 3 ended at 10/8"])
    run_updates(OFFSETS)
    text = capsys.readouterr().out
    runs = 3 + len(bench_zq.UPDATE_GRID_MV)
    assert figures(text)["zq_update_failures"] == 2 * runs
    assert "model check failed: neg: zq_update: phase 3 ended at 10/8" in text
    assert "model check failed: grid_m41: zq_update: phase 3 ended at 10/8" in text


def test_updates_run_at_the_measured_offsets(monkeypatch, capsys):
    measured = {"pos": 44.969, "zero": 0.0, "neg": -45.031}
    calls = stand_ins(monkeypatch, {offset: ([5], 12) for offset in measured.values()})
    run_updates(measured)
    assert ("sequence", 0.665, 44.969) in calls and ("update", (0.70, 0.665), -45.031, 9) in calls


# MEASURED OFFSETS
def test_model_offsets_are_the_measured_chop0_flips():
    assert bench_zq.model_offsets({"pos": 44.969, "neg": -45.031}) == {"pos": 44.969, "zero": 0.0, "neg": -45.031}


@pytest.mark.parametrize("measured", [{"pos": 43.9, "neg": -45.0}, {"pos": 45.0, "neg": 45.0},
                                      {"pos": -45.0, "neg": 45.0}, {"pos": 45.0, "neg": -46.2}])
def test_a_measured_offset_far_from_its_target_fails(measured):
    with pytest.raises(BenchError, match="chop-0 flip"):
        bench_zq.model_offsets(measured)


# COMPARATOR PAIRS
FLIPS = {("pos", 0, 16, "zq"): 44.97, ("pos", 1, 16, "zq"): -42.45, ("pos", 0, 5, "zq"): 44.56,
         ("pos", 1, 27, "zq"): -41.47, ("neg", 0, 16, "zq"): -45.03, ("neg", 1, 16, "zq"): 48.62,
         ("neg", 0, 28, "zq"): -44.31, ("neg", 1, 4, "zq"): 48.25, ("pos", 0, 5, "vmid"): 45.61,
         ("pos", 1, 27, "vmid"): -40.81, ("neg", 0, 28, "vmid"): -43.82, ("neg", 1, 4, "vmid"): 48.97,
         ("zero", 0, 16, "zq"): 1.48, ("zero", 1, 16, "zq"): 1.49, ("zero", 0, 16, "vmid"): 2.23,
         ("zero", 1, 16, "vmid"): 2.21}


def stand_in_flips(monkeypatch):
    calls = []

    def flip(folder, dvt, chop, tap, guess_mv, path):
        sign = "pos" if dvt < 0 else "neg" if dvt > 0 else "zero"
        calls.append((sign, chop, tap, guess_mv, path))
        return FLIPS[(sign, chop, tap, path)]
    monkeypatch.setattr(bench_zq.bench_blocks.comparator_flip, "flip", flip)
    return calls


def test_comparator_pairs_write_both_flips_of_each_sign(monkeypatch, capsys):
    calls = stand_in_flips(monkeypatch)
    parameters = model_parameters.Parameters()
    parameters.add("comparator_residual_mv", 1.5)
    bench_zq.bench_blocks.comparator_pairs("folder", {"pos": -0.043, "neg": 0.046}, 0.70, parameters)
    values = parameters.values
    assert (values["comparator_flip_chop0_pos_mv"], values["comparator_flip_chop1_pos_mv"]) == (44.97, -42.45)
    assert (values["comparator_flip_chop0_neg_mv"], values["comparator_flip_chop1_neg_mv"]) == (-45.03, 48.62)
    assert [values[f"comparator_flip_tap_chop{chop}_{sign}_code"] for sign in ("pos", "neg") for chop in (0, 1)] == [5, 27, 28, 4]
    assert values["comparator_flip_at_tap_chop1_pos_mv"] == -41.47
    assert values["comparator_flip_at_tap_chop0_neg_mv"] == -44.31
    assert (values["comparator_vmid_flip_chop0_pos_mv"], values["comparator_vmid_flip_chop1_neg_mv"]) == (45.61, 48.97)
    # the chop-0 runs are guessed at the targets, the chop-1 runs at their mirror about 1.5 mV
    assert ("pos", 0, 5, 45.0, "zq") in calls and ("neg", 1, 4, 48.0, "vmid") in calls and len(calls) == 12
    found = figures(capsys.readouterr().out)
    # beyond the mirror about 1.5 mV of the +-45 mV targets: -42 and +48 mV
    assert found["comparator_chop1_beyond_mirror_pos_mv"] == pytest.approx(0.45, abs=1e-3)
    assert found["comparator_chop1_beyond_mirror_neg_mv"] == pytest.approx(0.62, abs=1e-3)
    assert found["comparator_offset_pos_mv"] == 44.97


def test_comparator_pairs_need_the_residual(monkeypatch):
    stand_in_flips(monkeypatch)
    with pytest.raises(BenchError, match="residual"):
        bench_zq.bench_blocks.comparator_pairs("folder", {"pos": -0.043, "neg": 0.046}, 0.70,
                                               model_parameters.Parameters())


def test_comparator_zero_writes_both_paths(monkeypatch, capsys):
    calls = stand_in_flips(monkeypatch)
    parameters = model_parameters.Parameters()
    parameters.add("comparator_residual_mv", 1.5)
    bench_zq.bench_blocks.comparator_zero("folder", parameters)
    values = parameters.values
    assert (values["comparator_flip_chop0_zero_mv"], values["comparator_flip_chop1_zero_mv"]) == (1.48, 1.49)
    assert (values["comparator_vmid_flip_chop0_zero_mv"], values["comparator_vmid_flip_chop1_zero_mv"]) == (2.23, 2.21)
    assert {call[:3] for call in calls} == {("zero", 0, 16), ("zero", 1, 16)} and len(calls) == 4
    assert figures(capsys.readouterr().out)["comparator_vmid_flip_chop1_zero_mv"] == 2.21
