"""ZQ calibration and the driver's impedance at the codes it finds.

tolzq_logic's full ZQ search runs on the real-number model (scripts/logic_model.py) with the
comparator offset given in mV, and the driver is then measured at the found codes with
benches/driver_dc.sp. The same search is also written here for the transistor replica, one short
benches/zq_check.sp run a step, as a cross-check of the model. Voltages and dvt are in V, offsets in
mV, impedances in ohm, linearity in %, codes and bridge taps are plain numbers.
"""
import re
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import logic_model
from ngspice_run import ngspice, printed
from run_folder import ROOT, BenchError

TAPS = 33  # bridge taps 0 to 32, tap 16 at VDDQ/2, 4 mV apart at 0.70 V
CODES = 16
RESET_CODE = 6  # the unit leg's 240 ohm code at tt, held until a search succeeds
TARGET_OHM = 48.0
SELECT = {"vmid": (0, 0), "zq": (0, 1), "zqd": (1, 0)}  # sel1, sel0
EDGE = 15e-12
LOGIC_HIGH = 0.8  # of vdd, a decision read between the two is refused
LOGIC_LOW = 0.2
FAST_OPERATING_POINT = ".options klu noopiter gminsteps=0"
DRIVER_FIGURES = ("pu_ohm", "pu_lin_pct", "pu_ohm_tap_on", "pd_ohm", "pd_lin_pct", "pd_ohm_tap_on")
OFFSETS_MV = {"pos": 45.0, "neg": -45.0}  # the comparator's 3-sigma offset at chop 0
LOGIC_SCENARIO = "zq"  # power-up from reset to the end of ZQ_FULL
LOGIC_CODES = ("pu_code", "pd_code", "zq_error", "flip_tap_chop0", "flip_tap_chop1")


class Comparison(NamedTuple):
    """One comparator decision: the input on inp, the bridge tap on vref, the chop phase and the
    replica's codes and enable."""
    sel: str
    tap: int
    chop: int
    pu_code: int = RESET_CODE
    pd_code: int = RESET_CODE
    enable: int = 1


# DECK LEVELS

def slot_levels(comparison):
    """Logic level, 0 or 1, of every static input of benches/zq_check.sp for one comparison."""
    sel, tap, chop, pu_code, pd_code, enable = comparison
    if (sel not in SELECT or tap not in range(TAPS) or chop not in (0, 1) or enable not in (0, 1)
            or pu_code not in range(CODES) or pd_code not in range(CODES)):
        raise BenchError(f"no such comparison: {comparison}")
    sel1, sel0 = SELECT[sel]
    levels = {"en": enable, "chop": chop, "sel0": sel0, "sel1": sel1}
    levels |= {f"s{bit}": tap >> bit & 1 for bit in range(6)}
    levels |= {f"tpb{bit}": 1 - (pu_code >> bit & 1) for bit in range(4)}
    levels |= {f"tn{bit}": pd_code >> bit & 1 for bit in range(4)}
    return levels


def level_sources(comparisons, vdd, timing):
    """PWL sources for the static inputs, at slot 0's levels from the start and stepping after
    each decision as timing (deck_timing) sets."""
    if not comparisons:
        raise BenchError("a run needs at least one comparison")
    rows = [slot_levels(comparison) for comparison in comparisons]
    lines = []
    for name in rows[0]:
        points = [(0.0, rows[0][name] * vdd)]
        for slot in range(1, len(rows)):
            before, after = rows[slot - 1][name], rows[slot][name]
            if before != after:
                time = timing["clock_delay"] + (slot - 1) * timing["slot_time"] + timing["step_delay"]
                points += [(time, before * vdd), (time + EDGE, after * vdd)]
        body = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
        lines.append(f"V{name}_level {name}_level 0 PWL({body})")
    return lines


def deck_timing(text):
    """slot_time, clock_delay, step_delay and read_delay in seconds from the deck's .param line; a
    read must come before the next levels arrive."""
    names = ("slot_time", "clock_delay", "step_delay", "read_delay")
    found = dict(re.findall(rf"({'|'.join(names)})=([-+0-9.eE]+)(?=\s|$)", text))
    if set(found) != set(names):
        raise BenchError("benches/zq_check.sp lacks " + ", ".join(names) + " in plain numbers")
    timing = {name: float(value) for name, value in found.items()}
    if not 0 < timing["read_delay"] < timing["step_delay"] < timing["slot_time"]:
        raise BenchError(f"zq_check.sp reads a slot after the next levels arrive: {timing}")
    return timing


def read_decisions(text, count, vdd):
    """dec of slots 0 to count-1 as printed by zq_check.sp: True when inp was read above vref."""
    decisions = []
    for slot in range(count):
        level = printed(text, f"dec_{slot}")
        if level > LOGIC_HIGH * vdd:
            decisions.append(True)
        elif level < LOGIC_LOW * vdd:
            decisions.append(False)
        else:
            raise BenchError(f"dec of slot {slot} is {level:.4g} V, no logic level")
    if re.search(rf"(?m)^\s*dec_{count}\s*=", text):
        raise BenchError(f"the run printed more than {count} decisions")
    return decisions


class Deck:
    """The comparator as the search sees it: a list of comparisons in, their decisions out, one
    zq_check.sp run a call. Every comparison is kept in steps."""

    def __init__(self, folder, name, dvt, vdd):
        self.folder, self.name, self.dvt, self.vdd = folder, name, dvt, vdd
        text = (ROOT / "benches" / "zq_check.sp").read_text().rstrip()
        if not text.endswith(".end") or FAST_OPERATING_POINT not in text:
            raise BenchError(f"zq_check.sp does not end with .end or lacks '{FAST_OPERATING_POINT}'")
        self.text = text[:-len(".end")]
        self.timing = deck_timing(self.text)
        self.steps = []
        self.retries = 0

    def __call__(self, comparisons):
        run = f"{self.name}_{len(self.steps)}"
        tail = [f".param dvt={self.dvt:.6g} slots={len(comparisons)}",
                *level_sources(comparisons, self.vdd, self.timing), ".end"]
        try:
            log = self.simulate(run, self.text, tail)
        except BenchError:
            if "source stepping failed" not in (self.folder / f"{run}.log").read_text(errors="replace"):
                raise
            # Source stepping alone can fail on a symmetric state (seen with dvt = 0); ngspice's
            # whole chain, Newton and gmin stepping first, then finds the operating point.
            log = self.simulate(f"{run}_gmin", self.text.replace(FAST_OPERATING_POINT, ".options klu"), tail)
            self.retries += 1
        decisions = read_decisions(log, len(comparisons), self.vdd)
        nodes = [{node: printed(log, f"{node}_{slot}") for node in ("zq", "zqd", "vref", "vmid")}
                 for slot in range(len(comparisons))]
        self.steps.append(list(zip(comparisons, decisions, nodes)))
        return decisions

    def simulate(self, run, text, tail):
        (self.folder / f"{run}.sp").write_text("\n".join([text.rstrip(), *tail]) + "\n")
        return ngspice(self.folder, f"{run}.sp", f"{run}.log")

    def table(self):
        """Every comparison of the search as CSV rows, volts at the read time."""
        rows = ["step,sel,tap,chop,pu_code,pd_code,enable,above,zq,zqd,vref,vmid"]
        for step, entries in enumerate(self.steps):
            for comparison, above, nodes in entries:
                rows.append(",".join([str(step), *map(str, comparison), str(int(above)),
                                      *(f"{nodes[node]:.6f}" for node in ("zq", "zqd", "vref", "vmid"))]))
        return "\n".join(rows) + "\n"


# SEARCH

def flip_taps(decide):
    """Power-up offset measurement: with vmid on inp and the replica off, the lowest tap at which
    each chop phase reads vmid below vref, by binary search over taps 0 to 32. TAPS (33) means no
    tap reads below, 0 that every tap does.

    Each comparison is a run of its own. A second slot costs a whole word clock of simulation,
    more than a run's operating point, and nothing here depends on the comparison before.
    """
    taps = []
    for phase in (0, 1):
        low, high = 0, TAPS
        while low < high:
            middle = (low + high) // 2
            if decide([Comparison("vmid", middle, phase, enable=0)])[0]:
                low = middle + 1
            else:
                high = middle
        taps.append(low)
    return taps[0], taps[1]


def reads_above(decide, sel, taps, shift, pu_code, pd_code):
    """One check: chop phase 0 against its flip tap, then phase 1 against its own, both moved by
    shift taps. The node reads above unless both phases read it below.

    Each phase's threshold lies 0 to 1 tap above VDDQ/2. Where chop reverses the offset exactly,
    the two thresholds straddle VDDQ/2 plus half a tap, so the lower one, which this reading takes,
    lies 0 to half a tap above VDDQ/2. An offset part that chop does not reverse moves that bound.
    """
    return any(decide([Comparison(sel, taps[phase] + shift, phase, pu_code, pd_code) for phase in (0, 1)]))


def search(check, rises):
    """4-bit binary search, ended two-sided; check(code, shift) is a check at that code with the
    reference moved by shift taps. rises says whether the node rises with the code.

    The binary search finds the highest code that leaves the node on the side calling for a higher
    code. The next code is then checked against the reference moved one tap towards it, about half
    a code step, so the code kept is the nearer of the two. At code 0 or 15 one more check is made
    there with the reference moved one tap towards the neighbouring code's node, and an error is
    reported if the node still calls for a code beyond the end. Returns (code, error).
    """
    def higher(above):
        return above != rises

    shift = 1 if rises else -1
    code = 0
    for bit in (8, 4, 2, 1):
        if higher(check(code | bit, 0)):
            code |= bit
    if code < CODES - 1 and higher(check(code + 1, shift)):
        code += 1
    if code == CODES - 1:
        return code, higher(check(code, -shift))
    if code == 0:
        return code, not higher(check(code, shift))
    return code, False


def calibrate(decide):
    """Offset measurement, pull-up search on zq, pull-down search on zqd with leg B at the found
    pull-up code. An error keeps both codes at RESET_CODE and ends the calibration."""
    taps = flip_taps(decide)
    result = {"flip_taps": taps, "pu_code": RESET_CODE, "pd_code": RESET_CODE, "error": 1}
    # a flip tap must leave a tap on either side for the two-sided end of the search
    if not all(1 <= tap <= TAPS - 2 for tap in taps):
        return result
    pu_code, error = search(lambda code, shift: reads_above(decide, "zq", taps, shift, code, RESET_CODE),
                            rises=True)
    if error:
        return result
    pd_code, error = search(lambda code, shift: reads_above(decide, "zqd", taps, shift, pu_code, code),
                            rises=False)
    if error:
        return result
    return result | {"pu_code": pu_code, "pd_code": pd_code, "error": 0}


# DRIVER AND ROWS

def driver_dc(folder, pu_code, pd_code):
    """Figures of benches/driver_dc.sp at the given codes (DRIVER_FIGURES)."""
    name = f"driver_dc_{pu_code}_{pd_code}"
    log = ngspice(folder, "root/benches/driver_dc.sp", f"{name}.log", [f"-Dtrim_pu={pu_code}", f"-Dtrim_pd={pd_code}"])
    if printed(log, "trim_pu_code") != pu_code or printed(log, "trim_pd_code") != pd_code:
        raise BenchError(f"{name}: the deck ran at other codes")
    return {figure: printed(log, figure) for figure in DRIVER_FIGURES}


def rows(signs):
    """The impedance rows from {sign: figures}: per side the impedance farther from 48 ohm, with
    the tap-on figure of that sign, and the worse linearity."""
    if set(signs) != {"pos", "neg"}:
        raise BenchError(f"rows need both offset signs, got {sorted(signs)}")
    figures = {}
    for side, row in (("pu", "pullup"), ("pd", "pulldown")):
        farther = max(signs.values(), key=lambda sign: abs(sign[f"{side}_ohm"] - TARGET_OHM))
        figures[f"{row}_ohm"] = farther[f"{side}_ohm"]
        figures[f"{row}_ohm_tap_on"] = farther[f"{side}_ohm_tap_on"]
        figures[f"{row}_linearity_pct"] = max(sign[f"{side}_lin_pct"] for sign in signs.values())
    return figures


def calibration(folder, vdd, dvts, workers=2):
    """Both offset signs ({sign: dvt}), searched side by side: {sign: search result and driver
    figures}. The comparisons of each search are left in the run folder as zq_steps_<sign>.csv."""

    def one(sign):
        deck = Deck(folder, f"zq_{sign}", dvts[sign], vdd)
        result = calibrate(deck)
        (folder / f"zq_steps_{sign}.csv").write_text(deck.table())
        return result | {"runs": len(deck.steps), "retries": deck.retries, "dvt": dvts[sign]}

    with ThreadPoolExecutor(workers) as pool:
        results = dict(zip(dvts, pool.map(one, dvts)))
    codes = sorted({(result["pu_code"], result["pd_code"]) for result in results.values()})
    with ThreadPoolExecutor(workers) as pool:
        driver = dict(zip(codes, pool.map(lambda pair: driver_dc(folder, *pair), codes)))
    return {sign: result | driver[(result["pu_code"], result["pd_code"])] for sign, result in results.items()}


# LOGIC ON THE MODEL

def logic_search(binary, parameters, folder, vdd, offset_mv, name, scenario=LOGIC_SCENARIO):
    """pu_code, pd_code, zq_error and the flip taps after tolzq_logic's full ZQ search on the model
    at one offset."""
    figures, failures = logic_model.run(binary, scenario, parameters, folder / f"{name}.log", LOGIC_CODES,
                                        {"vdd": f"{vdd:.4f}", "offset_mv": f"{offset_mv:g}"})
    if failures:
        raise BenchError(f"{name}: the logic on the model failed a check: {failures[0]}")
    codes = {key: int(figures[key]) for key in LOGIC_CODES}
    if codes["pu_code"] not in range(CODES) or codes["pd_code"] not in range(CODES):
        raise BenchError(f"{name}: codes {codes['pu_code']} and {codes['pd_code']} are no trim codes")
    return codes


def logic_calibration(folder, binary, parameters, vdd, offsets=OFFSETS_MV, workers=2):
    """The logic's search on the model at each offset ({sign: mV}) and the driver at each sign's
    codes: {sign: codes, offset and driver figures}. folder is the run folder."""

    def one(sign):
        return logic_search(binary, parameters, folder, vdd, offsets[sign], f"zq_logic_{sign}")

    with ThreadPoolExecutor(workers) as pool:
        results = dict(zip(offsets, pool.map(one, offsets)))
    codes = sorted({(result["pu_code"], result["pd_code"]) for result in results.values()})
    with ThreadPoolExecutor(workers) as pool:
        driver = dict(zip(codes, pool.map(lambda pair: driver_dc(folder, *pair), codes)))
    return {sign: result | {"offset_mv": offsets[sign]} | driver[(result["pu_code"], result["pd_code"])]
            for sign, result in results.items()}

