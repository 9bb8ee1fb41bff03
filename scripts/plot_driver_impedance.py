import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import driver_impedance  # noqa: E402
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="the driver's output impedance against time, from one blocks run folder")
    parser.add_argument("run", type=Path, help="a blocks run folder holding driver_impedance_low.txt and _high.txt")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, required=True, help="supply of the run, V")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    runs, siemens, _ = driver_impedance.characterise(args.run / "driver_impedance_low.txt",
                                                     args.run / "driver_impedance_high.txt", args.vdd)
    time, ohms = runs["time"], np.minimum(driver_impedance.impedance(siemens), 1e3)

    # ONE PANEL AN EDGE, FROM 40 PS BEFORE THE MUX CROSSING
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=80, sharey=True)
    for axis, edge in zip(axes, ("rise", "fall")):
        crossing = measure.crossings(time, runs["mux"], args.vdd / 2, edge)[0]
        window = (time > crossing - 40e-12) & (time < crossing + 160e-12)
        axis.plot((time[window] - crossing) * 1e12, ohms[window], color="tab:blue")
        axis.axhspan(48 * 0.9, 48 * 1.1, color="tab:green", alpha=0.2)
        axis.axhline(100, color="grey", linewidth=0.8, linestyle="--")
        axis.set_yscale("log")
        axis.set_ylim(20, 200)
        axis.set_xlabel(f"ps from the mux output's {edge}")
        axis.set_title(f"{edge}", fontsize=9)
    axes[0].set_ylabel("output impedance (ohm)")
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)

    # A 64-colour palette keeps the committed plot small
    from PIL import Image
    Image.open(args.output).convert("RGB").quantize(64).save(args.output, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
