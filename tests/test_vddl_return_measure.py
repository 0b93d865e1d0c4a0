# ----------------------------------------------------------------------------
# test_vddl_return_measure.py : known-answer tests of the vddl_return figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import junction_monitor as jm  # noqa: E402
import seq_states as ss  # noqa: E402
import vddl_return_measure as vm  # noqa: E402

VDD = 3.0
VLOGIC = 1.8
STEP = 10e-9
JUNCTIONS = [jm.Junction("vsw", "vbat", "xdut.xsw2.xm1"), jm.Junction("0", "vsw", "xdut.xsw1.xm1")]
FLOPS = [ss.Flop("x76", "xdut.xseq.wake_clock", "xdut.xseq.woken"),
         ss.Flop("x77", "xdut.xseq.wake_clock", "ready"),
         ss.Flop("x73", "xdut.xseq.count_1", "xdut.xseq.count_2"),
         ss.Flop("x69", "clk", "xdut.stop")]


def ramp(time, start, stop, level):
    return level * np.clip((time - start) / (stop - start), 0.0, 1.0)


def pulse(time, start, stop, level):
    return np.where((time >= start) & (time < stop), level, 0.0)


def run(opens=(), sw2=(), ready_pulse=False, ready_at=95e-6, release=46e-6):
    """VDDL ramps from 40 to 50 us, pd_ack falls at release, READY rises at ready_at."""
    time = np.arange(0.0, 150e-6, STEP)
    vddl = ramp(time, 40e-6, 50e-6, VLOGIC)
    pd_ack = np.where(time < release, vddl, 0.0)
    pd_bat = np.where(time < release - 20e-9, VDD, 0.0)
    ready = pulse(time, ready_at + 0.5e-9, 1.0, VLOGIC) if ready_at else np.zeros_like(time)
    if ready_pulse:
        ready += pulse(time, 45.5e-6, 45.9e-6, 1.0)
    sw1 = np.zeros_like(time)
    for start in opens:
        sw1 += pulse(time, start, start + 0.2e-6, VDD)
    sw2_on = np.zeros_like(time)
    for start in sw2:
        sw2_on += pulse(time, start, start + 0.2e-6, VDD)
    # zc rises at 55, 75 and 95 us; woken and READY follow the first two
    zc = np.where(np.sin(2 * np.pi * 50e3 * (time - 55e-6)) >= 0, VLOGIC, 0.0) * (time >= 55e-6)
    flops = {name: np.zeros_like(time) for flop in FLOPS for name in flop[1:]}
    flops["xdut.xseq.woken"] = np.where(time >= 55.0005e-6, VLOGIC, 0.0)
    flops["ready"] = ready
    # the wake clock is zc gated off a few ns after READY rises
    gated = time >= ready_at + 20e-9 if ready_at else np.zeros(len(time), dtype=bool)
    flops["xdut.xseq.wake_clock"] = np.where(gated, 0.0, zc)
    vsw = 0.3 * np.sin(2 * np.pi * 50e3 * time) - 0.123 * pulse(time, 74.9e-6, 75.1e-6, 1.0)
    vc = 0.3 * np.sin(2 * np.pi * 50e3 * time) * (1 + (time > 50e-6))
    return {"time": time, "vddl": vddl, "xdut.pd_ack": pd_ack, "xdut.pd_bat": pd_bat, "vc": vc,
            "xdut.sw1_off_bat": sw1, "xdut.sw2_on_bat": sw2_on,
            "vsw": vsw, "vbat": np.full_like(time, VDD), "xdut.zc": zc,
            **flops}


def test_known_figures():
    worst, returned, tready, tank, opens, closes, lost = vm.analyse(run(opens=[60e-6, 120e-6]), JUNCTIONS, VDD, VLOGIC, FLOPS)
    assert returned == pytest.approx(45e-6, abs=2 * STEP)
    assert tready - returned == pytest.approx(50e-6, abs=2 * STEP)
    assert opens == pytest.approx([60e-6], abs=2 * STEP)
    assert closes == []
    assert worst.junction == JUNCTIONS[1]
    assert worst.volts == pytest.approx(0.423, abs=2e-3)
    assert worst.time == pytest.approx(75e-6, abs=0.2e-6)
    assert lost == []
    assert tank == pytest.approx(0.3, abs=2e-3)


def test_power_up_pulse_of_ready_is_not_the_wake_up():
    _, _, tready, _, opens, _, _ = vm.analyse(run(opens=[60e-6], ready_pulse=True), JUNCTIONS, VDD, VLOGIC, FLOPS)
    assert tready == pytest.approx(95e-6, abs=2 * STEP)
    assert len(opens) == 1


def test_switch_open_from_the_start_counts():
    data = run()
    data["xdut.sw1_off_bat"][:100] = VDD
    _, _, _, _, opens, _, _ = vm.analyse(data, JUNCTIONS, VDD, VLOGIC, FLOPS)
    assert opens == [0.0]


def test_sw2_closings_before_ready_are_counted():
    _, _, _, _, _, closes, _ = vm.analyse(run(sw2=[47e-6, 100e-6]), JUNCTIONS, VDD, VLOGIC, FLOPS)
    assert closes == pytest.approx([47e-6], abs=2 * STEP)


def test_without_ready_every_opening_counts():
    _, _, tready, _, opens, _, _ = vm.analyse(run(opens=[60e-6, 120e-6], ready_at=None), JUNCTIONS, VDD, VLOGIC, FLOPS)
    assert tready is None
    assert len(opens) == 2


def test_missing_vector_fails():
    data = run()
    del data["xdut.pd_ack"]
    with pytest.raises(vm.MeasureError):
        vm.analyse(data, JUNCTIONS, VDD, VLOGIC, FLOPS)


def test_rail_that_never_returns_fails():
    data = run()
    data["vddl"][:] = 0.0
    with pytest.raises(vm.MeasureError):
        vm.analyse(data, JUNCTIONS, VDD, VLOGIC, FLOPS)


def test_flip_flop_rising_without_clock_is_found():
    data = run()
    data["xdut.xseq.count_2"][(data["time"] > 83e-6)] = VLOGIC
    data["xdut.stop"][(data["time"] > 120e-6)] = VLOGIC
    lost = vm.analyse(data, JUNCTIONS, VDD, VLOGIC, FLOPS)[6]
    assert [name for name, _ in lost] == ["xdut.xseq.count_2", "xdut.stop"]
    assert lost[0][1] == pytest.approx(83e-6, abs=2 * STEP)


def test_flip_flop_rising_after_its_own_clock_is_kept():
    data = run()
    data["xdut.xseq.count_1"][(data["time"] > 83e-6 - 5e-9)] = VLOGIC
    data["xdut.xseq.count_2"][(data["time"] > 83e-6)] = VLOGIC
    assert vm.analyse(data, JUNCTIONS, VDD, VLOGIC, FLOPS)[6] == []


def test_flip_flops_listed_from_the_gate_netlist(tmp_path):
    netlist = tmp_path / "seq.spice"
    netlist.write_text(".subckt cliresa_seq VDDL VSS clk zc ready\n"
                       "X5 a b VSS VSS VDDL VDDL y sky130_fd_sc_hd__nand2_1\n"
                       "X71 zc d r VSS VSS VDDL VDDL q sky130_fd_sc_hd__dfrtp_1\n"
                       "X72 q d r VSS VSS VDDL VDDL ready sky130_fd_sc_hd__dfrtp_1\n"
                       ".ends\n")
    assert ss.read_flops(netlist) == [ss.Flop("x71", "xdut.zc", "xdut.xseq.q"),
                                      ss.Flop("x72", "xdut.xseq.q", "ready")]
    include = ss.include(ss.read_flops(netlist))
    assert ".ic v(xdut.xseq.x72.a_1108_47)={state*vstore}" in include
    assert ".save v(xdut.xseq.q)" in include
    netlist.write_text("X5 a b VSS VSS VDDL VDDL y sky130_fd_sc_hd__nand2_1\n")
    with pytest.raises(ss.NetlistError):
        ss.read_flops(netlist)


@pytest.mark.parametrize("state", [0, 1])
def test_forced_state_is_checked_in_both_directions(state):
    time = np.arange(0.0, 1e-6, STEP)
    high, low = np.full_like(time, 0.5), np.zeros_like(time)
    data = {"xdut.xseq.x71.a_1108_47": high, "xdut.xseq.x71.a_1283_21": low,
            "xdut.xseq.x72.a_1108_47": low, "xdut.xseq.x72.a_1283_21": high}
    assert vm.unforced_flops(data, ["x71", "x72"], state) == (["x72"] if state else ["x71"])
    with pytest.raises(vm.MeasureError):
        vm.unforced_flops(data, ["x73"], state)


def test_release_before_the_rail_reaches_half_is_found():
    data = run(release=44.5e-6)
    data["ready"] = pulse(data["time"], 44.8e-6, 1.0, VLOGIC) * (data["vddl"] > 0)
    data["ready"] = np.minimum(data["ready"], data["vddl"])
    _, returned, tready, _, _, _, _ = vm.analyse(data, JUNCTIONS, VDD, VLOGIC, FLOPS)
    assert returned == pytest.approx(45e-6, abs=2 * STEP)
    # READY is taken against the rail, so it rises as it leaves zero
    assert tready == pytest.approx(44.8e-6, abs=2 * STEP)


def test_reset_never_released_fails():
    data = run()
    data["xdut.pd_ack"] = data["vddl"].copy()
    with pytest.raises(vm.MeasureError):
        vm.analyse(data, JUNCTIONS, VDD, VLOGIC, FLOPS)
