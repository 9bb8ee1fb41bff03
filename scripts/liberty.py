import os
import re
from pathlib import Path

import numpy as np

from run_folder import BenchError

LIBRARY = "asap7sc7p5t_SEQ_LVT_{process}_nldm_220123.lib"
PROCESSES = {"tt": "TT", "ss": "SS", "ff": "FF"}
SLEW_SPAN = 0.8  # the kit's transitions run from 10% to 90% of the swing


def library_path(process):
    if process not in PROCESSES:
        raise BenchError(f"no sequential Liberty of the kit for process {process!r}")
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME is not set, so the kit's Liberty cannot be found")
    path = Path(home) / "platforms" / "asap7" / "lib" / "NLDM" / LIBRARY.format(process=PROCESSES[process])
    if not path.is_file():
        raise BenchError(f"the kit's Liberty {path} does not exist")
    return path


# GROUPS

def group(text, kind, name, start=0):
    pattern = re.compile(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{")
    match = pattern.search(text, start)
    if not match:
        raise BenchError(f"Liberty has no {kind} ({name})")
    return text[match.end():closing(text, match.end())]


def closing(text, start):
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index
    raise BenchError("Liberty ends inside a group")


def timing_groups(pin_text):
    found = []
    for match in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin_text):
        found.append(pin_text[match.end():closing(pin_text, match.end())])
    return found


def attribute(text, name):
    match = re.search(rf"(?m)^\s*{name}\s*:\s*\"?([A-Za-z0-9_]+)\"?\s*;", text)
    return match.group(1) if match else None


def numbers(text, name):
    match = re.search(rf"\b{name}\s*\(([^)]*)\)", text)
    if not match:
        raise BenchError(f"Liberty table lacks {name}")
    rows = re.findall(r"\"([^\"]*)\"", match.group(1))
    try:
        return [[float(value) for value in row.split(",")] for row in rows]
    except ValueError:
        raise BenchError(f"Liberty {name} holds a value that is not a number") from None


# TABLES

def table(text, cell, pin, related, timing_type, name):
    pin_text = group(group(text, "cell", cell), "pin", pin)
    chosen = [body for body in timing_groups(pin_text)
              if attribute(body, "related_pin") == related and attribute(body, "timing_type") == timing_type]
    if len(chosen) != 1:
        raise BenchError(f"{cell}/{pin} has {len(chosen)} {timing_type} arcs from {related}, not one")
    body = table_body(chosen[0], name)
    first = numbers(body, "index_1")
    second = numbers(body, "index_2")
    values = numbers(body, "values")
    if len(first) != 1 or len(second) != 1:
        raise BenchError(f"{cell}/{pin} {name}: an index is not one list")
    if len(values) != len(first[0]) or any(len(row) != len(second[0]) for row in values):
        raise BenchError(f"{cell}/{pin} {name}: the values do not fill indices of {len(first[0])} and "
                         f"{len(second[0])}")
    grid = np.array(values)
    return np.array(first[0]), np.array(second[0]), grid


def table_body(timing_text, name):
    match = re.search(rf"\b{name}\s*\([^)]*\)\s*\{{", timing_text)
    if not match:
        raise BenchError(f"Liberty timing group lacks {name}")
    return timing_text[match.end():closing(timing_text, match.end())]


def lookup(found, first, second):
    index_1, index_2, grid = found
    if not (index_1[0] <= first <= index_1[-1] and index_2[0] <= second <= index_2[-1]):
        raise BenchError(f"({first}, {second}) lies outside the Liberty table")
    along = np.array([np.interp(second, index_2, row) for row in grid])
    return float(np.interp(first, index_1, along))


# KIT FLOP
# The logic launches the comparator's levels from falling-edge flops and captures dec in one.

FLOP = "DFFLQNx1_ASAP7_75t_L"


def flop_timing(text, clock_slew_ps, load_ff, data_slew_ps):
    arcs = {name: table(text, FLOP, "QN", "CLK", "falling_edge", name)
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    checks = [table(text, FLOP, "D", "CLK", "setup_falling", name) for name in ("rise_constraint", "fall_constraint")]
    at = {name: lookup(found, clock_slew_ps, load_ff) for name, found in arcs.items()}
    return {"clock_to_q_ps": max(at["cell_rise"], at["cell_fall"]),
            "level_edge_ps": max(at["rise_transition"], at["fall_transition"]) / SLEW_SPAN,
            "setup_ps": max(lookup(found, data_slew_ps, clock_slew_ps) for found in checks)}
