# ----------------------------------------------------------------------------
# test_replay.py : known-answer tests of the sequencer replay
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import replay as rp  # noqa: E402
from cycle_measure import MeasureError  # noqa: E402

VLOGIC = 1.8
STEP = 0.05e-9
RAMP = 0.5e-9
US = 1e-6
NS = 1e-9
CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- synthetic records

def wave(time, edges, high=False):
    """Logic waveform with RAMP edges centred on the given instants."""
    corners = [(0.0, VLOGIC if high else 0.0)]
    for instant, rising in edges:
        corners.append((instant - 0.5 * RAMP, corners[-1][1]))
        corners.append((instant + 0.5 * RAMP, VLOGIC if rising else 0.0))
    xs, ys = zip(*corners)
    return np.interp(time, xs, ys)


def record(stop, pins, high=("pd", "pd_ack", "nreso_0")):
    time = np.arange(0.0, stop, STEP)
    data = {"time": time}
    for port, name in {**rp.INPUTS, **rp.OUTPUTS}.items():
        data[name] = wave(time, pins.get(port, []), port in high)
    return data


def rise(*instants):
    return [(t, True) for t in instants]


def pulse(start, stop):
    return [(start, True), (stop, False)]


# An N_RESO 1 run: PD releases, two zc rises wake the sequencer, the third
# opens SW1 and done ends the event, and a later rise makes a second event.
# Outputs trail their cause by 0.4 ns.
DELAY = 0.4 * NS
STOP = 10 * US
WINDOW = (4.1 * US, 9.3 * US)
WAKE = {
    "pd":     [(0.2 * US, False)],
    "pd_ack": [(0.2 * US, False)],
    "zc":     pulse(0.5 * US, 1.0 * US) + pulse(1.5 * US, 2.0 * US) + pulse(2.5 * US, 3.5 * US)
              + pulse(8.0 * US, 9.0 * US),
    "done":   pulse(3.0 * US, 3.05 * US) + pulse(8.5 * US, 8.55 * US),
    "ready":  rise(1.5 * US + DELAY),
    "boost":  rise(2.0 * US + DELAY),
    "open":   pulse(2.5 * US + DELAY, 3.0 * US + DELAY) + pulse(8.0 * US + DELAY,
                                                               8.5 * US + DELAY),
    "chg":    pulse(2.5 * US + DELAY, 3.0 * US + DELAY) + pulse(8.0 * US + DELAY,
                                                               8.5 * US + DELAY),
}


# ---------------------------------------------------------------- edges

def test_edges_known_crossings():
    time = np.arange(0.0, 3 * US, STEP)
    value = wave(time, pulse(1.0 * US, 2.0 * US))
    found = rp.edges(time, value, 0.5 * VLOGIC)
    assert [e.rising for e in found] == [True, False]
    assert found[0].time == pytest.approx(1.0 * US, abs=0.01 * NS)
    assert found[1].time == pytest.approx(2.0 * US, abs=0.01 * NS)


def test_drive_edge_counts_at_the_first_sample_past_the_level():
    time = np.array([0.0, 1.0, 1.5, 2.0]) * US
    value = np.array([0.0, 0.0, VLOGIC, VLOGIC])
    (interpolated,) = rp.edges(time, value, 0.5 * VLOGIC)
    (drive,) = rp.drive_edges(time, value, 0.5 * VLOGIC, VLOGIC)
    assert interpolated.time == pytest.approx(1.25 * US)
    assert drive.time == pytest.approx(1.5 * US)
    assert drive.rising
    assert drive.transition is None


def test_resolved_transition_is_the_10_to_90_time():
    time = np.arange(0.0, 20 * NS, 0.01 * NS)
    value = np.interp(time, [0, 10 * NS, 12 * NS, 20 * NS], [0, 0, VLOGIC, VLOGIC])
    (drive,) = rp.drive_edges(time, value, 0.5 * VLOGIC, VLOGIC)
    assert drive.transition == pytest.approx(1.6 * NS, rel=0.02)


# ---------------------------------------------------------------- edge comparison

def edge_list(*pairs):
    return [rp.Edge(t, rising) for t, rising in pairs]


REFERENCE = {"open": edge_list((1 * US, True), (2 * US, False), (3 * US, True))}


def test_agreeing_edges_give_the_largest_difference():
    replayed = {"open": edge_list((1 * US + 1 * NS, True), (2 * US - 3 * NS, False),
                                  (3 * US, True))}
    assert rp.compare_edges(REFERENCE, replayed) == pytest.approx(3 * NS)


def test_edge_10_ns_late_fails():
    replayed = {"open": edge_list((1 * US, True), (2 * US + 10 * NS, False), (3 * US, True))}
    with pytest.raises(MeasureError, match=r"open: edge at 2\.0000 us replayed \+10\.0 ns"):
        rp.compare_edges(REFERENCE, replayed)


def test_missing_edge_fails():
    replayed = {"open": edge_list((1 * US, True), (3 * US, True))}
    with pytest.raises(MeasureError, match=r"open: edge at 2\.0000 us missing"):
        rp.compare_edges(REFERENCE, replayed)


def test_missing_last_edge_fails():
    replayed = {"open": edge_list((1 * US, True), (2 * US, False))}
    with pytest.raises(MeasureError, match=r"open: edge at 3\.0000 us missing"):
        rp.compare_edges(REFERENCE, replayed)


def test_extra_edge_fails():
    replayed = {"open": edge_list((1 * US, True), (1.5 * US, False), (2 * US, False),
                                  (3 * US, True))}
    with pytest.raises(MeasureError, match=r"open: extra replayed edge at 1\.5000 us"):
        rp.compare_edges(REFERENCE, replayed)


def test_extra_last_edge_fails():
    replayed = {"open": REFERENCE["open"] + edge_list((4 * US, False))}
    with pytest.raises(MeasureError, match=r"open: extra replayed edge at 4\.0000 us"):
        rp.compare_edges(REFERENCE, replayed)


def test_wrong_direction_fails():
    replayed = {"open": edge_list((1 * US, True), (2 * US, True), (3 * US, True))}
    with pytest.raises(MeasureError, match="open: edge at 2.0000 us replayed in the wrong"):
        rp.compare_edges(REFERENCE, replayed)


def test_runt_narrower_than_the_tolerance_is_left_out():
    replayed = {"open": REFERENCE["open"][:2] + edge_list((2.5 * US, True), (2.5 * US + 2 * NS, False))
                + REFERENCE["open"][2:]}
    assert rp.compare_edges(REFERENCE, replayed) == pytest.approx(0.0)
    assert rp.compare_edges(replayed, REFERENCE) == pytest.approx(0.0)


def test_pulse_narrow_on_one_side_goes_from_both():
    reference = {"open": REFERENCE["open"][:2] + edge_list((2.5 * US, True), (2.5 * US + 5.3 * NS, False))
                 + REFERENCE["open"][2:]}
    replayed = {"open": REFERENCE["open"][:2] + edge_list((2.5 * US + 0.6 * NS, True),
                                                          (2.5 * US + 4.8 * NS, False))
                + REFERENCE["open"][2:]}
    assert rp.compare_edges(reference, replayed) == pytest.approx(0.0)
    assert rp.compare_edges(replayed, reference) == pytest.approx(0.0)


def test_extra_pulse_wider_than_the_tolerance_fails():
    replayed = {"open": REFERENCE["open"][:2] + edge_list((2.5 * US, True), (2.5 * US + 8 * NS, False))
                + REFERENCE["open"][2:]}
    with pytest.raises(MeasureError, match=r"open: extra replayed edge at 2\.5000 us"):
        rp.compare_edges(REFERENCE, replayed)


def test_missing_signal_fails():
    with pytest.raises(MeasureError, match="signals differ"):
        rp.compare_edges(REFERENCE, {"chg": REFERENCE["open"]})


@pytest.mark.parametrize("late", [(1 * NS, 4 * NS), (4 * NS, 1 * NS)])
def test_worst_edge_in_both_orders(late):
    reference = {"open": edge_list((1 * US, True), (2 * US, False)),
                 "stop": edge_list((1 * US, True))}
    replayed = {"open": edge_list((1 * US + late[0], True), (2 * US + late[1], False)),
                "stop": edge_list((1 * US - 2 * NS, True))}
    assert rp.compare_edges(reference, replayed) == pytest.approx(4 * NS)


@pytest.mark.parametrize("late", [(1 * NS, 4 * NS), (4 * NS, 1 * NS)])
def test_worst_signal_in_both_orders(late):
    reference = {"open": edge_list((1 * US, True)), "stop": edge_list((1 * US, True))}
    replayed = {"open": edge_list((1 * US + late[0], True)),
                "stop": edge_list((1 * US - late[1], True))}
    assert rp.compare_edges(reference, replayed) == pytest.approx(4 * NS)


# ---------------------------------------------------------------- recorded inputs

def test_wake_record_reads_back():
    data = record(STOP, WAKE)
    drives, start, usual = rp.input_drives(data, VLOGIC)
    assert [d.rising for d in drives["zc"]] == [True, False] * 4
    assert start["pd"] and start["nreso_0"] and not start["zc"]
    assert usual["zc"] == pytest.approx(0.8 * RAMP, rel=0.05)


@pytest.mark.parametrize("garble", ["missing", "nan", "short", "millivolts"])
def test_garbled_input_vector_fails(garble, tmp_path):
    data = record(STOP, WAKE)
    name = rp.INPUTS["zc"]
    if garble == "missing":
        del data[name]
    elif garble == "nan":
        data[name][1000] = np.nan
    elif garble == "short":
        data[name] = data[name][:-1]
    else:
        data[name] = 1000 * data[name]
    with pytest.raises(MeasureError, match=name.replace(".", r"\.")):
        rp.replay(data, [WINDOW], tmp_path / "none", tmp_path / "none",
                  tmp_path / "none", tmp_path, VLOGIC)


def test_time_running_backwards_fails(tmp_path):
    data = record(STOP, WAKE)
    data["time"][500] = data["time"][499]
    with pytest.raises(MeasureError, match="time is not increasing"):
        rp.input_drives(data, VLOGIC)


def test_missing_netlist_fails(tmp_path):
    data = record(STOP, WAKE)
    with pytest.raises(MeasureError, match="not found"):
        rp.replay(data, [WINDOW], tmp_path / "header.spice",
                  tmp_path / "cells.spice", ROOT / "build/seq/cliresa_seq.spice", tmp_path,
                  VLOGIC)


# ---------------------------------------------------------------- events and segments

def test_event_windows_end_after_done():
    data = record(STOP, WAKE)
    windows = rp.event_windows(data, VLOGIC)
    assert len(windows) == 2
    assert windows[0][0] == 0.0
    assert windows[0][1] == pytest.approx(3.05 * US + rp.ANCHOR_WAIT, abs=1 * NS)
    assert windows[1][0] == windows[0][1]
    assert windows[1][1] == pytest.approx(8.55 * US + rp.ANCHOR_WAIT, abs=1 * NS)


def test_edge_counts_of_a_window():
    data = record(STOP, WAKE)
    first, second = rp.event_windows(data, VLOGIC)
    counts = rp.edge_counts(data, second, VLOGIC)
    assert counts[("zc", True)] == 1 and counts[("zc", False)] == 1
    assert counts[("open", True)] == 1 and counts[("boost", True)] == 0
    assert counts[("ready", True)] == 0


def test_first_window_after_an_event_starts_from_forced_states():
    data = record(STOP, WAKE)
    drives, start, usual = rp.input_drives(data, VLOGIC)
    segments, length = rp.plan(data, [WINDOW], drives, VLOGIC, force=True)
    (segment,) = segments
    assert segment.forced and not segment.preamble
    assert segment.boost and segment.nreso == 1
    assert segment.anchor == pytest.approx(3.05 * US + rp.ANCHOR_WAIT, abs=1 * NS)
    assert segment.replay_start == rp.FORCED_SETTLE

    # the quiet stretch before the zc rise at 8 us is cut
    assert len(segment.cuts) == 1
    cut_start, cut_stop = segment.cuts[0]
    assert cut_start == pytest.approx(segment.anchor + rp.SETTLE + rp.QUIET)
    assert cut_stop == pytest.approx(8.0 * US - rp.LEAD, abs=2 * STEP)
    instants = np.array([segment.anchor + 0.1 * US, 8.0 * US, WINDOW[1]])
    back = segment.to_receiver([segment.to_replay(t) for t in instants])
    assert back == pytest.approx(instants, abs=1e-12)

    played, initial = rp.stimulus(segments, drives, start, usual)
    assert not initial["pd"] and initial["nreso_0"] and not initial["zc"]
    assert [d.rising for d in played["zc"]] == [True, False]
    assert played["pd"] == []


def test_window_after_an_event_without_forcing_starts_from_a_preamble():
    data = record(STOP, WAKE)
    drives, start, usual = rp.input_drives(data, VLOGIC)
    (segment,), length = rp.plan(data, [WINDOW], drives, VLOGIC)
    assert segment.preamble and not segment.forced
    assert segment.replay_start == rp.preamble_length(segment)
    played, initial = rp.stimulus([segment], drives, start, usual)
    assert initial["pd"] and not initial["zc"]
    assert [d.rising for d in played["zc"]] == [True, False, True, False, True, False]
    assert [d.rising for d in played["pd"]] == [False]


def test_storage_nodes_of_extracted_cells_only(tmp_path):
    cell = ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n"
    nodes = "X1 a_1108_47 a_1283_21 a_761_289 a_543_47 sky130_fd_pr__nfet_01v8\n"
    extracted, plain = tmp_path / "extracted.spice", tmp_path / "plain.spice"
    extracted.write_text(cell + nodes + ".ends\n")
    plain.write_text(cell + nodes.replace(" a_", " a_").replace("47 ", "47# ")
                     .replace("21 ", "21# ").replace("289 ", "289# ") + ".ends\n")
    assert rp.storage_nodes(extracted)
    assert not rp.storage_nodes(plain)


def test_forced_state_sets_every_flip_flop(tmp_path):
    gates = tmp_path / "seq.spice"
    gates.write_text(".subckt cliresa_seq VDDL VSS clk zc ready boost\n"
                     "X1 zc d r VSS VSS VDDL VDDL ready sky130_fd_sc_hd__dfrtp_1\n"
                     "X2 zcn d r VSS VSS VDDL VDDL boost sky130_fd_sc_hd__dfrtp_1\n"
                     "X3 zc d r VSS VSS VDDL VDDL stage1 sky130_fd_sc_hd__dfrtp_1\n.ends\n")
    segment = rp.Segment(1 * US, 2 * US, False, True, 4, forced=True)
    lines = rp.forced_state(gates, segment, VLOGIC)
    assert lines[0].startswith(".ic v(xseq.x1.a_1108_47)=1.8 v(xseq.x1.a_1283_21)=0 ")
    assert "v(xseq.x2.a_1108_47)=1.8" in lines[1]
    assert "v(xseq.x3.a_1108_47)=0 " in lines[2]
    gates.write_text(".subckt cliresa_seq VDDL VSS zc\n"
                     "X1 zc d r VSS VSS VDDL VDDL other sky130_fd_sc_hd__dfrtp_1\n.ends\n")
    with pytest.raises(MeasureError, match="other"):
        rp.forced_state(gates, segment, VLOGIC)


def test_second_window_is_reset_and_woken_again():
    data = record(STOP, WAKE)
    drives, start, usual = rp.input_drives(data, VLOGIC)
    segments, length = rp.plan(data, [(0.0, 3.3 * US), WINDOW], drives, VLOGIC)
    assert [segment.preamble for segment in segments] == [False, True]
    first, second = segments
    assert second.replay_start == pytest.approx(first.replay_stop() + rp.preamble_length(second))

    played, initial = rp.stimulus(segments, drives, start, usual)
    origin = first.replay_stop()
    assert [d.rising for d in played["pd"]] == [False, True, False]
    assert played["pd"][1].time == pytest.approx(origin + rp.PREAMBLE_RESET)
    assert played["pd"][2].time == pytest.approx(origin + rp.PREAMBLE_RELEASE)
    zc = [d for d in played["zc"] if origin < d.time < second.replay_start]
    assert [d.rising for d in zc] == [False, True, False, True, False]


def test_preamble_takes_the_boost_on_counted_pulses():
    # With N_RESO 4 the boost comes on the falling zc after the third counted
    # rise, and the done pulse that follows clears the count and open
    segment = rp.Segment(50 * US, 60 * US, True, True, 4)
    level = {port: False for port in rp.INPUTS}
    level.update(pd=True, pd_ack=True)
    target = dict(level, pd=False, pd_ack=False, nreso_2=True)
    played = {port: [] for port in rp.INPUTS}
    usual = {port: 1 * NS for port in rp.INPUTS}
    rp.preamble(played, level, target, 0.0, usual, segment)
    zc = played["zc"]
    assert [d.rising for d in zc] == [True, False] * 5
    assert zc[-1].time == pytest.approx(rp.PREAMBLE_ZC[-1] + 3 * rp.PREAMBLE_PULSE)
    assert [d.rising for d in played["done"]] == [True, False]
    assert played["done"][0].time > zc[-1].time
    assert played["done"][-1].time < rp.preamble_length(segment)
    assert rp.preamble_length(rp.Segment(0.0, 1.0, True, False, 4)) < rp.preamble_length(segment)


def test_window_from_the_start_has_no_preamble():
    data = record(STOP, WAKE)
    drives, start, usual = rp.input_drives(data, VLOGIC)
    segments, length = rp.plan(data, [(0.0, 3.5 * US)], drives, VLOGIC)
    assert not segments[0].preamble
    assert segments[0].replay_start == 0.0


# ---------------------------------------------------------------- stand-in events
# A replayed event of 10 us draws 1 pJ at each of its zc edges (2 and 5 us)
# and leaks 1 nW; the event that it stands for lasts 14 us.

LEAKAGE = 1e-9
PJ = 1e-12


def stand_in(windows, own_edges, clock=()):
    time = np.linspace(0.0, 10 * US, 100001)
    energy = LEAKAGE * time + PJ * ((time > 2 * US).astype(float) + (time > 5 * US))
    replayed = rp.Replay([(time, energy)], [], {}, LEAKAGE, 0.0, 0.0, 0, 0)
    drives = {"zc": [rp.Drive(t, True, 1 * NS) for t in [2 * US, 5 * US] + own_edges],
              "clk": [rp.Drive(t, True, 1 * NS) for t in clock]}
    return rp.EventEnergy(replayed, [(windows[0], list(windows))], drives)


def test_stand_in_keeps_edges_and_charges_longer_gaps():
    logic = stand_in([(0.0, 10 * US), (10 * US, 24 * US)], [13 * US, 19 * US])
    assert logic.energy(0.0, 10 * US) == pytest.approx(2 * PJ + 10 * US * LEAKAGE, rel=1e-6)
    assert logic.energy(10 * US, 24 * US) == pytest.approx(2 * PJ + 14 * US * LEAKAGE, rel=1e-6)
    assert logic.energy(10 * US, 13.5 * US) == pytest.approx(PJ + 3.5 * US * LEAKAGE, rel=1e-4)
    assert logic.energy(12 * US, 12.9 * US) == pytest.approx(0.9 * US * LEAKAGE, rel=1e-3)
    assert logic.energy(0.0, 24 * US) == pytest.approx(4 * PJ + 24 * US * LEAKAGE, rel=1e-6)


def test_stand_in_of_a_shorter_event():
    logic = stand_in([(0.0, 10 * US), (10 * US, 16 * US)], [11 * US, 12 * US])
    assert logic.energy(10 * US, 16 * US) == pytest.approx(2 * PJ + 6 * US * LEAKAGE, rel=1e-6)
    assert logic.energy(10 * US, 11.5 * US) == pytest.approx(PJ + 1.5 * US * LEAKAGE, rel=1e-3)


def test_clock_edges_leave_the_match_edge_by_edge():
    logic = stand_in([(0.0, 10 * US), (10 * US, 24 * US)], [13 * US, 19 * US],
                     clock=[6 * US, 15 * US, 16 * US])
    assert not logic.scaled
    assert logic.energy(10 * US, 13.5 * US) == pytest.approx(PJ + 3.5 * US * LEAKAGE, rel=1e-4)


def test_stand_in_of_another_course_is_scaled():
    logic = stand_in([(0.0, 10 * US), (10 * US, 24 * US)], [13 * US, 19 * US, 21 * US])
    assert logic.scaled == [(10 * US, 24 * US)]
    assert logic.energy(10 * US, 24 * US) == pytest.approx(2 * PJ + 14 * US * LEAKAGE, rel=1e-6)
    # the first and last 5 us follow the stand-in from its ends
    assert logic.energy(10 * US, 12.5 * US) == pytest.approx(PJ + 2.5 * US * LEAKAGE, rel=1e-3)
    assert logic.energy(0.0, 24 * US) == pytest.approx(4 * PJ + 24 * US * LEAKAGE, rel=1e-6)


def test_energy_across_a_gap_between_events_fails():
    logic = stand_in([(0.0, 10 * US), (12 * US, 26 * US)], [15 * US, 21 * US])
    assert logic.energy(12 * US, 26 * US) == pytest.approx(2 * PJ + 14 * US * LEAKAGE, rel=1e-6)
    with pytest.raises(MeasureError, match="gap between events"):
        logic.energy(5 * US, 20 * US)
    with pytest.raises(MeasureError, match="in no measured event"):
        logic.energy(11 * US, 20 * US)


# ---------------------------------------------------------------- replay on transistors
# The kit's own cell netlists stand in for the extracted ones, which only a
# sign-off run produces; the comparison with the recorded outputs still holds.

def kit_files(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
    models = pdk / "libs.tech" / "combined"
    header = folder / "header.spice"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for name in ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "corners/tt.spice",
                 "corners/tt/specialized_cells.spice",
                 "rescap/res_typical__cap_typical.spice"]:
        lines.append(f".include {models / name}")
    lines += [".temp 27"]
    header.write_text("* tt\n" + "\n".join(lines) + "\n")
    cells = pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    return header, cells


def test_small_replay_on_transistors(tmp_path):
    header, cells = kit_files(tmp_path)
    gates = ROOT / "build" / "seq" / "cliresa_seq.spice"
    for path in (cells, gates):
        assert path.is_file(), f"{path} is missing, run make all with PDK_ROOT set"
    data = record(STOP, WAKE)
    result = rp.replay(data, [WINDOW], header, cells, gates, tmp_path, VLOGIC)
    assert result.worst_edge < 2 * NS
    assert 0.1e-12 < result.energy(*WINDOW) < 5e-12
    assert 0 < result.leakage < 100e-9
    assert [e.rising for e in result.outputs["open"]] == [True, False]
    assert result.outputs["open"][0].time == pytest.approx(8.0 * US, abs=2 * NS)

    # an open edge recorded 10 ns later than the replay is unmeasurable
    late = dict(WAKE)
    late["open"] = pulse(8.0 * US + 10 * NS, 8.5 * US + DELAY)
    recorded = rp.output_edges(record(STOP, late), VLOGIC, WINDOW[0], WINDOW[1])
    with pytest.raises(MeasureError, match=r"open: edge at 8\.0100 us replayed -"):
        rp.compare_edges(recorded, result.outputs)


# ---------------------------------------------------------------- logic events

def test_events_read_with_their_times():
    events = rp.read_events(CASES / "cosim_outputs_vcd.txt", "x.")
    initial, ready = events["ready"]
    assert initial is False
    assert ready == [rp.Edge(pytest.approx(19.5003 * US), True)]
    assert [e.rising for e in events["chg"][1]] == [True, False]
    assert events["chg"][1][1].time == pytest.approx(85.5141 * US)
    assert events["stop"][1] == []


def test_events_give_output_edges_and_levels():
    data = {rp.EVENTS: rp.read_events(CASES / "cosim_outputs_vcd.txt", "x.")}
    found = rp.output_edges(data, 1.8, 80 * US, 90 * US)
    assert [e.time for e in found["boost"]] == [pytest.approx(85.3773 * US)]
    assert found["ready"] == []
    levels = rp.output_levels(data, 1.8, 70 * US)
    assert levels["boost"] and levels["ready"] and not levels["chg"]


def test_events_missing_an_output_fail(tmp_path):
    text = (CASES / "cosim_outputs_vcd.txt").read_text().replace("x.d_boost", "x.d_other")
    (tmp_path / "a.vcd").write_text(text)
    with pytest.raises(MeasureError, match="x.d_boost"):
        rp.read_events(tmp_path / "a.vcd", "x.")


def test_events_with_an_unknown_level_fail(tmp_path):
    text = (CASES / "cosim_outputs_vcd.txt").read_text().replace("#19500300\n1!", "#19500300\nx!")
    (tmp_path / "a.vcd").write_text(text)
    with pytest.raises(MeasureError, match="x.d_ready is x"):
        rp.read_events(tmp_path / "a.vcd", "x.")
