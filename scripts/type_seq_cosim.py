#!/usr/bin/env python3
# ============================================================================
# type_seq_cosim.py   Cosimulation view of the sequencer typed out as SPICE
# ============================================================================
"""Write cells/seq_ctrl_cosim.spice, the sequencer cosimulated in Icarus behind
kit inverters, with the Liberty pin loads of its synthesised netlist.

The subcircuit's pins follow the kit-cell netlist of seq_ctrl (ports in order,
bit by bit with the most significant bit first), so either view can stand in
for the other. The d_cosim device follows rtl/seq_ctrl_cosim.sv, whose ports
are at most 32 bits wide.
"""

import argparse
import json
import re
import sys

RECEIVER = "sky130_fd_sc_hd__inv_1"
DRIVER = "sky130_fd_sc_hd__inv_2"

# pins of the subcircuit, as the kit-cell netlist names them
INPUTS = ["clk", "rst_n", "start", "cmp"] + [f"act{n}" for n in range(63, -1, -1)] \
    + ["abits1", "abits0", "wsum", "wsigned"]
OUTPUTS = [f"rows{n}" for n in range(15, -1, -1)] + [f"dac{n}" for n in range(4, -1, -1)] \
    + [f"sel{n}" for n in range(3, -1, -1)] + [f"result{n}" for n in range(31, -1, -1)] + ["done"]

# Inputs in the order of the wrapper's ports. act_bitK[r] is act[r][K], which
# the flat netlist calls act(4r+K).
COSIM_INPUTS = ["clk", "rst_n", "start", "cmp"] \
    + [f"act{4 * row + bit}" for bit in range(3, -1, -1) for row in range(15, -1, -1)] \
    + ["abits1", "abits0", "wsum", "wsigned"]

CELL = re.compile(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)')
PIN = re.compile(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)')
CAPACITANCE = re.compile(r"^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;")


def pin_capacitances(path):
    """Capacitance in pF of every pin that the Liberty file gives one, by cell."""
    table = {}
    cell = pin = None
    with open(path) as library:
        for line in library:
            match = CELL.match(line)
            if match:
                cell, pin = match.group(1), None
                table[cell] = {}
                continue
            match = PIN.match(line)
            if match and cell:
                pin = match.group(1)
                continue
            match = CAPACITANCE.match(line)
            if match and cell and pin and pin not in table[cell]:
                table[cell][pin] = float(match.group(1))
    return table


def port_loads(module, capacitances):
    """Summed input-pin capacitance in fF on each port bit, by netlist name."""
    bit_names = {}
    for name, port in module["ports"].items():
        if port["direction"] != "input":
            continue
        bits = port["bits"]
        for index, bit in enumerate(bits):
            bit_names[bit] = f"{name}{index}" if len(bits) > 1 else name
    loads = {name: 0.0 for name in bit_names.values()}
    for cell in module["cells"].values():
        kind = cell["type"]
        if kind not in capacitances:
            sys.exit(f"{kind} is not in the Liberty file")
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) != "input":
                continue
            for bit in bits:
                if bit in bit_names:
                    if pin not in capacitances[kind]:
                        sys.exit(f"{kind} pin {pin} has no capacitance")
                    loads[bit_names[bit]] += 1e3 * capacitances[kind][pin]
    return loads


def continued(head, words, width=100):
    """A SPICE line broken into continuation lines."""
    lines, line = [], head
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist of seq_ctrl")
    parser.add_argument("liberty", help="the kit's typical Liberty file")
    parser.add_argument("output", help="SPICE file to write")
    options = parser.parse_args()

    with open(options.netlist) as source:
        module = json.load(source)["modules"]["seq_ctrl"]
    capacitances = pin_capacitances(options.liberty)
    loads = port_loads(module, capacitances)
    if sorted(loads) != sorted(INPUTS):
        sys.exit("the netlist's inputs differ from the view's")
    receiver_ff = 1e3 * capacitances[RECEIVER]["A"]
    width = max(len(name) for name in INPUTS + OUTPUTS)

    rule = "* " + "=" * 76
    lines = [
        rule,
        "* seq_ctrl_cosim.spice   Array sequencer cosimulated in Icarus",
        rule,
        "",
        "* Typed out by scripts/type_seq_cosim.py from the synthesised netlist.",
        "",
    ]
    lines += continued(".subckt seq_ctrl", INPUTS + OUTPUTS + ["vdd", "vss"])

    lines += ["", "* input receivers"]
    for name in INPUTS:
        lines.append(f"xrx_{name:<{width}} {name:<{width}} vss vss vdd vdd {name + '_n':<{width + 2}} {RECEIVER}")

    lines += [
        "",
        "* rest of the gate-level fan-out",
        "* Liberty pin loads of the synthesised netlist, less the receiver's own gate.",
        "* clk carries every flip-flop's clock pin, because that netlist has no clock tree.",
    ]
    for name in INPUTS:
        load = round(loads[name] - receiver_ff)
        if load > 0:
            lines.append(f"cfan_{name:<{width}} {name:<{width}} vss {load}f")

    lines += [
        "",
        "* logic",
        "* The receivers invert, so the model reads their outputs inverted back.",
    ]
    lines += continued("ain", ["["] + [f"{name}_n" for name in COSIM_INPUTS] + ["]"]
                       + ["["] + [f"{name}_d" for name in COSIM_INPUTS] + ["]", "seq_ctrl_in"])
    lines += continued("alogic", ["["] + [f"~{name}_d" for name in COSIM_INPUTS] + ["]"]
                       + ["["] + [f"{name}_d" for name in OUTPUTS] + ["]", "seq_ctrl_logic"])
    lines += continued("aout", ["["] + [f"{name}_d" for name in OUTPUTS] + ["]"]
                       + ["["] + [f"{name}_a" for name in OUTPUTS] + ["]", "seq_ctrl_out"])

    lines += [
        "",
        "* One threshold and no unknown band, because a clock passing through x",
        "* would give the model two rising edges.",
        ".model seq_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        ".model seq_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p",
        "",
        "* signoff substitutes $ROOT and links the model into each run folder, so the",
        "* view runs only under signoff. The 300 ps delay stands for clock to Q.",
        '.model seq_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_ctrl_cosim.vvp"] delay=300p',
        "",
        "* output drivers",
    ]
    for name in OUTPUTS:
        lines.append(f"xbuf_{name + 'a':<{width + 1}} {name + '_a':<{width + 2}} vss vss vdd vdd "
                     f"{name + '_b':<{width + 2}} {DRIVER}")
        lines.append(f"xbuf_{name + 'b':<{width + 1}} {name + '_b':<{width + 2}} vss vss vdd vdd "
                     f"{name:<{width + 2}} {DRIVER}")
    lines += ["", ".ends seq_ctrl", ""]

    with open(options.output, "w") as output:
        output.write("\n".join(lines))


if __name__ == "__main__":
    main()
