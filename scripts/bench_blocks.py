"""Block characterisation at the corner: trim codes, the driver's output impedance against time and
the read strobe delay by code at both rates, with the figures that the model reads written to
model_parameters.txt in the run folder.

Prints codes, ohm and ps.
"""
import os

import calibration
import delay_line
import driver_impedance
import model_parameters
from netlist_check import IP_BLOCKS, check_transistors
from ngspice_run import ngspice

DECKS = ["benches/leg_dc.sp", "benches/driver_impedance.sp", "benches/delay_line.sp"]


def driver_transition(folder, vdd, trim_pu, trim_pd):
    """Dead and settle time of both edges, with the pad forced at vdd/2 -10 mV and +10 mV."""
    ngspice(folder, "root/benches/driver_impedance.sp", "driver_impedance.log",
            [f"-Dtrim_pu={trim_pu}", f"-Dtrim_pd={trim_pd}"])
    runs, siemens, figures = driver_impedance.characterise(folder / "driver_impedance_low.txt",
                                                           folder / "driver_impedance_high.txt", vdd)
    for edge in ("rise", "fall"):
        print(f"zout_{edge}_dead_ps = {figures[f'{edge}_dead_ps']:.2f}")
        print(f"zout_{edge}_settle_ps = {figures[f'{edge}_settle_ps']:.2f}")
        print(f"zout_{edge}_outside_ps = {figures[f'{edge}_outside_ps']:.2f}")
        print(f"zout_{edge}_settled_ohm = {figures[f'{edge}_settled_ohm']:.2f}")
    return runs, siemens


def strobe_delay_line(folder):
    """Both rates over the codes of delay_line.code_ranges(); the table by code is left in the run
    folder as delay_line.csv."""
    ranges = delay_line.code_ranges()
    rows = ["rate_half,code,rise_ps,fall_ps"]
    by_rate = {}
    for rate_half, rate in ((0, "full"), (1, "half")):
        delays = delay_line.sweep(folder, rate_half, ranges)
        by_rate[rate] = delays
        rows += [f"{rate_half},{code},{rise:.3f},{fall:.3f}" for code, (rise, fall) in sorted(delays.items())]
        figures = delay_line.figures(delays)
        for name in ("code0", "reach", "step", "back"):
            print(f"delay_{name}_{rate}_ps = {figures[name]:.2f}")
        print(f"delay_codes_{rate} = {figures['codes']}")
    (folder / "delay_line.csv").write_text("\n".join(rows) + "\n")
    return by_rate


def run(folder, vdd):
    check_transistors(folder, IP_BLOCKS, DECKS)
    parameters = model_parameters.Parameters()
    trim_pu, trim_pd = calibration.pick_trims(folder)
    model_parameters.leg_conductance(folder, parameters)
    runs, siemens = driver_transition(folder, vdd, trim_pu, trim_pd)
    model_parameters.output_conductance(runs, siemens, parameters)
    for rate, delays in strobe_delay_line(folder).items():
        model_parameters.strobe_delay(delays, rate, parameters)
    parameters.write(folder / "model_parameters.txt", os.environ.get("SIGNOFF_CORNER", "unknown"))
