import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import prbs  # noqa: E402

SOURCES = [ROOT / "model" / "parameters.sv", ROOT / "model" / "dram.sv", ROOT / "model" / "receiver.sv",
           ROOT / "tests" / "model" / "read_tb.sv"]
PARAMETERS = ROOT / "tests" / "cases" / "model_read_parameters.txt"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("read_model") / "read_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "read_tb", "-o", str(path), *map(str, SOURCES)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and not done.stderr.strip(), done.stdout + done.stderr
    return path


def run(binary, case, *plusargs, parameters=PARAMETERS):
    done = subprocess.run(["vvp", "-n", str(binary), f"+case={case}", f"+parameters={parameters}", *plusargs],
                          capture_output=True, text=True, cwd=binary.parent)
    text = done.stdout + done.stderr
    return done.returncode, text, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def figures(binary, case, *plusargs):
    code, text, values = run(binary, case, *plusargs)
    assert code == 0 and values.get("done") == 1 and "FATAL" not in text, text
    return values


def test_burst_data_and_timing(binary):
    values = figures(binary, "data")
    expected = prbs.words(prbs.prbs7(32, prbs.DRAM_READ_SEED))
    assert [values[f"data_word{n}"] for n in range(4)] == expected
    assert values["data_words"] == 19
    assert values["data_nibbles"] == 38
    assert values["data_errors"] == 0
    assert values["lost_edges"] == 0
    # ReadLatency of 2 words: first strobe edge 16 UI after the request, preamble 4 UI before it
    assert values["first_dqs_ui"] == pytest.approx(16.0, abs=1e-6)
    assert values["first_drive_ui"] == pytest.approx(12.0, abs=1e-6)
    assert values["clk_rd_after_strobe_ps"] == pytest.approx(169.0, abs=1e-3)
    assert values["nibble_before_clk_rd_ps"] == pytest.approx(54.0, abs=1e-3)
    assert (values["fixed_word0"], values["fixed_word1"]) == (0x2D, 0xB1)
    assert values["fixed_errors"] == 0


# The hand-made channel gives an eye from 3.9 ps to 121.1 ps after the pad strobe crossing at
# +-45 mV, and the odd slicer's strobe is 42 + code ps late (twice at half rate), so the last
# good code is 79 at full rate and 81 at half rate.
@pytest.mark.parametrize("rate, last", [((), 79), (("+half",), 81)])
def test_delay_window(binary, rate, last):
    values = figures(binary, "window", *rate)
    assert values["window_first_code"] == 0
    assert values["window_last_code"] == last
    assert values["window_codes"] == last + 1


# The preamble reaches the pad 12 UI + 180 ps after the request and the first strobe edge 4 UI
# later; the gate opens 8 + position UI after the request. Opened before the preamble, the gate
# gains an edge and the words slip.
@pytest.mark.parametrize("rate, first, last", [((), 6, 9), (("+half", "+code=20"), 5, 9)])
def test_gate_positions(binary, rate, first, last):
    values = figures(binary, "gate", *rate)
    assert (values["gate_first"], values["gate_last"]) == (first, last)
    assert values["gate_positions"] == last - first + 1
    early = first - 1
    assert values[f"gate{early}_errors"] > 0
    assert values[f"gate{early}_nibbles"] > values[f"gate{first}_nibbles"]


def test_silent_dram_sends_nothing(binary):
    values = figures(binary, "silent")
    assert values["silent_words"] == 0
    assert values["silent_drive"] == 0
    assert values["silent_nibbles"] <= 1


def test_slicer_offset_signs(binary):
    values = figures(binary, "offset")
    assert values["even_at_plus20"] == 0
    assert values["odd_at_plus20"] == 1
    assert values["odd_at_minus20"] == 1
    assert values["odd_at_minus70"] == 0


@pytest.mark.parametrize("rate", [(), ("+half",)])
def test_write_words(binary, rate):
    values = figures(binary, "write", *rate)
    assert values["write_words"] == 3
    assert [values[f"write_word{n}"] for n in range(3)] == [0x2D, 0xB1, 0x0F]


@pytest.mark.parametrize("missing", ["slicer_aperture_ps", "slicer_aperture_centre_ps", "pulse_read_step_ps",
                                     "strobe_full_code127_fall_ps"])
def test_missing_parameter_stops(binary, tmp_path, missing):
    lines = [line for line in PARAMETERS.read_text().split("\n") if not line.startswith(f"{missing} =")]
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(lines))
    code, text, values = run(binary, "data", parameters=path)
    assert code != 0 or "FATAL" in text
    assert values.get("done") != 1
    assert missing.replace("fall", "rise") in text or missing in text


def test_short_pulse_record_stops(binary, tmp_path):
    lines = [line for line in PARAMETERS.read_text().split("\n")
             if not line.startswith("pulse_read_points_count")] + ["pulse_read_points_count = 40"]
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(lines))
    code, text, values = run(binary, "data", parameters=path)
    assert values.get("done") != 1
    assert "pulse" in text
