"""Block characterisation at the corner: trim codes, the driver's output impedance against time,
the read strobe delay by code at both rates and the phase trim by code.

Prints codes, ohm and ps.
"""
import calibration
import dcc
import delay_line
import driver_impedance
from netlist_check import IP_BLOCKS, check_transistors
from ngspice_run import ngspice

DECKS = ["benches/leg_dc.sp", "benches/driver_impedance.sp", "benches/delay_line.sp", "benches/dcc.sp"]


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


def strobe_delay_line(folder):
    """Both rates over the codes of delay_line.code_ranges(); the table by code is left in the run
    folder as delay_line.csv."""
    ranges = delay_line.code_ranges()
    rows = ["rate_half,code,rise_ps,fall_ps"]
    for rate_half, rate in ((0, "full"), (1, "half")):
        delays = delay_line.sweep(folder, rate_half, ranges)
        rows += [f"{rate_half},{code},{rise:.3f},{fall:.3f}" for code, (rise, fall) in sorted(delays.items())]
        figures = delay_line.figures(delays)
        for name in ("code0", "reach", "step", "back"):
            print(f"delay_{name}_{rate}_ps = {figures[name]:.2f}")
        print(f"delay_codes_{rate} = {figures['codes']}")
    (folder / "delay_line.csv").write_text("\n".join(rows) + "\n")


def dcc_sweep(folder):
    """Phase 2 over dcc.code_ranges() with phases 1 and 3 held at code 0 beside it; a whole sweep
    adds phases 1 and 3 at both end codes. The table by code is left in the run folder as dcc.csv."""
    delays, others, timing = dcc.sweep(folder, dcc.code_ranges())
    rows = ["phase,code,rise_ps,fall_ps"]
    rows += [f"{dcc.SWEPT},{code},{rise:.3f},{fall:.3f}" for code, (rise, fall) in sorted(delays.items())]
    figures = dcc.figures(delays, others)
    for name in ("code0_skew", "range_early", "range_late", "step", "back", "duty_shift"):
        print(f"dcc_{name}_ps = {figures[name]:.3f}")
    print(f"dcc_codes = {figures['codes']}")
    print(f"dcc_edge_2080_ps = {max(timing['edge_2080']):.2f}")
    print(f"dcc_line_delay_ps = {max(timing['line']):.2f}")

    for phase in sorted(others):
        ends = {0: others[phase]}
        if dcc.code_ranges() != dcc.boundary_ranges():
            ends.update(dcc.sweep(folder, [(dcc.LOWEST, dcc.LOWEST), (dcc.HIGHEST, dcc.HIGHEST)], phase)[0])
            early, late = dcc.reach(ends)
            print(f"dcc_range_early_phase{phase}_ps = {early:.3f}")
            print(f"dcc_range_late_phase{phase}_ps = {late:.3f}")
        rows += [f"{phase},{code},{rise:.3f},{fall:.3f}" for code, (rise, fall) in sorted(ends.items())]
    (folder / "dcc.csv").write_text("\n".join(rows) + "\n")


def run(folder, vdd):
    check_transistors(folder, IP_BLOCKS, DECKS)
    trim_pu, trim_pd = calibration.pick_trims(folder)
    driver_transition(folder, vdd, trim_pu, trim_pd)
    strobe_delay_line(folder)
    dcc_sweep(folder)
