"""Block characterisation at the corner: trim codes, the driver's output impedance against time,
the read strobe delay by code at both rates and the comparator's offset against delvtrand.

Prints codes, ohm, ps, mV, mV per mV and delvtrand in volts.
"""
import calibration
import comparator
import delay_line
import driver_impedance
from netlist_check import IP_BLOCKS, check_transistors
from ngspice_run import ngspice

DECKS = ["benches/leg_dc.sp", "benches/driver_impedance.sp", "benches/delay_line.sp",
         "benches/comparator_offset.sp"]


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


def comparator_offsets(folder):
    """Ratio of offset to delvtrand at chop 0, and the delvtrand (V) for +45 mV and -45 mV of offset,
    each checked by a run; returns (dvt_pos, dvt_neg) for the ZQ search."""
    ratio, dvt_pos, dvt_neg, offset_pos, offset_neg, _ = comparator.targets(folder)
    print(f"comparator_offset_per_dvt = {ratio:.4f}")
    print(f"comparator_dvt_pos = {dvt_pos:.6f}")
    print(f"comparator_dvt_neg = {dvt_neg:.6f}")
    print(f"comparator_offset_pos_mv = {offset_pos:.3f}")
    print(f"comparator_offset_neg_mv = {offset_neg:.3f}")
    return dvt_pos, dvt_neg


def run(folder, vdd):
    check_transistors(folder, IP_BLOCKS, DECKS)
    trim_pu, trim_pd = calibration.pick_trims(folder)
    driver_transition(folder, vdd, trim_pu, trim_pd)
    strobe_delay_line(folder)
    comparator_offsets(folder)
