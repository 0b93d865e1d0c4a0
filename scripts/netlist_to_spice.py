#!/usr/bin/env python3
# ============================================================================
# netlist_to_spice.py : gate-level Verilog to a SPICE subcircuit
# ============================================================================
"""Convert a flat Yosys netlist of sky130_fd_sc_hd cells into a SPICE subcircuit."""

import argparse
import os
import re
import sys

# ---------------------------------------------------------------- supplies
SUPPLY = {"VPWR": "VDDL", "VPB": "VDDL", "VGND": "VSS", "VNB": "VSS"}
CONSTANT = {"1'h0": "VSS", "1'b0": "VSS", "1'h1": "VDDL", "1'b1": "VDDL"}

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", re.S)
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.M)
MODULE = re.compile(r"^\s*module\s+(\w+)\s*\(", re.M)
DECLARATION = re.compile(r"^\s*(?:input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*([^;\s]+)\s*;", re.M)


def net_name(verilog):
    """Flatten an escaped or bus-bit Verilog name into a SPICE node name."""
    name = verilog.strip()
    if name in CONSTANT:
        return CONSTANT[name]
    name = name.lstrip("\\").strip()
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def cell_pins(library):
    """Pin order of every cell subcircuit in the kit's SPICE file."""
    pins = {}
    with open(library) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                words = line.split()
                pins[words[1]] = words[2:]
    return pins


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from Yosys")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--library", required=True, help="the kit's cell SPICE file")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order")
    arguments = parser.parse_args()

    with open(arguments.netlist) as handle:
        text = re.sub(r"/\*.*?\*/", "", handle.read(), flags=re.S)
    module = MODULE.search(text).group(1)
    pins = cell_pins(arguments.library)
    ports = arguments.ports.split()

    # the requested order must name every module port exactly once
    declared = set()
    for high, low, name in DECLARATION.findall(text):
        if high:
            bits = range(min(int(high), int(low)), max(int(high), int(low)) + 1)
            declared.update(f"{net_name(name)}_{bit}" for bit in bits)
        else:
            declared.add(net_name(name))
    signals = [port for port in ports if port not in SUPPLY.values()]
    if sorted(signals) != sorted(declared):
        sys.exit(f"--ports {sorted(signals)} do not match the module ports {sorted(declared)}")

    # instances
    lines = []
    counts = {}
    for cell, instance, body in INSTANCE.findall(text):
        if cell not in pins:
            sys.exit(f"{cell} is not in {arguments.library}")
        connected = {pin: net_name(net) for pin, net in CONNECTION.findall(body)}
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connected:
                nodes.append(connected[pin])
            else:
                sys.exit(f"{instance} ({cell}) leaves pin {pin} open")
        lines.append(f"X{net_name(instance).strip('_')} {' '.join(nodes)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    # Aliased nets become buffers, because two subcircuit ports cannot share a node
    for index, (left, right) in enumerate(ASSIGN.findall(text)):
        cell = "sky130_fd_sc_hd__buf_1"
        connected = {"A": net_name(right), "X": net_name(left)}
        nodes = [SUPPLY.get(pin) or connected[pin] for pin in pins[cell]]
        lines.append(f"Xassign{index} {' '.join(nodes)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    # transistor count from the kit's cell bodies
    devices = {}
    current = None
    with open(arguments.library) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                devices[current] = 0
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0].upper() in "XM":
                devices[current] += 1
    transistors = sum(devices[cell] * number for cell, number in counts.items())

    header = [
        f"* Generated from {os.path.basename(arguments.netlist)} by scripts/netlist_to_spice.py, do not edit",
        f"* {sum(counts.values())} cells, {transistors} transistors",
        "",
        f".subckt {module} {' '.join(ports)}",
    ]
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(header + lines + [".ends", ""]))
    print(f"{module}: {sum(counts.values())} cells, {transistors} transistors")


if __name__ == "__main__":
    main()
