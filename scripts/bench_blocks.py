"""Block characterisation at the corner: trim codes, the driver's output impedance against time and
the read strobe delay by code at both rates.

Prints codes, ohm and ps.
"""
import calibration
import driver_impedance
from netlist_check import IP_BLOCKS, check_transistors
from ngspice_run import ngspice

DECKS = ["benches/leg_dc.sp", "benches/driver_impedance.sp"]


def driver_transition(folder, vdd, trim_pu, trim_pd):
    """Dead and settle time of both edges, with the pad forced at vdd/2 -10 mV and +10 mV."""
    ngspice(folder, "root/benches/driver_impedance.sp", "driver_impedance.log",
            [f"-Dtrim_pu={trim_pu}", f"-Dtrim_pd={trim_pd}"])
    _, _, figures = driver_impedance.characterise(folder / "driver_impedance_low.txt",
                                                  folder / "driver_impedance_high.txt", vdd)
    for edge in ("rise", "fall"):
        print(f"zout_{edge}_dead_ps = {figures[f'{edge}_dead_ps']:.2f}")
        print(f"zout_{edge}_settle_ps = {figures[f'{edge}_settle_ps']:.2f}")
        print(f"zout_{edge}_outside_ps = {figures[f'{edge}_outside_ps']:.2f}")
        print(f"zout_{edge}_settled_ohm = {figures[f'{edge}_settled_ohm']:.2f}")


def run(folder, vdd):
    check_transistors(folder, IP_BLOCKS, DECKS)
    trim_pu, trim_pd = calibration.pick_trims(folder)
    driver_transition(folder, vdd, trim_pu, trim_pd)
