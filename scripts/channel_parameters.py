import math
from dataclasses import dataclass

import numpy as np

import measure
from ngspice_run import ngspice, printed
from run_folder import BenchError

UI = 125e-12
PULSE_START = 100e-12   # middle of the rising edge of every pulse in both decks
GRID_STEP_PS = 4
WINDOW_PS = 2400        # the responses stay within 0.5 mV of zero after 2.1 ns at tt
SETTLE = 100e-12        # after the mux crossing, where the driver's conductance is taken as settled
READ_SOURCE_OHM = 40.0
READ_EDGE = 30e-12


@dataclass(frozen=True)
class Source:
    ohm: float     # settled output impedance, the mean of both edges' conductance
    edge: float    # s, linear ramp (0 to 100%) with the Thevenin voltage's 20-80% time
    rise_delay: float  # s, from the mux output's rising vdd/2 crossing to the middle of the Thevenin edge
    fall_delay: float  # s, the same for a fall


# DRIVER

def thevenin(runs, siemens, vdd, settle=SETTLE):
    """The driver as a Thevenin source, from the forced-pad runs of benches/driver_impedance.sp.

    With the pad held at vdd/2 the driver's Norton current i(t) and its conductance G(t) give the
    open-circuit voltage u(t) = vdd/2 + i(t)/G_s behind the settled conductance G_s, which is zero
    before a rise and vdd after it. i is the forcing source's current, positive from the pad into it.
    """
    time = np.asarray(runs["time"], dtype=float)
    mux = np.asarray(runs["mux"], dtype=float)
    current = (np.asarray(runs["i_low"], dtype=float) + np.asarray(runs["i_high"], dtype=float)) / 2
    siemens = np.asarray(siemens, dtype=float)
    if not vdd > 0 or siemens.shape != time.shape or current.shape != time.shape:
        raise BenchError("the forced-pad record does not match its time grid, or vdd is not positive")

    conductances, edges, delays = [], [], []
    for edge in ("rise", "fall"):
        found = measure.crossings(time, mux, vdd / 2, edge)
        if not found.size:
            raise BenchError(f"the forced-pad run has no {edge} of the mux output")
        crossing = float(found[0])
        if crossing + settle > time[-1]:
            raise BenchError(f"the forced-pad run ends before {settle * 1e12:.0f} ps after its first {edge}")
        settled = float(np.interp(crossing + settle, time, siemens))
        if not settled > 0:
            raise BenchError(f"the driver's conductance {settle * 1e12:.0f} ps after the {edge} is {settled} S")
        conductances.append(settled)

        # The Thevenin voltage between the crossing and the settled instant, from its start level to its end
        inside = (time >= crossing) & (time <= crossing + settle)
        window, voltage = time[inside], vdd / 2 + current[inside] / settled
        first, last = voltage[0], voltage[-1]
        if (last - first) * (1 if edge == "rise" else -1) < vdd / 2:
            raise BenchError(f"the driver's Thevenin voltage moves {last - first:.3f} V on a {edge}, not about vdd")
        levels = [first + share * (last - first) for share in (0.2, 0.5, 0.8)]
        low, middle, high = (float(measure.crossings(window, voltage, level, edge)[0]) for level in levels)
        edges.append((high - low) / 0.6)
        delays.append(middle - crossing)
    return Source(ohm=1 / float(np.mean(conductances)), edge=float(np.mean(edges)),
                  rise_delay=delays[0], fall_delay=delays[1])


# PULSE RESPONSES

def on_grid(time, values, start=PULSE_START, step_ps=GRID_STEP_PS, window_ps=WINDOW_PS):
    """mV of a pulse response at start + n * step from n = 0 to window / step, its level before the
    pulse taken off (the mean of the record up to half a UI before start)."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    before = time < start - UI / 2
    if not before.any():
        raise BenchError(f"the pulse record has no sample before {(start - UI / 2) * 1e12:.0f} ps")
    if step_ps <= 0 or window_ps % step_ps:
        raise BenchError(f"a grid step of {step_ps} ps does not divide the window of {window_ps} ps")
    instants = start + np.arange(0, window_ps + step_ps, step_ps) * 1e-12
    return (measure.at(time, values, instants) - float(np.mean(values[before]))) * 1e3


def pad_edge(time, pad, start=PULSE_START):
    """Middle and 20-80% time (s) of the incident pulse at the pad, against its level half a UI in."""
    time, pad = np.asarray(time, dtype=float), np.asarray(pad, dtype=float)
    base = float(np.interp(start - UI / 2, time, pad))
    plateau = float(np.interp(start + UI / 2, time, pad)) - base
    if not plateau > 0:
        raise BenchError(f"the pad does not rise in the pulse's first half UI ({plateau * 1e3:.1f} mV)")
    low, middle, high = (next((float(edge) for edge in measure.crossings(time, pad, base + share * plateau, "rise")
                               if edge > start - UI / 2), None) for share in (0.2, 0.5, 0.8))
    if None in (low, middle, high):
        raise BenchError("the pad's incident pulse has no 20, 50 or 80% crossing")
    return middle - start, high - low


def write_pulses(folder, source, aggressor_edge=None):
    """Victim and aggressor pulse responses (mV on the grid) at the DRAM input and the pad's delay
    and edge, from benches/channel_pulse_write.sp. The aggressors ramp over aggressor_edge (s), or
    over the victim pad's own edge when none is given, which costs a second run."""
    def run(edge):
        arguments = [f"-Drsource={source.ohm:.6g}", f"-Dedge={source.edge:.6g}", f"-Daggressor_edge={edge:.6g}"]
        text = ngspice(folder, "root/benches/channel_pulse_write.sp", "channel_pulse_write.log", arguments)
        if not math.isclose(printed(text, "pulse_source_ohm"), source.ohm, rel_tol=1e-4):
            raise BenchError("benches/channel_pulse_write.sp did not take the source impedance")
        victim = measure.read_wrdata(folder / "channel_pulse_victim.txt", ["v(dq)", "v(dram_dq)"])
        return victim, edge

    victim, edge = run(aggressor_edge or source.edge)
    delay, rise = pad_edge(victim["time"], victim["v(dq)"])
    if aggressor_edge is None:
        victim, edge = run(rise / 0.6)
    pulses = {"victim": on_grid(victim["time"], victim["v(dram_dq)"])}
    for name in ("a", "b"):
        wave = measure.read_wrdata(folder / f"channel_pulse_aggressor_{name}.txt", ["v(dram_dq)"])
        pulses[f"aggressor_{name}"] = on_grid(wave["time"], wave["v(dram_dq)"])
    return pulses, delay, rise, edge


def read_pulses(folder):
    """DQ and DQS pulse responses (mV on the grid) at the controller's pads, from benches/channel_pulse_read.sp."""
    ngspice(folder, "root/benches/channel_pulse_read.sp", "channel_pulse_read.log")
    wave = measure.read_wrdata(folder / "channel_pulse_read.txt", ["v(dq)", "v(dqs)"])
    return {"dq": on_grid(wave["time"], wave["v(dq)"]), "dqs": on_grid(wave["time"], wave["v(dqs)"])}


# PARAMETER FILE

def add_grid(parameters, family):
    parameters.add(f"{family}_step_ps", GRID_STEP_PS)
    parameters.add(f"{family}_points_count", WINDOW_PS // GRID_STEP_PS + 1)
    parameters.add(f"{family}_ui_ps", UI * 1e12)


def add_pulse(parameters, name, millivolts):
    for index, value in enumerate(millivolts):
        parameters.add(f"{name}_t{index * GRID_STEP_PS}ps_mv", float(value))


def add_write(parameters, source, pulses, delay, rise, aggressor_edge):
    parameters.add("driver_source_ohm", source.ohm)
    parameters.add("driver_edge_ps", source.edge * 1e12)
    parameters.add("driver_rise_delay_ps", source.rise_delay * 1e12)
    parameters.add("driver_fall_delay_ps", source.fall_delay * 1e12)
    parameters.add("pulse_write_pad_delay_ps", delay * 1e12)
    parameters.add("pulse_write_pad_edge_ps", rise * 1e12)
    parameters.add("pulse_write_aggressor_edge_ps", aggressor_edge * 1e12)
    parameters.add("pulse_write_peak_ps", float(np.argmax(pulses["victim"])) * GRID_STEP_PS)
    add_grid(parameters, "pulse_write")
    add_pulse(parameters, "pulse_write", pulses["victim"])
    add_pulse(parameters, "pulse_write_aggressor_a", pulses["aggressor_a"])
    add_pulse(parameters, "pulse_write_aggressor_b", pulses["aggressor_b"])


def add_read(parameters, pulses):
    parameters.add("pulse_read_source_ohm", READ_SOURCE_OHM)
    parameters.add("pulse_read_edge_ps", READ_EDGE * 1e12)
    add_grid(parameters, "pulse_read")
    add_pulse(parameters, "pulse_read_dq", pulses["dq"])
    add_pulse(parameters, "pulse_read_dqs", pulses["dqs"])


def characterise(folder, runs, siemens, vdd, parameters, aggressor_edge=None):
    """Thevenin source, write and read pulses, all added to parameters; returns the source and the
    write pulses, pad delay and aggressor edge for the lane's comparison."""
    source = thevenin(runs, siemens, vdd)
    pulses, delay, rise, edge = write_pulses(folder, source, aggressor_edge)
    add_write(parameters, source, pulses, delay, rise, edge)
    add_read(parameters, read_pulses(folder))
    return source, pulses, delay, edge
