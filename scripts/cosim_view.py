#!/usr/bin/env python3
# ============================================================================
# cosim_view.py : co-simulated view of the sequencer for receiver benches
# ============================================================================
"""Write the d_cosim view of cliresa_seq from its gate netlist."""

import argparse
import os
import re
import sys
from pathlib import Path

from netlist_to_spice import cell_pins

INPUTS = ["clk", "pd", "pd_ack", "nreso_3", "nreso_2", "nreso_1", "nreso_0",
          "zc", "lifted", "done", "below"]
OUTPUTS = ["ready", "chg", "open", "stop", "boost", "clk_det"]
SUPPLIES = ["VDDL", "VSS"]
LOAD_CELL = "sky130_fd_sc_hd__inv_1"
DRIVER = "sky130_fd_sc_hd__buf_1"


# ---------------------------------------------------------------- gate netlist

def read_gates(path, module):
    """Ports and instances (cell, node list) of one subcircuit."""
    ports = None
    instances = []
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and words[1] == module:
            ports = words[2:]
            inside = True
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            instances.append((words[-1], words[1:-1]))
    if ports is None:
        raise SystemExit(f"cosim_view: no subcircuit {module} in {path}")
    return ports, instances


def read_pin_capacitance(path, cells):
    """Input pin capacitance in pF of each named cell, from a Liberty file."""
    text = Path(path).read_text()
    found = {}
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise SystemExit(f"cosim_view: no cell {cell} in {path}")
        end = text.find("\n    cell (", start + 1)
        body = text[start:end if end > 0 else len(text)]
        for pin, cap in re.findall(r'pin \("(\w+)"\) \{\s*capacitance : ([0-9.eE+-]+);', body):
            found[(cell, pin)] = float(cap)
    return found


def fanout_pins(instances, cell_ports, net):
    """(cell, pin) of every gate input that net drives."""
    pins = []
    for cell, nodes in instances:
        if cell not in cell_ports:
            raise SystemExit(f"cosim_view: no subcircuit for {cell}")
        pins += [(cell, pin) for pin, node in zip(cell_ports[cell], nodes) if node == net]
    return pins


# ---------------------------------------------------------------- view

def view(ports, instances, cell_ports, capacitance, library, module):
    missing = sorted(set(INPUTS + OUTPUTS + SUPPLIES) - set(ports))
    extra = sorted(set(ports) - set(INPUTS + OUTPUTS + SUPPLIES))
    if missing or extra:
        raise SystemExit(f"cosim_view: ports differ from the vectors, "
                         f"missing {missing}, unknown {extra}")

    digital_in = [f"d_{name}" for name in INPUTS]
    digital_out = [f"d_{name}" for name in OUTPUTS]
    lines = [
        "* Generated from the gate netlist by scripts/cosim_view.py, do not edit",
        "",
        f".subckt {module} {' '.join(ports)}",
        "",
        "* The boundary cells draw from a copy of VDDL that takes no current from",
        "* the rail, so VDDL carries no logic charge and the bench charges the",
        "* replayed gate netlist's instead. The copy follows VDDL when it is absent.",
        "ecells vddl_cells VSS VDDL VSS 1",
        "",
        "* input loads: a kit inverter, and a capacitor for the rest of the gate",
        "* inputs that each net drives, their pin capacitance from the kit's",
        "* typical Liberty file (a kit inverter on transistors for every input",
        "* would add about 90 devices to each receiver run)",
    ]
    unit = capacitance[(LOAD_CELL, "A")]
    for name in INPUTS:
        pins = fanout_pins(instances, cell_ports, name)
        if not pins:
            raise SystemExit(f"cosim_view: input {name} drives no gate")
        missing = [pin for pin in pins if pin not in capacitance]
        if missing:
            raise SystemExit(f"cosim_view: no Liberty capacitance for {missing[0]}")
        rest = sum(capacitance[pin] for pin in pins) - unit
        lines.append(f"xload_{name} {name} VSS VSS vddl_cells vddl_cells load_{name} "
                     f"{LOAD_CELL}")
        if rest >= 0.00005:
            lines.append(f"cload_{name} {name} VSS {rest:.4f}p")
    lines += [
        "",
        "* logic",
        f"abridge_in [{' '.join(INPUTS)}] [{' '.join(digital_in)}] cosim_in",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] cosim_logic",
        f"abridge_out [{' '.join(digital_out)}] [{' '.join(f'a_{n}' for n in OUTPUTS)}] cosim_out",
        "",
        "* output drivers",
    ]
    for name in OUTPUTS:
        lines.append(f"xdrive_{name} a_{name} VSS VSS vddl_cells vddl_cells {name} {DRIVER}")
    lines += [
        "",
        "* The logic delay stands for a flip-flop's clock to output, so the",
        "* zc-to-open path keeps about the gate netlist's delay.",
        ".model cosim_in adc_bridge(in_low={0.5*vlogic} in_high={0.5*vlogic}",
        "+ rise_delay=10p fall_delay=10p)",
        f'.model cosim_logic d_cosim(simulation="{library}" delay=300p)',
        ".model cosim_out dac_bridge(out_low=0 out_high={vlogic} t_rise=100p t_fall=100p)",
        "",
        f".ends {module}",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gates", help="gate netlist as a SPICE subcircuit")
    parser.add_argument("output", help="view to write")
    parser.add_argument("--library", required=True,
                        help="d_cosim library path as the decks name it")
    parser.add_argument("--cells", required=True, help="kit cell subcircuits (port order)")
    parser.add_argument("--liberty", required=True, help="kit Liberty file (pin capacitance)")
    parser.add_argument("--module", default="cliresa_seq")
    args = parser.parse_args(argv)

    ports, instances = read_gates(args.gates, args.module)
    cell_ports = cell_pins(args.cells)
    capacitance = read_pin_capacitance(args.liberty, {cell for cell, _ in instances}
                                       | {LOAD_CELL})
    text = view(ports, instances, cell_ports, capacitance, args.library, args.module)
    Path(args.output).write_text(text)
    print(f"{os.path.basename(args.output)}: {len(INPUTS)} input loads, "
          f"{len(OUTPUTS)} drivers", file=sys.stderr)


if __name__ == "__main__":
    main()
