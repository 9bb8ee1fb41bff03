import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_parameters  # noqa: E402
import peak_distortion  # noqa: E402
from run_folder import BenchError  # noqa: E402

TAP_SHARE = 0.2             # de-emphasis on, one leg of five
SLICER_OFFSET_MV = 45.0     # 3 sigma, either sign
WRITE_JITTER_BUDGET_PS = 55.0
# Word clocks from the edge after which idle_i is low, in the order the wake takes them
WAKE_TO_ACTIVE = {"sequencer_entry": 1,       # state WAKE on the next edge
                  "round_request": 1,         # round_i pulse
                  "zq_round": 12,             # 10 comparisons, the last one's decision 2 clocks later
                  "active": 1,                # done_o to state ACTIVE
                  "status_seen": 1}           # the controller samples status on the next edge
WAKE_READ = {"controller_request": 1,         # rd_en_i sampled by the logic
             "dram_read_latency": 2,          # model/dram.sv ReadLatency
             "burst_word": 1,                 # the word's eight UI on the pins
             "fifo_synchroniser": 2,          # read_fifo's two-flop write pointer into clk_word
             "word_assembly": 2}              # deser4to8 pairs two nibbles, then its valid register
WAKE_CLOCKS_BUDGET = 32


@dataclass(frozen=True)
class Line:
    name: str
    value: float
    unit: str


def pulse(values, name, family):
    """A stored response as an array, from <name>_t0ps_mv on its family's grid."""
    step = values[f"{family}_step_ps"]
    points = int(values[f"{family}_points_count"])
    try:
        return np.array([values[f"{name}_t{round(index * step)}ps_mv"] for index in range(points)])
    except KeyError as missing:
        raise BenchError(f"the parameter file has no {missing.args[0]}") from None


def table(values, pattern):
    """{code: value} of the names matching pattern, whose group is the code (m<n> for -n)."""
    found = {}
    for name, value in values.items():
        match = re.fullmatch(pattern, name)
        if match:
            code = match.group(1)
            found[-int(code[1:]) if code.startswith("m") else int(code)] = value
    return found


def half_largest_step(by_code, what):
    if len(by_code) < 2:
        raise BenchError(f"the parameter file holds {len(by_code)} codes of the {what}")
    codes = sorted(by_code)
    steps = [abs(by_code[b] - by_code[a]) / (b - a) for a, b in zip(codes, codes[1:])]
    return max(steps) / 2


def wake_read_clocks():
    return sum(WAKE_TO_ACTIVE.values()) + sum(WAKE_READ.values())


def budget(values, tap_share=TAP_SHARE):
    """Budget lines from {name: value} of a parameter file."""
    def need(name):
        if name not in values:
            raise BenchError(f"the parameter file has no {name}")
        return values[name]

    ui = need("pulse_write_ui_ps")
    step = need("pulse_write_step_ps")
    victim = pulse(values, "pulse_write", "pulse_write")
    aggressors = [pulse(values, f"pulse_write_aggressor_{name}", "pulse_write") for name in ("a", "b")]
    # The supply is taken as the pulse's area over one UI, because the channel passes DC whole into
    # the DRAM's and the pad's capacitance.
    supply = float(victim.sum() * step / ui)
    delay = need("pulse_write_pad_delay_ps")

    # WRITE
    alone = peak_distortion.worst_eye(victim, step, ui, supply / 2, tap_share)
    crowded = peak_distortion.worst_eye(victim, step, ui, supply / 2, tap_share, aggressors, delay)
    isi_jitter = ui * (1 - alone.width_ui)
    crosstalk_jitter = ui * (alone.width_ui - crowded.width_ui)
    skew = abs(need("driver_rise_delay_ps") - need("driver_fall_delay_ps"))
    phase = half_largest_step(table(values, r"dcc_code(m?\d+)_rise_ps"), "phase trim")
    lines = [Line("ui", ui, "ps"), Line("supply", supply, "mV"),
             Line("write_main", crowded.main_mv, "mV"), Line("write_isi", crowded.isi_mv, "mV"),
             Line("write_crosstalk", crowded.crosstalk_mv, "mV"),
             Line("write_worst_eye", crowded.height_mv, "mV"),
             Line("write_worst_eye_width", crowded.width_ui, "UI"),
             Line("write_isi_jitter", isi_jitter, "ps"), Line("write_crosstalk_jitter", crosstalk_jitter, "ps"),
             Line("driver_skew", skew, "ps"), Line("phase_trim_residual", phase, "ps"),
             Line("write_jitter_total", isi_jitter + crosstalk_jitter + skew + phase, "ps"),
             Line("write_jitter_budget", WRITE_JITTER_BUDGET_PS, "ps")]

    # READ
    read_step = need("pulse_read_step_ps")
    read = peak_distortion.worst_eye(pulse(values, "pulse_read_dq", "pulse_read"), read_step,
                                     need("pulse_read_ui_ps"), supply / 2, offset_mv=SLICER_OFFSET_MV)
    strobe = half_largest_step(table(values, r"strobe_full_code(\d+)_rise_ps"), "strobe delay")
    lines += [Line("read_isi", read.isi_mv, "mV"), Line("read_worst_eye", read.height_mv, "mV"),
              Line("read_margin", read.height_mv / 2 - SLICER_OFFSET_MV, "mV"),
              Line("read_window", read.width_ui * ui, "ps"), Line("strobe_residual", strobe, "ps"),
              Line("read_window_after_strobe_step", read.width_ui * ui - 2 * strobe, "ps")]

    # WAKE
    lines += [Line(f"wake_{name}", count, "clocks") for name, count in {**WAKE_TO_ACTIVE, **WAKE_READ}.items()]
    lines += [Line("wake_to_active", sum(WAKE_TO_ACTIVE.values()), "clocks"),
              Line("wake_total", wake_read_clocks(), "clocks"),
              Line("wake_budget", WAKE_CLOCKS_BUDGET, "clocks")]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="timing and voltage budget of the write and read paths from a model parameter file")
    parser.add_argument("parameters", type=Path, help="model parameter file (model_parameters.txt)")
    parser.add_argument("--tap-share", type=float, default=TAP_SHARE, help="de-emphasis share, 0 with the tap off")
    args = parser.parse_args(argv)
    try:
        lines = budget(model_parameters.read(args.parameters), args.tap_share)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        digits = 3 if line.unit == "UI" else 0 if line.unit == "clocks" else 2
        print(f"{line.name}_{line.unit.lower()} = {line.value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
