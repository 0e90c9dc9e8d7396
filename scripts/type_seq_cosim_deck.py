#!/usr/bin/env python3
# ============================================================================
# type_seq_cosim_deck.py   Cosimulation deck of the sequencer typed out
# ============================================================================
"""Write benches/seq_cosim.sp, three sequences through the sequencer's d_cosim
view at tt with a stand-in comparator, and the output bits that the deck
expects from the exact MAC arithmetic.

Between them the three sequences set every activation bit, every result bit
and every DAC bit both high and low, and take both levels of abits, wsum and
wsigned.
"""

import argparse

from type_seq_cosim import continued

PERIOD_NS = 20
FIRST_EDGE_NS = 10
CHECK_NS = 12
SLOT = 22

# Weights of the four columns, row r in bit r. Column 1 has rows 4 and 11 at 0.
WEIGHTS = [0xFFFF, 0xF7EF, 0xFFFF, 0xFFFF]


class Sequence:
    """One sequence: the rising clock edge that takes start, the inputs, and
    the planes of activation bits 0 to 3 (bit r of a plane is row r's)."""

    def __init__(self, start_edge, abits, wsum, wsigned, planes):
        self.start_edge = start_edge
        self.abits = abits
        self.wsum = wsum
        self.wsigned = wsigned
        self.planes = planes

    @property
    def width(self):
        return self.abits + 1

    @property
    def done_edge(self):
        return self.start_edge + SLOT * self.width


SEQUENCES = [
    Sequence(3, 3, 0, 0, [0x64AD, 0x63D0, 0xDFE6, 0x0000]),
    Sequence(93, 3, 0, 0, [0x7740, 0xFA5D, 0x4E15, 0xFFFF]),
    Sequence(183, 0, 1, 1, [0x99F7, 0x1D23, 0x207B, 0x7C79]),
]

# inputs of each sequence are applied this long after the previous start edge
CHANGE_NS = 30


def edge_ns(edge):
    return FIRST_EDGE_NS + PERIOD_NS * edge


def mac(plane, column):
    return bin(plane & WEIGHTS[column]).count("1")


def column_results(sequence):
    results = []
    for column in range(4):
        value = 0
        for bit in range(sequence.width - 1, -1, -1):
            value = 2 * value + mac(sequence.planes[bit], column)
        results.append(value)
    return results


def result_word(sequence):
    results = column_results(sequence)
    if not sequence.wsum:
        return sum(value << (8 * column) for column, value in enumerate(results))
    total = results[0] + 2 * results[1] + 4 * results[2] + (-8 if sequence.wsigned else 8) * results[3]
    return total & (0xFFFF if sequence.wsigned else 0xFFF)


def sar_words(value):
    words, code = [], 0
    for bit in range(4, -1, -1):
        word = code | ((1 << bit) - 1)
        words.append(word)
        if value > word + 0.5:
            code |= 1 << bit
    return words


def checks():
    """(bus, time in ns, expected word) for every check of the deck."""
    rows, sel, dac, result, done = [], [], [], [], []
    for sequence in SEQUENCES:
        first = sequence.start_edge
        for slot in range(sequence.width):
            plane = sequence.planes[sequence.width - 1 - slot]
            rows.append((edge_ns(first + SLOT * slot + 1) + CHECK_NS, plane))
            for column in range(4):
                sel.append((edge_ns(first + SLOT * slot + 4 + 5 * column) + CHECK_NS, 1 << column))
        words = sar_words(mac(sequence.planes[sequence.abits], 0))
        for trial, word in enumerate(words):
            dac.append((edge_ns(first + 2 + trial) + CHECK_NS, word))
        done.append((edge_ns(first + 10) + CHECK_NS, 0))
        end = edge_ns(sequence.done_edge) + CHECK_NS
        rows.append((end, 0))
        sel.append((end, 1))
        dac.append((end, 0))
        result.append((end, result_word(sequence)))
        done.append((end, 1))
    return [
        ("rows", 16, rows),
        ("sel", 4, sel),
        ("dac", 5, dac),
        ("result", 32, result),
        ("done", 1, done),
    ]


def level(name):
    return f"(1 + tanh(40 * (v({name}) / {{vdd}} - 0.5))) / 2"


def source(name, values, times_ns):
    points = [f"0 {{{values[0]}*vdd}}"]
    previous = values[0]
    for value, time in zip(values[1:], times_ns):
        points.append(f"{time}n {{{previous}*vdd}} {time + 0.2:g}n {{{value}*vdd}}")
        previous = value
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def deck():
    rule = "* " + "=" * 76
    change_ns = [edge_ns(sequence.start_edge) + CHANGE_NS for sequence in SEQUENCES[:-1]]
    stop_ns = edge_ns(SEQUENCES[-1].done_edge) + PERIOD_NS

    lines = [
        "Rocmac sequencer cosimulation: every port bit of the d_cosim view at tt",
        rule,
        "* seq_cosim.sp   Sequencer ports through ngspice and Icarus",
        rule,
        "",
        "* Typed out by scripts/type_seq_cosim_deck.py, which also computes the",
        "* expected words from the exact MAC arithmetic.",
        "",
        "* The clock runs at 50 MHz to keep the transient short. The logic has no",
        "* timing in Icarus beyond the view's 300 ps, and the kit inverters",
        "* settle within a few hundred ps.",
        "",
        ".include cells/seq_ctrl_cosim.spice",
        "",
        "* ngspice reads a node named after a parameter (vdd) as that parameter",
        "* where it stands past about the hundredth node of an instance, so the",
        "* supply node has another name.",
        "vsupply supply 0 {vdd}",
        "",
        "* clock, reset and start",
        "* rst_n starts high and falls after time zero, so that the cosimulated",
        "* logic sees the edge, and stays low across the rising edges at 10 and 30 ns.",
        f"vclk   clk_s   0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n 50p 50p {PERIOD_NS / 2 - 0.05:g}n {PERIOD_NS}n)",
        "rclk   clk_s   clk   500",
        "vrst   rst_n   0 pwl(0 {vdd} 2n {vdd} 2.2n 0 45n 0 45.2n {vdd})",
    ]
    points = ["0 0"]
    for sequence in SEQUENCES:
        rise = edge_ns(sequence.start_edge - 1) + 5
        fall = edge_ns(sequence.start_edge) + 5
        points.append(f"{rise}n 0 {rise + 0.2:g}n {{vdd}} {fall}n {{vdd}} {fall + 0.2:g}n 0")
    lines += continued("vstart start 0 pwl(", points)
    lines[-1] += " )"

    lines += ["", "* inputs of each sequence, applied during the one before"]
    lines.append(source("abits1", [s.abits >> 1 for s in SEQUENCES], change_ns))
    lines.append(source("abits0", [s.abits & 1 for s in SEQUENCES], change_ns))
    lines.append(source("wsum", [s.wsum for s in SEQUENCES], change_ns))
    lines.append(source("wsigned", [s.wsigned for s in SEQUENCES], change_ns))
    for row in range(15, -1, -1):
        for bit in range(3, -1, -1):
            values = [(s.planes[bit] >> row) & 1 for s in SEQUENCES]
            lines.append(source(f"act{4 * row + bit}", values, change_ns))

    lines += [
        "",
        "* stand-in comparator",
        "* Each column's MAC is counted from the rows on its own weights, the",
        "* selected columns' MAC is compared with the DAC word plus half a unit, and",
        "* cmp follows at once. The word and the rows change only after a rising",
        "* edge, so cmp is steady at the next one.",
    ]
    for column, weights in enumerate(WEIGHTS):
        terms = [level(f"rows{row}") for row in range(16) if (weights >> row) & 1]
        lines += continued(f"bcolumn{column} column{column} 0 v =", [" + ".join(terms[:1])]
                           + [f"+ {term}" for term in terms[1:]])
    terms = [f"{level(f'sel{column}')} * v(column{column})" for column in range(4)]
    lines += continued("bmac mac 0 v =", [terms[0]] + [f"+ {term}" for term in terms[1:]])
    terms = [f"{1 << bit} * {level(f'dac{bit}')}" for bit in range(5)]
    lines += continued("bword word 0 v =", [terms[0]] + [f"+ {term}" for term in terms[1:]])
    lines += [
        "bcmp cmp_s 0 v = {vdd} * (1 + tanh(20 * (v(mac) - v(word) - 0.5))) / 2",
        "rcmp cmp_s cmp 500",
        "",
        "* sequencer",
    ]
    pins = (["clk", "rst_n", "start", "cmp"] + [f"act{n}" for n in range(63, -1, -1)]
            + ["abits1", "abits0", "wsum", "wsigned"] + [f"rows{n}" for n in range(15, -1, -1)]
            + [f"dac{n}" for n in range(4, -1, -1)] + [f"sel{n}" for n in range(3, -1, -1)]
            + [f"result{n}" for n in range(31, -1, -1)] + ["done", "supply", "0", "seq_ctrl"])
    lines += continued("xseq", pins)

    outputs = ([f"rows{n}" for n in range(15, -1, -1)] + [f"dac{n}" for n in range(4, -1, -1)]
               + [f"sel{n}" for n in range(3, -1, -1)] + [f"result{n}" for n in range(31, -1, -1)]
               + ["done"])
    lines += ["", ".control"]
    lines += continued("save", ["v(supply)"] + [f"v({name})" for name in outputs])
    lines += [
        f"tran 1n {stop_ns}n",
        "meas tran level find v(supply) at=5n",
        "let half = level / 2",
        "let bit_errors = 0",
    ]
    for bus, width, entries in checks():
        names = [f"{bus}{n}" for n in range(width - 1, -1, -1)] if width > 1 else [bus]
        lines += ["", f"* {bus}"]
        lines += continued(f"compose {bus}_times values", [f"{time}n" for time, _ in entries])
        lines += continued(f"compose {bus}_words values", [str(word) for _, word in entries])
        lines += [
            "let check = 0",
            f"while check < length({bus}_times)",
            f"  let tcheck = {bus}_times[check]",
            f"  let expected = {bus}_words[check]",
            f"  let weight = {1 << (width - 1)}",
        ]
        lines += continued("  foreach name", names)
        lines += [
            "    meas tran level find v($name) at=$&tcheck",
            "    let wanted = floor(expected / weight) - 2 * floor(expected / (2 * weight))",
            "    if (level gt half) ne wanted",
            "      let bit_errors = bit_errors + 1",
            "      echo bit error: $name at $&tcheck",
            "    end",
            "    let weight = weight / 2",
            "  end",
            "  let check = check + 1",
            "end",
        ]
    lines += [
        "",
        "print bit_errors",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="deck to write")
    options = parser.parse_args()
    with open(options.output, "w") as output:
        output.write(deck())


if __name__ == "__main__":
    main()
