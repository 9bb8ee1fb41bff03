import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "tolzq.sdc"
TOP = "tolzq_digital"
NICKNAME = "tolzq"
CORNERS = ("slow", "fast")
# The flow builds the reset tree after placement, so before placement the synchronised reset is
# timed as an ideal net, whose pins do not load its driver.
IDEAL_NETS = ("u_logic.rst_sync_n",)
CLOCK_FIGURES = {"clk_word": "word_period_ps", "clk_ser": "serial_period_ps", "clk_rd": "read_period_ps"}
SECTIONS = ("checks", "clocks", "setup_worst", "hold_worst", "setup_groups", "hold_groups",
            "setup_paths", "hold_paths")

# instance names of the flat netlist and the module each one is
MODULES = {
    "u_logic": "tolzq_logic",
    "u_sequencer": "sequencer",
    "u_regs": "regs",
    "u_zq_cal": "zq_cal",
    "u_duty_loop": "duty_loop",
    "u_read_train": "read_train",
    "u_checker": "prbs7",
    "u_read_fifo": "read_fifo",
    "u_deser4to8": "deser4to8",
    "u_ser_dq": "ser8to4",
    "u_ser_dqs": "ser8to4",
}

# The kit's Liberty has timing groups on output pins, which OpenSTA reports as 1212; the platform
# suppresses the same message in the flow.
SCRIPT = """suppress_msg 1212
foreach lib {{{libraries}}} {{ read_liberty $lib }}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
{ideal}puts "SECTION checks"
check_setup -verbose
puts "SECTION clocks"
report_clock_properties
puts "SECTION setup_worst"
report_worst_slack -max -digits 2
puts "SECTION hold_worst"
report_worst_slack -min -digits 2
puts "SECTION setup_groups"
report_checks -path_delay max -format summary -digits 2
puts "SECTION hold_groups"
report_checks -path_delay min -format summary -digits 2
puts "SECTION setup_paths"
report_checks -path_delay max -format summary -group_path_count 100000 -slack_max 0 -digits 2
puts "SECTION hold_paths"
report_checks -path_delay min -format summary -group_path_count 100000 -slack_max 0 -digits 2
report_checks -path_delay max -digits 1 -fields {{fanout cap slew}} > worst_setup.rpt
report_checks -path_delay min -digits 1 -fields {{fanout cap slew}} > worst_hold.rpt
puts "SECTION end"
"""

SECTION = re.compile(r"^SECTION (\w+)$")
NUMBER = r"-?\d+(?:\.\d+)?"
WORST = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
CLOCK = re.compile(rf"^(\w+)\s+({NUMBER})\s+{NUMBER}\s+{NUMBER}$")
PATH = re.compile(rf"^(\S+) \(([^()]+)\)\s+(\S+) \(([^()]+)\)\s+({NUMBER})$")
CLOCK_HEADER = re.compile(r"^Clock\s+Period\s+Waveform$")
PATH_HEADER = re.compile(r"^Startpoint\s+Endpoint\s+Slack$")
RULE = re.compile(r"^-+$")
TOOL_MESSAGE = re.compile(r"\b(warning|error)\b", re.I)


class StaError(Exception):
    pass


# REPORT PARSING
def split_sections(text):
    sections, name = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        match = SECTION.match(line.strip())
        if match:
            name = match.group(1)
            if name in sections:
                raise StaError(f"line {number}: section {name} appears twice")
            sections[name] = []
        elif name is None:
            if line.strip():
                raise StaError(f"line {number}: unexpected output while loading the design: {line.strip()}")
        elif name == "end":
            if line.strip():
                raise StaError(f"line {number}: output after the end of the report: {line.strip()}")
        else:
            sections[name].append(line)
    missing = [name for name in SECTIONS + ("end",) if name not in sections]
    if missing:
        raise StaError(f"sections missing from the report: {', '.join(missing)}")
    return sections


def parse_checks(lines):
    problems = [line.strip() for line in lines if line.strip()]
    if problems:
        raise StaError(f"check_setup: {problems[0]}")


def parse_clocks(lines):
    clocks = {}
    for line in filter(str.strip, lines):
        line = line.strip()
        if CLOCK_HEADER.match(line) or RULE.match(line):
            continue
        match = CLOCK.match(line)
        if not match:
            raise StaError(f"clock report: unparsed line: {line}")
        clocks[match.group(1)] = float(match.group(2))
    missing = [name for name in CLOCK_FIGURES if name not in clocks]
    if missing:
        raise StaError(f"clocks not defined: {', '.join(missing)}")
    return clocks


def parse_worst(lines, kind):
    found = [line.strip() for line in lines if line.strip()]
    if len(found) != 1:
        raise StaError(f"worst {kind} slack: expected one line, found {len(found)}")
    match = WORST.match(found[0])
    if not match or match.group(1) != kind:
        raise StaError(f"worst {kind} slack: unparsed line: {found[0]}")
    return float(match.group(2))


def parse_paths(lines):
    paths, empty = [], False
    for line in filter(str.strip, lines):
        line = line.strip()
        if PATH_HEADER.match(line) or RULE.match(line):
            continue
        if line == "No paths found.":
            empty = True
            continue
        match = PATH.match(line)
        if not match:
            raise StaError(f"path report: unparsed line: {line}")
        start, _, end, _, slack = match.groups()
        paths.append((start, end, float(slack)))
    if empty and paths:
        raise StaError("path report: paths listed after 'No paths found.'")
    return paths


def owner(pin):
    parts = pin.split("/")[0].split(".")
    instances = [part for part in parts[:-1] if part in MODULES]
    return MODULES[instances[-1]] if instances else "port"


def path_owner(start, end):
    found = owner(end)
    return owner(start) if found == "port" else found


def by_owner(paths):
    blocks = {}
    for start, end, slack in paths:
        if slack >= 0:
            continue
        name = path_owner(start, end)
        count, worst = blocks.get(name, (0, None))
        if worst is None or slack < worst[2]:
            worst = (start, end, slack)
        blocks[name] = (count + 1, worst)
    return dict(sorted(blocks.items(), key=lambda item: item[1][1][2]))


def parse_report(text):
    sections = split_sections(text)
    parse_checks(sections["checks"])
    result = {"clocks": parse_clocks(sections["clocks"])}
    for check, kind in (("setup", "max"), ("hold", "min")):
        worst = parse_worst(sections[f"{check}_worst"], kind)
        groups = parse_paths(sections[f"{check}_groups"])
        failing = parse_paths(sections[f"{check}_paths"])
        if not groups:
            raise StaError(f"no {check} path was timed")
        if abs(min(slack for _, _, slack in groups) - worst) > 0.011:
            raise StaError(f"worst {check} slack {worst} is not the worst of the path groups")
        if worst < 0 and (not failing or abs(min(slack for _, _, slack in failing) - worst) > 0.011):
            raise StaError(f"worst {check} slack {worst} is missing from the failing paths")
        if any(slack > 0 for _, _, slack in failing):
            raise StaError(f"a {check} path with positive slack is listed as failing")
        result[check] = {"worst": worst, "groups": groups, "failing": failing}
    return result


# RUNS
def run(command, log, cwd=None, env=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = log.read_text(errors="replace").strip().splitlines()[-5:]
        raise StaError(f"{command[0]} exited with {done.returncode}, see {log}: " + " | ".join(tail))


def flow_variable(flow_home, work, name):
    done = subprocess.run(["make", "-s", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
                           f"WORK_HOME={work}", f"print-{name}"], capture_output=True, text=True)
    prefix = f"{name}: "
    lines = [line for line in done.stdout.splitlines() if line.startswith(prefix)]
    if done.returncode or len(lines) != 1:
        raise StaError(f"the flow does not give {name}: {done.stderr.strip() or done.stdout.strip()}")
    values = lines[0][len(prefix):].split()
    if not values or any(not Path(value).is_file() for value in values):
        raise StaError(f"{name} is empty or names a missing file: {' '.join(values)}")
    return values


def synthesise(flow_home, work, cores):
    env = {**os.environ, "TMPDIR": "/tmp"}
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={cores}", "synth"], work / "synth.log", env=env)
    netlist = work / "results" / "asap7" / NICKNAME / "base" / "1_2_yosys.v"
    if not netlist.is_file():
        raise StaError(f"synthesis left no netlist at {netlist}")
    check_logs(work / "logs" / "asap7" / NICKNAME / "base")
    return netlist


def check_logs(folder):
    logs = sorted(Path(folder).glob("1_*.log"))
    if not logs:
        raise StaError(f"synthesis left no logs in {folder}")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            if TOOL_MESSAGE.search(line):
                raise StaError(f"{log.name}: {line.strip()}")


def start_sta(folder, libraries, netlist, top=TOP, sdc=SDC, ideal_nets=()):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        old.unlink()
    ideal = "".join(f"set_load -subtract_pin_load 0 [get_nets {{{net}}}]\n" for net in ideal_nets)
    script = folder / "sta.tcl"
    script.write_text(SCRIPT.format(libraries=" ".join(map(str, libraries)), netlist=netlist, top=top, sdc=sdc,
                                    ideal=ideal))
    log = folder / "sta.log"
    stream = open(log, "w")
    process = subprocess.Popen(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                               cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    return process, stream, log


def finish_sta(process, stream, log):
    code = process.wait()
    stream.close()
    if code:
        raise StaError(f"sta exited with {code}, see {log}")
    for name in ("worst_setup.rpt", "worst_hold.rpt"):
        if not (log.parent / name).is_file():
            raise StaError(f"sta wrote no {name}, see {log}")
    try:
        return parse_report(log.read_text(errors="replace"))
    except StaError as error:
        raise StaError(f"{error} (log {log})") from None


def time_corners(flow_home, work, netlist):
    libraries = {corner: flow_variable(flow_home, work, f"{corner.upper()}_LIB_FILES") for corner in CORNERS}
    started = {corner: start_sta(work / "sta" / corner, libraries[corner], netlist, ideal_nets=IDEAL_NETS)
               for corner in CORNERS}
    reports = {}
    for corner, run in started.items():
        try:
            reports[corner] = finish_sta(*run)
        except StaError as error:
            raise StaError(f"{corner}: {error}") from None
    return reports


# OUTPUT
def print_figures(reports):
    clocks = reports[CORNERS[0]]["clocks"]
    for clock, name in CLOCK_FIGURES.items():
        print(f"{name} = {clocks[clock]:g}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            found = reports[corner][check]
            print(f"{check}_slack_{corner}_ps = {found['worst']:.2f}")
            print(f"{check}_failing_endpoints_{corner} = {sum(slack < 0 for _, _, slack in found['failing'])}")


def print_paths(reports, work):
    for corner in CORNERS:
        for check in ("setup", "hold"):
            found = reports[corner][check]
            print(f"\n{check} at {corner}, worst path of each group:")
            for start, end, slack in sorted(found["groups"], key=lambda path: path[2]):
                print(f"  {slack:9.2f} ps  {start} -> {end}")
            failing = by_owner(found["failing"])
            if failing:
                print(f"{check} at {corner}, failing endpoints by block:")
            for block, (count, (start, end, slack)) in failing.items():
                print(f"  {block}: {count}, worst {slack:.2f} ps, {start} -> {end}")
    print(f"\nfull reports: {work / 'sta'}/<corner>/worst_setup.rpt and worst_hold.rpt")


def main():
    parser = argparse.ArgumentParser(description="Stock synthesis of the slice's logic and OpenSTA at the slow and fast corners")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="flow work folder")
    parser.add_argument("--cores", type=int, default=2, help="cores for synthesis")
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        flow_home = Path(os.environ.get("FLOW_HOME", ""))
        if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
            raise StaError("FLOW_HOME does not point at OpenROAD-flow-scripts")
        netlist = synthesise(flow_home, work, args.cores)
        reports = time_corners(flow_home, work, netlist)
    except (StaError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(reports)
    print_paths(reports, work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
