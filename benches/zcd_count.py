#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# zcd_count.py : miscounted ZCD edges over event residues
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cycle_measure import MeasureError, read_raw  # noqa: E402

CASES = [(verr, ires) for ires in (0.0, 30e-6, 60e-6) for verr in (-50e-3, 0.0, 50e-3)]
CLOSE = 100e-6
COUNT_SPAN = 105e-6
RELEASE = 2e-6
RAMP_START = CLOSE - 5e-6
BAND = 10e-3
MIN_CYCLES = 5


def edges(time, high):
    """Times and directions (+1, -1) where a boolean trace changes."""
    change = np.flatnonzero(np.diff(high.astype(int)))
    return time[change + 1], np.where(high[change + 1], 1, -1)


def reference(time, vc, start_state):
    """VC's crossings, each taken once VC is BAND past zero on the far side."""
    state = start_state
    times, directions = [], []
    for instant, value in zip(time, vc):
        if not state and value > BAND:
            state = True
            times.append(instant)
            directions.append(1)
        elif state and value < -BAND:
            state = False
            times.append(instant)
            directions.append(-1)
    return np.array(times), np.array(directions, dtype=int)


def last_peak(time, vc, stop):
    """Time of the last extremum of VC before stop, where ZC has settled."""
    inside = time <= stop
    slope = np.diff(vc[inside])
    turn = np.flatnonzero(slope[:-1] * slope[1:] < 0)
    if turn.size == 0:
        raise MeasureError("VC has no extremum in the counting window")
    return time[inside][turn[-1] + 1]


def case_errors(data):
    """Miscounted edges of one case and the figures behind them."""
    for name in ("time", "vc", "zc", "vbat", "boost"):
        if name not in data:
            raise MeasureError(f"trace {name} missing")
    time = np.asarray(data["time"])
    vc = np.asarray(data["vc"])
    zc_high = np.asarray(data["zc"]) > 0.5 * np.asarray(data["vbat"])
    if time[-1] < CLOSE + COUNT_SPAN:
        raise MeasureError(f"run ends at {time[-1] * 1e6:.1f} us")

    # release and pre-boost: VC sits at -150 mV, so ZC may fall once and
    # never rise
    edge_times, edge_directions = edges(time, zc_high)
    quiet = (edge_times > RELEASE) & (edge_times < RAMP_START)
    release_rises = int(np.sum(edge_directions[quiet] > 0))

    # counting window from the decisive ramp to the last VC peak
    stop = last_peak(time, vc, CLOSE + COUNT_SPAN)
    window = (time >= RAMP_START) & (time <= stop)
    start_state = bool(zc_high[np.argmax(time >= RAMP_START)])
    ref_times, ref_directions = reference(time[window], vc[window], start_state)
    inside = (edge_times > RAMP_START) & (edge_times <= stop)
    zc_times, zc_directions = edge_times[inside], edge_directions[inside]

    vc_at_edge = np.interp(zc_times, time, vc)
    wrong = int(np.sum((zc_directions > 0) & (vc_at_edge < -BAND))
                + np.sum((zc_directions < 0) & (vc_at_edge > BAND)))
    vc_rise = int(np.sum(ref_directions > 0))
    vc_fall = int(np.sum(ref_directions < 0))
    zc_rise = int(np.sum(zc_directions > 0))
    zc_fall = int(np.sum(zc_directions < 0))
    if vc_rise < MIN_CYCLES:
        raise MeasureError(f"only {vc_rise} rising crossings of VC in the window")

    boost = np.asarray(data["boost"]) > 0.5 * np.asarray(data["vbat"])
    boost_us = float(np.sum(np.diff(time)[boost[:-1]])) * 1e6
    errors = abs(zc_rise - vc_rise) + abs(zc_fall - vc_fall) + wrong + release_rises
    return errors, dict(vc_rise=vc_rise, zc_rise=zc_rise, vc_fall=vc_fall,
                        zc_fall=zc_fall, wrong=wrong, release_rises=release_rises,
                        boost_us=boost_us)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args(argv).folder)

    total = 0
    for index, (verr, ires) in enumerate(CASES):
        path = folder / f"zcd_count_{index}.raw"
        try:
            errors, figures = case_errors(read_raw(path))
        except (OSError, MeasureError) as error:
            print(f"zcd_count: case {index}: {error}", file=sys.stderr)
            return 1
        total += errors
        details = " ".join(f"{key} {value:g}" for key, value in figures.items())
        print(f"case {index} verr {verr * 1e3:+.0f} mV ires {ires * 1e6:.0f} uA: "
              f"errors {errors} ({details})")
    print(f"count_errors = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
