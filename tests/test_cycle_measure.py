# ----------------------------------------------------------------------------
# test_cycle_measure.py : known-answer tests of the cycle figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cycle_measure as cm  # noqa: E402

VLOGIC = 1.8
VDD = 3.0
PERIOD = 20e-6


def synthetic(nreso=4, events=3, verr=(0.02, 0.02, 0.02, 0.02), reverse=(0.1, 0.1, 0.1, 0.1)):
    """Events of nreso tank periods; each transfer delivers 10 pC and 30 pJ net.

    The coil port takes 100 pJ an event, so the efficiency is exactly 30 %.
    """
    step = 5e-9
    total = (events + 1) * nreso * PERIOD + 10e-6
    time = np.arange(0.0, total, step)
    vc = 0.3 * np.sin(2 * np.pi * time / PERIOD - np.pi)
    vsw = vc.copy()
    chg = np.zeros_like(time)
    ein = 100e0 * time / (nreso * PERIOD)
    ebat = np.zeros_like(time)
    qpin = np.zeros_like(time)
    qfwd = np.zeros_like(time)
    qrev = np.zeros_like(time)
    for event in range(events + 1):
        start = (event + 1) * nreso * PERIOD
        rise, fall = start, start + 0.4e-6
        inside = (time >= rise) & (time < fall)
        chg[inside] = VLOGIC
        vc[time >= rise] = verr[event]
        vsw[inside & (time >= rise + 10e-9)] = VDD
        after = time >= fall
        ebat[after] += 30.0
        qpin[after] += 10.0
        qfwd[after] += 10.0
        qrev[after] += reverse[event]
        vc[time >= fall] = 0.3 * np.sin(2 * np.pi * (time[time >= fall] - fall) / PERIOD + 0.01)
    return {
        "time": time, "vc": vc, "vsw": vsw, "chg": chg, "ein": ein,
        "ebat": ebat, "evdd": np.zeros_like(time), "eclk": np.zeros_like(time),
        "qpin": qpin, "qfwd": qfwd, "qrev": qrev, "vfwd": np.full_like(time, 0.12),
    }


def test_known_efficiency_and_counts():
    figures = cm.analyse(synthetic(), 4, 3, VLOGIC, VDD)
    assert figures["good_events"] == 3
    assert figures["eff_pct"] == pytest.approx(30.0, rel=0.02)
    assert figures["net_energy_pj"] == pytest.approx(90.0, rel=0.02)
    assert figures["verr_mv"] == pytest.approx(20.0, abs=0.5)
    assert figures["qret_pct"] == pytest.approx(1.0, rel=0.01)
    assert figures["vfwd_mv"] == pytest.approx(120.0)


def test_wrong_crossing_count_is_not_good():
    assert cm.analyse(synthetic(), 3, 3, VLOGIC, VDD)["good_events"] == 0


@pytest.mark.parametrize("order", [(0.01, -0.03), (-0.03, 0.01)])
def test_verr_worst_keeps_sign_in_both_orders(order):
    verr = (0.0, order[0], order[1], 0.005)
    figures = cm.analyse(synthetic(verr=verr), 4, 3, VLOGIC, VDD)
    assert figures["verr_mv"] == pytest.approx(-30.0, abs=0.5)


@pytest.mark.parametrize("order", [(0.2, 0.6), (0.6, 0.2)])
def test_charge_return_worst_in_both_orders(order):
    reverse = (0.0, order[0], order[1], 0.1)
    figures = cm.analyse(synthetic(reverse=reverse), 4, 3, VLOGIC, VDD)
    assert figures["qret_pct"] == pytest.approx(6.0, rel=0.01)


def test_missing_vector_fails():
    data = synthetic()
    del data["qrev"]
    with pytest.raises(cm.MeasureError):
        cm.analyse(data, 4, 3, VLOGIC, VDD)


def test_no_event_gives_zero_good_events():
    data = synthetic()
    data["chg"][:] = 0.0
    assert cm.analyse(data, 4, 3, VLOGIC, VDD)["good_events"] == 0


def write_raw(path, names, table, binary=True):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        rows = []
        for index, row in enumerate(table):
            rows.append(f"{index}\t" + "\n\t".join(f"{value:.12e}" for value in row))
        path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5], [2e-9, 3.0, 4.0]])
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(vc)", "v(xdut.zc)"], table, binary)
    data = cm.read_raw(path)
    assert list(data) == ["time", "vc", "xdut.zc"]
    assert data["xdut.zc"][2] == pytest.approx(4.0)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(vc)"], np.zeros((4, 2)))
    path.write_bytes(path.read_bytes()[:-9])
    with pytest.raises(cm.MeasureError):
        cm.read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: nothing here\n")
    with pytest.raises(cm.MeasureError):
        cm.read_raw(path)
