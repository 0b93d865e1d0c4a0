#!/usr/bin/env python3
# ============================================================================
# cycle.py : receiver charge events with the logic replayed
# ============================================================================

import os
import re
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cycle_measure as measure                       # noqa: E402
import junction_monitor as monitor                    # noqa: E402
import replay as logic_replay                         # noqa: E402
import spice_run                                      # noqa: E402

DECK = ROOT / "benches" / "cycle.sp"
GATES = ROOT / "build" / "seq" / "cliresa_seq.spice"
JUNCTIONS = ROOT / "build" / "bench" / "junctions.tsv"
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue",
             "set num_threads=1", "set xtrtol=7")

# A receiver run must end well inside the bench's own limit, so a stuck solver
# is reported as such.
TIMEOUT = 1400


def setting(name, convert=float):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value in (None, ""):
        raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return convert(value)


# ---------------------------------------------------------------- receiver run

def receiver_deck(header, netlist):
    """The cycle deck with the run's models and cells included after its title."""
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"]
                     + lines[1:]) + "\n"


def simulate(folder, deck):
    # The co-simulated view names its library through $ROOT, which ngspice
    # resolves from the run folder, so the folder gets a link of that name.
    link = folder / "$ROOT"
    if not link.exists():
        link.symlink_to(ROOT)

    (folder / "cycle.sp").write_text(deck)
    seconds, log = spice_run.run(folder, "cycle.sp", "cycle.raw", SPICEINIT, TIMEOUT)
    found = re.search(r"^amplitude_mv = (\S+)", log, re.MULTILINE)
    amplitude = float(found.group(1)) if found else float("nan")
    if not 0 < amplitude < 1000:
        raise measure.MeasureError(f"the P_IN calibration gave {amplitude} mV")
    return seconds, amplitude, log


# ---------------------------------------------------------------- figures

def run(folder):
    header, netlist = setting("header", Path), setting("netlist", Path)
    nreso, events = round(setting("nreso")), round(setting("events"))
    vlogic, vdd = setting("vlogic"), setting("vdd")

    seconds, amplitude, log = simulate(folder, receiver_deck(header, netlist))
    data = measure.read_raw(folder / "cycle.raw")
    data[logic_replay.EVENTS] = logic_replay.read_events(folder / "cycle.vcd", "xdut.xseq.")
    figures = {"amplitude_mv": amplitude, "transient_s": seconds,
               "transient_points": spice_run.usage(log, "Accepted timepoints"),
               "transient_rejected": spice_run.usage(log, "Rejected timepoints")}

    junctions = monitor.read_table(JUNCTIONS)
    forward = monitor.worst_forward(junctions, data)
    figures["vfwd_mv"] = 1000.0 * forward.volts
    figures["vfwd_at_us"] = 1e6 * forward.time

    logic, bounds = measure.no_logic, None
    windows = logic_replay.event_windows(data, vlogic)[1:events + 1]
    if windows:
        replayed = logic_replay.replay_events(data, windows, header, netlist, GATES,
                                              folder / "replay", vlogic)
        logic = lambda start, stop: 1e12 * replayed.energy(start, stop)  # noqa: E731
        bounds = (windows[0][0], windows[-1][1])
        figures.update({"replay_s": replayed.replayed.seconds,
                        "scaled_events": len(replayed.scaled),
                        "replay_edge_ns": 1e9 * replayed.replayed.worst_edge,
                        "logic_leakage_nw": 1e9 * replayed.replayed.leakage})

    figures.update(measure.analyse(data, nreso, events, vlogic, vdd, logic, bounds))
    return figures, forward.junction


def main():
    began = clock.monotonic()
    try:
        folder = setting("dir", Path)
        figures, junction = run(folder)
        figures["run_s"] = clock.monotonic() - began
    except (measure.MeasureError, monitor.MonitorError) as error:
        print(f"cycle: {error}", file=sys.stderr)
        return 1
    print(f"cycle: worst junction {junction}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
