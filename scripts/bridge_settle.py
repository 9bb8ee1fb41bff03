import math
import re
from typing import NamedTuple

import zq
from ngspice_run import ngspice, printed
from run_folder import ROOT, BenchError

DECK = "bridge_settle.sp"
HOLD = 3  # clocks at each tap; the last edge of a hold is the settled level
# The largest changes the logic makes: the chop phases' flip taps at 45 mV of comparator offset, 26
# taps apart, with chop changing at the same edge, and the whole ladder each way.
SCHEDULE = ((3, 0), (29, 1), (3, 0), (32, 0), (0, 0), (32, 0))
SEL_ZQ = 1
LEVELS = ("chop_level", "sel0_level", "sel1_level", *(f"s{bit}_level" for bit in range(6)))
DRIFT_LIMIT_MV = 0.02  # the last two edges of a hold must agree, or the settled level is not settled


class Change(NamedTuple):
    old_tap: int
    new_tap: int
    old_chop: int
    new_chop: int
    change_mv: float
    error_mv: float
    share: float


# STIMULUS

def clocks(schedule=SCHEDULE, hold=HOLD):
    if hold < 2 or not schedule:
        raise BenchError(f"a settling run needs at least two clocks a hold, got {hold}")
    for tap, chop in schedule:
        if tap not in range(zq.TAPS) or chop not in (0, 1):
            raise BenchError(f"tap {tap}, chop {chop} is not a level of the bridge and comparator")
    return [step for step in schedule for _ in range(hold)]


def level_sources(steps, vdd, timing):
    rows = [zq.Clock(slot, tap, SEL_ZQ, chop, 0, 0, 0, 0) for slot, (tap, chop) in enumerate(steps)]
    return [line for line in zq.level_sources(rows, vdd, timing) if line.split()[1] in LEVELS]


def deck_text(steps, vdd, flop):
    text = (ROOT / "benches" / DECK).read_text().rstrip()
    if not text.endswith(".end"):
        raise BenchError(f"{DECK} does not end with .end")
    text = text[:-len(".end")]
    timing = zq.replay_timing(text, flop)
    return "\n".join([text.rstrip(), f".param clocks={len(steps)}", *level_sources(steps, vdd, timing), ".end"]) + "\n"


# FIGURES

def read_levels(text, count):
    found = []
    for slot in range(count):
        value = printed(text, f"vref_{slot}")
        if not value > 0:
            raise BenchError(f"no vref at deciding edge {slot} ({value})")
        found.append(value)
    if re.search(rf"(?m)^\s*vref_{count}\s*=", text):
        raise BenchError(f"the run printed more than {count} edges")
    return found


def changes(vrefs, schedule=SCHEDULE, hold=HOLD):
    if len(vrefs) != len(schedule) * hold:
        raise BenchError(f"{len(vrefs)} edges for {len(schedule)} holds of {hold} clocks")
    settled = []
    for index in range(len(schedule)):
        last, before = vrefs[(index + 1) * hold - 1], vrefs[(index + 1) * hold - 2]
        if abs(last - before) * 1e3 > DRIFT_LIMIT_MV:
            raise BenchError(f"vref still moves {abs(last - before) * 1e3:.3f} mV at the end of hold {index}")
        settled.append(last)
    found = []
    for index in range(1, len(schedule)):
        change = settled[index] - settled[index - 1]
        if abs(change) * 1e3 < 1.0:
            raise BenchError(f"hold {index} moves vref by {change * 1e3:.3f} mV, no tap change")
        error = vrefs[index * hold] - settled[index]
        (old_tap, old_chop), (new_tap, new_chop) = schedule[index - 1], schedule[index]
        found.append(Change(old_tap, new_tap, old_chop, new_chop, change * 1e3, error * 1e3, -error / change))
    return found


def worst(found):
    if not found:
        raise BenchError("no tap change to judge")
    return max(found, key=lambda change: abs(change.share))


def measure(folder, vdd, flop, name="bridge_settle"):
    steps = clocks()
    (folder / f"{name}.sp").write_text(deck_text(steps, vdd, flop))
    log = ngspice(folder, f"{name}.sp", f"{name}.log")
    return changes(read_levels(log, len(steps)))


def report(found):
    for change in found:
        label = f"{change.old_tap}c{change.old_chop}_to_{change.new_tap}c{change.new_chop}"
        print(f"bridge_settle_error_mv_{label} = {change.error_mv:.4f}")
        print(f"bridge_settle_share_{label} = {change.share:.6f}")
    largest = worst(found)
    if not math.isfinite(largest.share):
        raise BenchError(f"bridge_settle_share = {largest.share}")
    print(f"bridge_settle_error_mv = {max(abs(change.error_mv) for change in found):.4f}")
    print(f"bridge_settle_share = {largest.share:.6f}")
    return largest
