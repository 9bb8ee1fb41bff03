"""The block figures that the real-number model reads, as the blocks bench measures them at its corner.

The file is model_parameters.txt in the bench's run folder, one 'name = value' a line. Every name
ends in its unit (ohm, siemens, ps, mv, pct, code or count), and lines starting with '#' are comments.
"""
import math
import re

import numpy as np

from ngspice_run import ngspice, printed
from run_folder import BenchError

NAME = re.compile(r"^[a-z][a-z0-9_]*$")
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)$")
LEG_SUPPLIES = (0.665, 0.700, 0.735)  # V, the supply range and the fast update's step
ZOUT_GRID_PS = tuple(range(0, 101, 2))  # ps after the mux crossing; the dip lasts a few ps


class Parameters:
    """Named figures in the order they were added; a name is given once, a value is finite."""

    def __init__(self):
        self.values = {}

    def add(self, name, value):
        if not NAME.match(name):
            raise BenchError(f"model parameter name {name!r} is not lower-case words and digits")
        if name in self.values:
            raise BenchError(f"model parameter {name} is given twice")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise BenchError(f"model parameter {name} = {value!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"model parameter {name} = {value} is not finite")
        self.values[name] = value

    def write(self, path, corner):
        lines = [f"# Block figures for the real-number model at corner {corner} (schematic).",
                 "# Written by scripts/model_parameters.py from the blocks bench; do not edit."]
        lines += [f"{name} = {value:.6g}" for name, value in self.values.items()]
        path.write_text("\n".join(lines) + "\n")


def read(path):
    """{name: value} of a parameter file; a garbled line, a repeated name or an empty file fails."""
    values = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"{path}:{number}: not 'name = value': {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} = {text!r} is not a number") from None
        if name in values or not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} is repeated or not finite")
        values[name] = value
    if not values:
        raise BenchError(f"{path} holds no parameter")
    return values


def leg_conductance(folder, parameters, supplies=LEG_SUPPLIES):
    """Unit-leg conductance (S) at VDDQ/2 for every trim code at each supply (benches/leg_dc.sp)."""
    deck = (folder / "root" / "benches" / "leg_dc.sp").read_text()
    if ".include cells.spice\n" not in deck:
        raise BenchError("benches/leg_dc.sp no longer includes cells.spice where the supply is set")
    for supply in supplies:
        millivolts = round(supply * 1000)
        name = f"leg_dc_{millivolts}mv.sp"
        (folder / name).write_text(deck.replace(".include cells.spice\n",
                                                f".include cells.spice\n.param vdd={supply:.4f}\n", 1))
        text = ngspice(folder, name, f"leg_dc_{millivolts}mv.log")
        for side in ("pu", "pd"):
            for code in range(16):
                ohm = printed(text, f"{side}_ohm_{code}")
                if not ohm > 0:
                    raise BenchError(f"leg_dc at {supply} V: {side} code {code} is {ohm} ohm")
                parameters.add(f"leg_{side}_{millivolts}mv_code{code}_siemens", 1 / ohm)


def output_conductance(runs, siemens, parameters, grid_ps=ZOUT_GRID_PS):
    """The driver's output conductance (S) against time after the first rising and falling
    mux-output crossing of the forced-pad runs (scripts/driver_impedance.py)."""
    time, mux = np.asarray(runs["time"], dtype=float), np.asarray(runs["mux"], dtype=float)
    level = (float(np.max(mux)) + float(np.min(mux))) / 2
    for edge in ("rise", "fall"):
        crossings = _crossings(time, mux, level, edge)
        if not crossings:
            raise BenchError(f"the forced-pad run has no {edge} of the mux output")
        start = crossings[0]
        if start + grid_ps[-1] * 1e-12 > time[-1]:
            raise BenchError(f"the forced-pad run ends before {grid_ps[-1]} ps after its first {edge}")
        for step in grid_ps:
            value = float(np.interp(start + step * 1e-12, time, siemens))
            parameters.add(f"zout_{edge}_t{step}ps_siemens", value)


def _crossings(time, values, level, edge):
    above = values > level
    found = []
    for index in range(1, len(values)):
        if above[index] != above[index - 1] and above[index] == (edge == "rise"):
            a, b = values[index - 1], values[index]
            found.append(time[index - 1] + (level - a) / (b - a) * (time[index] - time[index - 1]))
    return found


def strobe_delay(delays, rate, parameters):
    """Strobe delay (ps) by code at one rate, rising and falling, from the blocks bench's sweep."""
    if not delays:
        raise BenchError(f"no strobe delay at {rate} rate")
    for code, (rise, fall) in sorted(delays.items()):
        parameters.add(f"strobe_{rate}_code{code}_rise_ps", rise)
        parameters.add(f"strobe_{rate}_code{code}_fall_ps", fall)


def comparator(signs, parameters):
    """The comparator's flip taps (bridge code, per chop phase) and the codes that the ZQ search
    found with it, for each offset sign of scripts/zq.py's calibration()."""
    if set(signs) != {"pos", "neg"}:
        raise BenchError(f"the comparator needs both offset signs, got {sorted(signs)}")
    for sign, figures in sorted(signs.items()):
        taps = figures["flip_taps"]
        if len(taps) != 2:
            raise BenchError(f"{sign}: {len(taps)} flip taps, not one a chop phase")
        for phase, tap in enumerate(taps):
            parameters.add(f"comparator_{sign}_chop{phase}_flip_tap_code", tap)
        parameters.add(f"comparator_{sign}_dvt_mv", figures["dvt"] * 1e3)
        parameters.add(f"zq_{sign}_pu_code", figures["pu_code"])
        parameters.add(f"zq_{sign}_pd_code", figures["pd_code"])


def phase_trim(delays, parameters):
    """tx_dcc's delay of the swept phase against phi0 (ps, rising and falling) by signed code, from
    the blocks bench's sweep; a negative code is written as m<code>."""
    if 0 not in delays or len(delays) < 3:
        raise BenchError(f"the phase trim sweep holds {len(delays)} codes and needs code 0 among at least three")
    for code, (rise, fall) in sorted(delays.items()):
        label = f"m{-code}" if code < 0 else f"{code}"
        parameters.add(f"dcc_code{label}_rise_ps", rise)
        parameters.add(f"dcc_code{label}_fall_ps", fall)


def detector(gain_mv_per_pct, parameters):
    """The duty detector's gain, average against duty at the pad (mV per %)."""
    if not gain_mv_per_pct > 0:
        raise BenchError(f"the detector's gain is {gain_mv_per_pct} mV per %, not positive")
    parameters.add("detector_gain_mv_per_pct", gain_mv_per_pct)
