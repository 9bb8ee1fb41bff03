import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_model  # noqa: E402
from run_folder import ROOT, BenchError  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.txt"
OUTPUT = ROOT / "doc" / "plots" / "training.png"
STATE_ACTIVE, STATE_IDLE = 7, 8
STATE_NAMES = {0: "reset", 1: "ZQ full", 2: "duty", 3: "read 8G", 4: "to 4G", 5: "read 4G", 6: "to 8G",
               7: "active", 8: "idle", 9: "wake"}
AFTER_WAKE = 40  # word clocks shown after the first wake reaches ACTIVE


def read_trace(path):
    """{column: array} of the testbench's code trace, one row a word clock."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or "state" not in names or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path} is no code trace")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number (X or Z?)") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def first_wake_end(trace):
    """Index of the row AFTER_WAKE clocks after the first return to ACTIVE from IDLE."""
    state = trace["state"]
    idle = np.flatnonzero(state == STATE_IDLE)
    if not idle.size:
        raise BenchError("the trace has no idle period")
    active = np.flatnonzero((state == STATE_ACTIVE) & (np.arange(state.size) > idle[0]))
    if not active.size:
        raise BenchError("the trace has no wake back to active")
    return min(state.size, active[0] + AFTER_WAKE)


def plot(trace, output, title):
    end = first_wake_end(trace)
    clock = trace["clock"][:end] - trace["clock"][0]
    figure, axes = plt.subplots(4, 1, figsize=(7.0, 8.0), dpi=80, sharex=True,
                                gridspec_kw={"height_ratios": [2, 2, 2, 1.6]})
    panels = [
        (axes[0], [("pu_code", "pu_code"), ("pd_code", "pd_code"), ("rep_pu_code", "replica pu"),
                   ("rep_pd_code", "replica pd")], "ZQ code"),
        (axes[1], [("phase_code1", "phase_code1"), ("phase_code2", "phase_code2"), ("phase_code3", "phase_code3")],
         "phase code"),
        (axes[2], [("rd_delay", "rd_delay")], "strobe delay code"),
    ]
    for axes_of, columns, label in panels:
        for column, name in columns:
            style = {"linewidth": 0.6, "alpha": 0.5} if column.startswith("rep_") else {"linewidth": 1.1}
            axes_of.step(clock, trace[column][:end], where="post", label=name, **style)
        axes_of.set_ylabel(label)
        axes_of.legend(fontsize=7, loc="upper right", ncol=2)
        axes_of.grid(alpha=0.3)

    state = trace["state"][:end]
    axes[3].step(clock, state, where="post", color="black", linewidth=1.0)
    shown = sorted(set(int(value) for value in state))
    axes[3].set_yticks(shown, [STATE_NAMES.get(value, str(value)) for value in shown], fontsize=6)
    axes[3].set_xlabel("word clocks from the release of reset")
    axes[3].grid(alpha=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)

    # A 64-colour palette keeps the committed plot small
    from PIL import Image
    Image.open(output).convert("RGB").quantize(64).save(output, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="trained codes against word clocks, power-up to the first wake")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "plot_training", help="run folder")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()
    try:
        folder = args.out.resolve()
        binary = logic_model.compile_model(folder)
        trace = folder / "training_trace.txt"
        logic_model.run(binary, "wake", args.parameters, folder / "wake.log", expected=("wake_clocks_full",),
                        plusargs={"trace": trace})
        plot(read_trace(trace), args.output,
             "Codes on the model at tt, tests/cases/model_parameters_tt.txt (made by scripts/plot_training.py)")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
