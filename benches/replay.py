#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# replay.py : sequencer gate netlist replayed from a receiver run
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import Counter, namedtuple
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import spice_run
from cycle_measure import MeasureError, read_raw

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import seq_states  # noqa: E402

# ---------------------------------------------------------------- pins
# gate netlist port and the receiver run's vector that recorded it

INPUTS = {
    "clk":     "clk",
    "pd":      "pd",
    "pd_ack":  "xdut.pd_ack",
    "nreso_0": "nreso0",
    "nreso_1": "nreso1",
    "nreso_2": "nreso2",
    "nreso_3": "nreso3",
    "zc":      "xdut.zc",
    "lifted":  "xdut.lifted",
    "done":    "xdut.done",
    "below":   "xdut.below",
}

OUTPUTS = {
    "ready":   "ready",
    "chg":     "chg",
    "open":    "xdut.open",
    "stop":    "xdut.stop",
    "boost":   "xdut.boost",
    "clk_det": "xdut.clk_det",
}

SUBCIRCUIT = "cliresa_seq"
LOAD_CELL  = "sky130_fd_sc_hd__inv_1"
PIN_LOAD   = {"ready": "5f", "chg": "5f"}

# ---------------------------------------------------------------- replay timing
TOLERANCE   = 5e-9
SETTLE      = 0.5e-6
QUIET       = 1e-6
LEAD        = 0.2e-6
MIN_CUT     = 1e-6
MAX_STEP    = 1e-6
TIME_STEP   = 1e-9
ANCHOR_WAIT = 0.5e-6
SWING       = 0.8
LOGIC_RANGE = (-0.25, 1.25)

# flip-flop outputs after done with READY high and no zc rise since, the
# boost taken from the run; a replay that starts there sets them by .ic
ANCHOR_STATE = {"woken": True, "ready": True, "stage0": False, "stage1": False,
                "stage2": False, "stage3": False, "open": False, "stop": False,
                "lifted_meta": False, "lifted_sync": False, "armed": False}
FORCED_SETTLE = 0.2e-6

# wake-up preamble, times from its start; each further zc pulse takes
# PREAMBLE_PULSE, half of it high
PREAMBLE_RESET   = 0.2e-6
PREAMBLE_LEVELS  = 0.3e-6
PREAMBLE_RELEASE = 0.4e-6
PREAMBLE_ZC      = (0.6e-6, 0.8e-6, 1.0e-6, 1.2e-6)
PREAMBLE_PULSE   = 0.4e-6
PREAMBLE_CLEAR   = (0.15e-6, 0.25e-6)
PREAMBLE_TAIL    = 0.5e-6

SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue",
             "set num_threads=1")

Edge = namedtuple("Edge", "time rising")

# inputs whose edges set an event's course; a stand-in event must match them
COURSE = ("zc", "lifted", "done", "pd", "pd_ack")

# key of the co-simulated outputs' events in a run's data, from read_events
EVENTS = "events"
Drive = namedtuple("Drive", "time rising transition")


# ---------------------------------------------------------------- edges

def edges(time, value, level):
    """Rising and falling crossings of level, interpolated, in time order."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value differ in shape")
    above = value > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return [Edge(float(t), bool(rising)) for t, rising in zip(crossing, above[index + 1])]


def drive_edges(time, value, level, vlogic):
    """Input edges at the instants that the co-simulated logic saw them.

    The logic samples its inputs at the receiver's time points, so an edge
    counts at the first sample past the level, which trails the interpolated
    crossing by up to a whole time step (500 ns across some zc edges). The
    transition is the 10 to 90% time where the receiver resolved it, else None.
    """
    above = value > level
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        rising = bool(above[index + 1])
        found.append(Drive(float(time[index + 1]), rising,
                           transition(time, value, index, rising, vlogic)))
    return found


def transition(time, value, index, rising, vlogic):
    sign = 1.0 if rising else -1.0
    signed = sign * value
    low = sign * (0.1 if rising else 0.9) * vlogic
    high = sign * (0.9 if rising else 0.1) * vlogic

    start = index
    while start > 0 and signed[start] > low:
        start -= 1
    stop = index + 1
    while stop < len(value) - 1 and signed[stop] < high:
        stop += 1
    if signed[start] > low or signed[stop] < high:
        return None

    t10 = np.interp(low, signed[start:start + 2], time[start:start + 2])
    t90 = np.interp(high, signed[stop - 1:stop + 1], time[stop - 1:stop + 1])
    spread = float(t90 - t10)
    step = max(time[start + 1] - time[start], time[stop] - time[stop - 1])
    return spread if 0 < step <= spread else None


def runts(found, width):
    """Start times of the pulses narrower than width."""
    return [first.time for first, second in zip(found, found[1:])
            if first.rising != second.rising and second.time - first.time < width]


def without_runts(found, starts, width, tolerance):
    """Edges less the pulses that start near one of starts and are narrower
    than width plus the tolerance, so that a pulse found narrow on one side
    goes from both.

    A clock source that stops as CHG falls cuts the last clk_det pulse
    short, and the zero-delay RTL leaves that runt wider or not at all. No
    state rides on it.
    """
    kept = []
    skip = False
    for index, edge in enumerate(found):
        if skip:
            skip = False
            continue
        following = found[index + 1] if index + 1 < len(found) else None
        if (following is not None and following.rising != edge.rising
                and following.time - edge.time < width + tolerance
                and any(abs(edge.time - start) <= tolerance for start in starts)):
            skip = True
            continue
        kept.append(edge)
    return kept


def compare_edges(reference, replayed, tolerance=TOLERANCE):
    """Largest time difference between recorded and replayed edges, by signal.

    Raises when an edge is missing, extra, of the wrong direction or further
    than the tolerance from its partner. Pulses narrower than the tolerance
    are left out on both sides.
    """
    if set(reference) != set(replayed):
        raise MeasureError(f"signals differ: {sorted(reference)} against {sorted(replayed)}")
    largest = 0.0
    for name in sorted(reference):
        starts = runts(reference[name], tolerance) + runts(replayed[name], tolerance)
        recorded = without_runts(reference[name], starts, tolerance, tolerance)
        played = without_runts(replayed[name], starts, tolerance, tolerance)
        for index in range(max(len(recorded), len(played))):
            if index >= len(played):
                raise MeasureError(f"{name}: edge at {us(recorded[index].time)} missing "
                                   f"from the replay")
            if index >= len(recorded):
                raise MeasureError(f"{name}: extra replayed edge at {us(played[index].time)}")
            expected, found = recorded[index], played[index]
            difference = abs(found.time - expected.time)
            if difference > tolerance:
                if matched_later(played, expected, index, tolerance):
                    raise MeasureError(f"{name}: extra replayed edge at {us(found.time)}")
                if matched_later(recorded, found, index, tolerance):
                    raise MeasureError(f"{name}: edge at {us(expected.time)} missing "
                                       f"from the replay")
                raise MeasureError(f"{name}: edge at {us(expected.time)} replayed "
                                   f"{1e9 * (found.time - expected.time):+.1f} ns away")
            if found.rising != expected.rising:
                raise MeasureError(f"{name}: edge at {us(expected.time)} replayed in the "
                                   f"wrong direction")
            largest = max(largest, difference)
    return largest


def matched_later(others, edge, index, tolerance):
    return any(abs(other.time - edge.time) <= tolerance and other.rising == edge.rising
               for other in others[index + 1:])


def us(instant):
    return f"{1e6 * instant:.4f} us"


# ---------------------------------------------------------------- recorded vectors

def recorded_time(data):
    if "time" not in data:
        raise MeasureError("vector time missing")
    time = np.asarray(data["time"], dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise MeasureError("time is not increasing")
    return time


def logic_vector(data, name, vlogic):
    time = recorded_time(data)
    if name not in data:
        raise MeasureError(f"vector {name} missing")
    value = np.asarray(data[name], dtype=float)
    if value.shape != time.shape:
        raise MeasureError(f"vector {name} has {value.size} points, time has {time.size}")
    if not np.all(np.isfinite(value)):
        raise MeasureError(f"vector {name} holds a value that is not a number")
    low, high = (limit * vlogic for limit in LOGIC_RANGE)
    if value.min() < low or value.max() > high:
        raise MeasureError(f"vector {name} leaves the logic range, "
                           f"{value.min():.3g} to {value.max():.3g} V")
    return value


def input_level(data, port, vlogic, instant):
    """An input's level at an instant of the run."""
    time = recorded_time(data)
    value = logic_vector(data, INPUTS[port], vlogic)
    return bool(np.interp(instant, time, value) > 0.5 * vlogic)


def input_drives(data, vlogic):
    """Edges and start level of every input, and each input's usual transition.

    An edge that the receiver stepped over takes the median transition of the
    same input's resolved edges, of either direction, else of every input.
    """
    time = recorded_time(data)
    drives, start = {}, {}
    for port, name in INPUTS.items():
        value = logic_vector(data, name, vlogic)
        drives[port] = drive_edges(time, value, 0.5 * vlogic, vlogic)
        start[port] = bool(value[0] > 0.5 * vlogic)

    every = [d.transition for found in drives.values() for d in found if d.transition]
    if not every:
        raise MeasureError("the receiver run resolved no input edge")
    usual = {}
    for port, found in drives.items():
        own = [d.transition for d in found if d.transition]
        usual[port] = float(np.median(own or every))
        for index, drive in enumerate(found):
            if drive.transition is None:
                same = [d.transition for d in found if d.transition and d.rising == drive.rising]
                found[index] = drive._replace(transition=float(np.median(same)) if same
                                              else usual[port])
    return drives, start, usual


def output_edges(data, vlogic, start, stop):
    """Edges of the co-simulated outputs, from the logic's own events where
    the run recorded them, since the saved voltages place an edge only
    within the receiver's time step."""
    if EVENTS in data:
        return {port: [e for e in data[EVENTS][port][1] if start <= e.time <= stop]
                for port in OUTPUTS}
    time = recorded_time(data)
    found = {}
    for port, name in OUTPUTS.items():
        value = logic_vector(data, name, vlogic)
        found[port] = [e for e in edges(time, value, 0.5 * vlogic) if start <= e.time <= stop]
    return found


def output_levels(data, vlogic, instant):
    if EVENTS in data:
        levels = {}
        for port in OUTPUTS:
            initial, found = data[EVENTS][port]
            before = [e for e in found if e.time <= instant]
            levels[port] = before[-1].rising if before else initial
        return levels
    time = recorded_time(data)
    return {port: bool(np.interp(instant, time, logic_vector(data, name, vlogic)) > 0.5 * vlogic)
            for port, name in OUTPUTS.items()}


# ---------------------------------------------------------------- logic events

def read_events(path, prefix):
    """Output events of the co-simulated sequencer from ngspice's VCD dump.

    Returns {port: (initial level, [Edge])} for every output, where the
    digital node of a port is prefix + "d_" + port.
    """
    codes, values, events = {}, {}, {}
    now = None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    scale = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            scale = {"1 ps": 1e-12, "1 ns": 1e-9, "1 fs": 1e-15}.get(" ".join(words[1:3]))
        elif words[0] == "$var" and len(words) >= 5:
            codes[words[3]] = words[4]
        elif words[0].startswith("#"):
            try:
                now = int(words[0][1:])
            except ValueError as error:
                raise MeasureError(f"{path}: garbled time {words[0]}") from error
        elif words[0][0] in "01xzXZ" and len(words) == 1 and words[0][1:] in codes:
            name, level = codes[words[0][1:]], words[0][0]
            if level not in "01":
                raise MeasureError(f"{path}: {name} is {level}")
            if now is None or (now == 0 and name not in values):
                values[name] = level == "1"
            else:
                events.setdefault(name, []).append(Edge(now * scale, level == "1"))
    if scale is None:
        raise MeasureError(f"{path}: no timescale")
    found = {}
    for port in OUTPUTS:
        name = f"{prefix}d_{port}"
        if name not in values:
            raise MeasureError(f"{path}: no initial value of {name}")
        found[port] = (values[name], events.get(name, []))
    return found


def levels_at(drives, start, instant):
    level = {}
    for port, found in drives.items():
        before = [d for d in found if d.time <= instant]
        level[port] = before[-1].rising if before else start[port]
    return level


# ---------------------------------------------------------------- events

def event_windows(data, vlogic):
    """One window per event, each ending a settling time after done has fallen.

    The first window starts with the run, every later one where the previous
    window ends, so the logic is quiet at every boundary.
    """
    time = recorded_time(data)
    done = logic_vector(data, INPUTS["done"], vlogic)
    falls = [d.time for d in drive_edges(time, done, 0.5 * vlogic, vlogic) if not d.rising]
    ends = [fall + ANCHOR_WAIT for fall in falls if fall + ANCHOR_WAIT <= time[-1]]
    starts = [float(time[0])] + ends[:-1]
    return list(zip(starts, ends))


def edge_counts(data, window, vlogic):
    """Rising and falling edges of every recorded pin inside a window."""
    time = recorded_time(data)
    start, stop = window
    counts = Counter()
    for port, name in list(INPUTS.items()) + list(OUTPUTS.items()):
        for edge in edges(time, logic_vector(data, name, vlogic), 0.5 * vlogic):
            if start <= edge.time <= stop:
                counts[(port, edge.rising)] += 1
    return counts


# ---------------------------------------------------------------- segments

@dataclass
class Segment:
    """A span of the receiver run played into the gate netlist, quiet gaps cut."""
    anchor: float
    stop: float
    preamble: bool
    boost: bool = False
    nreso: int = 1
    forced: bool = False
    replay_start: float = 0.0
    kept: list = field(default_factory=list)
    cuts: list = field(default_factory=list)

    def to_replay(self, instant):
        for start, stop, offset in self.kept:
            if instant <= stop:
                return offset + max(instant, start) - start
        start, stop, offset = self.kept[-1]
        return offset + stop - start

    def replay_stop(self):
        start, stop, offset = self.kept[-1]
        return offset + stop - start

    def to_receiver(self, instants):
        replay_points, receiver_points = [], []
        for start, stop, offset in self.kept:
            replay_points += [offset, offset + stop - start]
            receiver_points += [start, stop]
        return np.interp(instants, replay_points, receiver_points)


def anchor_before(data, drives, vlogic, start):
    """An instant at or before start whose co-simulated state is known.

    From the fall of done with READY high until the next zc rise, the count,
    open, boost and the clock-side flops are all clear, and a wake-up
    preamble brings the gate netlist to exactly that state. Without such an
    instant the replay starts with the run itself.
    """
    time = recorded_time(data)
    changing = sorted(d.time for port in ("pd", "pd_ack", "done") for d in drives[port])
    changing += [d.time for d in drives["zc"] if d.rising]
    falls = [d.time for d in drives["done"] if not d.rising]
    for fall in reversed(falls):
        anchor = fall + ANCHOR_WAIT
        if anchor > start + 1e-15:
            continue
        if any(fall < t <= anchor for t in changing):
            continue
        if not output_levels(data, vlogic, anchor)["ready"]:
            continue
        return anchor, True
    return float(time[0]), False


def plan(data, windows, drives, vlogic, force=False):
    """Segments covering the windows, and the replay's length.

    With force, a first segment that starts after an event starts from
    flip-flop states set by .ic instead of a wake-up preamble.
    """
    time = recorded_time(data)
    if not windows:
        raise MeasureError("no window to replay")
    segments = []
    for start, stop in sorted((float(a), float(b)) for a, b in windows):
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"window {us(start)} to {us(stop)} is outside the run")
        anchor, preamble = anchor_before(data, drives, vlogic, start)
        if segments and anchor <= segments[-1].stop:
            segments[-1].stop = max(segments[-1].stop, stop)
        else:
            nreso = sum(int(input_level(data, f"nreso_{bit}", vlogic, anchor)) << bit
                        for bit in range(4))
            segments.append(Segment(anchor, stop, preamble,
                                    output_levels(data, vlogic, anchor)["boost"], nreso))

    # States set by .ic take far fewer time points than a wake-up preamble,
    # and .ic acts at the start of the replay only.
    if force and segments[0].preamble:
        segments[0].preamble = False
        segments[0].forced = True

    replay_time = 0.0
    for segment in segments:
        if segment.forced:
            replay_time += FORCED_SETTLE
        if segment.preamble:
            replay_time += preamble_length(segment)
        segment.replay_start = replay_time
        marks = [segment.anchor] + sorted({d.time for found in drives.values() for d in found
                                           if segment.anchor < d.time <= segment.stop})
        start, offset = segment.anchor, replay_time
        for index, mark in enumerate(marks):
            following = marks[index + 1] if index + 1 < len(marks) else segment.stop + LEAD
            cut_start = mark + SETTLE + QUIET
            cut_stop = following - LEAD
            if cut_stop - cut_start < MIN_CUT:
                continue
            segment.kept.append((start, cut_start, offset))
            segment.cuts.append((cut_start, cut_stop))
            offset += cut_start - start
            start = cut_stop
        segment.kept.append((start, segment.stop, offset))
        replay_time = offset + segment.stop - start
    return segments, replay_time


# ---------------------------------------------------------------- stimulus

def stimulus(segments, drives, start, usual):
    """Replay-time edges of every input, and the level each starts from."""
    played = {port: [] for port in INPUTS}
    initial = dict(start)
    if segments[0].forced or segments[0].preamble:
        initial = levels_at(drives, start, segments[0].anchor)
    if segments[0].preamble:
        initial.update(pd=True, pd_ack=True, zc=False)

    level = dict(initial)
    for segment in segments:
        if segment.preamble:
            origin = segment.replay_start - preamble_length(segment)
            level = preamble(played, level, levels_at(drives, start, segment.anchor),
                             origin, usual, segment)
        for port, found in drives.items():
            for drive in found:
                if segment.anchor < drive.time <= segment.stop:
                    played[port].append(drive._replace(time=segment.to_replay(drive.time)))
                    level[port] = drive.rising
    return played, initial


def boost_pulses(segment):
    """zc pulses after the wake-up that set the boost as the run had it.

    The boost is taken on a falling zc after N_RESO - 1 counted rises, and
    with N_RESO 1 on the first falling zc after READY, which the wake-up
    already gives.
    """
    return max(segment.nreso, 1) - 1 if segment.boost else 0


def preamble_length(segment):
    return PREAMBLE_ZC[-1] + PREAMBLE_PULSE * (boost_pulses(segment) + 1) + PREAMBLE_TAIL


def preamble(played, level, target, origin, usual, segment):
    """Reset and wake the gate netlist, ending at the run's levels and boost.

    PD and its acknowledge release together, two zc rises wake the sequencer
    and counted pulses take the boost where the run had it. A done pulse
    then clears the count and open as the event before the window did, so
    the window starts from the state that the co-simulated logic had.
    """
    def edge(port, offset, rising):
        played[port].append(Drive(origin + offset, rising, usual[port]))

    if not level["pd"] or not level["pd_ack"]:
        edge("pd", PREAMBLE_RESET, True)
        edge("pd_ack", PREAMBLE_RESET, True)
    if level["zc"]:
        edge("zc", PREAMBLE_LEVELS, False)
    for port in INPUTS:
        if port not in ("pd", "pd_ack", "zc") and level[port] != target[port]:
            edge(port, PREAMBLE_LEVELS, target[port])
    edge("pd", PREAMBLE_RELEASE, False)
    edge("pd_ack", PREAMBLE_RELEASE, False)
    for index, offset in enumerate(PREAMBLE_ZC):
        edge("zc", offset, index % 2 == 0)
    instant = PREAMBLE_ZC[-1]
    for _ in range(boost_pulses(segment)):
        edge("zc", instant + 0.5 * PREAMBLE_PULSE, True)
        edge("zc", instant + PREAMBLE_PULSE, False)
        instant += PREAMBLE_PULSE
    if target["zc"]:
        edge("zc", instant + 0.5 * PREAMBLE_PULSE, True)
    instant += PREAMBLE_PULSE
    if not target["done"]:
        edge("done", instant + PREAMBLE_CLEAR[0], True)
        edge("done", instant + PREAMBLE_CLEAR[1], False)
    return dict(target)


def pwl(played, initial, vlogic):
    """PWL corners, each edge a ramp of its transition centred on its time."""
    points = [(0.0, vlogic if initial else 0.0)]
    for drive in sorted(played):
        ramp = drive.transition / SWING
        begin = max(drive.time - 0.5 * ramp, points[-1][0] + 1e-12)
        points.append((begin, points[-1][1]))
        points.append((begin + ramp, vlogic if drive.rising else 0.0))
    return points


# ---------------------------------------------------------------- deck

def ports_of(gates):
    for line in Path(gates).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == SUBCIRCUIT:
            return words[2:]
    raise MeasureError(f"no subcircuit {SUBCIRCUIT} in {gates}")


def storage_nodes(netlist):
    """Whether the cell netlist names the flip-flop's storage nodes as forced.

    The kit's extracted dfrtp_1 does; its plain netlist names them with a
    trailing '#', which .ic cannot reach, and the replay then wakes the
    gate netlist through a preamble instead.
    """
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt {seq_states.FLOP_CELL}\b.*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        return False
    names = (seq_states.SLAVE, seq_states.SLAVE_BAR, seq_states.MASTER, seq_states.MASTER_BAR)
    return all(re.search(rf"(?<![\w#]){name}(?![\w#])", found.group(0)) for name in names)


def forced_state(gates, segment, vlogic):
    """.ic lines that set every flip-flop to the state the run had at the anchor."""
    state = dict(ANCHOR_STATE, boost=segment.boost)
    try:
        flops = seq_states.read_flops(gates)
    except seq_states.NetlistError as error:
        raise MeasureError(str(error)) from error
    lines = []
    for flop in flops:
        name = flop.output.rsplit(".", 1)[-1]
        if name not in state:
            raise MeasureError(f"no known state for the flip-flop driving {name}")
        high = vlogic if state[name] else 0.0
        low = vlogic - high
        node = f"xseq.{flop.instance}"
        lines.append(f".ic v({node}.{seq_states.SLAVE})={high:.6g} "
                     f"v({node}.{seq_states.SLAVE_BAR})={low:.6g} "
                     f"v({node}.{seq_states.MASTER})={high:.6g} "
                     f"v({node}.{seq_states.MASTER_BAR})={low:.6g}")
    return lines


def write_deck(path, header, netlist, gates, played, initial, vlogic, stop, forced=()):
    ports = ports_of(gates)
    expected = ["VDDL", "VSS"] + list(INPUTS) + list(OUTPUTS)
    if sorted(ports) != sorted(expected):
        raise MeasureError(f"{SUBCIRCUIT} has ports {' '.join(ports)}, "
                           f"not the replayed pins")
    nodes = {"VDDL": "vddl", "VSS": "0"}

    lines = [
        "* replay.sp : sequencer gate netlist driven by a recorded receiver run",
        "",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(gates).resolve()}",
        "",
        "* ---------------------------------------------------------------- supplies",
        "* the output loads draw from their own rail, so vvddl meters the gates alone",
        f"vvddl  vddl   0 {vlogic:.6g}",
        f"vloads vloads 0 {vlogic:.6g}",
        "",
        "* The gate netlist's flip-flops changed state at a clock's falling edge at",
        "* the default reltol of 1e-3, and held it at 1e-4.",
        ".option reltol=1e-4",
        "* KLU factors the matrix in about half the time of the default solver",
        ".option klu",
        "",
        "* ---------------------------------------------------------------- VDDL charge",
        "* in pC, a current into 1 F integrated on the simulator's own steps,",
        "* because a sum of the saved current misses where trapezoidal ringing",
        "* meets a first-order step",
        "bqdl 0 qdl i={-(time>0)*1e12*i(vvddl)}",
        "cqdl qdl 0 1",
        "rqdl qdl 0 1T",
        "",
        "* ---------------------------------------------------------------- sequencer",
        f"xseq {' '.join(nodes.get(port, port) for port in ports)} {SUBCIRCUIT}",
        "",
        "* ---------------------------------------------------------------- output loads",
    ]
    for port in OUTPUTS:
        lines.append(f"xload_{port} {port} 0 0 vloads vloads load_{port} {LOAD_CELL}")
    for port, capacitance in PIN_LOAD.items():
        lines.append(f"cload_{port} {port} 0 {capacitance}")

    lines += ["", "* ---------------------------------------------------------------- inputs"]
    for port in INPUTS:
        corners = " ".join(f"{t:.12g} {v:.6g}" for t, v in pwl(played[port], initial[port],
                                                                 vlogic))
        lines.append(f"vin_{port} {port} 0 pwl({corners})")

    if forced:
        lines += ["", "* ---------------------------------------------------------------- start state",
                  "* every flip-flop as the co-simulated logic had it where the replay starts"]
        lines += list(forced)

    lines += [
        "",
        f".save v(qdl) {' '.join(f'v({port})' for port in OUTPUTS)}",
        "",
        ".control",
        f"tran {TIME_STEP:.6g} {stop:.12g} 0 {MAX_STEP:.6g}",
        "rusage all",
        "write replay.raw",
        ".endc",
        ".end",
    ]
    Path(path).write_text(fold("\n".join(lines)))


def fold(text, width=100):
    """Continue long element lines; dot lines such as .include stay whole."""
    lines = []
    for line in text.splitlines():
        while len(line) > width and not line.startswith("."):
            cut = line.rfind(" ", 0, width)
            if cut <= 2:
                break
            lines.append(line[:cut])
            line = "+ " + line[cut + 1:]
        lines.append(line)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- result

@dataclass
class Replay:
    """VDDL energy of the replayed gate netlist on the receiver run's time."""
    spans: list
    segments: list
    outputs: dict
    leakage: float
    seconds: float
    worst_edge: float
    points: int
    rejected: int

    def energy(self, start, stop):
        """Energy drawn from VDDL between two instants of the receiver run, in J."""
        # a span's ends come back from the replay's time with rounding
        for time, energy in self.spans:
            if time[0] - 1e-12 <= start <= stop <= time[-1] + 1e-12:
                return float(np.interp(stop, time, energy) - np.interp(start, time, energy))
        raise MeasureError(f"{us(start)} to {us(stop)} was not replayed")


def replay(data, windows, header, netlist, gates, folder, vlogic, timeout=600):
    """Replay the recorded inputs into the gate netlist and meter its VDDL.

    Quiet gaps are cut short, each charged at the leakage of its own quiet
    window, and a window that starts after an event is reached through a
    wake-up preamble whose energy is not charged.
    """
    if not vlogic > 0:
        raise MeasureError(f"logic supply of {vlogic} V")
    drives, start, usual = input_drives(data, vlogic)
    for path in (header, netlist, gates):
        if not Path(path).is_file():
            raise MeasureError(f"{path} not found")
    segments, length = plan(data, windows, drives, vlogic, storage_nodes(netlist))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    played, initial = stimulus(segments, drives, start, usual)
    stop = length + SETTLE + QUIET
    forced = forced_state(gates, segments[0], vlogic) if segments[0].forced else ()
    write_deck(folder / "replay.sp", header, netlist, gates, played, initial, vlogic, stop,
               forced)
    seconds, log = spice_run.run(folder, "replay.sp", "replay.raw", SPICEINIT, timeout)

    # replayed waveforms
    result = read_raw(folder / "replay.raw")
    for name in ["time", "qdl"] + list(OUTPUTS):
        if name not in result:
            raise MeasureError(f"replay vector {name} missing")
    time = result["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"replay ended at {us(time[-1])} of {us(stop)}")
    drawn = 1e-12 * vlogic * result["qdl"]

    def drawn_between(first, last):
        return float(np.interp(last, time, drawn) - np.interp(first, time, drawn))

    # energy on the receiver's time, each cut charged at its own leakage
    quiet_energy = drawn_between(stop - QUIET, stop)
    quiet_time = QUIET
    spans = []
    for segment in segments:
        receiver, energy = [], []
        carried = -float(np.interp(segment.replay_start, time, drawn))
        for index, (a, b, offset) in enumerate(segment.kept):
            inside = (time > offset) & (time < offset + b - a)
            instants = np.concatenate(([offset], time[inside], [offset + b - a]))
            receiver.append(instants - offset + a)
            energy.append(np.interp(instants, time, drawn) + carried)
            if index < len(segment.cuts):
                cut_start, cut_stop = segment.cuts[index]
                leaked = drawn_between(offset + b - a - QUIET, offset + b - a)
                quiet_energy += leaked
                quiet_time += QUIET
                carried += leaked / QUIET * (cut_stop - cut_start)
        spans.append((np.concatenate(receiver), np.concatenate(energy)))

    # replayed outputs against the co-simulated ones
    worst = 0.0
    outputs = {port: [] for port in OUTPUTS}
    for segment in segments:
        first = segment.replay_start
        levels = {port: bool(np.interp(first, time, result[port]) > 0.5 * vlogic)
                  for port in OUTPUTS}
        expected = output_levels(data, vlogic, segment.anchor)
        wrong = sorted(port for port in OUTPUTS if levels[port] != expected[port])
        if wrong:
            raise MeasureError(f"replay from {us(segment.anchor)} starts with "
                               f"{', '.join(wrong)} unlike the co-simulated run")
        span = (time >= first) & (time <= segment.replay_stop())
        replayed = {}
        for port in OUTPUTS:
            found = edges(time[span], result[port][span], 0.5 * vlogic)
            mapped = segment.to_receiver([e.time for e in found])
            replayed[port] = [Edge(float(t), e.rising) for t, e in zip(mapped, found)]
            outputs[port] += replayed[port]
        recorded = output_edges(data, vlogic, segment.anchor, segment.stop)
        worst = max(worst, compare_edges(recorded, replayed))

    return Replay(spans, segments, outputs, quiet_energy / quiet_time, seconds, worst,
                  spice_run.usage(log, "Accepted timepoints"),
                  spice_run.usage(log, "Rejected timepoints"))


# ---------------------------------------------------------------- measured events

class EventEnergy:
    """Logic energy over a run of events, all taken from one replayed event.

    An event that was not replayed follows the replayed one edge by edge on
    the inputs that set its course (zc, lifted, done and the power-down
    pair). Its quiet gaps differ in length from the stand-in's, and the
    difference is charged at the replay's leakage, so the stand-in's
    resonance and delivery energy keep their places on the event's own time.
    The clock and the comparator's decisions are left out of that match,
    because the free-running clock's phase moves their count from event to
    event. An event whose course differs from the stand-in's (another count
    of those edges) takes the stand-in's energy over its whole window, the
    difference in length charged at the leakage: one measured event scaled
    by the event count.
    """

    def __init__(self, replayed, groups, drives):
        self.replayed = replayed
        self.groups = groups
        self.stand_in = {window: first for first, members in groups for window in members}
        self.windows = sorted(self.stand_in)
        instants = sorted(d.time for port, found in drives.items() if port in COURSE
                          for d in found)
        self.knots = {}
        for window in set(self.windows) | {first for first, _ in groups}:
            start, stop = window
            self.knots[window] = np.array([start] + [t for t in instants if start < t < stop]
                                          + [stop])
        self.scaled = []
        for window, first in self.stand_in.items():
            if len(self.knots[window]) != len(self.knots[first]):
                self.scaled.append(window)
                self.knots[window] = np.array(window)
        self.before = np.concatenate(([0.0], np.cumsum([self.within(w, w[1])
                                                         for w in self.windows])))

    def within(self, window, instant):
        first = self.stand_in[window]
        if first == window:
            return self.replayed.energy(window[0], instant)
        own, stand_in = self.knots[window], self.knots[first]
        if window in self.scaled:
            stand_in = np.array(first)
        leakage = self.replayed.leakage

        def drawn(at):
            return self.replayed.energy(first[0], at)

        index = min(max(int(np.searchsorted(own, instant, side="right")) - 1, 0), len(own) - 2)
        gaps = np.diff(own) - np.diff(stand_in)
        offset = leakage * float(np.sum(gaps[:index]))
        a, b = own[index], own[index + 1]
        a_in, b_in = stand_in[index], stand_in[index + 1]
        length, length_in = b - a, b_in - a_in
        half = 0.5 * min(length, length_in)
        delta = instant - a
        if delta <= half:
            value = drawn(a_in + delta)
        elif delta >= length - half:
            value = drawn(b_in - (length - delta)) + leakage * (length - length_in)
        else:
            low = drawn(a_in + half)
            high = drawn(b_in - half) + leakage * (length - length_in)
            value = low + (high - low) * (delta - half) / (length - 2 * half)
        return value + offset

    def at(self, instant):
        for index, (start, stop) in enumerate(self.windows):
            if start <= instant <= stop:
                return index, self.before[index] + self.within((start, stop), instant)
        raise MeasureError(f"{us(instant)} is in no measured event")

    def energy(self, start, stop):
        """Energy drawn from VDDL between two instants of the receiver run, in J."""
        first, begin = self.at(start)
        last, end = self.at(stop)
        for index in range(first, last):
            if self.windows[index + 1][0] - self.windows[index][1] > 1e-15:
                raise MeasureError(f"{us(start)} to {us(stop)} spans a gap between events")
        return end - begin


def replay_events(data, windows, header, netlist, gates, folder, vlogic, timeout=600):
    """Replay the first of the windows, and stand it in for every other.

    One replayed event fits the run budget (architecture, section 6.1); a
    replay of every event or of each kind of event took up to 88 s of a
    three-event run on one thread.
    """
    if not windows:
        raise MeasureError("no event to replay")
    drives, _, _ = input_drives(data, vlogic)
    groups = [(windows[0], list(windows))]
    replayed = replay(data, [windows[0]], header, netlist, gates, folder, vlogic, timeout)
    return EventEnergy(replayed, groups, drives)


# ---------------------------------------------------------------- command line

def main():
    parser = argparse.ArgumentParser(description="Logic energy of the measured events of "
                                     "a receiver run, from one replayed event.")
    parser.add_argument("raw")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("gates")
    parser.add_argument("folder")
    parser.add_argument("--vlogic", type=float, required=True)
    parser.add_argument("--events", type=int, required=True, help="measured events")
    options = parser.parse_args()
    try:
        data = read_raw(options.raw)
        measured = event_windows(data, options.vlogic)[1:options.events + 1]
        if len(measured) < options.events:
            raise MeasureError(f"{len(measured)} measured events in the run")
        logic = replay_events(data, measured, options.header, options.netlist, options.gates,
                              options.folder, options.vlogic)
        energy = logic.energy(measured[0][0], measured[-1][1])
        crossings = sum(edge_counts(data, window, options.vlogic)[("zc", True)]
                        for window in measured)
        if crossings == 0:
            raise MeasureError("no zc rise in the measured events")
    except MeasureError as error:
        print(f"replay: {error}", file=sys.stderr)
        return 1
    result = logic.replayed
    print(f"logic_energy_pj = {1e12 * energy:.6g}")
    print(f"event_energy_pj = {1e12 * energy / options.events:.6g}")
    print(f"crossing_energy_pj = {1e12 * energy / crossings:.6g}")
    print(f"scaled_events = {len(logic.scaled)}")
    print(f"leakage_nw = {1e9 * result.leakage:.6g}")
    print(f"worst_edge_ns = {1e9 * result.worst_edge:.6g}")
    print(f"replay_s = {result.seconds:.3g}")
    print(f"replay_points = {result.points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
