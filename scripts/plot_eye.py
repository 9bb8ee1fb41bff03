import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="the write lane's eye at the DRAM input, from one lane run folder")
    parser.add_argument("run", type=Path, help="a lane run folder holding lane.txt and lane_eye.json")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    grid = json.loads((args.run / "lane_eye.json").read_text())
    wave = measure.read_wrdata(args.run / "lane.txt", ["v(dram_dq)"])
    time, far = wave["time"], wave["v(dram_dq)"]
    ui, origin, vdd = grid["ui"], grid["origin"], grid["vdd"]

    # TRACES, TWO UI WIDE, CENTRED ON THE BIT
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=80)
    phase = np.linspace(-0.5, 1.5, 161)
    for bit in range(1, grid["bits"] - 1):
        start = origin + bit * ui
        axes.plot(phase, measure.at(time, far, start + phase * ui) * 1e3, color="tab:blue", alpha=0.25, linewidth=0.6)
    axes.axhline(vdd / 2 * 1e3, color="grey", linewidth=0.8, linestyle="--")
    axes.axvline(grid["centre"] / ui, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time (UI of 125 ps)")
    axes.set_ylabel("DRAM input (mV)")
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)

    # A 64-colour palette keeps the committed plot small
    from PIL import Image
    Image.open(args.output).convert("RGB").quantize(64).save(args.output, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
