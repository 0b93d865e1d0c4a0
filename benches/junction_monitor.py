# ----------------------------------------------------------------------------
# junction_monitor.py : largest junction forward voltage of a run
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

GROUND = "0"
TABLE_HEADER = ("anode", "cathode", "instance")


class MonitorError(Exception):
    pass


@dataclass(frozen=True)
class Junction:
    anode: str
    cathode: str
    instance: str

    def __str__(self):
        return f"{self.anode} -> {self.cathode} ({self.instance})"


@dataclass(frozen=True)
class Forward:
    volts: float
    time: float
    junction: Junction


# ---------------------------------------------------------------- junction table

def read_table(path):
    """Junctions of a table written by scripts/junctions.py, in file order."""
    lines = Path(path).read_text().splitlines()
    if not lines or tuple(lines[0].split("\t")) != TABLE_HEADER:
        raise MonitorError(f"{path}: no junction table header")

    junctions = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != 3 or any(not field or field != field.strip() for field in fields):
            raise MonitorError(f"{path}:{number}: garbled junction line {line!r}")
        junctions.append(Junction(*(field.lower() for field in fields)))
    if not junctions:
        raise MonitorError(f"{path}: no junctions")
    return junctions


# ---------------------------------------------------------------- forward voltage

def node_voltage(waveforms, node, window):
    if node == GROUND:
        return np.zeros(np.count_nonzero(window))
    if node not in waveforms:
        raise MonitorError(f"node {node} of the junction table was not saved")
    return np.asarray(waveforms[node])[window]


def worst_forward(junctions, waveforms, start=None, stop=None):
    """Largest anode-to-cathode voltage over every junction and sample.

    start and stop, in seconds, restrict the search to samples inside that
    window. Ties go to the junction listed first.
    """
    if "time" not in waveforms:
        raise MonitorError("no time vector")
    time = np.asarray(waveforms["time"])
    window = np.ones(len(time), dtype=bool)
    if start is not None:
        window &= time >= start
    if stop is not None:
        window &= time <= stop
    if not window.any():
        raise MonitorError(f"no sample between {start} and {stop} s")
    if not junctions:
        raise MonitorError("no junctions")

    times = time[window]
    cache = {}

    def voltage(node):
        if node not in cache:
            cache[node] = node_voltage(waveforms, node, window)
        return cache[node]

    worst = None
    for junction in junctions:
        forward = voltage(junction.anode) - voltage(junction.cathode)
        if not np.all(np.isfinite(forward)):
            raise MonitorError(f"junction {junction} has a non-finite voltage")
        index = int(np.argmax(forward))
        if worst is None or forward[index] > worst.volts:
            worst = Forward(float(forward[index]), float(times[index]), junction)
    return worst
