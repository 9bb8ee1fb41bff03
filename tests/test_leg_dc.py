import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7

# STAND-IN LEG
# Each segment is an ideal switch, a series element and the named resistor to the pad, so the
# bench sees the node and resistor names of the real leg. Shares differ per segment so that the
# smallest enabled share moves with the code.
PULL_UP = {"base": (400.0, 100.0), "0": (3000.0, 3000.0), "1": (1400.0, 600.0),
           "2": (600.0, 400.0), "3": (320.0, 180.0)}
PULL_DOWN = {"base": (300.0, 100.0), "0": (2000.0, 2000.0), "1": (1500.0, 500.0),
             "2": (700.0, 300.0), "3": (350.0, 150.0)}

def stand_in(pu_bend=0.0, pd_bend=0.0, swap_side=None):
    lines = [".subckt tx_leg gpu gpd en_pu en_pd_b tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss params: half=0",
             ".model closed sw vt=0.5 vh=0.1 ron=1e-3 roff=1e12"]
    # the pull-up takes its trim bits and the pull-down its enable in the inverted sense
    sides = (("pu", PULL_UP, "v(gpu) > {vdd/2}", "v(en_pu) > {vdd/2}", "v(tpb{}) < {{vdd/2}}"),
             ("pd", PULL_DOWN, "v(gpd) < {vdd/2}", "v(en_pd_b) < {vdd/2}", "v(tn{}) > {{vdd/2}}"))
    for side, table, gate, enable, bit_on in sides:
        for name, (resistor, element) in table.items():
            terms = [gate, enable]
            if name != "base":
                bit = int(name)
                if side == swap_side and bit in (0, 1):
                    bit = 1 - bit
                terms.append(bit_on.format(bit))
            control = " && ".join(terms)
            rail = "vdd" if side == "pu" else "vss"
            near = f"{side}{name}_switch"
            drain = f"{side}_{name}_drain" if name == "base" else f"{side}{name}_drain"
            lines.append(f"B{side}{name}_control {side}{name}_control vss v = ({control}) ? 1 : 0")
            lines.append(f"S{side}{name} {rail} {near} {side}{name}_control vss closed")
            bend = pu_bend if side == "pu" else pd_bend
            if name == "base" and bend:
                # conductance that grows with the voltage across the element
                lines.append(f"B{side}{name}_element {near} {drain} i = v({near}, {drain}) / {element} "
                             f"* (1 + {bend} * abs(v({near}, {drain})))")
            else:
                lines.append(f"R{side}{name}_element {near} {drain} {element}")
            lines.append(f"R{side}_{name} {drain} pad {resistor}" if name == "base"
                         else f"R{side}{name} {drain} pad {resistor}")
    lines.append(".ends tx_leg")
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, cells):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text(
        f".temp 25\n.param vdd={VDD}\n.param rspread=1.0 cspread=1.0 rref=240.0 cwire=0.15e-15\n")
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "root").symlink_to(ROOT)
    done = subprocess.run(["ngspice", "-b", "root/benches/leg_dc.sp"], cwd=tmp_path,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", text)}
    return done.returncode, text, figures


# EXPECTED FIGURES

def segment_current(leg_volts, resistor, element, bend):
    """Current of one segment with leg_volts across it, and its resistor voltage."""
    if not bend:
        current = leg_volts / (resistor + element)
        return current, current * resistor
    low, high = 0.0, leg_volts
    for _ in range(200):
        across = (low + high) / 2
        current = across / element * (1 + bend * across)
        if across + current * resistor > leg_volts:
            high = across
        else:
            low = across
    return current, current * resistor


def expected(table, bend, code):
    pads = np.linspace(0.2 * VDD, 0.8 * VDD, 31)
    enabled = ["base"] + [str(bit) for bit in range(4) if code >> bit & 1]
    impedance, share = [], None
    for pad in pads:
        leg = VDD - pad if table is PULL_UP else pad
        total = 0.0
        shares = []
        for name in enabled:
            resistor, element = table[name]
            current, resistor_volts = segment_current(leg, resistor, element, bend if name == "base" else 0.0)
            total += current
            shares.append(resistor_volts / leg)
        impedance.append(leg / total)
        if abs(pad - VDD / 2) < 1e-9:
            share = 100 * min(shares)
    impedance = np.array(impedance)
    middle = impedance[15]
    return middle, 100 * np.max(np.abs(impedance / middle - 1)), share


# TESTS

def test_linear_leg_known_answer(tmp_path):
    code, text, figures = run_bench(tmp_path, stand_in())
    assert code == 0, text[-2000:]
    for trim in range(16):
        for side, table in (("pu", PULL_UP), ("pd", PULL_DOWN)):
            ohm, linearity, share = expected(table, 0.0, trim)
            assert figures[f"{side}_ohm_{trim}"] == pytest.approx(ohm, rel=1e-3)
            assert figures[f"{side}_lin_pct_{trim}"] < 0.05
            assert figures[f"{side}_rshare_pct_{trim}"] == pytest.approx(share, abs=0.05)


def test_smallest_share_follows_the_code(tmp_path):
    code, text, figures = run_bench(tmp_path, stand_in())
    assert code == 0, text[-2000:]
    # pull-up shares: base 80%, bit 0 50%, bit 1 70%, bit 2 60%, bit 3 64%, met in both orders
    assert figures["pu_rshare_pct_0"] == pytest.approx(80.0, abs=0.05)
    assert figures["pu_rshare_pct_4"] == pytest.approx(60.0, abs=0.05)
    assert figures["pu_rshare_pct_5"] == pytest.approx(50.0, abs=0.05)
    assert figures["pu_rshare_pct_12"] == pytest.approx(60.0, abs=0.05)
    assert figures["pu_rshare_pct_6"] == pytest.approx(60.0, abs=0.05)
    assert figures["pu_rshare_pct_8"] == pytest.approx(64.0, abs=0.05)


@pytest.mark.parametrize("pu_bend, pd_bend", [(5.0, -1.0), (-1.0, 5.0)])
def test_bent_leg_linearity(tmp_path, pu_bend, pd_bend):
    code, text, figures = run_bench(tmp_path, stand_in(pu_bend, pd_bend))
    assert code == 0, text[-2000:]
    for trim in (0, 6):
        for side, table, bend in (("pu", PULL_UP, pu_bend), ("pd", PULL_DOWN, pd_bend)):
            ohm, linearity, share = expected(table, bend, trim)
            assert linearity > 0.6
            assert figures[f"{side}_ohm_{trim}"] == pytest.approx(ohm, rel=2e-3)
            assert figures[f"{side}_lin_pct_{trim}"] == pytest.approx(linearity, rel=0.05, abs=0.03)
            assert figures[f"{side}_rshare_pct_{trim}"] == pytest.approx(share, abs=0.1)


@pytest.mark.parametrize("side", ["pu", "pd"])
def test_swapped_trim_bits_fail_the_decode_check(tmp_path, side):
    code, text, figures = run_bench(tmp_path, stand_in(swap_side=side))
    assert code != 0
    assert f"{side} decode check fails at code 1" in text


def test_missing_leg_fails(tmp_path):
    code, text, figures = run_bench(tmp_path, "* no leg here\n")
    assert code != 0
    assert not any(name.startswith(("pu_ohm", "pd_ohm")) for name in figures)


def test_garbled_leg_fails(tmp_path):
    garbled = stand_in().replace("Rpu1 pu1_drain pad", "Rpu1 pu1_drain pad_typo")
    code, text, figures = run_bench(tmp_path, garbled)
    assert code != 0
    assert not any(name.startswith(("pu_ohm", "pd_ohm")) for name in figures)
