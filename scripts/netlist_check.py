import re
import sys

from run_folder import ROOT, BenchError, standin_names

IP_BLOCKS = ["ser8to4", "tx_dcc", "tx_phase_buffer", "tx_mux4", "tx_predriver", "tx_leg", "pad_esd",
             "rx_dqs_buffer", "rx_delay_line", "rx_slicer", "rx_vref", "rx_deser2", "comparator",
             "zq_bridge", "duty_detector"]
PASSIVE_BLOCKS = ["pad_esd", "rx_vref"]  # capacitors and resistors only
BEHAVIOURAL = re.compile(r"^\s*[abefghostw]\w*\s", re.I)
LEVEL_DECKS = ["circuits/tx_driver.sp", "circuits/zq_replica.sp"]


def subcircuits(text):
    return {match[1].lower(): match[2] for match in
            re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text)}


def check_transistors(folder, blocks, decks=()):
    """Every block comes from the netlist as FinFETs or kit cells, with no behavioural element in it."""
    bodies = subcircuits((folder / "cells.spice").read_text())
    used = set(standin_names())
    for block in blocks:
        if block in used:
            print(f"stand-in in place of {block}: not a sign-off run", file=sys.stderr)
            continue
        body = bodies.get(block.lower())
        if body is None:
            raise BenchError(f"{block} is not in $SIGNOFF_NETLIST")
        lines = [line for line in body.split("\n") if line.strip() and not line.lstrip().startswith("*")]
        if bad := [line for line in lines if BEHAVIOURAL.match(line)]:
            raise BenchError(f"{block} holds a behavioural element: {bad[0].strip()}")
        if block not in PASSIVE_BLOCKS and not any(re.match(r"\s*[nx]", line, re.I) for line in lines):
            raise BenchError(f"{block} holds no transistor")
    for deck in [*LEVEL_DECKS, *decks]:
        defined = re.findall(r"(?im)^\.subckt\s+(\S+)", (ROOT / deck).read_text())
        if clash := [name for name in defined if name.lower() in IP_BLOCKS]:
            raise BenchError(f"{deck} defines {clash[0]} itself")
