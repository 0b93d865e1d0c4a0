#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vddl_return_measure.py : junction and switch figures of vddl_return
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from cycle_measure import MeasureError, crossings, read_raw  # noqa: E402
from junction_monitor import MonitorError, read_table, worst_forward  # noqa: E402
from seq_states import SLAVE, SLAVE_BAR, NetlistError, read_flops  # noqa: E402

HYSTERESIS = 0.1
RAIL_PRESENT = 0.4
TANK_PERIOD = 20e-6
CLOCK_TO_Q = 20e-9

GATE_NETLIST = "build/seq/cliresa_seq.spice"
FORCED_MINIMUM = 0.2


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"parameter {name} not set")
    return float(value)


def vector(data, name):
    if name not in data:
        raise MeasureError(f"vector {name} missing")
    return data[name]


# ---------------------------------------------------------------- logic levels

def against_rail(data, name, vlogic, absent):
    """A VDDL-domain signal less half the rail, and absent while the rail is low.

    Outputs follow the rail while it ramps, so a level fixed at half of
    vlogic would see edges that are only the ramp.
    """
    vddl = vector(data, "vddl")
    return np.where(vddl >= RAIL_PRESENT * vlogic, vector(data, name) - 0.5 * vddl, absent)


# ---------------------------------------------------------------- switch edges

def rising_edges(time, value, level, stop):
    """Times at which value rises through level before stop.

    A rise counts once the signal has been below level less the hysteresis
    band, and a signal already above level at the first sample counts as an
    edge at that sample.
    """
    high = level * (1 + HYSTERESIS)
    low = level * (1 - HYSTERESIS)
    edges = []
    armed = value[0] < high
    if not armed:
        edges.append(float(time[0]))
    for index in range(1, len(time)):
        if time[index] > stop:
            break
        if value[index] < low:
            armed = True
        elif armed and value[index] >= high:
            edges.append(float(time[index]))
            armed = False
    return edges


def unclocked_rises(data, vlogic, start, flops):
    """Flip-flop outputs that rise after start without a rising edge of their clock.

    Such a rise is a flip-flop losing its state in the solver, and the run
    shows nothing about the circuit then.
    """
    time = vector(data, "time")
    found = []
    for flop in flops:
        clock = crossings(time, against_rail(data, flop.clock, vlogic, -vlogic), 0.0, True)
        for edge in crossings(time, against_rail(data, flop.output, vlogic, -vlogic), 0.0, True):
            if edge <= start:
                continue
            # a clock edge taken in the same solver step can interpolate after Q
            index = min(np.searchsorted(time, edge), len(time) - 1)
            late = time[index] - edge
            near = (clock > edge - CLOCK_TO_Q) & (clock <= edge + late)
            if not near.any():
                found.append((flop.output, float(edge)))
    return found


def unforced_flops(data, instances, state):
    """Flip-flops whose slave does not start with the imbalance that the deck forces."""
    sign = 1.0 if state else -1.0
    missed = []
    for instance in instances:
        slave = vector(data, f"xdut.xseq.{instance}.{SLAVE}")
        inverse = vector(data, f"xdut.xseq.{instance}.{SLAVE_BAR}")
        if sign * (slave[0] - inverse[0]) < FORCED_MINIMUM:
            missed.append(instance)
    return missed


def first_after(times, start):
    later = times[times > start]
    return float(later[0]) if len(later) else None


# ---------------------------------------------------------------- figures

def analyse(data, junctions, vdd, vlogic, flops):
    """READY counts from its first rise after the reset is released.

    A flip-flop that powers up set can pulse READY while VDDL ramps, before
    pd_ack has cleared it, so that pulse is not taken as the wake-up.
    """
    time = vector(data, "time")
    half = 0.5 * vlogic
    worst = worst_forward(junctions, data)

    returned = first_after(crossings(time, vector(data, "vddl"), half, True), time[0])
    if returned is None:
        raise MeasureError("VDDL never returned")
    # the reset is released when pd_ack falls after PD_BAT, which can come
    # before VDDL reaches half its level
    pd_bat = first_after(crossings(time, vector(data, "xdut.pd_bat"), 0.5 * vdd, False), time[0])
    holding = against_rail(data, "xdut.pd_ack", vlogic, vlogic)
    if pd_bat is None or holding[-1] >= 0.0:
        raise MeasureError("pd_ack never released the sequencer after VDDL returned")
    falls = crossings(time, holding, 0.0, False)
    falls = falls[falls >= pd_bat]
    released = float(falls[0]) if len(falls) else pd_bat
    ready = against_rail(data, "ready", vlogic, -vlogic)
    tready = first_after(crossings(time, ready, 0.0, True), released)
    until = tready if tready is not None else float(time[-1])

    before = (time >= returned - TANK_PERIOD) & (time <= returned)
    tank = 0.5 * float(np.ptp(vector(data, "vc")[before]))

    opens = rising_edges(time, vector(data, "xdut.sw1_off_bat"), 0.5 * vdd, until)
    closes = rising_edges(time, vector(data, "xdut.sw2_on_bat"), 0.5 * vdd, until)
    lost = unclocked_rises(data, vlogic, released, flops)
    return worst, returned, tready, tank, opens, closes, lost


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the vddl_return bench")
    parser.add_argument("--table", required=True, help="junction table of the macro")
    parser.add_argument("--netlist", default=GATE_NETLIST, help="gate netlist of the sequencer")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        data = read_raw(folder / "vddl_return.raw")
        junctions = read_table(args.table)
        flops = read_flops(args.netlist)
        worst, returned, tready, tank, opens, closes, lost = analyse(
            data, junctions, parameter("vdd"), parameter("vlogic"), flops)
        state = parameter("state")
        if state not in (0.0, 1.0):
            raise MeasureError(f"state {state} is neither 0 nor 1")
        unforced = unforced_flops(data, [flop.instance for flop in flops], state)
    except (MeasureError, MonitorError, NetlistError, OSError) as error:
        print(f"vddl_return_measure: {error}", file=sys.stderr)
        return 1

    if unforced:
        print(f"vddl_return_measure: {', '.join(unforced)} did not start in state {state:g}",
              file=sys.stderr)
        return 1

    print(f"vfwd_mv = {1000.0 * worst.volts:.6g}")
    print(f"vfwd_junction: {worst.junction} at {1e6 * worst.time:.3f} us")
    print(f"tank_swing_mv = {1000.0 * tank:.6g}")
    print(f"early_opens = {len(opens)}")
    print(f"early_sw2_closes = {len(closes)}")
    for edge in opens:
        print(f"early_open_at: {1e6 * edge:.3f} us")
    for name, edge in lost:
        print(f"unclocked_rise: {name} at {1e6 * edge:.3f} us")
    if lost:
        print("vddl_return_measure: a flip-flop changed state without a clock edge",
              file=sys.stderr)
        return 1
    if tready is None:
        print("vddl_return_measure: READY never rose after VDDL returned", file=sys.stderr)
        return 1
    print(f"ready_after_vddl_us = {1e6 * (tready - returned):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
