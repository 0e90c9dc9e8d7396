#!/usr/bin/env python3
# ============================================================================
# netlist_to_spice.py   Yosys netlist typed out as SPICE
# ============================================================================
"""Type out a Yosys netlist of kit standard cells as one SPICE subcircuit.

The netlist is read from the JSON that Yosys writes beside its Verilog. The
subcircuit's ports are the module's, bit by bit with the most significant bit
first, followed by vdd and vss.
"""

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT = {"0": "vss", "1": "vdd"}


def kit_pins(path):
    """Pin order of every subcircuit in the kit's SPICE library."""
    pins = {}
    with open(path) as library:
        for line in library:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    return pins


def port_nets(module):
    """Port names in order, and the node of each port bit."""
    names, nodes = [], {}
    for name, port in module["ports"].items():
        if not re.fullmatch(r"[A-Za-z]\w*", name):
            sys.exit(f"port {name!r} has no plain SPICE name")
        bits = port["bits"]
        for index in reversed(range(len(bits))):
            node = f"{name}{index}" if len(bits) > 1 else name
            if bits[index] in nodes or isinstance(bits[index], str):
                sys.exit(f"port bit {node} is tied to a constant or to another port")
            nodes[bits[index]] = node
            names.append(node)
    return names, nodes


def node_of(bit, nodes):
    if isinstance(bit, str):
        if bit not in CONSTANT:
            sys.exit(f"a cell input is left at {bit!r}")
        return CONSTANT[bit]
    return nodes.get(bit, f"n{bit}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="the kit's standard-cell SPICE")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sar_ctrl")
    options = parser.parse_args()

    with open(options.netlist) as source:
        module = json.load(source)["modules"][options.top]
    pins = kit_pins(options.library)
    ports, nodes = port_nets(module)

    lines = [
        f"* {options.top} as kit cells, typed out by scripts/netlist_to_spice.py",
        f"* from {options.netlist}",
        "",
        f".subckt {options.top} {' '.join(ports)} vdd vss",
    ]
    for number, cell in enumerate(module["cells"].values()):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"{kind} is not in {options.library}")
        connections = cell["connections"]
        netlist_pins = set(connections) | set(SUPPLY)
        if netlist_pins != set(pins[kind]):
            sys.exit(f"{kind}: the netlist's pins {sorted(netlist_pins)} differ from the kit's {pins[kind]}")
        wires = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                wires.append(SUPPLY[pin])
            elif len(connections[pin]) != 1:
                sys.exit(f"{kind} pin {pin} is not one bit wide")
            else:
                wires.append(node_of(connections[pin][0], nodes))
        lines.append(f"x{number} {' '.join(wires)} {kind}")
    lines += [f".ends {options.top}", ""]

    with open(options.output, "w") as output:
        output.write("\n".join(lines))


if __name__ == "__main__":
    main()
