import argparse
import json
import os
import re
import sys

TOP = "ser8to4"
INPUTS = ["clk_word", "clk_ser", "rst_n", "deemph"] + [f"word{index}" for index in range(8)]
PORTS = (INPUTS
         + [f"d{index}" for index in range(4)]
         + [f"d_tap{index}" for index in range(4)])
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
PLAIN_NAME = re.compile(r"[a-z][a-z0-9_]*$")
AUTOMATIC_NAME = re.compile(r"n\d+$")
RESERVED_NETS = {"eq", "ne", "gt", "lt", "ge", "le", "and", "or", "not", "vdd", "vss", "gnd"}


class NetlistError(Exception):
    pass


def default_kit():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "asap7", "netlist", "asap7sc7p5t_28_L.sp")


# KIT SUBCIRCUITS
def read_kit(path):
    """Return {cell: (ports, body lines)} for every subcircuit in the kit's SPICE file."""
    if not os.path.isfile(path):
        raise NetlistError(f"kit netlist {path} not found")
    subcircuits = {}
    name = None
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            subcircuits[name] = (words[2:], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            subcircuits[name][1].append(line)
    if not subcircuits:
        raise NetlistError(f"no subcircuit in {path}")
    return subcircuits


def renamed_cells(kit, cells):
    """Kit subcircuits for ngspice: device names get an N prefix, W= is dropped."""
    wanted = []
    pending = list(cells)
    while pending:
        cell = pending.pop(0)
        if cell in wanted:
            continue
        if cell not in kit:
            raise NetlistError(f"cell {cell} is not in the kit netlist")
        wanted.append(cell)
        for line in kit[cell][1]:
            words = line.split(" $", 1)[0].split()
            if words and words[0][0] in "xX":
                pending.append(words[-1])
    text = []
    for cell in wanted:
        ports, body = kit[cell]
        text.append(f".subckt {cell} {' '.join(ports)}")
        for line in body:
            if line.startswith("*") or not line.strip():
                continue
            line = line.split(" $", 1)[0].rstrip()
            if line[0] in "mM":
                line = "N" + line
                line = re.sub(r"\s[wW]=\S+", "", line)
            text.append(line)
        text.append(f".ends {cell}")
    return "\n".join(text) + "\n"


# YOSYS NETLIST
def read_module(path):
    if not os.path.isfile(path):
        raise NetlistError(f"netlist {path} not found")
    with open(path) as handle:
        try:
            design = json.load(handle)
        except json.JSONDecodeError as error:
            raise NetlistError(f"{path} is not JSON: {error}")
    modules = design.get("modules", {})
    if TOP not in modules:
        raise NetlistError(f"{path} has no module {TOP}")
    return modules[TOP]


def port_bits(module):
    """Map each bit of the module's ports to its SPICE port name, checking the port list."""
    names = {}
    seen = []
    for port, info in module.get("ports", {}).items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            seen.append(name)
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
    if sorted(seen) != sorted(PORTS):
        raise NetlistError(f"ports {sorted(seen)} differ from {sorted(PORTS)}")
    return names


def net_names(module):
    names = port_bits(module)
    for net, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            name = net.lower() if len(bits) == 1 else f"{net.lower()}_{index}"
            plain = PLAIN_NAME.match(name) and not AUTOMATIC_NAME.match(name)
            if plain and name not in RESERVED_NETS and name not in names.values():
                names[bit] = name
    return names


def net_of(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise NetlistError(f"undriven or unknown constant bit {bit!r}")
        return CONSTANTS[bit]
    return names.get(bit, f"n{bit}")


def convert(module, kit):
    names = net_names(module)
    instances = []
    local_nets = set()
    for number, (cell_name, cell) in enumerate(sorted(module.get("cells", {}).items()), start=1):
        kind = cell["type"]
        if kind not in kit or kind.startswith("PM_"):
            raise NetlistError(f"cell {cell_name} of type {kind} is not a kit cell")
        kit_ports = kit[kind][0]
        connections = cell["connections"]
        for port in connections:
            if port not in kit_ports:
                raise NetlistError(f"cell {cell_name} ({kind}) has no port {port} in the kit")
        nets = []
        for port in kit_ports:
            if port in SUPPLIES:
                nets.append(SUPPLIES[port])
                continue
            if port not in connections:
                raise NetlistError(f"cell {cell_name} ({kind}) leaves port {port} open")
            bits = connections[port]
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}) port {port} is {len(bits)} bits wide")
            net = net_of(bits[0], names)
            nets.append(net)
            if net not in CONSTANTS.values() and net not in INPUTS:
                local_nets.add(net)
        instances.append(f"Xcell{number} {' '.join(nets)} {kind}")
    if not instances:
        raise NetlistError(f"module {TOP} has no cells")
    return instances, sorted(local_nets)


def write_spice(path, instances, local_nets):
    lines = [f".subckt {TOP} {' '.join(PORTS)} vdd vss", "", "* CELLS"]
    lines += instances
    lines += ["", "* WIRE LOAD"]
    lines += [f"C{net} {net} vss {{cwire}}" for net in local_nets]
    lines += [f".ends {TOP}", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the synthesised ser8to4 as a SPICE subcircuit of kit cells.")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--kit", default=default_kit(), help="kit standard-cell SPICE")
    parser.add_argument("--cells", help="also write the used kit cells, renamed for ngspice, to this file")
    parser.add_argument("--extra", nargs="*", default=[], help="further kit cells for --cells")
    args = parser.parse_args(argv)
    try:
        kit = read_kit(args.kit)
        module = read_module(args.json)
        instances, local_nets = convert(module, kit)
        write_spice(args.spice, instances, local_nets)
        if args.cells:
            used = sorted({line.split()[-1] for line in instances} | set(args.extra))
            with open(args.cells, "w") as handle:
                handle.write(renamed_cells(kit, used))
    except NetlistError as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
