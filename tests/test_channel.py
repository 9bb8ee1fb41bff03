import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_channel  # noqa: E402
import plot_channel as channel  # noqa: E402

LOSS_DB = 4.0
DELAY = 170e-12
TOTAL_C = 3.4e-12
INDUCTIVE_RATIO = 0.08
CAPACITIVE_RATIO = 0.05

DRAM_CHECK = """DRAM port check
.param vdd=0.7
.include root/benches/dram.sp
Vsrc src 0 0.7
Ven en 0 0
Vpad pad 0 0
Xport src en pad dram_port
Vagg agg_src 0 1
Vagg_pad agg_pad 0 0
Xagg agg_src agg_pad aggressor_port
Vload load 0 dc 0 ac 1
Xload load dram_write_load
.control
set wr_singlescale
set wr_vecnames
dc ven 0 0.7 0.007
wrdata dram_dc.txt i(vpad) i(vagg_pad)
ac lin 1 1g 1g
wrdata dram_ac.txt i(vload)
.endc
.end
"""


# GENERATED NETLIST

def same_token(first, second):
    try:
        return float(first.strip(",()")) == pytest.approx(float(second.strip(",()")), rel=1e-4)
    except ValueError:
        return first == second


def test_channel_netlist_is_current():
    written = (ROOT / "benches" / "channel.sp").read_text().splitlines()
    fresh = gen_channel.netlist(gen_channel.design_line()).splitlines()
    assert len(written) == len(fresh)
    for old, new in zip(written, fresh):
        assert len(old.split()) == len(new.split()), old
        assert all(same_token(a, b) for a, b in zip(old.split(), new.split())), old


def test_generator_meets_its_loss():
    line = gen_channel.design_line()
    loss = -20 * np.log10(abs(gen_channel.victim_s21(line, 4e9)[0]))
    assert loss == pytest.approx(LOSS_DB, abs=0.01)
    assert line["l"] > 0 and line["c"] > 0


# SIMULATIONS

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_run")
    channel.run_deck("channel_ac.sp", folder, ["channel_ac_lin.txt", "channel_ac_dec.txt"])
    channel.run_deck("channel_pulse.sp", folder, ["channel_pulse.txt"])
    return {
        "lin": channel.read_wrdata(folder / "channel_ac_lin.txt", channel.AC_COLUMNS),
        "dec": channel.read_wrdata(folder / "channel_ac_dec.txt", channel.AC_COLUMNS),
        "pulse": channel.read_wrdata(folder / "channel_pulse.txt", channel.PULSE_COLUMNS),
    }


def test_victim_loss_at_4ghz(runs):
    frequency = runs["lin"]["scale"]
    s = channel.s_parameters(runs["lin"])
    index = channel.nearest(frequency, 4e9)
    assert channel.decibels(s["through"][index]) == pytest.approx(-LOSS_DB, abs=0.2)
    assert channel.decibels(s["single"][index]) == pytest.approx(-LOSS_DB, abs=0.2)


def test_delay(runs):
    frequency = runs["lin"]["scale"]
    s = channel.s_parameters(runs["lin"])
    assert channel.phase_delay(frequency, s["through"], 4e9) == pytest.approx(DELAY, abs=10e-12)


def test_line_impedance_and_capacitance(runs):
    ac = runs["lin"]
    line = channel.line_parameters(ac["scale"], ac["v(open_near)"], ac["v(short_near)"])
    index = channel.nearest(ac["scale"], 4e9)
    assert line["c"][index] == pytest.approx(TOTAL_C, rel=0.05)
    assert abs(line["z0"][index]) == pytest.approx(50.0, abs=2.5)

    low = runs["dec"]
    z_open = low["v(open_near)"][0]
    assert low["scale"][0] == pytest.approx(10e6)
    assert (1 / z_open).imag / (2 * np.pi * 10e6) == pytest.approx(TOTAL_C, rel=0.05)


def test_crosstalk(runs):
    frequency = runs["lin"]["scale"]
    s = channel.s_parameters(runs["lin"])
    index = channel.nearest(frequency, 4e9)
    through = channel.decibels(s["through"][index])
    for side in "ab":
        fext = channel.decibels(s[f"fext_{side}"][index])
        next_ = channel.decibels(s[f"next_{side}"][index])
        assert -60 < fext < through - 15
        assert -60 < next_ < through - 15

    # weakly coupled lines: |FEXT| = omega * td * (Lm/L - Cm/C) / 2 * |S21|
    omega = 2 * np.pi * frequency[index]
    estimate = omega * DELAY * (INDUCTIVE_RATIO - CAPACITIVE_RATIO) / 2 * abs(s["through"][index])
    assert channel.decibels(s["fext_a"][index]) == pytest.approx(20 * np.log10(estimate), abs=2.0)
    assert np.allclose(s["fext_a"], s["fext_b"], rtol=1e-3, atol=1e-9)


def test_pulse_matches_ac(runs):
    ac, pulse = runs["lin"], runs["pulse"]
    time, expected = channel.pulse_response(ac["scale"], ac["v(v_far)"])
    peak_error, rms_error = channel.pulse_mismatch(time, expected, pulse["scale"], pulse["v(v_far)"])
    assert peak_error < 0.03
    assert rms_error < 0.03
    assert pulse["v(victim_src)"].max() == pytest.approx(1.0)


def test_dram_ports(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "dram_check.sp").write_text(DRAM_CHECK)
    channel.run_deck("dram_check.sp", tmp_path / "run", ["dram_dc.txt", "dram_ac.txt"], in_folder=True)
    dc = channel.read_wrdata(tmp_path / "run" / "dram_dc.txt", ["i(vpad)", "i(vagg_pad)"])
    current = dc["i(vpad)"]
    assert 0.7 / current[-1] == pytest.approx(40.0, rel=0.01)
    assert 0.7 / current[0] > 1e6
    assert np.all(np.diff(current) > 0)
    assert 1.0 / dc["i(vagg_pad)"][0] == pytest.approx(48.0, rel=0.01)

    ac = channel.read_wrdata(tmp_path / "run" / "dram_ac.txt", ["i(vload)"])
    assert abs(ac["i(vload)"][0]) / (2 * np.pi * 1e9) == pytest.approx(0.5e-12, rel=0.01)


# MEASUREMENT CODE ON KNOWN ANSWERS

def ideal_line(frequency, z0=50.0, delay=DELAY):
    beta = 2 * np.pi * frequency * delay
    return -1j * z0 / np.tan(beta), 1j * z0 * np.tan(beta)


def test_line_parameters_known_answer():
    frequency = np.linspace(1e6, 8e9, 800)
    z_open, z_short = ideal_line(frequency, 50.0, 170e-12)
    line = channel.line_parameters(frequency, z_open, z_short)
    assert np.allclose(line["c"], 3.4e-12, rtol=1e-6)
    assert np.allclose(line["l"], 8.5e-9, rtol=1e-6)
    assert np.allclose(line["z0"].real, 50.0, rtol=1e-6)

    line = channel.line_parameters(frequency, *ideal_line(frequency, 25.0, 170e-12))
    assert np.allclose(line["c"], 6.8e-12, rtol=1e-6)


def test_phase_delay_known_answer():
    frequency = np.linspace(1e3, 10e9, 101)
    for delay in (170e-12, 340e-12):
        transfer = 0.6 * np.exp(-2j * np.pi * frequency * delay)
        assert channel.phase_delay(frequency, transfer, 4e9) == pytest.approx(delay, rel=1e-6)
    with pytest.raises(ValueError):
        channel.phase_delay(frequency[20:], transfer[20:], 4e9)


def test_pulse_response_known_answer():
    frequency = 1e8 * np.arange(2001)
    time, flat = channel.pulse_response(frequency, np.ones(2001))
    assert flat.max() == pytest.approx(1.0, abs=0.01)
    assert time[np.argmax(flat > 0.5)] == pytest.approx(115e-12, abs=1e-12)

    delayed = np.exp(-2j * np.pi * frequency * 200e-12)
    time, shifted = channel.pulse_response(frequency, 0.5 * delayed)
    assert shifted.max() == pytest.approx(0.5, abs=0.01)
    assert time[np.argmax(shifted > 0.25)] == pytest.approx(315e-12, abs=1e-12)

    with pytest.raises(ValueError):
        channel.pulse_response(frequency[1:], np.ones(2000))


def test_pulse_mismatch_in_both_orders():
    time = np.linspace(0, 1e-9, 1001)
    small = np.exp(-((time - 4e-10) / 5e-11) ** 2)
    large = 1.1 * small
    forward = channel.pulse_mismatch(time, small, time, large)
    backward = channel.pulse_mismatch(time, large, time, small)
    assert forward[0] == pytest.approx(0.1, rel=1e-6)
    assert backward[0] == pytest.approx(0.1 / 1.1, rel=1e-6)
    spread = np.sqrt(np.mean(small ** 2))
    assert forward[1] == pytest.approx(0.1 * spread, rel=1e-6)
    assert backward[1] == pytest.approx(0.1 * spread / 1.1, rel=1e-6)
    assert channel.pulse_mismatch(time, small, time, small) == (0.0, 0.0)


# BROKEN INPUTS MUST FAIL

def write(path, text):
    path.write_text(text)
    return path


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "out.txt", " frequency v(v_far) v(v_far)\n1 0.5 0\n2 0.4 0.1\n")
    assert np.iscomplexobj(channel.read_wrdata(path, ["v(v_far)"])["v(v_far)"])
    with pytest.raises(KeyError):
        channel.read_wrdata(path, ["v(v_far)", "v(a_far)"])


@pytest.mark.parametrize("text", [
    "",
    " time v(v_far)\n",
    " time v(v_far)\n0 0.1\n1e-12 garbage\n",
    " time v(v_far)\n0 0.1\n1e-12\n",
    " time v(v_far)\n0 0.1\n1e-12 nan\n",
])
def test_garbled_output_fails(tmp_path, text):
    path = write(tmp_path / "out.txt", text)
    with pytest.raises(ValueError):
        channel.read_wrdata(path, ["v(v_far)"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError):
        channel.run_deck("channel_ac.sp", tmp_path / "run", ["channel_ac_lin.txt"])


def test_failing_deck_fails(tmp_path):
    with pytest.raises(RuntimeError):
        channel.run_deck("no_such_deck.sp", tmp_path / "run", ["channel_ac_lin.txt"])
