"""Bench searches that stand in for the calibration logic: trim codes and the read strobe code.

Delays are in ps as the decks print them, impedances in ohm.
"""
import delay_line
from ngspice_run import ngspice, printed
from stimulus import UI

UNIT_LEG_OHM = 240.0


def pick_trims(folder):
    """Pull-up and pull-down codes whose unit leg is nearest 240 ohm at VDDQ/2 (benches/leg_dc.sp)."""
    text = ngspice(folder, "root/benches/leg_dc.sp", "leg_dc.log")
    codes = {}
    for side in ("pu", "pd"):
        ohms = {code: printed(text, f"{side}_ohm_{code}") for code in range(16)}
        codes[side] = min(ohms, key=lambda code: abs(ohms[code] - UNIT_LEG_OHM))
        print(f"trim_{side}_code = {codes[side]}")
        print(f"{side}_unit_leg_ohm = {ohms[codes[side]]:.2f}")
    return codes["pu"], codes["pd"]


def strobe_delays(folder, first, last, rate_half=0, name=None):
    """Rising and falling strobe-path delays (ps) of codes first to last, swept in one run of
    benches/delay_sweep.sp through the channel: {code: (rise, fall)}."""
    name = name or f"delay_{first}_{last}_{'half' if rate_half else 'full'}"
    return delay_line.run_codes(folder, "delay_sweep.sp", name, first, last, rate_half)


def strobe_delay(folder, code):
    """The strobe path's delay (ps) at one code at full rate, pad rising to the even slicer's clock."""
    return strobe_delays(folder, code, code, name=f"delay_code{code}")[code][0]


def pick_delay(folder):
    """The code nearest UI/2 in all, found by doubling and then halving; the delay rises with the code."""
    target = UI / 2 * 1e12
    delays = {0: strobe_delay(folder, 0)}
    low, high = 0, None
    code = 1
    while delays[low] < target and high is None and code <= 127:
        delays[code] = strobe_delay(folder, code)
        if delays[code] >= target:
            high = code
        else:
            low = code
            code = min(127, code * 2) if code < 127 else 128
    while high is not None and high - low > 1:
        middle = (low + high) // 2
        delays[middle] = strobe_delay(folder, middle)
        low, high = (middle, high) if delays[middle] < target else (low, middle)
    code = min(delays, key=lambda code: abs(delays[code] - target))
    print(f"read_delay_code = {code}")
    print(f"read_strobe_delay_ps = {delays[code]:.2f}")
    print(f"read_strobe_delay_code0_ps = {delays[0]:.2f}")
    return code
