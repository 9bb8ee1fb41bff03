import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

from ngspice_run import ngspice, printed
from run_folder import ROOT, BenchError

DECK = "comparator_offset.sp"
TARGET_MV = 45.0
PROBE_DVT = 0.045  # volts, near the dvt for 45 mV, so the secant interpolates
CELLS = ["comparator", "zq_bridge", "pad_esd"]


def deck_text(dvt, chop):
    """The deck with the line that sets dvt and chop ahead of its .end."""
    if chop not in (0, 1) or not math.isfinite(dvt):
        raise BenchError(f"dvt = {dvt}, chop = {chop} is not a run of {DECK}")
    text = (ROOT / "benches" / DECK).read_text().rstrip()
    if not text.endswith(".end"):
        raise BenchError(f"{DECK} does not end with .end")
    return text[:-len(".end")] + f".param dvt={dvt:.6g} chop={chop}\n.end\n"


def flip_from_log(text):
    """The flip point (mV) that one run printed; an error line or a missing value fails."""
    if errors := re.findall(r"(?im)^\s*error\b.*$", text):
        raise BenchError(errors[0].strip())
    value = printed(text, "flip_mv")
    if not math.isfinite(value):
        raise BenchError(f"flip_mv = {value}")
    return value


def flip(folder, dvt, chop):
    """Input-referred flip point (mV) at one dvt (V) and chop phase."""
    name = f"comparator_offset_{'m' if dvt < 0 else 'p'}{abs(dvt) * 1e6:.0f}uv_chop{chop}"
    (folder / f"{name}.sp").write_text(deck_text(dvt, chop))
    return flip_from_log(ngspice(folder, f"{name}.sp", f"{name}.log"))


def line(low, high):
    """Slope (mV per mV) and offset at dvt = 0 (mV) of the line through two (dvt in V, mV) runs."""
    (dvt_low, mv_low), (dvt_high, mv_high) = low, high
    if dvt_high == dvt_low:
        raise BenchError("two runs at the same dvt give no ratio")
    slope = (mv_high - mv_low) / ((dvt_high - dvt_low) * 1e3)
    if not math.isfinite(slope) or abs(slope) < 0.05:
        raise BenchError(f"the offset hardly moves with dvt ({slope:.4f} mV per mV)")
    return slope, mv_low - slope * dvt_low * 1e3


def dvt_for(target_mv, slope, zero_mv):
    """dvt (V) that the line puts at target_mv."""
    return (target_mv - zero_mv) / slope / 1e3


def chop_ratios(offsets, step):
    """Ratio (mV per mV) at chop 0 and chop 1 from runs at dvt = -step, 0, +step: {(dvt, chop): mV}.

    Chopping must turn the ratio over; the same sign at both phases means the swap does not work.
    """
    ratios = []
    for chop in (0, 1):
        runs = [(dvt, offsets[(dvt, chop)]) for dvt in (-step, 0.0, step)]
        slope, _ = line(runs[0], runs[2])
        ratios.append(slope)
    if ratios[0] * ratios[1] >= 0:
        raise BenchError(f"the ratio keeps its sign with chop: {ratios[0]:.4f} and {ratios[1]:.4f}")
    return ratios


def targets(folder, step=PROBE_DVT):
    """dvt (V) for +45 mV and -45 mV at chop 0 from runs at +step and -step, each checked by a run.

    Returns ratio, dvt_pos, dvt_neg, offset_pos_mv, offset_neg_mv and the probe runs {dvt: mV}.
    """
    probes = {dvt: flip(folder, dvt, 0) for dvt in (step, -step)}
    slope, zero_mv = line((-step, probes[-step]), (step, probes[step]))
    dvt_pos = dvt_for(TARGET_MV, slope, zero_mv)
    dvt_neg = dvt_for(-TARGET_MV, slope, zero_mv)
    return slope, dvt_pos, dvt_neg, flip(folder, dvt_pos, 0), flip(folder, dvt_neg, 0), probes


def chop1_flips(folder, dvts):
    return {sign: flip(folder, dvt, 1) for sign, dvt in dvts.items()}


def prepare(header, out):
    """A run folder with the corner's header and the cells from circuits/."""
    out.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(header, out / "header.spice")
    cells = [(ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS]
    (out / "cells.spice").write_text("\n".join(cells))
    return out


def main():
    parser = argparse.ArgumentParser(description="comparator offset against delvtrand at one corner")
    parser.add_argument("--header", type=Path, required=True, help="the corner's header.spice")
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    args = parser.parse_args()
    try:
        if not os.environ.get("SPICE_USERINIT_DIR"):
            raise BenchError("SPICE_USERINIT_DIR is not set, so ngspice would load no device models")
        folder = prepare(args.header, args.out)

        # RATIO AT BOTH CHOP PHASES
        step = PROBE_DVT
        offsets = {(dvt, chop): flip(folder, dvt, chop) for chop in (0, 1) for dvt in (-step, 0.0, step)}
        ratios = chop_ratios(offsets, step)
        for chop, ratio in enumerate(ratios):
            print(f"offset_per_dvt_chop{chop} = {ratio:.4f}")
        for chop in (0, 1):
            print(f"offset_zero_chop{chop}_mv = {offsets[(0.0, chop)]:.3f}")

        # DVT FOR +-45 MV AT CHOP 0
        slope, zero_mv = line((-step, offsets[(-step, 0)]), (step, offsets[(step, 0)]))
        for sign, name in ((1, "pos"), (-1, "neg")):
            dvt = dvt_for(sign * TARGET_MV, slope, zero_mv)
            print(f"dvt_{name} = {dvt:.6f}")
            for chop in (0, 1):
                print(f"offset_{name}_chop{chop}_mv = {flip(folder, dvt, chop):.3f}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
