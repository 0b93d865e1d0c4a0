#!/usr/bin/env python3
# ============================================================================
# seq_states.py : forced power-up states of the sequencer flops
# ============================================================================
"""Write the .ic and .save lines that set every flip-flop of the gate netlist."""

import argparse
import sys
from collections import namedtuple
from pathlib import Path

FLOP_CELL = "sky130_fd_sc_hd__dfrtp_1"

# dfrtp_1 pins, and its storage nodes in the kit's extracted layout
CLOCK_PIN = 0
OUTPUT_PIN = -1
SLAVE, SLAVE_BAR = "a_1108_47", "a_1283_21"
MASTER, MASTER_BAR = "a_761_289", "a_543_47"

# where the bench sees the sequencer's ports (the macro wires them by name)
INSTANCE = "xdut.xseq"
PORT_VECTORS = {"clk": "clk", "ready": "ready", "chg": "chg", "pd": "pd",
                "vddl": "vddl", "vss": "0"}

Flop = namedtuple("Flop", "instance clock output")


class NetlistError(Exception):
    pass


def vector(net, ports):
    """Saved vector name of a net of the gate netlist, seen from the bench."""
    net = net.lower()
    if net in PORT_VECTORS:
        return PORT_VECTORS[net]
    if net in ports:
        return f"xdut.{net}"
    return f"{INSTANCE}.{net}"


def read_flops(netlist):
    """Every flip-flop of the gate netlist, its clock and output as bench vectors."""
    ports, flops = set(), []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = {word.lower() for word in words[2:]}
        elif words[-1] == FLOP_CELL:
            nodes = words[1:-1]
            flops.append(Flop(words[0].lower(), vector(nodes[CLOCK_PIN], ports),
                              vector(nodes[OUTPUT_PIN], ports)))
    if not flops:
        raise NetlistError(f"{netlist}: no {FLOP_CELL}")
    return flops


def include(flops):
    lines = ["* Generated from the gate netlist by scripts/seq_states.py, do not edit", "",
             "* state (0 or 1) sets every flop, as a charge imbalance of vstore"]
    for flop in flops:
        node = f"{INSTANCE}.{flop.instance}"
        lines.append(f".ic v({node}.{SLAVE})={{state*vstore}} "
                     f"v({node}.{SLAVE_BAR})={{(1-state)*vstore}}")
        lines.append(f"+   v({node}.{MASTER})={{state*vstore}} "
                     f"v({node}.{MASTER_BAR})={{(1-state)*vstore}}")
    lines += ["", "* storage nodes, clocks and outputs"]
    for flop in flops:
        node = f"{INSTANCE}.{flop.instance}"
        lines.append(f".save v({node}.{SLAVE}) v({node}.{SLAVE_BAR})")
    for name in sorted({flop.clock for flop in flops} | {flop.output for flop in flops}):
        lines.append(f".save v({name})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate netlist of the sequencer")
    parser.add_argument("output", help="include to write")
    args = parser.parse_args(argv)
    try:
        flops = read_flops(args.netlist)
    except NetlistError as error:
        print(f"seq_states: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(include(flops))
    print(f"{Path(args.output).name}: {len(flops)} flip-flops", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
