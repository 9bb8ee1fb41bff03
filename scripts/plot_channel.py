#!/usr/bin/env python3
import argparse
import pathlib
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
PORT_IMPEDANCE = 50.0
AC_COLUMNS = ("v(v_far)", "v(a_near)", "v(a_far)", "v(b_near)", "v(b_far)",
              "v(single_far)", "v(open_near)", "v(short_near)")
PULSE_COLUMNS = ("v(victim_src)", "v(v_near)", "v(v_far)", "v(a_near)", "v(a_far)",
                 "v(b_near)", "v(b_far)")
PULSE_CORNERS = ((0.0, 0.0), (100e-12, 0.0), (130e-12, 1.0), (225e-12, 1.0), (255e-12, 0.0))


# RUNNING DECKS

def run_deck(deck, folder, outputs, in_folder=False):
    """Run benches/<deck> (or a deck already in the folder) with ngspice -b from a run folder."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    root = folder / "root"
    if root.is_symlink():
        root.unlink()
    root.symlink_to(ROOT)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    path = deck if in_folder else f"root/benches/{deck}"
    result = subprocess.run([ngspice, "-b", path], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (pathlib.Path(deck).stem + ".log")).write_text(log)

    # ngspice can stop on an error and still exit with 0
    problems = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed on {deck}: " + "; ".join(problems[:5]))
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise RuntimeError(f"{deck} wrote no {', '.join(missing)}")
    return folder


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns of the same name (real, imaginary).
    """
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields for {len(header)} names")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")

    columns = {"scale": data[:, 0]}
    for name in names:
        where = [index for index, label in enumerate(header) if label == name]
        if len(where) == 1:
            columns[name] = data[:, where[0]]
        elif len(where) == 2 and where[1] == where[0] + 1:
            columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            raise KeyError(f"{path}: no column {name}")
    return columns


# MEASUREMENTS

def nearest(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 0.01 * target:
        raise ValueError(f"no point near {target:g} Hz")
    return index


def phase_delay(frequency, transfer, at):
    """Phase delay at one frequency, with the phase unwrapped from the lowest point up."""
    if frequency[0] > 0.02 * at:
        raise ValueError("sweep must start well below the frequency of interest")
    phase = np.unwrap(np.angle(transfer))
    index = nearest(frequency, at)
    return -phase[index] / (2 * np.pi * frequency[index])


def line_parameters(frequency, z_open, z_short):
    """Whole-line Z0 and R, L, G, C from the input impedance with the far end open and shorted."""
    z0 = np.sqrt(z_open * z_short)
    z0 = np.where(z0.real < 0, -z0, z0)
    propagation = np.arctanh(np.sqrt(z_short / z_open))
    propagation = np.where(propagation.real < 0, -propagation, propagation)
    propagation = propagation.real + 1j * np.unwrap(propagation.imag, period=np.pi)
    omega = 2 * np.pi * frequency
    series = propagation * z0
    shunt = propagation / z0
    return {"z0": z0, "r": series.real, "l": series.imag / omega,
            "g": shunt.real, "c": shunt.imag / omega}


def pulse_response(frequency, transfer, corners=PULSE_CORNERS, points=20000):
    """Response to a PWL source from a transfer function on a uniform grid k*df, k = 0, 1, ..."""
    step = frequency[1] - frequency[0]
    grid = step * np.arange(len(frequency))
    if np.any(np.abs(frequency - grid) > 1e-3 * step):
        raise ValueError("transfer function is not on a uniform grid from DC")
    period = 1 / step
    time = np.arange(points) * period / points
    corner_times, corner_values = zip(*corners)
    source = np.interp(time, corner_times + (period,), corner_values + (corner_values[-1],))
    spectrum = np.fft.rfft(source)
    if len(frequency) > len(spectrum):
        raise ValueError("too few time points for the sweep")
    response = np.zeros_like(spectrum)
    response[:len(frequency)] = spectrum[:len(frequency)] * transfer
    return time, np.fft.irfft(response, points)


def pulse_mismatch(time, reference, other_time, other):
    """Peak difference and rms difference of two pulses, both as fractions of the reference peak."""
    span = (time >= other_time[0]) & (time <= other_time[-1])
    resampled = np.interp(time[span], other_time, other)
    peak = np.max(np.abs(reference[span]))
    if peak == 0:
        raise ValueError("reference pulse is empty")
    peak_error = abs(np.max(np.abs(resampled)) - peak) / peak
    rms_error = np.sqrt(np.mean((resampled - reference[span]) ** 2)) / peak
    return peak_error, rms_error


def s_parameters(ac):
    """Victim driven by 1 V behind 50 ohm: S = 2 V at each 50 ohm port."""
    return {"through": 2 * ac["v(v_far)"], "next_a": 2 * ac["v(a_near)"],
            "fext_a": 2 * ac["v(a_far)"], "next_b": 2 * ac["v(b_near)"],
            "fext_b": 2 * ac["v(b_far)"], "single": 2 * ac["v(single_far)"]}


def decibels(value):
    return 20 * np.log10(np.abs(value))


# PLOT

def main():
    parser = argparse.ArgumentParser(description="the channel's loss and crosstalk from its .ac deck, 50 ohm ports")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build" / "channel_plot")
    parser.add_argument("--output", type=pathlib.Path,
                        default=ROOT / "doc" / "plots" / "channel_loss.png")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = run_deck("channel_ac.sp", args.folder, ["channel_ac_dec.txt"])
    ac = read_wrdata(folder / "channel_ac_dec.txt", AC_COLUMNS)
    frequency = ac["scale"]
    s = s_parameters(ac)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency, decibels(s["through"]), label="victim |S21|")
    axes.semilogx(frequency, decibels(s["next_a"]), label="NEXT to a neighbour")
    axes.semilogx(frequency, decibels(s["fext_a"]), label="FEXT to a neighbour")
    axes.axvline(4e9, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-70, 2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title("channel3, 50 ohm ports (benches/channel_ac.sp)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
