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
STEP = 5e-9

# per event: coil port, battery, and the rails' draw
PORT_PJ = 100.0
DELIVERED_PC = 10.0
DRAIN_NA = 10.0
VDDL_NA = 3.0
CLOCK_UA = 2.0
LOGIC_NW = 10.0
TRANSFER = 0.4e-6


def pulse(mask, charge):
    """Current that carries charge over the samples of mask, trapezoid rule."""
    return charge / (np.count_nonzero(mask) * STEP)


def synthetic(nreso=4, events=3, verr=(0.02, 0.02, 0.02, 0.02), reverse=(0.1, 0.1, 0.1, 0.1),
              lifted=(True, True, True, True)):
    """Events of nreso tank periods, each with a 0.4 us transfer of 10 pC."""
    total = (events + 1) * nreso * PERIOD + 10e-6
    time = np.arange(0.0, total, STEP)
    vc = 0.3 * np.sin(2 * np.pi * time / PERIOD - np.pi)
    vsw = vc.copy()
    chg = np.zeros_like(time)
    drive = np.zeros_like(time)
    battery = np.full_like(time, DRAIN_NA * 1e-9)
    clock = np.zeros_like(time)
    switch = np.zeros_like(time)
    for event in range(events + 1):
        rise = (event + 1) * nreso * PERIOD
        fall = rise + TRANSFER
        inside = (time >= rise) & (time < fall)
        chg[inside] = VLOGIC
        vc[time >= rise] = verr[event]
        active = inside & (time >= rise + 10e-9) & (time < fall - 20e-9)
        clock[active] = -pulse(active, CLOCK_UA * 1e-6 * TRANSFER)
        if lifted[event]:
            vsw[active] = VDD
            drive[active] = VDD
            battery[active] = -pulse(active, DELIVERED_PC * 1e-12)
            back = active & (time >= fall - 40e-9)
            switch[active & ~back] = pulse(active & ~back, DELIVERED_PC * 1e-12)
            switch[back] = -pulse(back, reverse[event] * 1e-12)
        after = time >= fall
        vc[after] = 0.3 * np.sin(2 * np.pi * (time[after] - fall) / PERIOD + 0.01)
    coil = np.full_like(time, PORT_PJ / (nreso * PERIOD))
    charge = switch * 1e12
    return {
        "time": time, "vc": vc, "vsw": vsw, "chg": chg, "vbat": np.full_like(time, VDD),
        "vddl": np.full_like(time, VLOGIC),
        cm.ENERGY_IN: cm.running_integral(time, coil),
        cm.ENERGY_BATTERY: -1e12 * VDD * cm.running_integral(time, battery),
        cm.CHARGE_BATTERY: -1e12 * cm.running_integral(time, battery),
        cm.CHARGE_VDDL: 1e12 * cm.running_integral(time, np.full_like(time, VDDL_NA * 1e-9)),
        cm.CHARGE_CLOCK: -1e12 * cm.running_integral(time, clock),
        cm.CHARGE_FORWARD: cm.running_integral(time, np.maximum(charge, 0.0)),
        cm.CHARGE_REVERSE: cm.running_integral(time, np.maximum(-charge, 0.0)),
        cm.SW2_DRIVE: drive,
        "i(v.xdut.vm_vbat_zcd)": np.full_like(time, 5e-9),
        "i(v.xdut.vm_vddl_dn_zc)": np.full_like(time, 1e-9),
        "i(v.xdut.vm_vddl_dn_lifted)": np.full_like(time, 0.5e-9),
        "i(v.xdut.vm_vddl_seq)": np.full_like(time, 2e-9),
    }


def logic(start, stop):
    return LOGIC_NW * 1e-9 * (stop - start) * 1e12


def test_known_efficiency_and_counts():
    figures = cm.analyse(synthetic(), 4, 3, VLOGIC, VDD, logic)
    span = 3 * 4 * PERIOD
    rails = VDDL_NA * 1e-9 * VLOGIC * span * 1e12 + logic(0, span) \
        + 3 * CLOCK_UA * 1e-6 * VLOGIC * TRANSFER * 1e12
    drain = DRAIN_NA * 1e-9 * VDD * (span - 3 * (TRANSFER - 30e-9)) * 1e12
    net = 3 * DELIVERED_PC * VDD - drain - rails
    assert figures["good_events"] == 3
    assert figures["net_energy_pj"] == pytest.approx(net, rel=1e-3)
    assert figures["eff_pct"] == pytest.approx(100.0 * net / (3 * PORT_PJ), rel=1e-3)
    assert figures["logic_energy_pj"] == pytest.approx(logic(0, span), rel=1e-3)
    assert figures["clock_energy_pj"] == pytest.approx(
        3 * CLOCK_UA * VLOGIC * TRANSFER * 1e6, rel=1e-3)
    assert figures["verr_mv"] == pytest.approx(20.0, abs=0.5)
    assert figures["qret_pct"] == pytest.approx(1.0, rel=0.01)


def test_quiescent_power_and_shares():
    figures = cm.analyse(synthetic(), 4, 3, VLOGIC, VDD, logic)
    rails = DRAIN_NA * VDD + VDDL_NA * VLOGIC + LOGIC_NW
    assert figures["quiescent_nw"] == pytest.approx(rails, rel=1e-3)
    assert figures["quiescent_zcd_nw"] == pytest.approx(5.0 * VDD, rel=1e-3)
    assert figures["quiescent_level_down_nw"] == pytest.approx(1.5 * VLOGIC, rel=1e-3)
    assert figures["quiescent_logic_nw"] == pytest.approx(LOGIC_NW, rel=1e-3)
    assert "quiescent_seq_nw" not in figures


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


def test_charge_return_counts_only_reverse_current():
    figures = cm.analyse(synthetic(reverse=(0.0, 0.0, 0.0, 0.0)), 4, 3, VLOGIC, VDD)
    assert figures["qret_pct"] == pytest.approx(0.0, abs=1e-9)


def test_aborted_lift_gives_no_charge_figure_and_no_error():
    figures = cm.analyse(synthetic(lifted=(True, False, True, True)), 4, 3, VLOGIC, VDD)
    assert figures["good_events"] == 2
    assert figures["qret_pct"] == pytest.approx(1.0, rel=0.01)


def test_energy_given_back_leaves_efficiency_out():
    data = synthetic()
    data[cm.ENERGY_IN] = -data[cm.ENERGY_IN]
    figures = cm.analyse(data, 4, 3, VLOGIC, VDD, logic)
    assert "eff_pct" not in figures
    assert figures["energy_in_pj"] == pytest.approx(-3 * PORT_PJ, rel=1e-3)
    assert figures["good_events"] == 3


def test_missing_vector_fails():
    data = synthetic()
    del data[cm.CHARGE_REVERSE]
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
