#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cycle_measure.py : per-event figures of the cycle bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

HYSTERESIS = 5e-3
LIFT_SEPARATION = 0.1
QUIET_AFTER_EVENT = 1e-6


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- raw file

def read_raw(path):
    """Read one real plot of an ngspice raw file, binary or ASCII."""
    data = Path(path).read_bytes()
    marker_binary = data.find(b"Binary:\n")
    marker_values = data.find(b"Values:\n")
    marker = marker_binary if marker_binary >= 0 else marker_values
    if marker < 0:
        raise MeasureError(f"{path}: no data section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 2:
                names.append(normal_name(parts[1]))
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex plot, expected a transient")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: garbled header") from error
    if len(names) != count or points < 2:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables, {points} points")
    body = data[marker + 8:]
    if marker_binary >= 0:
        needed = 8 * count * points
        if len(body) < needed:
            raise MeasureError(f"{path}: truncated, {len(body)} of {needed} bytes")
        table = np.frombuffer(body[:needed], dtype="<f8").reshape(points, count)
    else:
        numbers = body.decode("ascii", "replace").split()
        try:
            values = [float(word) for index, word in enumerate(numbers)
                      if index % (count + 1) != 0]
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed value") from error
        if len(values) != count * points:
            raise MeasureError(f"{path}: truncated ASCII data")
        table = np.array(values).reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def normal_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


# ---------------------------------------------------------------- waveform helpers

def crossings(time, value, level, rising):
    """Times at which value crosses level, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, instant):
    return float(np.interp(instant, time, value))


def zero_crossings(time, value, start, stop):
    """Rising zero crossings of value in [start, stop], each after a dip below -5 mV."""
    window = (time >= start) & (time <= stop)
    count = 0
    armed = False
    previous = None
    for sample in value[window]:
        if sample < -HYSTERESIS:
            armed = True
        if armed and previous is not None and previous <= 0.0 < sample:
            count += 1
            armed = False
        previous = sample
    return count


# ---------------------------------------------------------------- figures

def event_edges(data, vlogic):
    time = data["time"]
    rises = crossings(time, data["chg"], 0.5 * vlogic, True)
    falls = crossings(time, data["chg"], 0.5 * vlogic, False)
    edges = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            edges.append((float(rise), float(later[0])))
    return edges


def worst(values):
    """The value of largest magnitude, sign kept."""
    return max(values, key=abs)


def analyse(data, nreso, events, vlogic, vdd):
    for name in ("time", "vc", "vsw", "chg", "ein", "ebat", "evdd", "eclk",
                 "qpin", "qfwd", "qrev", "vfwd"):
        if name not in data:
            raise MeasureError(f"vector {name} missing")
    time = data["time"]
    edges = event_edges(data, vlogic)
    measured = edges[1:events + 1]
    figures = {"events_seen": len(edges)}
    figures["vfwd_mv"] = 1000.0 * float(np.max(data["vfwd"]))
    if len(measured) < 1:
        figures["good_events"] = 0
        return figures

    def span(name, start, stop):
        return at(time, data[name], stop) - at(time, data[name], start)

    lifts = crossings(time, data["vsw"] - data["vc"], LIFT_SEPARATION, True)
    good = 0
    verr = []
    qret = []
    quiet_energy = 0.0
    quiet_time = 0.0
    for index, (rise, fall) in enumerate(measured, start=1):
        previous_fall = edges[index - 1][1]
        crossings_seen = zero_crossings(time, data["vc"], previous_fall, rise + 1e-6)
        net_charge = span("qpin", previous_fall, fall)
        if crossings_seen == nreso and net_charge > 0:
            good += 1

        lifting = lifts[(lifts > rise - 1e-6) & (lifts < fall)]
        if len(lifting) == 0:
            raise MeasureError(f"event {index}: VSW never left VC")
        verr.append(1000.0 * at(time, data["vc"], lifting[0]))

        forward = span("qfwd", rise, fall + 20e-9)
        reverse = span("qrev", rise, fall + 20e-9)
        if forward <= 0:
            raise MeasureError(f"event {index}: no charge delivered")
        qret.append(100.0 * reverse / forward)

        start = previous_fall + QUIET_AFTER_EVENT
        if rise > start:
            quiet_energy += (-span("ebat", start, rise) + span("evdd", start, rise)
                             + span("eclk", start, rise))
            quiet_time += rise - start

    first, last = edges[0][1], measured[-1][1]
    energy_in = span("ein", first, last)
    energy_net = span("ebat", first, last) - span("evdd", first, last) - span("eclk", first, last)
    if energy_in <= 0:
        raise MeasureError("no energy into the coil port")
    figures.update({
        "good_events": good,
        "eff_pct": 100.0 * energy_net / energy_in,
        "net_energy_pj": energy_net,
        "energy_in_pj": energy_in,
        "clock_energy_pj": span("eclk", first, last),
        "logic_energy_pj": span("evdd", first, last),
        "verr_mv": worst(verr),
        "qret_pct": max(qret),
        "quiescent_nw": 1e-3 * quiet_energy / quiet_time if quiet_time > 0 else float("nan"),
    })
    return figures


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"parameter {name} not set")
    return float(value)


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        data = read_raw(folder / "cycle.raw")
        figures = analyse(data, round(parameter("nreso")), round(parameter("events")),
                          parameter("vlogic"), parameter("vdd"))
    except MeasureError as error:
        print(f"cycle_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if figures["good_events"] > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
