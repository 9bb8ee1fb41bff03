"""Bench searches that stand in for the calibration logic: trim codes and the read strobe code.

Delays are in ps as the decks print them, impedances in ohm.
"""
from ngspice_run import ngspice, printed
from run_folder import ROOT, BenchError
from stimulus import UI

UNIT_LEG_OHM = 240.0
SWEEP_STOP = 700e-12  # long enough for the falling edge at any code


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


def strobe_delay(folder, code):
    """The strobe path's delay at one code, from the sweep deck cut down to that code."""
    text = (ROOT / "benches" / "delay_sweep.sp").read_text()
    for old, new in (("let code = 0", f"let code = {code}"), ("while code < 128", f"while code < {code + 1}"),
                     ("let stop = 260p", f"let stop = {SWEEP_STOP * 1e12:.0f}p")):
        if text.count(old) != 1:
            raise BenchError(f"delay_sweep.sp no longer holds '{old}' once")
        text = text.replace(old, new)
    (folder / f"delay_code{code}.sp").write_text(text)
    log = ngspice(folder, f"delay_code{code}.sp", f"delay_code{code}.log")
    return printed(log, f"delay_ps_{code}")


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
