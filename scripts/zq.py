import re
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import logic_model
from ngspice_run import ngspice, printed
from run_folder import ROOT, BenchError

CODES = 16
TARGET_OHM = 48.0
TAPS = 33
LOGIC_HIGH = 0.8  # of vdd, a decision read between the two counts as undecided
LOGIC_LOW = 0.2
FAST_OPERATING_POINT = ".options klu noopiter gminsteps=0"
# The replay integrates with Gear and a 5 ps cap, as the comparator's flip bench does. Trapezoidal
# steps of 10 ps left the nodes within 2 uV but moved the StrongARM's threshold by up to 0.3 mV (ff,
# zqd at tap 5), enough to turn decisions that the model takes with 0.4 mV of margin. A run that
# stops at a clock edge with a time step too small is made again with 2.5 ps.
LARGEST_STEPS = (5e-12, 2.5e-12)
SOLVER = ".options method=gear"
TOO_SMALL = re.compile(r"(?i)timestep too small")
DRIVER_FIGURES = ("pu_ohm", "pu_lin_pct", "pu_ohm_tap_on", "pd_ohm", "pd_lin_pct", "pd_ohm_tap_on")
OFFSETS_MV = {"pos": 45.0, "zero": 0.0, "neg": -45.0}  # the comparator's offset at chop 0
ROW_SIGNS = ("pos", "neg")  # the rows hold a 3-sigma offset of either sign
LOGIC_SCENARIO = "zq"  # power-up from reset to the end of ZQ_FULL
LOGIC_CODES = ("pu_code", "pd_code", "zq_error", "flip_tap_chop0", "flip_tap_chop1")
SEQUENCE_SCENARIO = "zq_sequence"
SEQUENCE_FIGURES = LOGIC_CODES + ("sequence_clocks",)
UPDATE_SCENARIO = "zq_update"
UPDATE_FIGURES = ("zq_update_phases", "zq_update_clocks", "zq_one_step_clocks")
TRACE_COLUMNS = ("clock", "tap", "sel", "chop", "rep_en", "rep_pu", "rep_pd", "dec", "margin_uv")
TRACE_LIMITS = {"tap": 64, "sel": 4, "chop": 2, "rep_en": 2, "rep_pu": CODES, "rep_pd": CODES, "dec": 2}
NODES = ("zq", "zqd", "vref", "vmid", "inp", "ga", "gb")
SEL_NODES = ("vmid", "zq", "zqd", "inp")  # the node that each sel puts on inp
PHASE_FIGURE = re.compile(r"zq_update_clocks_phase(\d+)")


class Clock(NamedTuple):
    clock: int
    tap: int
    sel: int
    chop: int
    rep_en: int
    rep_pu: int
    rep_pd: int
    dec: int
    margin_uv: int = 0  # the model's input less its flip, in the input's sense


# TRACE OF THE LOGIC

def read_trace(text, clocks):
    lines = [line.split() for line in text.split("\n") if line.strip()]
    if not lines or tuple(lines[0]) != TRACE_COLUMNS:
        raise BenchError(f"the trace does not begin with the line '{' '.join(TRACE_COLUMNS)}'")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(TRACE_COLUMNS):
            raise BenchError(f"trace line {number} holds {len(fields)} fields, not {len(TRACE_COLUMNS)}")
        try:
            row = Clock(*(int(field) for field in fields))
        except ValueError:
            raise BenchError(f"trace line {number} holds a field that is no integer: {' '.join(fields)}") from None
        if bad := [name for name, limit in TRACE_LIMITS.items() if not 0 <= getattr(row, name) < limit]:
            raise BenchError(f"trace line {number}: {bad[0]} = {getattr(row, bad[0])} is out of range")
        if row.margin_uv and (row.margin_uv > 0) != (row.dec == 1):
            raise BenchError(f"trace line {number}: a margin of {row.margin_uv} uV against decision {row.dec}")
        if rows and row.clock != rows[-1].clock + 1:
            raise BenchError(f"trace line {number} is clock {row.clock} after clock {rows[-1].clock}")
        rows.append(row)
    if len(rows) != clocks:
        raise BenchError(f"the trace holds {len(rows)} clocks where the run gives {clocks}")
    return rows


def slot_levels(row):
    levels = {"en": row.rep_en, "chop": row.chop, "sel0": row.sel & 1, "sel1": row.sel >> 1 & 1}
    levels |= {f"s{bit}": row.tap >> bit & 1 for bit in range(6)}
    levels |= {f"tpb{bit}": 1 - (row.rep_pu >> bit & 1) for bit in range(4)}
    levels |= {f"tn{bit}": row.rep_pd >> bit & 1 for bit in range(4)}
    return levels


# REPLAY ON TRANSISTORS
# Clock n rises at clock_delay + n period. Its levels arrive one flop delay after the falling edge
# of clock n - 1, and dec is read a setup time ahead of the falling edge of clock n.

def replay_timing(deck_text, flop):
    names = ("period", "clock_delay", "clock_edge")
    found = dict(re.findall(rf"\b({'|'.join(names)})=([-+0-9.eE]+)(?=\s|$)", deck_text))
    if set(found) != set(names):
        raise BenchError("benches/zq_check.sp lacks " + ", ".join(names) + " in plain numbers")
    timing = {name: float(value) for name, value in found.items()}
    falling = timing["period"] / 2 + timing["clock_edge"] / 2
    timing["level_delay"] = falling + flop["clock_to_q_ps"] * 1e-12
    timing["level_edge"] = flop["level_edge_ps"] * 1e-12
    timing["read_delay"] = falling - flop["setup_ps"] * 1e-12
    if not 0 < timing["read_delay"] < timing["level_delay"] - timing["level_edge"] / 2:
        raise BenchError(f"dec would be read after the next levels start to move: {timing}")
    if timing["level_delay"] + timing["level_edge"] / 2 >= timing["period"]:
        raise BenchError(f"the levels would still move at the next rising edge: {timing}")
    return timing


def level_sources(rows, vdd, timing):
    if not rows:
        raise BenchError("a replay needs at least one clock")
    levels = [slot_levels(row) for row in rows]
    lines = []
    for name in levels[0]:
        points = [(0.0, levels[0][name] * vdd)]
        for slot in range(1, len(levels)):
            before, after = levels[slot - 1][name], levels[slot][name]
            if before != after:
                middle = timing["clock_delay"] + (slot - 1) * timing["period"] + timing["level_delay"]
                start = middle - timing["level_edge"] / 2
                points += [(start, before * vdd), (start + timing["level_edge"], after * vdd)]
        body = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
        lines.append(f"V{name}_level {name}_level 0 PWL({body})")
    return lines


def read_decisions(text, count, vdd):
    decisions = []
    for slot in range(count):
        level = printed(text, f"dec_{slot}")
        decisions.append(1 if level > LOGIC_HIGH * vdd else 0 if level < LOGIC_LOW * vdd else None)
    if re.search(rf"(?m)^\s*dec_{count}\s*=", text):
        raise BenchError(f"the run printed more than {count} decisions")
    return decisions


def compare(rows, decisions):
    if len(rows) != len(decisions):
        raise BenchError(f"{len(decisions)} transistor decisions for {len(rows)} clocks")
    differing = [row.clock for row, decision in zip(rows, decisions) if decision != row.dec]
    return len(differing), (differing[0] if differing else -1)


def replay(folder, name, rows, dvt, vdd, flop):
    text = (ROOT / "benches" / "zq_check.sp").read_text().rstrip()
    if not text.endswith(".end") or FAST_OPERATING_POINT not in text:
        raise BenchError(f"zq_check.sp does not end with .end or lacks '{FAST_OPERATING_POINT}'")
    text = text[:-len(".end")]
    timing = replay_timing(text, flop)
    sources = level_sources(rows, vdd, timing)
    retries = 0
    run, largest = name, LARGEST_STEPS[0]
    while True:
        tail = [SOLVER, f".param dvt={dvt:.6g} clocks={len(rows)} read_delay={timing['read_delay']:.6g} "
                f"largest={largest:.6g}", *sources, ".end"]
        try:
            log = simulate(folder, run, text, tail)
            break
        except BenchError:
            found = (folder / f"{run}.log").read_text(errors="replace")
            if retries >= 2:
                raise
            if "source stepping failed" in found:
                # Source stepping alone can fail on a symmetric state (seen with dvt = 0); ngspice's
                # whole chain, Newton and gmin stepping first, then finds the operating point.
                text = text.replace(FAST_OPERATING_POINT, ".options klu")
                run = f"{name}_gmin"
            elif TOO_SMALL.search(found) and largest > LARGEST_STEPS[-1]:
                largest = LARGEST_STEPS[-1]
                run = f"{name}_fine"
            else:
                raise
            retries += 1
    decisions = read_decisions(log, len(rows), vdd)
    nodes = [{node: printed(log, f"{node}_{slot}") for node in NODES} for slot in range(len(rows))]
    table = [",".join([*TRACE_COLUMNS, "transistor_dec", *NODES])]
    for row, decision, found in zip(rows, decisions, nodes):
        table.append(",".join([*map(str, row), "x" if decision is None else str(decision),
                               *(f"{found[node]:.6f}" for node in NODES)]))
    (folder / f"{name}.csv").write_text("\n".join(table) + "\n")
    return decisions, nodes, retries


# The bridge's tap at each deciding edge against its settled value, and where a decision differs
def settling(rows, nodes, taps, vdd):
    if len(rows) != len(nodes) or len(taps) != TAPS:
        raise BenchError(f"{len(nodes)} node sets for {len(rows)} clocks and {len(taps)} bridge taps")
    return [(found["vref"] - taps[min(row.tap, TAPS - 1)] * vdd) * 1e3 for row, found in zip(rows, nodes)]


def mismatches(rows, decisions, nodes, taps, vdd):
    deviations = settling(rows, nodes, taps, vdd)
    lines = []
    for index, (row, decision) in enumerate(zip(rows, decisions)):
        if decision == row.dec:
            continue
        jump = row.tap - rows[index - 1].tap if index else 0
        found = nodes[index]
        sensed = (found["ga"] - found["gb"]) * (1 if row.chop == 0 else -1) * 1e3
        node = SEL_NODES[row.sel]
        lines.append(f"clock {row.clock}: tap {row.tap} ({jump:+d}), sel {row.sel}, chop {row.chop}, codes "
                     f"{row.rep_pu}/{row.rep_pd}, model {row.dec}, transistor {'x' if decision is None else decision}, "
                     f"{node} {found[node] * 1e3:.3f} mV, vref {found['vref'] * 1e3:.3f} mV, "
                     f"model margin {row.margin_uv / 1e3:+.3f} mV, input {sensed:.2f} mV at the edge, "
                     f"vref {deviations[index]:+.2f} mV from its settled tap")
    return lines


def simulate(folder, run, text, tail):
    (folder / f"{run}.sp").write_text("\n".join([text.rstrip(), *tail]) + "\n")
    return ngspice(folder, f"{run}.sp", f"{run}.log")


# DRIVER AND ROWS

def driver_dc(folder, pu_code, pd_code):
    name = f"driver_dc_{pu_code}_{pd_code}"
    log = ngspice(folder, "root/benches/driver_dc.sp", f"{name}.log", [f"-Dtrim_pu={pu_code}", f"-Dtrim_pd={pd_code}"])
    if printed(log, "trim_pu_code") != pu_code or printed(log, "trim_pd_code") != pd_code:
        raise BenchError(f"{name}: the deck ran at other codes")
    return {figure: printed(log, figure) for figure in DRIVER_FIGURES}


def drivers(folder, signs, workers=2):
    codes = sorted({(figures["pu_code"], figures["pd_code"]) for figures in signs.values()})
    with ThreadPoolExecutor(workers) as pool:
        found = dict(zip(codes, pool.map(lambda pair: driver_dc(folder, *pair), codes)))
    return {sign: figures | found[(figures["pu_code"], figures["pd_code"])] for sign, figures in signs.items()}


def rows(signs):
    if set(signs) != set(ROW_SIGNS):
        raise BenchError(f"rows need the offset signs {ROW_SIGNS}, got {sorted(signs)}")
    figures = {}
    for side, row in (("pu", "pullup"), ("pd", "pulldown")):
        for suffix in ("", "_tap_on"):
            name = f"{side}_ohm{suffix}"
            farther = max(signs.values(), key=lambda sign: abs(sign[name] - TARGET_OHM))
            figures[f"{row}_ohm{suffix}"] = farther[name]
        figures[f"{row}_linearity_pct"] = max(sign[f"{side}_lin_pct"] for sign in signs.values())
    return figures


# LOGIC ON THE MODEL

def logic_search(binary, parameters, folder, vdd, offset_mv, name, scenario=LOGIC_SCENARIO):
    figures, failures = logic_model.run(binary, scenario, parameters, folder / f"{name}.log", LOGIC_CODES,
                                        {"vdd": f"{vdd:.4f}", "offset_mv": f"{offset_mv:g}"})
    if failures:
        raise BenchError(f"{name}: the logic on the model failed a check: {failures[0]}")
    return codes_of(figures, LOGIC_CODES, name)


def codes_of(figures, names, name):
    codes = {}
    for key in names:
        value = figures[key]
        if value != int(value):
            raise BenchError(f"{name}: {key} = {value:g} is no whole number")
        codes[key] = int(value)
    if codes["pu_code"] not in range(CODES) or codes["pd_code"] not in range(CODES):
        raise BenchError(f"{name}: codes {codes['pu_code']} and {codes['pd_code']} are no trim codes")
    return codes


def sequence(binary, parameters, folder, vdd, offset_mv, name, traced=False):
    plusargs = {"vdd": f"{vdd:.4f}", "offset_mv": f"{offset_mv:g}"}
    trace = folder / f"{name}_trace.txt"
    if traced:
        trace.unlink(missing_ok=True)
        plusargs["trace"] = str(trace.resolve())
    figures, failures = logic_model.run(binary, SEQUENCE_SCENARIO, parameters, folder / f"{name}.log",
                                        SEQUENCE_FIGURES, plusargs)
    if failures:
        raise BenchError(f"{name}: the logic on the model failed a check: {failures[0]}")
    codes = codes_of(figures, SEQUENCE_FIGURES, name)
    if traced:
        if not trace.is_file():
            raise BenchError(f"{name}: the run wrote no trace")
        codes["trace"] = read_trace(trace.read_text(), codes["sequence_clocks"])
    return codes


def update(binary, parameters, folder, offset_mv, settled, name, supplies):
    plusargs = {"vdd": f"{supplies[0]:.4f}", "vdd_step": f"{supplies[1]:.4f}", "offset_mv": f"{offset_mv:g}",
                "settled_pu": settled["pu_code"], "settled_pd": settled["pd_code"]}
    figures, failures = logic_model.run(binary, UPDATE_SCENARIO, parameters, folder / f"{name}.log",
                                        UPDATE_FIGURES, plusargs)
    return update_figures(figures, name), failures


def update_figures(figures, name):
    phases = figures["zq_update_phases"]
    if phases != int(phases) or phases < 1:
        raise BenchError(f"{name}: zq_update_phases = {phases:g}")
    found = sorted((int(match.group(1)), value) for key, value in figures.items()
                   if (match := PHASE_FIGURE.fullmatch(key)))
    if len(found) != phases:
        raise BenchError(f"{name}: {len(found)} zq_update_clocks_phase figures for {phases:g} phases")
    by_phase = [value for _, value in found]
    if max(by_phase) != figures["zq_update_clocks"]:
        raise BenchError(f"{name}: zq_update_clocks = {figures['zq_update_clocks']:g} is not the worst phase, "
                         f"{max(by_phase):g}")
    return {"phases": by_phase, "worst": figures["zq_update_clocks"], "one_step": figures["zq_one_step_clocks"]}
