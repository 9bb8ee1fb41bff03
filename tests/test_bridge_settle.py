import re

import pytest

import bridge_settle
from run_folder import BenchError

FLOP = {"clock_to_q_ps": 75.0, "level_edge_ps": 60.0, "setup_ps": 11.0}
SCHEDULE = ((3, 0), (29, 1), (3, 0))
LEVELS_V = {3: 0.2831, 29: 0.3819}


def edges(errors, hold=3, schedule=SCHEDULE):
    values = []
    for index, (tap, _) in enumerate(schedule):
        first = LEVELS_V[tap] + (errors[index - 1] if index else 0.0)
        values += [first] + [LEVELS_V[tap]] * (hold - 1)
    return values


def log(values):
    return "".join(f"vref_{slot} = {value:.6g}\n" for slot, value in enumerate(values))


# FIGURES

def test_known_answer():
    found = bridge_settle.changes(edges([-0.003, 0.0015]), SCHEDULE, 3)
    up, down = found
    assert (up.old_tap, up.new_tap, up.old_chop, up.new_chop) == (3, 29, 0, 1)
    assert up.change_mv == pytest.approx(98.8)
    assert up.error_mv == pytest.approx(-3.0)
    assert up.share == pytest.approx(3.0 / 98.8)
    # coming down, vref still sits above the new tap, so the share left is again positive
    assert down.change_mv == pytest.approx(-98.8)
    assert down.error_mv == pytest.approx(1.5)
    assert down.share == pytest.approx(1.5 / 98.8)


def test_overshoot_is_a_negative_share():
    up, down = bridge_settle.changes(edges([0.00002, -0.00001]), SCHEDULE, 3)
    assert up.share == pytest.approx(-0.02 / 98.8)
    assert down.share == pytest.approx(-0.01 / 98.8)


@pytest.mark.parametrize("errors", [(-0.003, 0.0015), (-0.0015, 0.003)])
def test_worst_is_the_largest_share_either_way(errors):
    found = bridge_settle.changes(edges(list(errors)), SCHEDULE, 3)
    largest = bridge_settle.worst(found)
    assert largest.share == pytest.approx(3.0 / 98.8)
    assert largest is found[0 if errors[0] == -0.003 else 1]


def test_worst_keeps_the_sign_of_an_overshoot():
    found = bridge_settle.changes(edges([0.004, 0.001]), SCHEDULE, 3)
    assert bridge_settle.worst(found).share == pytest.approx(-4.0 / 98.8)


def test_report_prints_each_change_and_the_worst(capsys):
    largest = bridge_settle.report(bridge_settle.changes(edges([-0.003, 0.0015]), SCHEDULE, 3))
    text = capsys.readouterr().out
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    assert float(printed["bridge_settle_error_mv_3c0_to_29c1"]) == pytest.approx(-3.0)
    assert float(printed["bridge_settle_share_29c1_to_3c0"]) == pytest.approx(1.5 / 98.8, abs=1e-6)
    assert float(printed["bridge_settle_error_mv"]) == pytest.approx(3.0)
    assert float(printed["bridge_settle_share"]) == pytest.approx(largest.share, abs=1e-6)


def test_a_hold_still_moving_fails():
    values = edges([-0.003, 0.0015])
    values[4] -= 0.0001
    with pytest.raises(BenchError):
        bridge_settle.changes(values, SCHEDULE, 3)


def test_a_hold_without_a_change_fails():
    with pytest.raises(BenchError):
        bridge_settle.changes(edges([0.0, 0.0], schedule=((3, 0), (3, 1), (29, 1))), ((3, 0), (3, 1), (29, 1)), 3)


def test_edge_count_must_fill_the_schedule():
    with pytest.raises(BenchError):
        bridge_settle.changes(edges([0.0, 0.0])[:-1], SCHEDULE, 3)


def test_no_change_has_no_worst():
    with pytest.raises(BenchError):
        bridge_settle.worst([])


# LOG

def test_levels_read_back():
    values = edges([-0.003, 0.0015])
    assert bridge_settle.read_levels(log(values), len(values)) == pytest.approx(values)


@pytest.mark.parametrize("text", [
    log([0.2831, 0.2831]),                                 # an edge missing
    log([0.2831, 0.2831, 0.2831, 0.2831]),                 # one too many
    log([0.2831, -1, 0.2831]),                             # a measure that failed
    log([0.2831, 0.2831, 0.2831]).replace("0.2831\nvref_2", "abc\nvref_2"),
    "",
])
def test_missing_failed_or_garbled_log_fails(text):
    with pytest.raises(BenchError):
        bridge_settle.read_levels(text, 3)


# STIMULUS

def test_clocks_hold_each_step():
    assert bridge_settle.clocks(((3, 0), (29, 1)), 3) == [(3, 0)] * 3 + [(29, 1)] * 3


@pytest.mark.parametrize("schedule, hold", [(((33, 0),), 3), (((3, 2),), 3), (((3, 0),), 1), ((), 3)])
def test_clocks_refuse_a_bad_schedule(schedule, hold):
    with pytest.raises(BenchError):
        bridge_settle.clocks(schedule, hold)


def test_levels_step_one_flop_delay_after_the_falling_edge():
    text = bridge_settle.deck_text(bridge_settle.clocks(((3, 0), (29, 1)), 2), 0.7, FLOP)
    sources = {line.split()[0]: line for line in text.split("\n") if line.startswith("V")}
    assert set(sources) == {"Vchop_level", "Vsel0_level", "Vsel1_level", *(f"Vs{bit}_level" for bit in range(6))}
    # clock 2 rises at 50 ps + 2 ns; its levels are half way 507.5 + 75 ps after clock 1 rises
    assert "PWL(0 0 1.6025e-09 0 1.6625e-09 0.7)" in sources["Vchop_level"]
    assert "PWL(0 0.7 1.6025e-09 0.7 1.6625e-09 0)" in sources["Vs1_level"]
    assert sources["Vs0_level"].endswith("PWL(0 0.7)")
    assert sources["Vsel0_level"].endswith("PWL(0 0.7)") and sources["Vsel1_level"].endswith("PWL(0 0)")
    assert re.search(r"(?m)^\.param clocks=4$", text) and text.rstrip().endswith(".end")
