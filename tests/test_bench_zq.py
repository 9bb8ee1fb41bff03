import re

import pytest

import bench_zq


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text)}


def stand_ins(monkeypatch, by_offset, settled_error=0, failures=()):
    calls = []

    def sequence(binary, path, folder, vdd, offset_mv, name, traced=False):
        calls.append(("sequence", vdd, offset_mv))
        return {"pu_code": 9, "pd_code": 8, "zq_error": settled_error}

    def update(binary, path, folder, offset_mv, settled, name, supplies):
        calls.append(("update", supplies, offset_mv, settled["pu_code"]))
        phases, one_step = by_offset[offset_mv]
        return {"phases": phases, "worst": max(phases), "one_step": one_step}, list(failures)
    monkeypatch.setattr(bench_zq.zq, "sequence", sequence)
    monkeypatch.setattr(bench_zq.zq, "update", update)
    return calls


@pytest.mark.parametrize("order", [(45.0, 0.0, -45.0), (-45.0, 0.0, 45.0)])
def test_updates_print_the_worst_offset_either_way(monkeypatch, capsys, order):
    by_offset = {order[0]: ([9, 15, 11], 16), order[1]: ([3, 4, 5], 12), order[2]: ([7, 8, 14], 14)}
    calls = stand_ins(monkeypatch, by_offset)
    bench_zq.updates("tb.vvp", "p.txt", "folder")
    found = figures(capsys.readouterr().out)
    assert (found["zq_update_clocks"], found["zq_one_step_clocks"], found["zq_update_failures"]) == (15, 16, 0)
    assert found["zq_update_clocks_zero"] == 5
    # the settled codes come from a search at the stepped supply
    assert ("sequence", 0.665, 45.0) in calls and ("update", (0.70, 0.665), -45.0, 9) in calls


def test_failed_checks_and_a_settling_error_are_counted(monkeypatch, capsys):
    by_offset = {offset: ([5, 6], 16) for offset in (45.0, 0.0, -45.0)}
    stand_ins(monkeypatch, by_offset, settled_error=1, failures=["zq_update: phase 3 ended at 10/8"])
    bench_zq.updates("tb.vvp", "p.txt", "folder")
    text = capsys.readouterr().out
    assert figures(text)["zq_update_failures"] == 6
    assert "model check failed: neg: zq_update: phase 3 ended at 10/8" in text
