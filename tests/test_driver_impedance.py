import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import driver_impedance as di
import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

VDD = 0.7
STEP = 0.01
STEP_TIME = 1e-12
RISE = 400e-12
FALL = 900e-12
STOP = 1400e-12
G48 = 1 / 48


# SYNTHETIC DRIVER
# The output conductance follows straight pieces between (delay after the crossing, siemens)
# points, so dead and settle times have exact answers. The driver pushes a current that moves with
# the bit, as the real one does, and it cancels in the difference of the two runs.

def profile(crossing, corners):
    times = [crossing + delay for delay, _ in corners]
    return times, [value for _, value in corners]


def conductance_of(time, edges):
    siemens = np.full_like(time, G48)
    for crossing, corners in edges:
        times, values = profile(crossing, corners)
        inside = (time >= times[0]) & (time <= times[-1])
        siemens[inside] = np.interp(time[inside], times, values)
    return siemens


def mux_of(time, edges):
    level = np.zeros_like(time)
    for crossing, rising in edges:
        ramp = np.clip((time - crossing) / 20e-12 + 0.5, 0, 1)
        level = np.where(time >= crossing - 10e-12, ramp * VDD if rising else (1 - ramp) * VDD, level)
    return level


def write_runs(folder, siemens, mux, time, swap_current=False, force_low=None, force_high=None,
               mux_shift=0.0):
    drive = 5e-3 * (mux / VDD - 0.5)
    paths = []
    for name, force in (("low", force_low or VDD / 2 - STEP), ("high", force_high or VDD / 2 + STEP)):
        current = drive - siemens * (force - VDD / 2)
        if swap_current:
            current = -current
        shifted = np.interp(time - (mux_shift if name == "high" else 0.0), time, mux)
        path = folder / f"{name}.txt"
        rows = np.column_stack([time, shifted, np.full_like(time, force), current])
        np.savetxt(path, rows, fmt="%.12e", header="time v(mux_out) v(dq) i(vforce)", comments="")
        paths.append(path)
    return paths


def notch(length):
    """Off for about length after 10 ps, with 10 ps ramps; its dead and settle times."""
    corners = [(10e-12, G48), (20e-12, 0.0), (10e-12 + length, 0.0), (20e-12 + length, G48)]
    return corners, length - 0.4e-12, 10e-12 + length + 10e-12 * 48 / 52.8


def grid():
    return np.arange(0, STOP + STEP_TIME / 2, STEP_TIME) + 0.3e-12


# Rise: 10 ps at 48 ohm, down to 0 S in 10 ps, off for 10 ps, back to 48 ohm in 40 ps.
# G crosses 10 mS (100 ohm) 5.2 ps into the fall and 19.2 ps into the recovery, so the dead time
# is 34.0 ps. The band's upper edge (52.8 ohm) is reached 36.36 ps into the recovery: settle 66.36 ps.
RISE_CORNERS = [(10e-12, G48), (20e-12, 0.0), (30e-12, 0.0), (70e-12, G48)]
# The impedance leaves the band 0.91 ps into the fall, so it is outside for 66.36 - 10.91 ps.
RISE_DEAD, RISE_SETTLE = 34.0e-12, (30 + 40 * (1 / 52.8) / G48) * 1e-12
RISE_OUTSIDE = RISE_SETTLE - (10 + 10 * (1 - 48 / 52.8)) * 1e-12

# Fall: a shorter dip and an overshoot to 40 ohm that comes back into the band (43.2 ohm) last.
# Dead: 2.4 ps on the way down and 4 ps on the way up. The fall from 1/40 S to 1/48 S takes 20 ps
# from 40 ps on and crosses the band's lower edge at 20 * (1/40 - 1/43.2) / (1/40 - 1/48) = 8.89 ps.
FALL_CORNERS = [(10e-12, G48), (15e-12, 0.0), (25e-12, 1 / 40), (40e-12, 1 / 40), (60e-12, G48)]
FALL_DEAD = 6.4e-12
FALL_SETTLE = (40 + 20 * (1 / 40 - 1 / 43.2) / (1 / 40 - 1 / 48)) * 1e-12
# Outside: from 10.45 ps (52.8 ohm on the way down) to 15 + 10 * (1/52.8) / (1/40) = 22.58 ps, and
# from 15 + 10 * (1/43.2) / (1/40) = 24.26 ps until the settle, above the band in between.
FALL_OUTSIDE = ((15 + 10 * 40 / 52.8) - (10 + 5 * (1 - 48 / 52.8))
                + FALL_SETTLE * 1e12 - (15 + 10 * 40 / 43.2)) * 1e-12


@pytest.fixture
def runs(tmp_path):
    time = grid()
    siemens = conductance_of(time, [(RISE, RISE_CORNERS), (FALL, FALL_CORNERS)])
    mux = mux_of(time, [(RISE, True), (FALL, False)])
    return time, siemens, mux, tmp_path


# KNOWN ANSWERS

def test_dead_and_settle_of_each_edge(runs, capsys):
    time, siemens, mux, folder = runs
    low, high = write_runs(folder, siemens, mux, time)
    assert di.main([str(low), str(high), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in printed.items()}

    assert figures["rise_dead_ps"] == pytest.approx(RISE_DEAD * 1e12, abs=0.05)
    assert figures["rise_settle_ps"] == pytest.approx(RISE_SETTLE * 1e12, abs=0.05)
    assert figures["fall_dead_ps"] == pytest.approx(FALL_DEAD * 1e12, abs=0.05)
    assert figures["fall_settle_ps"] == pytest.approx(FALL_SETTLE * 1e12, abs=0.05)
    assert figures["rise_outside_ps"] == pytest.approx(RISE_OUTSIDE * 1e12, abs=0.05)
    assert figures["fall_outside_ps"] == pytest.approx(FALL_OUTSIDE * 1e12, abs=0.05)
    assert figures["rise_settled_ohm"] == pytest.approx(48.0, abs=0.01)
    assert figures["dead_ps"] == figures["rise_dead_ps"]
    assert figures["settle_ps"] == figures["rise_settle_ps"]
    assert figures["settle_mismatch_ps"] == pytest.approx((RISE_SETTLE - FALL_SETTLE) * 1e12, abs=0.1)


def test_impedance_against_time(runs):
    time, siemens, mux, folder = runs
    loaded = di.load(*write_runs(folder, siemens, mux, time))
    ohms = di.impedance(di.conductance(loaded["v_low"], loaded["v_high"], loaded["i_low"], loaded["i_high"]))
    assert np.interp(RISE - 50e-12, time, ohms) == pytest.approx(48.0, rel=1e-6)
    assert np.interp(RISE + 50e-12, time, ohms) == pytest.approx(1 / (G48 * 0.5), rel=1e-3)
    assert np.isinf(np.interp(RISE + 25e-12, time, ohms))
    assert np.interp(FALL + 30e-12, time, ohms) == pytest.approx(40.0, rel=1e-6)


def test_half_the_force_step_doubles_the_impedance(runs):
    # Files that claim a 20 mV step but carry the current of 10 mV read twice the impedance
    time, siemens, mux, folder = runs
    low, high = write_runs(folder, siemens / 2, mux, time)
    loaded = di.load(low, high)
    ohms = di.impedance(di.conductance(loaded["v_low"], loaded["v_high"], loaded["i_low"], loaded["i_high"]))
    assert np.interp(RISE - 50e-12, time, ohms) == pytest.approx(96.0, rel=1e-6)
    with pytest.raises(MeasureError, match="outside 48 ohm"):
        di.transitions(time, loaded["mux"], 1 / ohms, VDD)


def test_edges_are_not_swapped(runs):
    # The same driver with the mux inverted puts the rise profile on the falling crossing
    time, siemens, mux, _ = runs
    items = di.transitions(time, VDD - mux, siemens, VDD)
    falls = [item for item in items if item.edge == "fall"]
    rises = [item for item in items if item.edge == "rise"]
    assert falls[0].crossing == pytest.approx(RISE, abs=0.1e-12)
    assert falls[0].dead == pytest.approx(RISE_DEAD, abs=0.05e-12)
    assert rises[0].settle == pytest.approx(FALL_SETTLE, abs=0.05e-12)


def test_always_inside_the_band_settles_at_once():
    time = grid()
    mux = mux_of(time, [(RISE, True), (FALL, False)])
    items = di.transitions(time, mux, np.full_like(time, 1 / 50.0), VDD)
    assert [item.settle for item in items] == [0.0, 0.0]
    assert [item.dead for item in items] == [0.0, 0.0]


# WORST CROSSING

@pytest.mark.parametrize("order", [(30e-12, 15e-12), (15e-12, 30e-12)])
def test_worst_rise_in_both_orders(order):
    # Two rises and two falls; the rises are off for 30 and 15 ps, in either order
    time = np.arange(0, 2400e-12, STEP_TIME) + 0.3e-12
    crossings = [(300e-12, True), (800e-12, False), (1300e-12, True), (1800e-12, False)]
    lengths = [order[0], 12e-12, order[1], 12e-12]
    edges = [(crossing, notch(length)[0]) for (crossing, _), length in zip(crossings, lengths)]
    items = di.transitions(time, mux_of(time, crossings), conductance_of(time, edges), VDD)
    figures = di.report(items)
    assert figures["rise_dead_ps"] == pytest.approx(notch(30e-12)[1] * 1e12, abs=0.05)
    assert figures["fall_dead_ps"] == pytest.approx(notch(12e-12)[1] * 1e12, abs=0.05)
    assert figures["dead_ps"] == figures["rise_dead_ps"]


@pytest.mark.parametrize("rise_dead, fall_dead", [(20e-12, 8e-12), (8e-12, 20e-12)])
def test_worst_edge_in_both_orders(rise_dead, fall_dead):
    time = grid()
    edges = [(crossing, notch(length)[0]) for crossing, length in ((RISE, rise_dead), (FALL, fall_dead))]
    items = di.transitions(time, mux_of(time, [(RISE, True), (FALL, False)]), conductance_of(time, edges), VDD)
    figures = di.report(items)
    assert figures["dead_ps"] == pytest.approx(notch(20e-12)[1] * 1e12, abs=0.05)
    assert figures["settle_ps"] == pytest.approx(notch(20e-12)[2] * 1e12, abs=0.05)
    assert np.sign(figures["settle_mismatch_ps"]) == np.sign(rise_dead - fall_dead)


# BAD INPUT

def test_swapped_runs_fail(runs):
    time, siemens, mux, folder = runs
    low, high = write_runs(folder, siemens, mux, time)
    assert di.main([str(high), str(low), "--vdd", str(VDD)]) == 1


def test_current_sign_swapped_fails(runs):
    time, siemens, mux, folder = runs
    low, high = write_runs(folder, siemens, mux, time, swap_current=True)
    with pytest.raises(MeasureError, match="outside 48 ohm"):
        loaded = di.load(low, high)
        di.transitions(time, loaded["mux"], di.conductance(loaded["v_low"], loaded["v_high"],
                                                           loaded["i_low"], loaded["i_high"]), VDD)
    assert di.main([str(low), str(high), "--vdd", str(VDD)]) == 1


def test_force_not_around_half_vdd_fails(runs, capsys):
    time, siemens, mux, folder = runs
    low, high = write_runs(folder, siemens, mux, time)
    assert di.main([str(low), str(high), "--vdd", "0.8"]) == 1
    assert "not vdd/2" in capsys.readouterr().err


def test_unsteady_force_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="not held"):
        di.conductance(np.full(11, 0.34), np.linspace(0.36, 0.37, 11), np.zeros(11), np.ones(11))


def test_runs_with_different_mux_timing_fail(runs):
    time, siemens, mux, folder = runs
    low, high = write_runs(folder, siemens, mux, time, mux_shift=3e-12)
    assert di.main([str(low), str(high), "--vdd", str(VDD)]) == 1


def test_different_grids_fail(runs):
    time, siemens, mux, folder = runs
    low, high = write_runs(folder, siemens, mux, time)
    lines = high.read_text().splitlines()
    high.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="time grids"):
        di.load(low, high)


def test_missing_file_and_column_fail(runs):
    time, siemens, mux, folder = runs
    low, high = write_runs(folder, siemens, mux, time)
    with pytest.raises(MeasureError, match="cannot read"):
        di.load(low, folder / "absent.txt")
    high.write_text(high.read_text().replace("i(vforce)", "i(vpad)"))
    with pytest.raises(MeasureError, match="i\\(vforce\\)"):
        di.load(low, high)


def test_garbled_value_fails(runs):
    time, siemens, mux, folder = runs
    low, high = write_runs(folder, siemens, mux, time)
    lines = low.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    low.write_text("\n".join(lines) + "\n")
    assert di.main([str(low), str(high), "--vdd", str(VDD)]) == 1


def test_one_edge_only_fails():
    time = grid()
    mux = mux_of(time, [(RISE, True)])
    with pytest.raises(MeasureError, match="rising and a falling"):
        di.transitions(time, mux, np.full_like(time, G48), VDD)


def test_never_settled_fails():
    time = grid()
    mux = mux_of(time, [(RISE, True), (FALL, False)])
    siemens = conductance_of(time, [(FALL, [(10e-12, G48), (20e-12, 0.0), (2000e-12, 0.0)])])
    with pytest.raises(MeasureError, match="fall at 900.0 ps"):
        di.transitions(time, mux, siemens, VDD)


# DECK ON STAND-INS
# A behavioural leg whose conductance is (0.7 + 0.05 * code) / 240 S on each side, so code 6 is
# 240 ohm and five legs are 48 ohm. Its pull-up and pull-down follow the stand-in predriver's
# gates through complementary tanh curves, which keeps the sum constant through an edge.

STAND_IN_LEG = """.subckt tx_leg gpu gpd en_pu en_pd_b tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss params: half=0
Bcode_pu code_pu vss V = (v(tpb0) < 0.35 ? 1 : 0) + (v(tpb1) < 0.35 ? 2 : 0) + (v(tpb2) < 0.35 ? 4 : 0) + (v(tpb3) < 0.35 ? 8 : 0)
Bcode_pd code_pd vss V = (v(tn0) > 0.35 ? 1 : 0) + (v(tn1) > 0.35 ? 2 : 0) + (v(tn2) > 0.35 ? 4 : 0) + (v(tn3) > 0.35 ? 8 : 0)
Bup vdd pad I = (0.5 + 0.5 * tanh(40 * (v(gpu) - 0.35))) * (v(en_pu) > 0.35 ? 1 : 0) * (0.7 + 0.05 * v(code_pu)) * (v(vdd) - v(pad)) / (240 * (1 + half))
Bdown pad vss I = (0.5 - 0.5 * tanh(40 * (v(gpd) - 0.35))) * (v(en_pd_b) < 0.35 ? 1 : 0) * (0.7 + 0.05 * v(code_pd)) * v(pad) / (240 * (1 + half))
Rcode_pu code_pu vss 1meg
Rcode_pd code_pd vss 1meg
.ends
"""


def run_deck(tmp_path, *defines):
    standin = ROOT / "benches" / "standin"
    cells = [(standin / "tx_dcc.sp").read_text(), (standin / "tx_phase_buffer.sp").read_text(),
             (standin / "tx_mux4.sp").read_text(),
             (standin / "tx_predriver.sp").read_text(), STAND_IN_LEG,
             (ROOT / "circuits" / "pad_esd.sp").read_text()]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text(
        f".temp 25\n.param vdd={VDD}\n.param rspread=1.0 cspread=1.0 rref=240.0 cwire=0.15e-15\n")
    (tmp_path / "cells.spice").write_text("\n".join(cells))
    (tmp_path / "root").symlink_to(ROOT)
    command = ["ngspice", "-b"] + [f"-D{name}" for name in defines] + ["root/benches/driver_impedance.sp"]
    done = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    return done, done.stdout + done.stderr


def test_deck_on_stand_ins(tmp_path, capsys):
    done, text = run_deck(tmp_path)
    assert done.returncode == 0 and "error" not in text.lower(), text[-2000:]
    assert re.search(r"(?m)^trim_pu_code = 6", text) and re.search(r"(?m)^trim_pd_code = 6", text)

    low, high = tmp_path / "driver_impedance_low.txt", tmp_path / "driver_impedance_high.txt"
    assert di.main([str(low), str(high), "--vdd", str(VDD)]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["rise_settled_ohm"] == pytest.approx(48.0, rel=1e-3)
    assert figures["fall_settled_ohm"] == pytest.approx(48.0, rel=1e-3)
    assert figures["dead_ps"] == 0 and figures["settle_ps"] == 0


def test_deck_trim_codes_from_the_command_line(tmp_path):
    # Pull-up code 10 gives 40 ohm and pull-down code 2 gives 60 ohm, held high and low in turn
    done, text = run_deck(tmp_path, "trim_pu=10", "trim_pd=2")
    assert done.returncode == 0 and "error" not in text.lower(), text[-2000:]
    runs = di.load(tmp_path / "driver_impedance_low.txt", tmp_path / "driver_impedance_high.txt")
    ohms = di.impedance(di.conductance(runs["v_low"], runs["v_high"], runs["i_low"], runs["i_high"]))
    time = runs["time"]
    rise = measure.crossings(time, runs["mux"], VDD / 2, "rise")[0]
    fall = measure.crossings(time, runs["mux"], VDD / 2, "fall")[0]
    assert np.interp(rise - 20e-12, time, ohms) == pytest.approx(60.0, rel=2e-3)
    assert np.interp((rise + fall) / 2, time, ohms) == pytest.approx(40.0, rel=2e-3)
    assert ohms[-1] == pytest.approx(60.0, rel=2e-3)
    assert 0 < rise < fall < time[-1] - 200e-12


def test_deck_refuses_a_code_out_of_range(tmp_path):
    done, text = run_deck(tmp_path, "trim_pu=16")
    assert done.returncode != 0
    assert "trim codes must be whole numbers" in text


# SETTLED IMPEDANCE, NOT JUDGED

@pytest.mark.parametrize("rise_ohm, fall_ohm", [(53.2, 46.0), (46.0, 53.2)])
def test_settled_impedance_by_edge_in_both_orders(rise_ohm, fall_ohm):
    # Two rises and two falls; one rise settles at rise_ohm, the other at 48 ohm, the falls likewise
    time = np.arange(0, 2400e-12, STEP_TIME) + 0.3e-12
    crossings = [(300e-12, True), (800e-12, False), (1300e-12, True), (1800e-12, False)]
    mux = mux_of(time, crossings)
    siemens = np.full_like(time, G48)
    for (crossing, rising), stop in zip(crossings, [800e-12, 1300e-12, 1800e-12, time[-1] + 1e-12]):
        if crossing in (300e-12, 1800e-12):
            siemens[(time > crossing + 2 * STEP_TIME) & (time <= stop + STEP_TIME)] = 1 / (rise_ohm if rising else fall_ohm)
    found = di.settled_ohm(time, mux, siemens, VDD)
    assert found["rise"] == pytest.approx(max(rise_ohm, 48.0), rel=1e-3)
    assert found["fall"] == pytest.approx(max(fall_ohm, 48.0), rel=1e-3)


def test_settled_impedance_needs_both_edges():
    time = grid()
    with pytest.raises(MeasureError):
        di.settled_ohm(time, mux_of(time, [(RISE, True)]), np.full_like(time, G48), VDD)
