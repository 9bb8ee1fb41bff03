import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import duty_conditions
import logic_model
import model_parameters
from run_folder import ROOT, BenchError

PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.txt"
RESET_BENCH = ROOT / "tests" / "rtl" / "tolzq_reset_tb.sv"
CASE_CLOCKS = 150000  # word clocks a case may take, up to three power-ups included

# PARAMETER VARIANTS
NO_CONVERGE_SCALE = 0.6  # every leg conductance; code 15 then stays 30 mV short of VDDQ/2 at tt
CLIPPED_SCALE = 0.15  # strobe delay less code 0's, so the sweep spans about a third of a UI
MIDWAY_SUPPLY_V = 0.70
STEP_SUPPLY_V = (0.70, 0.665)  # the fast update's supply step


def scaled_legs(values, scale):
    return {name: value * scale if name.startswith("leg_") else value for name, value in values.items()}


def clipped_strobe(values, scale=CLIPPED_SCALE):
    """The strobe delay table squeezed towards its code-0 delay, so no whole window is in reach."""
    changed = dict(values)
    for name, value in values.items():
        if name.startswith("strobe_") and "_code" in name:
            rate, rest = name[len("strobe_"):].split("_code", 1)
            edge = rest.split("_", 1)[1]
            base = values.get(f"strobe_{rate}_code0_{edge}")
            if base is None:
                raise BenchError(f"the strobe table holds {name} but not code 0 of that rate and edge")
            changed[name] = base + (value - base) * scale
    return changed


def zq_node(siemens, rref):
    """The zq node over vdd for a pull-up leg of this conductance against rref."""
    return siemens * rref / (1 + siemens * rref)


def midway_scales(values, supply=MIDWAY_SUPPLY_V):
    """(pull-up code, pu scale, pd scale) that put VDDQ/2 midway between the nodes of two
    neighbouring codes: the pull-up's zq node between the code the search finds and the next, and
    the pull-down's zqd node the same way with the pull-up replica at that code."""
    millivolts = round(supply * 1000)
    leg = {side: [values[f"leg_{side}_{millivolts}mv_code{code}_siemens"] for code in range(16)]
           for side in ("pu", "pd")}
    rref = values["rref_ohm"]
    below = [code for code in range(15) if zq_node(leg["pu"][code], rref) < 0.5]
    if not below:
        raise BenchError("no pull-up code leaves the zq node below VDDQ/2")
    code = max(below)

    def bisect(function):
        low, high = 0.3, 3.0
        if function(low) * function(high) > 0:
            raise BenchError("the midway scale lies outside 0.3 to 3")
        for _ in range(60):
            middle = (low + high) / 2
            if function(low) * function(middle) <= 0:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    pu_scale = bisect(lambda s: zq_node(s * leg["pu"][code], rref) + zq_node(s * leg["pu"][code + 1], rref) - 1)
    pull_up = pu_scale * leg["pu"][code]
    ratios = [pull_up / leg["pd"][pd_code] for pd_code in range(16)]
    # zqd = G_pu / (G_pu + G_pd) falls as the pull-down code rises
    above = [pd_code for pd_code in range(15) if 1 / (1 + ratios[pd_code] ** -1) > 0.5]
    pd_code = max(above) if above else 0
    pd_scale = bisect(lambda s: pull_up / (pull_up + s * leg["pd"][pd_code])
                      + pull_up / (pull_up + s * leg["pd"][pd_code + 1]) - 1)
    return code, pu_scale, pd_scale


def midway_legs(values):
    code, pu_scale, pd_scale = midway_scales(values)
    changed = {}
    for name, value in values.items():
        scale = pu_scale if name.startswith("leg_pu_") else pd_scale if name.startswith("leg_pd_") else 1.0
        changed[name] = value * scale
    return changed, code, pu_scale, pd_scale


def phase_thresholds(offset_mv, residual_mv, supply=MIDWAY_SUPPLY_V):
    """Each chop phase's threshold (V above VDDQ/2) at its own flip tap, as the logic finds the flip
    taps on the model's comparator (model/zq_model.sv): chop 0 flips at offset_mv, chop 1 at
    2 * residual_mv - offset_mv."""
    thresholds = []
    for flip_mv in (offset_mv, 2 * residual_mv - offset_mv):
        taps = [tap for tap in range(33) if supply * ((tap - 16) / 175) >= -flip_mv / 1000]
        if not taps:
            raise BenchError(f"no bridge tap reaches a flip at {flip_mv} mV")
        thresholds.append(supply * (taps[0] - 16) / 175 + flip_mv / 1000)
    return thresholds


def straddle_legs(values, offset_mv, supply=MIDWAY_SUPPLY_V):
    """The leg table scaled so that the next code's node at the fast update's one-tap-off comparison
    lies midway between the two chop phases' thresholds, where the phases disagree: the pull-up's
    zq node one tap above VDDQ/2 and the pull-down's zqd node one tap below, each plus the
    thresholds' mean. Returns the table and the two scales."""
    millivolts = round(supply * 1000)
    leg = {side: [values[f"leg_{side}_{millivolts}mv_code{code}_siemens"] for code in range(16)]
           for side in ("pu", "pd")}
    rref, tap = values["rref_ohm"], 1 / 175
    middle = sum(phase_thresholds(offset_mv, values["comparator_residual_mv"], supply)) / 2 / supply
    code, _, _ = midway_scales(values, supply)

    def solve(function):
        low, high = 0.3, 3.0
        for _ in range(60):
            centre = (low + high) / 2
            if function(low) * function(centre) <= 0:
                high = centre
            else:
                low = centre
        return (low + high) / 2

    pu_scale = solve(lambda s: zq_node(s * leg["pu"][code + 1], rref) - (0.5 + tap + middle))
    pull_up = pu_scale * leg["pu"][code]
    below = [d for d in range(15) if pull_up / (pull_up + leg["pd"][d]) > 0.5]
    pd_code = max(below) if below else 0
    pd_scale = solve(lambda s: pull_up / (pull_up + s * leg["pd"][pd_code + 1]) - (0.5 - tap + middle))
    changed = {}
    for name, value in values.items():
        scale = pu_scale if name.startswith("leg_pu_") else pd_scale if name.startswith("leg_pd_") else 1.0
        changed[name] = value * scale
    return changed, pu_scale, pd_scale


def write_parameters(path, values, note):
    lines = [f"# {note}", "# Written by scripts/bench_logic.py from the block figures at tt."]
    lines += [f"{name} = {value:.9g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# CASES
def cases(folder, values, base):
    """(name, parameter file, plusargs) of every case."""
    no_converge = write_parameters(folder / "parameters_no_converge.txt", scaled_legs(values, NO_CONVERGE_SCALE),
                                   f"Leg table scaled by {NO_CONVERGE_SCALE}, so no code reaches VDDQ/2.")
    clipped = write_parameters(folder / "parameters_clipped.txt", clipped_strobe(values),
                               f"Strobe delay above code 0 scaled by {CLIPPED_SCALE}.")
    midway, code, pu_scale, pd_scale = midway_legs(values)
    print(f"midway_pu_code = {code}")
    print(f"midway_pu_scale = {pu_scale:.4f}")
    print(f"midway_pd_scale = {pd_scale:.4f}")
    midway = write_parameters(folder / "parameters_midway.txt", midway,
                              f"Legs scaled by {pu_scale:.4f} (pu) and {pd_scale:.4f} (pd), VDDQ/2 midway between codes.")
    found = [
        ("no_converge", no_converge, {}),
        ("zq_open_power_up", base, {}),
        ("zq_short_power_up", base, {}),
        ("zq_open_after", base, {"fault_after": 1}),
        ("zq_short_after", base, {"fault_after": 1}),
        ("silent_dram", base, {}),
        ("clipped_window", clipped, {}),
        ("stuck_detector", base, {"skew2_ps": 15}),
        ("reset_training", base, {}),
    ]
    for phase in (1, 2, 3):
        for skew in (15, -15):
            found.append((f"skew{phase}_{'plus' if skew > 0 else 'minus'}15", base,
                          duty_conditions.skew_case_plusargs(phase, skew)))
    for offset in (45, -45):
        sign = "plus" if offset > 0 else "minus"
        found.append((f"offset_{sign}45", midway, {"offset_mv": offset}))
        legs, pu_scale, pd_scale = straddle_legs(values, offset)
        straddle = write_parameters(folder / f"parameters_straddle_{sign}45.txt", legs,
                                    f"Legs scaled by {pu_scale:.4f} (pu) and {pd_scale:.4f} (pd), the next codes "
                                    f"between the chop phases' thresholds at {offset} mV.")
        found.append((f"offset_straddle_{sign}45", straddle, {"offset_mv": offset}))
    for offset in (45, -45):
        found.append((f"supply_step_{'plus' if offset > 0 else 'minus'}45", base,
                      {"offset_mv": offset, "vdd": STEP_SUPPLY_V[0], "vdd_step": STEP_SUPPLY_V[1]}))
    return found


def run_case(binary, folder, name, parameters, plusargs):
    """[failed checks] of one case; a case that cannot run, or checks nothing, is a failure."""
    test = ("skew" if name.startswith("skew") else "offset_midway" if name.startswith("offset")
            else "supply_step" if name.startswith("supply_step") else name)
    arguments = {"case": test, **plusargs}
    try:
        figures, failures = logic_model.run(binary, "case", parameters, folder / f"case_{name}.log",
                                            expected=("checks",), plusargs=arguments, max_clocks=CASE_CLOCKS)
    except BenchError as error:
        return {}, [f"{name}: did not run: {error}"]
    failures = [f"{name}: {text.split(':', 1)[1].strip() if ':' in text else text}" for text in failures]
    if figures["checks"] < 1:
        failures.append(f"{name}: no check was made")
    return figures, failures


def reset_test(folder):
    """(unknown_outputs, reset_checks) of the Icarus reset test of tolzq_logic."""
    files = sorted((ROOT / "rtl").glob("*.sv")) + [RESET_BENCH]
    binary = logic_model.compile_model(folder / "reset", files, top="tolzq_reset_tb")
    log = folder / "reset" / "reset.log"
    with open(log, "w") as stream:
        done = subprocess.run(["vvp", "-n", str(binary)], stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    figures, _ = logic_model.parse(text)
    if done.returncode or "unknown_outputs" not in figures or "reset_checks" not in figures:
        raise BenchError(f"the reset test did not finish with its counts; see {log}")
    return int(figures["unknown_outputs"]), int(figures["reset_checks"])


def run(folder, jobs, parameters=PARAMETERS):
    folder.mkdir(parents=True, exist_ok=True)
    values = model_parameters.read(parameters)
    binary = logic_model.compile_model(folder / "model")
    found = cases(folder, values, parameters)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda case: run_case(binary, folder, *case), found))

    failures, checks = [], 0
    for (name, _, _), (figures, failed) in zip(found, results):
        failures += failed
        checks += int(figures.get("checks", 0))
        if "dqs_duty_pct" in figures:
            print(f"duty_{name}_pct = {figures['dqs_duty_pct']:.2f}")
        if "zq_fault_distance" in figures:
            print(f"{name}_distance_codes = {figures['zq_fault_distance']:.0f}")
    unknown, reset_checks = reset_test(folder)
    for failure in failures:
        print(f"failure: {failure}")
    print("cases run: " + ", ".join(name for name, _, _ in found))
    print(f"cases = {len(found)}")
    print(f"checks = {checks}")
    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {unknown}")
    print(f"reset_checks = {reset_checks}")
    return not any("did not run" in failure for failure in failures)


def main():
    parser = argparse.ArgumentParser(description="the logic on the model, with its self-checking cases")
    parser.add_argument("--out", type=Path, default=None, help="run folder ($SIGNOFF_DIR by default)")
    parser.add_argument("--jobs", type=int, default=2, help="Icarus runs at once")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS, help="block figures at tt")
    args = parser.parse_args()
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        ran = run(folder.resolve(), max(1, args.jobs), args.parameters.resolve())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0 if ran else 1


if __name__ == "__main__":
    sys.exit(main())
