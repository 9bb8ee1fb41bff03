import math
import re

import numpy as np

import bridge_settle
import measure
from comparator import TARGET_MV
from comparator import flip as offset_flip
from comparator import line as offset_line
from ngspice_run import ngspice, printed
from run_folder import BenchError

NAME = re.compile(r"^[a-z][a-z0-9_]*$")
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)$")
LEG_SUPPLIES = (0.665, 0.700, 0.735)  # V, the supply range and the fast update's step
REFERENCE = re.compile(r"(?im)^\s*\.param\s+rref\s*=\s*([-+0-9.eE]+)\s*$")
TAIL = (0.1, 0.002)  # share of the step still to settle over which the detector's tail is fitted
ZOUT_GRID_PS = tuple(range(0, 101, 2))  # ps after the mux crossing; the dip lasts a few ps
BRIDGE_TAPS = 33
BRIDGE_VMID_SPREAD_MV = 0.1  # vmid against the tap code, a fortieth of a tap
CHOP1_FROM_MIRROR_MV = 5.0  # a chop-1 flip this far from the model's mirror is no longer a small term
REPLICA_SPREAD_OHM = 0.5  # the replica's series part against the code, 0.2% of the reference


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

    def write(self, path, corner, source="the blocks bench"):
        lines = [f"# Block figures for the real-number model at corner {corner} (schematic).",
                 f"# Written by scripts/model_parameters.py from {source}; do not edit."]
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


def bridge(folder, parameters):
    """zq_bridge's vref at every code and its vmid as ratios to the supply, from one operating point
    a code with the comparator's inputs as the load (benches/bridge_taps.sp); returns (taps, vmid)."""
    return bridge_ratios(ngspice(folder, "root/benches/bridge_taps.sp", "bridge_taps.log"), parameters)


def bridge_ratios(text, parameters):
    """bridge_tap<k>_ratio for k = 0 to 32 and bridge_vmid_ratio from a bridge_taps.sp log. The taps
    must rise with the code, and vmid, which no code selects, must hold within BRIDGE_VMID_SPREAD_MV
    over the codes."""
    supply = printed(text, "supply_v")
    if not supply > 0:
        raise BenchError(f"bridge_taps.sp ran at a supply of {supply} V")
    taps = [printed(text, f"vref_code{code}") / supply for code in range(BRIDGE_TAPS)]
    mids = [printed(text, f"vmid_code{code}") / supply for code in range(BRIDGE_TAPS)]
    if not all(0 < ratio < 1 for ratio in taps + mids):
        raise BenchError("a bridge tap or vmid lies outside the supply")
    if falling := [code for code in range(1, BRIDGE_TAPS) if not taps[code] > taps[code - 1]]:
        raise BenchError(f"bridge tap {falling[0]} is not above tap {falling[0] - 1}")
    spread = (max(mids) - min(mids)) * supply * 1e3
    if spread > BRIDGE_VMID_SPREAD_MV:
        raise BenchError(f"vmid moves by {spread:.3f} mV with the tap code")
    for code, ratio in enumerate(taps):
        parameters.add(f"bridge_tap{code}_ratio", ratio)
    vmid = sum(mids) / len(mids)
    parameters.add("bridge_vmid_ratio", vmid)
    return taps, vmid


# The share of a tap change still to go at the first deciding edge after it, positive while vref
# has not reached the new tap, so the model takes vref = new + share * (old - new).
def bridge_settling(folder, vdd, flop, parameters):
    share = bridge_settle.report(bridge_settle.measure(folder, vdd, flop)).share
    parameters.add("bridge_settle_share", share)
    return share


def replica_series(folder, parameters):
    return replica_series_from(ngspice(folder, "root/benches/replica_dc.sp", "replica_dc.log"), parameters)


# The replica's pull-up path less the unit leg at the same code and supply, both at VDDQ/2 on the
# pin; the model takes the mean over the codes.
def replica_series_from(text, parameters):
    supply = printed(text, "supply_v")
    millivolts = round(supply * 1000)
    extra = []
    for code in range(16):
        name = f"leg_pu_{millivolts}mv_code{code}_siemens"
        if name not in parameters.values:
            raise BenchError(f"the replica needs the leg table at {supply} V, which lacks {name}")
        path = printed(text, f"replica_pu_ohm_{code}")
        if not path > 0:
            raise BenchError(f"replica_dc: the pull-up path at code {code} is {path} ohm")
        extra.append(path - 1 / parameters.values[name])
    spread = max(extra) - min(extra)
    if spread > REPLICA_SPREAD_OHM:
        raise BenchError(f"the replica's series part moves by {spread:.3f} ohm with the code")
    value = sum(extra) / len(extra)
    parameters.add("replica_series_ohm", value)
    return value, spread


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


def reference(folder, parameters):
    """The ZQ reference resistor (ohm) of the corner, from the .param rref line of header.spice."""
    found = REFERENCE.findall((folder / "header.spice").read_text())
    if len(found) != 1:
        raise BenchError(f"header.spice sets rref {len(found)} times in plain numbers, not once")
    ohm = float(found[0])
    if not 100 < ohm < 1000:
        raise BenchError(f"rref = {ohm} ohm is no 240 ohm reference")
    parameters.add("rref_ohm", ohm)


def comparator_residual(probes, parameters):
    """The comparator's offset that chop does not reverse (mV): the flip point at dvt = 0 on the line
    through the chop-0 probe runs of comparator.targets(), {dvt in V: flip point in mV}.

    With no mismatch the two chop phases flip at the same point (kickback into the unequal zq and
    bridge sources), so the flip at dvt = 0 is that part alone.
    """
    if len(probes) != 2:
        raise BenchError(f"the residual needs the two probe runs, got {len(probes)}")
    (low, low_mv), (high, high_mv) = sorted(probes.items())
    if low >= 0 or high <= 0:
        raise BenchError(f"the probe runs at dvt {low} and {high} V do not straddle 0")
    _, zero_mv = offset_line((low, low_mv), (high, high_mv))
    parameters.add("comparator_residual_mv", zero_mv)


# The chop-1 flip at the delvtrand that gives +45 mV and -45 mV at chop 0, which the model would
# otherwise mirror about the residual as 2 * residual - offset. Needs comparator_residual_mv first.
def comparator_chop1(flips, parameters):
    if "comparator_residual_mv" not in parameters.values:
        raise BenchError("the chop-1 flips are judged against comparator_residual_mv, which is not measured yet")
    if set(flips) != {"pos", "neg"}:
        raise BenchError(f"chop-1 flips for {sorted(flips)}, not for pos and neg")
    residual = parameters.values["comparator_residual_mv"]
    beyond = {}
    for sign, offset in (("pos", TARGET_MV), ("neg", -TARGET_MV)):
        mirror = 2 * residual - offset
        if not abs(flips[sign] - mirror) < CHOP1_FROM_MIRROR_MV:
            raise BenchError(f"the chop-1 flip for {offset:+g} mV is {flips[sign]:.3f} mV, {mirror:.3f} mV mirrored")
        beyond[sign] = (flips[sign] - mirror) * math.copysign(1, mirror - residual)
    for sign in ("pos", "neg"):
        parameters.add(f"comparator_flip_chop1_{sign}_mv", flips[sign])
    return beyond


def comparator_residual_at_zero(folder, parameters):
    """The comparator's offset that chop does not reverse (mV) from a single run at dvt = 0 and chop 0
    (benches/comparator_offset.sp), for a bench that needs no offset line."""
    value = offset_flip(folder, 0.0, 0)
    parameters.add("comparator_residual_mv", value)
    return value


def time_constant_ns(time, values, tail=TAIL):
    """The time constant (ns) of a step response's tail: a straight line through the log of the part
    still to settle, while that part lies between tail[0] and tail[1] of the step.

    The detector's ladder has two poles, and its tail follows the slower one.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 10 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise measure.MeasureError("the settling record is too short, uneven or not finite")
    step = values[-1] - values[0]
    if step == 0:
        raise measure.MeasureError("the settling record holds no step")
    left = (values[-1] - values) / step
    inside = (left < tail[0]) & (left > tail[1])
    if np.count_nonzero(inside) < 5:
        raise measure.MeasureError(f"{np.count_nonzero(inside)} samples in the tail, at least 5 needed")
    slope = np.polyfit(time[inside], np.log(left[inside]), 1)[0]
    if not slope < 0:
        raise measure.MeasureError("the tail of the settling record does not decay")
    return -1e9 / slope


def detector_time_constant(folder, parameters):
    """The duty detector's time constant (ns) from its settling run (duty_detector_tran.txt)."""
    record = measure.read_wrdata(folder / "duty_detector_tran.txt", ["v(avg)"])
    parameters.add("detector_time_constant_ns", time_constant_ns(record["time"], record["v(avg)"]))
