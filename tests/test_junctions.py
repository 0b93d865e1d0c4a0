# ----------------------------------------------------------------------------
# test_junctions.py : junction listing, saved nodes and junction table
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import junctions  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import junction_monitor  # noqa: E402

CASE = ROOT / "tests" / "cases" / "junction_cells.spice"


def pairs():
    cells = junctions.read_subckts([CASE])
    mapping = {"vbat": "vbat", "vss": "0", "in": "in", "out": "out", "vc": "vc"}
    return {(a, k) for a, k, _ in junctions.junctions(cells, "cliresa", "xdut", mapping, "0")}


def test_every_junction_kind_is_listed():
    found = pairs()
    # nmos with body on ground: drain and internal net
    assert ("0", "xdut.mid") in found
    # pmos: drain to well, and well to substrate
    assert ("xdut.mid", "vbat") in found
    assert ("0", "vbat") in found
    # isolated nmos: body on VC against its drain and source
    assert ("vc", "xdut.x1.n1") in found
    assert ("vc", "out") in found
    # drawn parasitic diode
    assert ("vc", "vbat") in found
    # anode and cathode are never swapped
    assert ("vbat", "xdut.mid") not in found
    assert ("xdut.mid", "0") not in found


def run_script(tmp_path, *extra):
    output = tmp_path / "junctions.inc"
    table = tmp_path / "junctions.tsv"
    subprocess.run([sys.executable, ROOT / "scripts" / "junctions.py", "--output", output,
                    "--table", table, *extra, CASE], check=True)
    return output.read_text(), table


def test_table_gives_owner_of_each_junction(tmp_path):
    _, table = run_script(tmp_path)
    listed = junction_monitor.read_table(table)
    owners = {(j.anode, j.cathode, j.instance) for j in listed}
    assert ("vc", "xdut.x1.n1", "xdut.x1.xm3") in owners
    assert ("vc", "xdut.x2.n1", "xdut.x2.xm3") in owners
    assert ("vc", "vbat", "xdut.x1.xd1") in owners
    # the well diode of each PMOS is its own row
    assert ("0", "vbat", "xdut.x1.xm2") in owners
    assert ("0", "vbat", "xdut.x2.xm2") in owners
    assert len(owners) == len(listed)
    assert {(a, k) for a, k, _ in owners} == {(a, k) for a, k in pairs() if a != k}


def test_include_saves_every_table_node(tmp_path):
    text, table = run_script(tmp_path)
    saved = {line[len(".save v("):-1] for line in text.splitlines()
             if line.startswith(".save v(")}
    nodes = {n for j in junction_monitor.read_table(table) for n in (j.anode, j.cathode)}
    assert saved == nodes - {"0"}
    assert "*   vc -> xdut.x1.n1   (xdut.x1.xm3)" in text
    assert not any(line.lower().startswith("b") for line in text.splitlines())


def test_table_is_required(tmp_path):
    with pytest.raises(SystemExit):
        junctions.main(["--output", str(tmp_path / "x"), str(CASE)])


def test_missing_top_fails(tmp_path):
    with pytest.raises(SystemExit):
        junctions.main(["--top", "absent_top", "--output", str(tmp_path / "x"),
                        "--table", str(tmp_path / "t"), str(CASE)])


def test_port_count_mismatch_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("x2 mid OUT VBAT VSS VC leaf", "x2 mid OUT VBAT VSS leaf"))
    with pytest.raises(SystemExit):
        junctions.main(["--output", str(tmp_path / "x"), "--table", str(tmp_path / "t"),
                        str(broken)])


# ---------------------------------------------------------------- block bench monitor

BENCH = ROOT / "tests" / "cases" / "junction_bench.sp"
TERM = re.compile(r"-?v\([^)]*\)(?:-v\([^)]*\))?")


def monitor(tmp_path, *extra):
    path = tmp_path / "monitor.inc"
    junctions.main(["--deck", str(BENCH), "--instance", "xcell", "--monitor", str(path),
                    *extra, str(CASE)])
    return path.read_text().splitlines()


def test_monitor_names_bench_nets(tmp_path):
    text = "\n".join(monitor(tmp_path))
    # ground side drops out, anode first, internal nodes under the instance
    assert "-v(xcell.mid)" in text
    assert "v(xcell.mid)-v(vcell)" in text
    assert "v(tank)-v(xcell.x1.n1)" in text
    assert "v(xcell.x1.n1)-v(tank)" not in text
    assert "v(vbat)" not in text and "v(vc)" not in text


def test_monitor_takes_every_pair_once(tmp_path):
    lines = monitor(tmp_path)
    sources = [line for line in lines if line.startswith("bfj")]
    terms = [term for line in sources
             for term in TERM.findall(line.split("v = {", 1)[1])]
    cells = junctions.read_subckts([CASE])
    mapping = {"vbat": "vcell", "vss": "0", "in": "drive", "out": "sense", "vc": "tank"}
    expected = {junctions.forward(a, k)
                for a, k, _ in junctions.junctions(cells, "cliresa", "xcell", mapping, "0")
                if a != k}
    assert sorted(terms) == sorted(expected)
    assert all(line.count(", ") <= junctions.MONITOR_GROUP - 1 for line in sources)
    assert lines[-1] == ("bvfwd     vfwd    0 v = {"
                         + junctions.nested_max([f"v(fj{i})" for i in range(len(sources))]) + "}")


def test_forward_and_max_known_answers():
    assert junctions.forward("0", "a") == "-v(a)"
    assert junctions.forward("a", "0") == "v(a)"
    assert junctions.forward("b", "a") == "v(b)-v(a)"
    assert junctions.nested_max(["p", "q", "r"]) == "max(max(p, q), r)"


def test_monitor_instance_missing_fails(tmp_path):
    with pytest.raises(SystemExit):
        monitor(tmp_path, "--instance", "xabsent")


def test_monitor_net_count_mismatch_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(BENCH.read_text().replace("xcell   vcell 0 drive sense tank cliresa",
                                              "xcell   vcell 0 drive sense cliresa"))
    with pytest.raises(SystemExit):
        junctions.main(["--deck", str(deck), "--instance", "xcell",
                        "--monitor", str(tmp_path / "m"), str(CASE)])


def test_some_output_is_required(tmp_path):
    with pytest.raises(SystemExit):
        junctions.main([str(CASE)])
