import math
import re
from concurrent.futures import ThreadPoolExecutor

import comparator
from ngspice_run import ngspice, printed
from run_folder import ROOT, BenchError

DECK = "comparator_flip.sp"
TAPS = 33
MIDDLE_TAP = 16
TAP_STEPS = 175  # the ideal ladder puts tap k at VDDQ * (1/2 + (k - 16) / 175)
WINDOW_MV = 6.0  # each side of the guess; the tap, chop and path terms stay within about 3 mV
DECISIONS = 11  # 12 mV halved eleven times, 6 uV
STEP_LIMIT_MV = 0.05  # the last two levels of a bisection must lie this close
PATHS = {"vmid": 0, "zq": 1, "zqd": 2}  # the deck's path, which is also the comparator's sel
# The StrongARM's gate current can stop a run in its regeneration with a time step too small at the
# 5 ps cap (doc/notes/comparator-offset-bench.md); such a run is made again with 2.5 ps, which moves
# a flip by about 10 uV.
LARGEST_STEPS = (5e-12, 2.5e-12)
TOO_SMALL = re.compile(r"(?i)timestep too small")


# DECK

def deck_text(dvt, chop, tap, guess_mv, path="zq", largest=LARGEST_STEPS[0], window_mv=WINDOW_MV,
              decisions=DECISIONS):
    if chop not in (0, 1) or tap not in range(TAPS) or not all(map(math.isfinite, (dvt, guess_mv))) \
            or path not in PATHS:
        raise BenchError(f"dvt = {dvt}, chop = {chop}, tap = {tap}, guess {guess_mv} mV on {path} is not a run of {DECK}")
    if not window_mv > 0 or decisions < 4:
        raise BenchError(f"a window of {window_mv} mV and {decisions} decisions resolve no flip")
    text = (ROOT / "benches" / DECK).read_text().rstrip()
    if not text.endswith(".end"):
        raise BenchError(f"{DECK} does not end with .end")
    bits = " ".join(f"tap_s{bit}={tap >> bit & 1}" for bit in range(6))
    return (text[:-len(".end")] + f".param dvt={dvt:.7g} chop={chop} guess_mv={guess_mv:.6g} "
            f"window_mv={window_mv:g} decisions={decisions} path={PATHS[path]} largest={largest:.6g}\n"
            f".param {bits}\n.end\n")


def flip_from_log(text):
    value = comparator.flip_from_log(text)
    step = printed(text, "flip_step_mv")
    if not 0 < step < STEP_LIMIT_MV:
        raise BenchError(f"the bisection ended {step} mV wide")
    return value


def flip(folder, dvt, chop, tap, guess_mv, path="zq"):
    base = f"comparator_flip_{path}_{'m' if dvt < 0 else 'p'}{abs(dvt) * 1e6:.0f}uv_chop{chop}_tap{tap}"
    for largest in LARGEST_STEPS:
        name = base if largest == LARGEST_STEPS[0] else f"{base}_fine"
        (folder / f"{name}.sp").write_text(deck_text(dvt, chop, tap, guess_mv, path, largest))
        try:
            return flip_from_log(ngspice(folder, f"{name}.sp", f"{name}.log"))
        except BenchError:
            log = folder / f"{name}.log"
            if largest == LARGEST_STEPS[-1] or not log.is_file() or not TOO_SMALL.search(log.read_text(errors="replace")):
                raise


# The tap at which a phase that flips at flip_mv first reads vmid below vref
def flip_tap(flip_mv, vdd):
    step_mv = vdd * 1e3 / TAP_STEPS
    tap = math.ceil(MIDDLE_TAP - flip_mv / step_mv - 1e-9)
    if tap not in range(1, TAPS - 1) or tap == MIDDLE_TAP:
        raise BenchError(f"a flip at {flip_mv:.3f} mV falls on tap {tap}, which gives no second tap for the model")
    return tap


# PAIRS
# Both chop phases at one sign's delvtrand: on zq at tap 16 and at the tap where each phase flips,
# and on vmid at that tap, as the ZQ search reads them. The chop-0 guess is that sign's offset, the
# chop-1 guess its mirror.

def pairs(folder, signs, residual_mv, vdd, workers=2):
    runs = {}
    for sign, (dvt, offset_mv) in signs.items():
        for chop, guess in ((0, offset_mv), (1, 2 * residual_mv - offset_mv)):
            tap = flip_tap(guess, vdd)
            runs[(sign, chop, "zq", MIDDLE_TAP)] = (dvt, chop, MIDDLE_TAP, guess, "zq")
            runs[(sign, chop, "zq", tap)] = (dvt, chop, tap, guess, "zq")
            runs[(sign, chop, "vmid", tap)] = (dvt, chop, tap, guess, "vmid")
    found = run_all(folder, runs, workers)
    result = {}
    for sign in signs:
        pair = {}
        for chop in (0, 1):
            tap = next(tap for (each, phase, path, tap) in found
                       if (each, phase, path) == (sign, chop, "vmid"))
            pair[f"chop{chop}_mv"] = found[(sign, chop, "zq", MIDDLE_TAP)]
            pair[f"tap_chop{chop}"] = tap
            pair[f"at_tap_chop{chop}_mv"] = found[(sign, chop, "zq", tap)]
            pair[f"vmid_chop{chop}_mv"] = found[(sign, chop, "vmid", tap)]
        result[sign] = pair
    return result


# Both chop phases with no mismatch at tap 16, on zq and on vmid
def zero(folder, residual_mv, workers=2):
    runs = {(path, chop): (0.0, chop, MIDDLE_TAP, residual_mv, path) for path in ("zq", "vmid") for chop in (0, 1)}
    found = run_all(folder, runs, workers)
    return {f"{path}_chop{chop}_mv": value for (path, chop), value in found.items()}


def run_all(folder, runs, workers):
    with ThreadPoolExecutor(workers) as pool:
        return dict(zip(runs, pool.map(lambda run: flip(folder, *run), runs.values())))
