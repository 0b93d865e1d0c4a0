#!/usr/bin/env python3
# ============================================================================
# metered_top.py : top level with an ammeter in each block's pins
# ============================================================================
"""Copy the top subcircuit with a 0 V meter between each block and its nets."""

import argparse
import sys
from pathlib import Path

METERED = ("VBAT", "VDDL", "VSW", "VC")


def logical_lines(text):
    """Join continuation lines, keeping comments as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def metered(text, top, name):
    """Return the top subcircuit renamed, with meters, and the meter list."""
    output = []
    meters = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and words[1] == top:
            inside = True
            output.append(" ".join([".subckt", name] + words[2:]))
            continue
        if inside and key == ".ends":
            inside = False
            output += ["", "* meters"] + [
                f"vm_{net.lower()}_{instance} {net} {net}_{instance} 0"
                for instance, net in meters
            ]
            output.append(f".ends {name}")
            continue
        if inside and key.startswith("x"):
            instance = words[0][1:].lower()
            nodes, master = words[1:-1], words[-1]
            for index, node in enumerate(nodes):
                if node in METERED:
                    nodes[index] = f"{node}_{instance}"
                    meters.append((instance, node))
            line = " ".join([words[0]] + nodes + [master])
        if inside:
            output.append(line)
    if not meters:
        raise SystemExit(f"metered_top: no subcircuit {top} with block pins")
    return "\n".join(output) + "\n", meters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="top-level SPICE file")
    parser.add_argument("output", help="metered copy to write")
    parser.add_argument("--top", default="cliresa")
    parser.add_argument("--name", default="cliresa_metered")
    parser.add_argument("--saves", help="file of .save lines for the meters")
    parser.add_argument("--instance", default="xdut",
                        help="instance name of the top in the decks")
    args = parser.parse_args(argv)

    text, meters = metered(Path(args.netlist).read_text(), args.top, args.name)
    header = (f"* Generated from {Path(args.netlist).name} by scripts/metered_top.py, "
              "do not edit\n")
    Path(args.output).write_text(header + text)
    if args.saves:
        lines = [f".save i(v.{args.instance}.vm_{net.lower()}_{instance})"
                 for instance, net in meters]
        Path(args.saves).write_text(header + "\n".join(lines) + "\n")
    print(f"metered_top: {len(meters)} meters", file=sys.stderr)


if __name__ == "__main__":
    main()
