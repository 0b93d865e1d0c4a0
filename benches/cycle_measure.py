#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cycle_measure.py : figures of a receiver run
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

HYSTERESIS = 5e-3
LIFT_SEPARATION = 0.1
QUIET_AFTER_EVENT = 1e-6
QUIET_BEFORE_EVENT = 0.5e-6
SW2_TURN_OFF = 5e-9

METER_PREFIX = "v.xdut.vm_"
SW2_DRIVE = "xdut.sw2_on_bat"

# integrators of the cycle deck, in pJ and pC from the start of the run
ENERGY_IN = "ein"
ENERGY_BATTERY = "ebat"
CHARGE_BATTERY = "qbat"
CHARGE_VDDL = "qdl"
CHARGE_CLOCK = "qclk"
CHARGE_FORWARD = "qfwd"
CHARGE_REVERSE = "qrev"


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

def running_integral(time, value):
    """Integral of value from the first sample, by the trapezoid rule."""
    steps = 0.5 * (value[1:] + value[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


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


def require(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"vectors missing: {', '.join(missing)}")


def meters(data):
    """Block supply meters of the metered top, as (rail, block, vector)."""
    found = []
    for name in data:
        if name.startswith(f"i({METER_PREFIX}"):
            rail, _, block = name[len(METER_PREFIX) + 2:-1].partition("_")
            if rail in ("vbat", "vddl"):
                found.append((rail, block, name))
    return found


def block_group(block):
    if block.startswith("up_"):
        return "level_up"
    if block.startswith("dn_"):
        return "level_down"
    return block


def charge_window(time, drive, level, rise, fall):
    """Span in which SW2 is driven on within one event, with its turn-off."""
    ons = crossings(time, drive, level, True)
    offs = crossings(time, drive, level, False)
    ons = ons[(ons > rise) & (ons < fall + 1e-6)]
    if len(ons) == 0:
        return None
    offs = offs[offs > ons[0]]
    stop = offs[0] if len(offs) else time[-1]
    return float(ons[0]), float(stop) + SW2_TURN_OFF


def no_logic(start, stop):
    return 0.0


def analyse(data, nreso, events, vlogic, vdd, logic=no_logic, bounds=None):
    """Figures of one receiver run.

    logic(start, stop) is the sequencer's own VDDL energy in pJ between two
    instants of the run, which the co-simulated view does not draw from VDDL.
    bounds are the start and end of the measured events where the logic was
    replayed; otherwise they are the ends of the first and last transfers.
    """
    require(data, ["time", "vc", "vsw", "chg", "vbat", "vddl", ENERGY_IN, ENERGY_BATTERY,
                   CHARGE_BATTERY, CHARGE_VDDL, CHARGE_CLOCK, CHARGE_FORWARD,
                   CHARGE_REVERSE, SW2_DRIVE])
    time = data["time"]
    energy_in = data[ENERGY_IN]
    charge_bat = data[CHARGE_BATTERY]
    energy_bat = data[ENERGY_BATTERY]
    energy_vddl = vlogic * data[CHARGE_VDDL]
    energy_clk = vlogic * data[CHARGE_CLOCK]
    forward = data[CHARGE_FORWARD]
    reverse = data[CHARGE_REVERSE]

    def span(series, start, stop):
        return at(time, series, stop) - at(time, series, start)

    def drawn(start, stop):
        """Energy from VDDL, logic included, and from the clock source."""
        return (span(energy_vddl, start, stop) + logic(start, stop)
                + span(energy_clk, start, stop))

    edges = event_edges(data, vlogic)
    measured = edges[1:events + 1]
    figures = {"events_seen": len(edges)}
    if len(measured) < 1:
        figures["good_events"] = 0
        return figures

    lifts = crossings(time, data["vsw"] - data["vc"], LIFT_SEPARATION, True)
    good = 0
    verr = []
    qret = []
    quiet = []
    for index, (rise, fall) in enumerate(measured, start=1):
        previous_fall = edges[index - 1][1]
        crossings_seen = zero_crossings(time, data["vc"], previous_fall, rise + 1e-6)
        if crossings_seen == nreso and span(charge_bat, previous_fall, fall) > 0:
            good += 1

        lifting = lifts[(lifts > rise - 1e-6) & (lifts < fall)]
        if len(lifting):
            verr.append(1000.0 * at(time, data["vc"], lifting[0]))

        window = charge_window(time, data[SW2_DRIVE], 0.5 * vdd, rise, fall)
        if window is not None and span(forward, *window) > 0:
            qret.append(100.0 * span(reverse, *window) / span(forward, *window))

        if rise - QUIET_BEFORE_EVENT > previous_fall + QUIET_AFTER_EVENT:
            quiet.append((previous_fall + QUIET_AFTER_EVENT, rise - QUIET_BEFORE_EVENT))

    first, last = bounds if bounds is not None else (edges[0][1], measured[-1][1])
    # At the smallest powers the tank can give energy back to the source
    # over the measured events. Efficiency then has no meaning and is left
    # out, so a row that needs it fails as unmeasured, and the other
    # figures of the run still count.
    delivered = span(energy_in, first, last)
    net = span(energy_bat, first, last) - drawn(first, last)
    if delivered > 0:
        figures["eff_pct"] = 100.0 * net / delivered
    figures.update({
        "good_events": good,
        "net_energy_pj": net,
        "energy_in_pj": delivered,
        "clock_energy_pj": span(energy_clk, first, last),
        "logic_energy_pj": logic(first, last),
    })
    if verr:
        figures["verr_mv"] = worst(verr)
    if qret:
        figures["qret_pct"] = max(qret)

    if quiet:
        seconds = sum(stop - start for start, stop in quiet)

        def mean_power(energy):
            return 1e-3 * sum(energy(start, stop) for start, stop in quiet) / seconds

        figures["quiescent_nw"] = (mean_power(drawn)
                                   - mean_power(lambda a, b: span(energy_bat, a, b)))
        shares = {}
        for rail, block, name in meters(data):
            group = block_group(block)
            if group != "seq":
                shares.setdefault(group, 0.0)
                energy = 1e12 * running_integral(time, data[rail] * data[name])
                shares[group] += mean_power(lambda start, stop: span(energy, start, stop))
        shares["logic"] = mean_power(logic)
        for group in sorted(shares):
            figures[f"quiescent_{group}_nw"] = shares[group]
    return figures
