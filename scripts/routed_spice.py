"""Turn a routed gate-level Verilog netlist into a SPICE subcircuit of kit standard cells."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
POWER_PINS = {"VDD": "supply", "VSS": "ground"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = re.compile(rf"^(?:({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?|1'b([01]))$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(([^()]*)\)")
DECLARATION = re.compile(r"^(input|output|inout|wire)\b\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", re.S)


class NetlistError(Exception):
    pass


# KIT CELLS

def read_cells(path):
    """Pins of every subcircuit in the library, and whether it holds any device."""
    cells, name = {}, None
    lines = Path(path).read_text().splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": [word for word in words[2:] if "=" not in word], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword == "+":
            raise NetlistError(f"continued line in {name} of {path}")
        elif name is not None and not keyword.startswith("."):
            cells[name]["devices"] += 1
    if not cells:
        raise NetlistError(f"no subcircuit in {path}")
    return cells


# VERILOG

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def bits(name, msb, lsb):
    if msb is None:
        return [name]
    step = -1 if int(msb) >= int(lsb) else 1
    return [f"{name}[{index}]" for index in range(int(msb), int(lsb) + step, step)]


def net_name(text):
    """Canonical name of one connection, or None for an open pin."""
    text = text.strip()
    if not text:
        return None
    match = NET.match(text)
    if not match:
        raise NetlistError(f"unsupported connection '{text}'")
    name, index, constant = match.groups()
    if constant is not None:
        return f"1'b{constant}"
    name = name[1:] if name.startswith("\\") else name
    return f"{name}[{index}]" if index is not None else name


def read_netlist(path):
    text = strip_comments(Path(path).read_text())
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"{path} must hold exactly one module, found {len(modules)}")
    name, header, body = modules[0]
    order = [word.strip() for word in header.split(",") if word.strip()]

    directions, instances = {}, []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, msb, lsb, names = declaration.groups()
            for port in (word.strip() for word in names.split(",")):
                if kind != "wire":
                    directions[port] = (kind, bits(port, msb, lsb))
            continue
        if statement.startswith("assign"):
            raise NetlistError(f"assign statements are not supported: '{statement}'")
        instance = INSTANCE.match(statement)
        if not instance:
            raise NetlistError(f"unreadable statement '{statement[:80]}'")
        cell, label, pins = instance.groups()
        connections = {pin: net_name(net) for pin, net in CONNECTION.findall(pins)}
        leftover = CONNECTION.sub("", pins).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"unreadable pins of {label}: '{leftover[:80]}'")
        instances.append((label.lstrip("\\"), cell, connections))

    missing = [port for port in order if port not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    ports = [bit for port in order for bit in directions[port][1]]
    if not instances:
        raise NetlistError(f"{path} holds no instance")
    return name, ports, instances


# SPICE

def node(name):
    """SPICE node for a Verilog net: bus bits as name_index, other characters as underscores."""
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^\w]", "_", name)


def subcircuit(netlist, cells, name, supply, ground, source):
    module, ports, instances = netlist
    rails = {"supply": supply, "ground": ground, "1'b1": supply, "1'b0": ground}
    nodes = {}

    def spice_node(net):
        if net in rails:
            return rails[net]
        spice = node(net)
        if nodes.setdefault(spice, net) != net:
            raise NetlistError(f"nets {nodes[spice]} and {net} both become node {spice}")
        if spice in (supply, ground):
            raise NetlistError(f"net {net} clashes with the supply nodes")
        return spice

    header = [spice_node(port) for port in ports] + [supply, ground]
    lines = [f"* Generated by scripts/routed_spice.py from the routed netlist of {module} ({source}), not edited by hand",
             f".subckt {name} {' '.join(header)}"]
    labels = set()
    for label, cell, connections in sorted(instances, key=lambda instance: instance[0]):
        if cell not in cells:
            raise NetlistError(f"{label} is a {cell}, which the kit library does not hold")
        pins = cells[cell]["pins"]
        unknown = [pin for pin in connections if pin not in pins]
        if unknown:
            raise NetlistError(f"{label} ({cell}) has no pin {', '.join(unknown)}")
        if not cells[cell]["devices"]:
            if any(connections.values()):
                raise NetlistError(f"{label} ({cell}) holds no device but is connected")
            continue
        spice_label = "x" + node(label)
        if spice_label in labels:
            raise NetlistError(f"two instances become {spice_label}")
        labels.add(spice_label)
        terminals = []
        for pin in pins:
            if pin.upper() in POWER_PINS:
                terminals.append(rails[POWER_PINS[pin.upper()]])
            elif connections.get(pin) is None:
                terminals.append(spice_node(f"open_{label}_{pin}"))
            else:
                terminals.append(spice_node(connections[pin]))
        lines.append(f"{spice_label} {' '.join(terminals)} {cell}")
    if not labels:
        raise NetlistError("no instance holds a device")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="routed Verilog netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", default=os.path.expandvars(KIT_CELLS), help="kit standard-cell SPICE library")
    parser.add_argument("--name", default="ug_seq_routed", help="name of the subcircuit")
    parser.add_argument("--supply", default="vdd_seq", help="supply port")
    parser.add_argument("--ground", default="vss", help="ground port")
    parser.add_argument("--source", default="flow/run.sh", help="what wrote the netlist, for the first line")
    args = parser.parse_args(argv)
    try:
        text = subcircuit(read_netlist(args.netlist), read_cells(args.cells), args.name, args.supply, args.ground, args.source)
    except (NetlistError, OSError) as error:
        print(f"routed_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
