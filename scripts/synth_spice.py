#!/usr/bin/env python3
# ==============================================================================
# synth_spice.py    gate-level Verilog to a SPICE netlist of kit cells
# ==============================================================================
"""Write a .subckt from a flat Yosys netlist of sky130_fd_sc_hd cells.

Bus bits become flat node names (dac[3] is dac3). Every cell's VPWR and VPB go
to the positive supply port and VGND and VNB to the ground port. Pin order of
each cell is read from the kit's own SPICE library.
"""

import argparse
import re
import sys
from pathlib import Path

CELL_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "positive", "VPB": "positive", "VGND": "ground", "VNB": "ground"}

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
BIT = rf"{IDENT}(?:\s*\[\d+\])?"


# ------------------------------------------------------------------------------
# Kit cell pin orders
# ------------------------------------------------------------------------------
def read_cell_pins(library):
    pins = {}
    for line in Path(library).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


# ------------------------------------------------------------------------------
# Verilog netlist
# ------------------------------------------------------------------------------
def node_name(reference):
    """Map one Verilog bit reference to a SPICE node name."""
    reference = reference.strip()
    if re.fullmatch(r"\d+'[bh][01]", reference):
        raise ValueError(f"constant {reference} left in the netlist; map it to a tie cell")
    match = re.fullmatch(rf"({IDENT})\s*\[(\d+)\]", reference)
    if match:
        base, index = match.group(1), match.group(2)
    elif re.fullmatch(IDENT, reference):
        base, index = reference, ""
    else:
        raise ValueError(f"unsupported connection '{reference}'")
    base = base.lstrip("\\")
    name = re.sub(r"[^A-Za-z0-9_]", "_", base) + index
    return name


def parse_netlist(text, top):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    module = re.search(rf"\bmodule\s+{top}\s*\((.*?)\)\s*;(.*?)\bendmodule", text, flags=re.S)
    if not module:
        raise ValueError(f"module {top} not found")
    port_names = [p.strip() for p in module.group(1).split(",") if p.strip()]
    body = module.group(2)

    widths = {}
    directions = {}
    for match in re.finditer(rf"\b(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?({IDENT})\s*;", body):
        direction, msb, lsb, name = match.groups()
        directions[name] = direction
        widths[name] = (int(msb), int(lsb)) if msb is not None else None

    ports = []
    for name in port_names:
        if name not in directions:
            raise ValueError(f"port {name} has no direction")
        if widths[name] is None:
            ports.append(node_name(name))
        else:
            msb, lsb = widths[name]
            step = -1 if msb >= lsb else 1
            ports += [node_name(f"{name}[{i}]") for i in range(msb, lsb + step, step)]

    aliases = {}
    for match in re.finditer(r"\bassign\s+(.*?)\s*=\s*(.*?)\s*;", body, flags=re.S):
        left, right = node_name(match.group(1)), node_name(match.group(2))
        if left in ports and right in ports:
            raise ValueError(f"ports {left} and {right} are shorted; insert a buffer")
        if left in ports:
            aliases[right] = left
        else:
            aliases[left] = right

    instances = []
    pattern = rf"\b({CELL_PREFIX}\w+)\s+({IDENT})\s*\((.*?)\)\s*;"
    for match in re.finditer(pattern, body, flags=re.S):
        cell, name, connections = match.groups()
        pins = {}
        for pin in re.finditer(r"\.(\w+)\s*\(\s*(.*?)\s*\)", connections, flags=re.S):
            if pin.group(2) == "":
                continue
            pins[pin.group(1)] = node_name(pin.group(2))
        instances.append((cell, node_name(name), pins))

    leftover = re.sub(pattern, "", body, flags=re.S)
    leftover = re.sub(r"\b(input|output|inout|wire)\b[^;]*;", "", leftover)
    leftover = re.sub(r"\bassign\b[^;]*;", "", leftover)
    if leftover.strip():
        raise ValueError(f"unrecognised netlist text: {leftover.strip()[:80]}")

    return ports, aliases, instances


def resolve(node, aliases):
    seen = set()
    while node in aliases and node not in seen:
        seen.add(node)
        node = aliases[node]
    return node


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------
def write_spice(top, ports, aliases, instances, cell_pins, positive, ground, source):
    lines = [
        "* " + "=" * 78,
        f"* {top}.spice    synthesised controller as sky130_fd_sc_hd cells",
        "* " + "=" * 78,
        f"* Written by scripts/synth_spice.py from {source}; the deck must include",
        "* the kit's sky130_fd_sc_hd.spice.",
        "",
    ]
    header = f".subckt {top} " + " ".join(ports + [positive, ground])
    lines += wrap(header)

    counts = {}
    for cell, name, pins in instances:
        if cell not in cell_pins:
            raise ValueError(f"cell {cell} is not in the kit's SPICE library")
        nodes = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(positive if SUPPLY_PINS[pin] == "positive" else ground)
            elif pin in pins:
                nodes.append(resolve(pins[pin], aliases))
            else:
                raise ValueError(f"{name} ({cell}) leaves pin {pin} open")
        lines += wrap(f"X{name} " + " ".join(nodes) + f" {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", counts


def wrap(line, width=100):
    words = line.split()
    out, current = [], words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current += " " + word
    out.append(current)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="flat gate-level Verilog from Yosys")
    parser.add_argument("library", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("output", help="SPICE netlist to write")
    parser.add_argument("--top", default="alars_sar_ctrl")
    parser.add_argument("--positive", default="vccd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args()

    try:
        ports, aliases, instances = parse_netlist(Path(args.netlist).read_text(), args.top)
        if not instances:
            raise ValueError("no kit cells found")
        text, counts = write_spice(args.top, ports, aliases, instances, read_cell_pins(args.library),
                                   args.positive, args.ground, Path(args.netlist).name)
    except (OSError, ValueError) as error:
        print(f"synth_spice: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    print(f"cells = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
