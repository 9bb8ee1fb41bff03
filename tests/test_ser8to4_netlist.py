import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "synth"))
sys.path.insert(0, str(ROOT / "tests"))

import netlist_to_spice  # noqa: E402
from test_ser8to4 import run_bench  # noqa: E402

PORT_LINE = (".subckt ser8to4 clk_word clk_ser rst_n deemph word0 word1 word2 word3 word4 word5 word6 word7 "
             "d0 d1 d2 d3 d_tap0 d_tap1 d_tap2 d_tap3 vdd vss")

KIT = """\
.subckt INVx1_ASAP7_75t_L VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_INVx1_ASAP7_75t_L%A vss A N_M0_g N_M1_g
+ PM_INVx1_ASAP7_75t_L%A
r1 N_M0_d Y 1.0 $w=1e-08
.ends
.subckt PM_INVx1_ASAP7_75t_L%A vss 3 1 2
r1 1 3 2.0 $layer=M1
r2 2 3 2.0
c1 3 vss 0.01f
.ends
.subckt OAI21xp33_ASAP7_75t_L A1 VSS VDD A2 B Y
M0 Y A1 VSS VSS nmos_lvt L=2e-08 W=2.7e-08 nfin=1
.ends
.subckt DFFLQNx1_ASAP7_75t_L VSS VDD CLK D QN
M0 QN D VSS VSS nmos_lvt L=2e-08 W=2.7e-08 nfin=1
.ends
"""


def design(cells, extra_nets=None):
    ports = {"clk_word": [2], "clk_ser": [3], "rst_n": [4], "deemph": [30], "word": list(range(5, 13)),
             "d": [13, 14, 15, 16], "d_tap": [31, 32, 33, 34]}
    module = {
        "ports": {name: {"direction": "output" if name in ("d", "d_tap") else "input",
                         "bits": bits} for name, bits in ports.items()},
        "cells": cells,
        "netnames": {name: {"hide_name": 0, "bits": bits} for name, bits in ports.items()},
    }
    module["netnames"].update(extra_nets or {})
    return {"modules": {"ser8to4": module}}


def convert(tmp_path, data, raw=None):
    kit = tmp_path / "kit.sp"
    kit.write_text(KIT)
    netlist = tmp_path / "netlist.json"
    netlist.write_text(raw if raw is not None else json.dumps(data))
    out = tmp_path / "out.sp"
    cells = tmp_path / "cells.sp"
    code = netlist_to_spice.main([str(netlist), str(out), "--kit", str(kit), "--cells", str(cells)])
    return code, out, cells


# CONVERTER
def test_port_order_comes_from_the_kit(tmp_path):
    data = design({
        "$abc$1": {"type": "OAI21xp33_ASAP7_75t_L", "connections": {"A1": [5], "A2": [6], "B": [20], "Y": [21]}},
        "$abc$2": {"type": "INVx1_ASAP7_75t_L", "connections": {"A": [21], "Y": [13]}},
        "$abc$3": {"type": "DFFLQNx1_ASAP7_75t_L", "connections": {"CLK": [3], "D": ["1"], "QN": [20]}},
    }, {"inner": {"hide_name": 0, "bits": [20]}})
    code, out, cells = convert(tmp_path, data)
    assert code == 0
    lines = out.read_text().splitlines()
    assert lines[0] == PORT_LINE
    assert "Xcell1 word0 vss vdd word1 inner n21 OAI21xp33_ASAP7_75t_L" in lines
    assert "Xcell2 vss vdd n21 d0 INVx1_ASAP7_75t_L" in lines
    assert "Xcell3 vss vdd clk_ser vdd inner DFFLQNx1_ASAP7_75t_L" in lines
    loads = sorted(line.split()[1] for line in lines if line.startswith("C"))
    assert loads == ["d0", "inner", "n21"]
    assert all(line.endswith("vss {cwire}") for line in lines if line.startswith("C"))
    assert lines[-1] == ".ends ser8to4"


def test_named_nets_never_take_an_automatic_name(tmp_path):
    data = design({
        "$abc$1": {"type": "INVx1_ASAP7_75t_L", "connections": {"A": [2], "Y": [20]}},
        "$abc$2": {"type": "INVx1_ASAP7_75t_L", "connections": {"A": [20], "Y": [21]}},
        "$abc$3": {"type": "INVx1_ASAP7_75t_L", "connections": {"A": [21], "Y": [13]}},
    }, {"n21": {"hide_name": 0, "bits": [20]}, "eq": {"hide_name": 0, "bits": [21]}})
    code, out, _ = convert(tmp_path, data)
    assert code == 0
    nets = [line.split()[4] for line in out.read_text().splitlines() if line.startswith("X")]
    assert nets == ["n20", "n21", "d0"]


def test_renamed_cells_for_ngspice(tmp_path):
    data = design({"$abc$1": {"type": "INVx1_ASAP7_75t_L", "connections": {"A": [2], "Y": [13]}}})
    code, out, cells = convert(tmp_path, data)
    assert code == 0
    text = cells.read_text()
    assert re.search(r"^NM0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 nfin=3$", text, re.M)
    assert "W=" not in text and "$" not in text
    assert not re.search(r"^M", text, re.M)
    assert ".subckt PM_INVx1_ASAP7_75t_L%A vss 3 1 2" in text
    assert "x_PM_INVx1_ASAP7_75t_L%A vss A N_M0_g N_M1_g PM_INVx1_ASAP7_75t_L%A" in text
    assert "OAI21" not in text


@pytest.mark.parametrize("cells, message", [
    ({"$1": {"type": "NAND9x1_ASAP7_75t_L", "connections": {"A": [2], "Y": [13]}}}, "not a kit cell"),
    ({"$1": {"type": "INVx1_ASAP7_75t_L", "connections": {"A": [2], "Z": [13]}}}, "has no port Z"),
    ({"$1": {"type": "INVx1_ASAP7_75t_L", "connections": {"A": [2]}}}, "leaves port Y open"),
    ({"$1": {"type": "INVx1_ASAP7_75t_L", "connections": {"A": ["x"], "Y": [13]}}}, "constant"),
    ({}, "no cells"),
])
def test_bad_netlist_fails(tmp_path, capsys, cells, message):
    code, out, _ = convert(tmp_path, design(cells))
    assert code == 1
    assert message in capsys.readouterr().err


def test_wrong_ports_fail(tmp_path, capsys):
    data = design({"$1": {"type": "INVx1_ASAP7_75t_L", "connections": {"A": [2], "Y": [13]}}})
    data["modules"]["ser8to4"]["ports"]["d"]["bits"] = [13, 14, 15]
    code, _, _ = convert(tmp_path, data)
    assert code == 1
    assert "differ" in capsys.readouterr().err


def test_garbled_or_missing_input_fails(tmp_path):
    code, _, _ = convert(tmp_path, None, raw="{ not json")
    assert code == 1
    assert netlist_to_spice.main([str(tmp_path / "absent.json"), str(tmp_path / "out.sp")]) == 1


# SYNTHESIS
@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synth")
    environment = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run(["yosys", "-q", "-s", "synth/ser8to4.ys"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spice = folder / "ser8to4.sp"
    assert netlist_to_spice.main([str(ROOT / "build/ser8to4/ser8to4.json"), str(spice)]) == 0
    return folder, spice


def test_synthesised_subcircuit(synthesised):
    _, spice = synthesised
    lines = spice.read_text().splitlines()
    assert lines[0] == PORT_LINE
    kinds = [line.split()[-1] for line in lines if line.startswith("X")]
    flops = [kind for kind in kinds if kind.startswith("DFF")]
    assert sorted(set(flops)) == ["DFFHQNx1_ASAP7_75t_L", "DFFLQNx1_ASAP7_75t_L"]
    assert len(flops) == 13
    assert not any(re.match(r"(SDF|ICG|DHL|DLL)", kind) for kind in kinds)
    assert len(kinds) <= 40


# d and d_tap must have the same clock-to-out, so every bit leaves through an INVx1 behind the QN of
# the flop type of its edge.
def test_outputs_leave_through_matched_cells(synthesised):
    _, spice = synthesised
    drivers = {}
    for line in spice.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            drivers[words[-2]] = (words[-1], words[-3])
    for bit in range(4):
        flop = "DFFHQNx1_ASAP7_75t_L" if bit < 2 else "DFFLQNx1_ASAP7_75t_L"
        for port in (f"d{bit}", f"d_tap{bit}"):
            kind, source = drivers[port]
            assert kind == "INVx1_ASAP7_75t_L", port
            assert drivers[source][0] == flop, port


def test_gate_level_netlist_passes_the_bench(synthesised):
    folder, _ = synthesised
    gate = folder / "ser8to4_gate.v"
    libraries = " ".join(f"read_liberty -ignore_miss_func build/ser8to4/lib/{name}.lib;"
                         for name in ("seq", "simple", "invbuf", "ao", "oa"))
    script = (f"{libraries} read_verilog build/ser8to4/ser8to4.v; hierarchy -top ser8to4; flatten; "
              f"write_verilog -noattr {gate}")
    done = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, env=dict(os.environ, TMPDIR="/tmp"),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    for release in (50, 450, 850):
        passed, figures, output = run_bench([gate], folder, release)
        assert passed, output
