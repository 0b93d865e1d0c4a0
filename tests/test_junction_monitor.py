# ----------------------------------------------------------------------------
# test_junction_monitor.py : known-answer tests of the junction monitor
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import junction_monitor as jm  # noqa: E402

STEP = 10e-9
PEAK_TIME = 37.02e-6
VBAT = 3.0

SWITCH_DRAIN = jm.Junction("xdut.xsw1.d", "vbat", "xdut.xsw1.xm1")
WELL = jm.Junction("0", "vbat", "xdut.xsw2.xm1")
ISOLATED = jm.Junction("vc", "xdut.xzcd.n1", "xdut.xzcd.xm4")


def table_text(junctions):
    rows = ["anode\tcathode\tinstance"]
    rows += [f"{j.anode}\t{j.cathode}\t{j.instance}" for j in junctions]
    return "\n".join(rows) + "\n"


def bump(time, centre, width=0.5e-6):
    return np.exp(-((time - centre) / width) ** 2)


def waveforms():
    """xsw1.d sits 0.5 V under VBAT and rises 0.31 V over it at PEAK_TIME.

    The isolated well stays 0.2 V reverse-biased, and the n-well on VBAT
    is always reverse against ground. A swapped anode and cathode would read
    0.5 V at another time.
    """
    time = np.arange(0.0, 100e-6, STEP)
    drain = VBAT - 0.5 + 0.81 * bump(time, PEAK_TIME)
    vc = 0.4 * np.sin(2 * np.pi * 50e3 * time)
    return {
        "time": time,
        "vbat": np.full_like(time, VBAT),
        "xdut.xsw1.d": drain,
        "vc": vc,
        "xdut.xzcd.n1": vc + 0.2,
    }


# ---------------------------------------------------------------- known answer

def test_known_forward_voltage_time_and_junction():
    worst = jm.worst_forward([WELL, ISOLATED, SWITCH_DRAIN], waveforms())
    assert worst.volts == pytest.approx(0.31, abs=1e-3)
    assert worst.time == pytest.approx(PEAK_TIME, abs=2 * STEP)
    assert worst.junction == SWITCH_DRAIN


def test_window_excludes_the_peak():
    worst = jm.worst_forward([WELL, ISOLATED, SWITCH_DRAIN], waveforms(), start=50e-6)
    assert worst.volts == pytest.approx(-0.2, abs=1e-3)
    assert worst.junction == ISOLATED


def test_window_without_samples_fails():
    with pytest.raises(jm.MonitorError):
        jm.worst_forward([WELL], waveforms(), start=200e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_unequal_junctions_in_either_order(order):
    time = np.arange(0.0, 20e-6, STEP)
    data = {"time": time, "a": 0.20 * bump(time, 5e-6), "b": 0.25 * bump(time, 12e-6)}
    pair = [jm.Junction("a", "0", "x1"), jm.Junction("b", "0", "x2")]
    worst = jm.worst_forward([pair[i] for i in order], data)
    assert worst.junction == pair[1]
    assert worst.volts == pytest.approx(0.25, abs=1e-3)
    assert worst.time == pytest.approx(12e-6, abs=2 * STEP)


# ---------------------------------------------------------------- table

def test_table_round_trip(tmp_path):
    path = tmp_path / "junctions.tsv"
    path.write_text(table_text([WELL, ISOLATED, SWITCH_DRAIN]))
    assert jm.read_table(path) == [WELL, ISOLATED, SWITCH_DRAIN]


@pytest.mark.parametrize("line", [
    "vc\txdut.xzcd.n1",
    "vc xdut.xzcd.n1 xdut.xzcd.xm4",
    "vc\t\txdut.xzcd.xm4",
    "vc\txdut.xzcd.n1\txdut.xzcd.xm4\textra",
])
def test_garbled_table_line_fails(tmp_path, line):
    path = tmp_path / "junctions.tsv"
    path.write_text(table_text([WELL]) + line + "\n")
    with pytest.raises(jm.MonitorError):
        jm.read_table(path)


def test_table_without_header_or_rows_fails(tmp_path):
    path = tmp_path / "junctions.tsv"
    path.write_text("vc\txdut.xzcd.n1\txdut.xzcd.xm4\n")
    with pytest.raises(jm.MonitorError):
        jm.read_table(path)
    path.write_text("anode\tcathode\tinstance\n")
    with pytest.raises(jm.MonitorError):
        jm.read_table(path)


# ---------------------------------------------------------------- missing input

def test_missing_vector_fails():
    data = waveforms()
    del data["xdut.xzcd.n1"]
    with pytest.raises(jm.MonitorError, match="xdut.xzcd.n1"):
        jm.worst_forward([WELL, ISOLATED, SWITCH_DRAIN], data)


def test_missing_time_fails():
    data = waveforms()
    del data["time"]
    with pytest.raises(jm.MonitorError):
        jm.worst_forward([WELL], data)


def test_non_finite_voltage_fails():
    data = waveforms()
    data["vc"][100] = np.nan
    with pytest.raises(jm.MonitorError):
        jm.worst_forward([ISOLATED], data)
