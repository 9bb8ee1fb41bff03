#!/usr/bin/env python3
import argparse
import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# LINE AT THE DESIGN FREQUENCY
Z0 = 50.0                     # ohm
DELAY = 170e-12               # s, 25 mm
DESIGN_FREQ = 4e9             # Nyquist frequency at 8 Gb/s
LOSS_DB = 4.0                 # |S21| between 50 ohm ports at DESIGN_FREQ
SECTIONS = 40

# LOSS SPLIT
TAN_DELTA = 0.02              # FR4-class laminate
RESISTANCE_DC = 8.0           # ohm, whole length, fine-line package routing
SKIN_CORNERS = (0.2e9, 1.5e9, 12e9)
DIELECTRIC_CORNERS = (1e9, 10e9)
FIT_BAND_SKIN = (10e6, 30e9)
FIT_BAND_DIELECTRIC = (0.5e9, 20e9)

# COUPLING TO EACH NEIGHBOUR
# Both ratios are taken against the line's whole L and C at DESIGN_FREQ. The
# internal inductance of the skin pairs does not couple, so K on the external
# inductors comes out above INDUCTIVE_RATIO.
INDUCTIVE_RATIO = 0.08        # Lm/L
CAPACITIVE_RATIO = 0.05       # Cm/C


def fit_amplitudes(frequency, target, shapes):
    """Least-squares amplitudes of the given shapes, in relative error."""
    matrix = np.array(shapes).T / target[:, None]
    amplitudes, *_ = np.linalg.lstsq(matrix, np.ones_like(target), rcond=None)
    if np.any(amplitudes <= 0):
        raise ValueError("branch fit gave a non-positive element")
    return amplitudes


def dielectric_branches(capacitance):
    """Series R-C branches whose conductance follows omega*C*tan(delta)."""
    frequency = np.geomspace(*FIT_BAND_DIELECTRIC, 200)
    omega = 2 * np.pi * frequency
    taus = 1 / (2 * np.pi * np.array(DIELECTRIC_CORNERS))
    shapes = [(omega * tau) ** 2 / (1 + (omega * tau) ** 2) for tau in taus]
    conductances = fit_amplitudes(frequency, omega * capacitance * TAN_DELTA, shapes)
    return [(1 / g, g * tau) for g, tau in zip(conductances, taus)]


def skin_branches(coefficient):
    """Parallel R-L pairs whose resistance adds sqrt(Rdc^2 + k^2 f) - Rdc."""
    frequency = np.geomspace(*FIT_BAND_SKIN, 300)
    target = np.sqrt(RESISTANCE_DC ** 2 + coefficient ** 2 * frequency) - RESISTANCE_DC
    shapes = [(frequency / corner) ** 2 / (1 + (frequency / corner) ** 2)
              for corner in SKIN_CORNERS]
    resistances = fit_amplitudes(frequency, target, shapes)
    return [(r, r / (2 * np.pi * corner)) for r, corner in zip(resistances, SKIN_CORNERS)]


def series_impedance(line, omega):
    z = line["r0"] + 1j * omega * line["l"]
    for r, l in line["skin"]:
        z = z + 1j * omega * l * r / (r + 1j * omega * l)
    return z


def shunt_admittance(line, omega):
    y = 1j * omega * line["c"]
    for r, c in line["dielectric"]:
        y = y + 1j * omega * c / (1 + 1j * omega * r * c)
    return y


def ladder_ports(line, frequency, coupled=True):
    """Near and far voltages of every line, victim driven by 1 V behind Z0, all ports Z0."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    count = 3 if coupled else 1
    victim = count // 2
    neighbours = np.eye(count, k=1) + np.eye(count, k=-1)
    unit = np.eye(count)
    near, far = [], []
    for w in omega:
        z = (series_impedance(line, w) * unit
             + 1j * w * INDUCTIVE_RATIO * DELAY * Z0 * neighbours) / SECTIONS
        y = (shunt_admittance(line, w) * unit
             - 1j * w * CAPACITIVE_RATIO * DELAY / Z0 * neighbours) / SECTIONS
        section = np.block([[unit + z @ y / 2, z], [y + y @ z @ y / 4, unit + y @ z / 2]])
        total = np.linalg.matrix_power(section, SECTIONS)
        a, b = total[:count, :count], total[:count, count:]
        c, d = total[count:, :count], total[count:, count:]
        source = unit[:, victim]
        current = np.linalg.solve(Z0 * a + b + Z0 * (Z0 * c + d), source)
        near.append((Z0 * a + b) @ current)
        far.append(Z0 * current)
    return np.array(near), np.array(far)


def victim_s21(line, frequency, coupled=True):
    _, far = ladder_ports(line, frequency, coupled)
    return 2 * far[:, far.shape[1] // 2]


def design_line():
    omega = 2 * np.pi * DESIGN_FREQ
    capacitance = DELAY / Z0
    inductance = DELAY * Z0

    # shunt C sized so that the line holds exactly C at the design frequency
    dielectric = dielectric_branches(capacitance)
    line = {"c": 0.0, "dielectric": dielectric, "r0": RESISTANCE_DC, "skin": [], "l": 0.0}
    line["c"] = capacitance - (shunt_admittance(line, omega).imag / omega)

    def set_skin(coefficient):
        line["skin"] = skin_branches(coefficient)
        line["l"] = 0.0
        line["l"] = inductance - series_impedance(line, omega).imag / omega

    # conductor loss takes the rest of the insertion loss
    low, high = 1e-6, 1e-2
    for _ in range(60):
        middle = np.sqrt(low * high)
        set_skin(middle)
        loss = -20 * np.log10(abs(victim_s21(line, DESIGN_FREQ)[0]))
        low, high = (middle, high) if loss < LOSS_DB else (low, middle)
    set_skin(np.sqrt(low * high))
    if line["c"] <= 0 or line["l"] <= 0:
        raise ValueError("line has no room for its loss branches")
    return line


def emit_line(out, line, name, near, far, ground_share):
    """One line of SECTIONS pi sections, shunt elements weighted 1/2 at the ends."""
    n = SECTIONS
    nodes = [near] + [f"{name}{k}" for k in range(1, n)] + [far]
    for k in range(1, n + 1):
        left, right = nodes[k - 1], nodes[k]
        out.append(f"R{name}{k} {left} {name}{k}s0 {line['r0'] / n:.6g}")
        for j, (r, l) in enumerate(line["skin"]):
            out.append(f"R{name}{k}s{j + 1} {name}{k}s{j} {name}{k}s{j + 1} {r / n:.6g}")
            out.append(f"L{name}{k}s{j + 1} {name}{k}s{j} {name}{k}s{j + 1} {l / n:.6g}")
        out.append(f"L{name}{k} {name}{k}s{len(line['skin'])} {right} {line['l'] / n:.6g}")
    for k, node in enumerate(nodes):
        weight = 0.5 if k in (0, n) else 1.0
        out.append(f"C{name}{k} {node} 0 {weight * ground_share / n:.6g}")
        for j, (r, c) in enumerate(line["dielectric"]):
            out.append(f"R{name}{k}d{j + 1} {node} {name}{k}d{j + 1} {r * n / weight:.6g}")
            out.append(f"C{name}{k}d{j + 1} {name}{k}d{j + 1} 0 {weight * c / n:.6g}")


def coupling_factor(line):
    return INDUCTIVE_RATIO * DELAY * Z0 / line["l"]


def emit_coupling(out, line, first, second):
    n = SECTIONS
    mutual = CAPACITIVE_RATIO * DELAY / Z0
    factor = coupling_factor(line)
    for k in range(1, n + 1):
        out.append(f"K{first}{second}{k} L{first}{k} L{second}{k} {factor:.6g}")
    for k in range(n + 1):
        weight = 0.5 if k in (0, n) else 1.0
        a = f"{first}_near" if k == 0 else f"{first}_far" if k == n else f"{first}{k}"
        b = f"{second}_near" if k == 0 else f"{second}_far" if k == n else f"{second}{k}"
        out.append(f"C{first}{second}{k} {a} {b} {weight * mutual / n:.6g}")


def netlist(line):
    mutual = CAPACITIVE_RATIO * DELAY / Z0
    out = [
        "* Generated by scripts/gen_channel.py, edit the generator and rerun it instead of this file",
        f"* {SECTIONS} pi sections, per whole line: Rdc {line['r0']:.4g} ohm, L {line['l'] * 1e9:.4g} nH external,"
        f" C {line['c'] * 1e12:.4g} pF plus dielectric branches",
        f"* skin pairs (ohm, nH): "
        + ", ".join(f"{r:.4g} {l * 1e9:.4g}" for r, l in line["skin"]),
        f"* dielectric branches (ohm, pF): "
        + ", ".join(f"{r:.4g} {c * 1e12:.4g}" for r, c in line["dielectric"]),
        f"* each neighbour: K {coupling_factor(line):.4g} on the external L (Lm {INDUCTIVE_RATIO * DELAY * Z0 * 1e9:.4g} nH),"
        f" Cm {mutual * 1e12:.4g} pF, no a-b coupling",
        "",
        ".subckt channel3 a_near v_near b_near a_far v_far b_far",
        "",
        "* NEIGHBOUR A",
    ]
    emit_line(out, line, "a", "a_near", "a_far", line["c"] - mutual)
    out += ["", "* VICTIM"]
    emit_line(out, line, "v", "v_near", "v_far", line["c"] - 2 * mutual)
    out += ["", "* NEIGHBOUR B"]
    emit_line(out, line, "b", "b_near", "b_far", line["c"] - mutual)
    out += ["", "* COUPLING"]
    emit_coupling(out, line, "a", "v")
    emit_coupling(out, line, "v", "b")
    out += ["", "* The a-b pairs are written with K = 0 so that ngspice takes each set of three as complete."]
    out += [f"Kab{k} La{k} Lb{k} 0" for k in range(1, SECTIONS + 1)]
    out += [".ends channel3", "", ".subckt channel1 near far"]
    emit_line(out, line, "x", "near", "far", line["c"])
    out += [".ends channel1", ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="write benches/channel.sp, the coupled RLGC ladders of the 25 mm link")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "benches" / "channel.sp")
    args = parser.parse_args()

    line = design_line()
    args.output.write_text(netlist(line))

    print(f"wrote {args.output}")
    for name, coupled in (("channel3 victim", True), ("channel1", False)):
        s21 = victim_s21(line, DESIGN_FREQ, coupled)[0]
        print(f"{name} |S21| at {DESIGN_FREQ / 1e9:g} GHz = {20 * np.log10(abs(s21)):.3f} dB")


if __name__ == "__main__":
    main()
