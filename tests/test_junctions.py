# ----------------------------------------------------------------------------
# test_junctions.py : junction listing of the forward-bias monitor
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import junctions  # noqa: E402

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


def test_monitor_deck(tmp_path):
    output = tmp_path / "junctions.inc"
    subprocess.run([sys.executable, ROOT / "scripts" / "junctions.py", "--output", output,
                    CASE], check=True)
    text = output.read_text()
    assert "v(vc)-v(xdut.x1.n1)" in text
    assert ".save v(vfwd)" in text


def test_missing_top_fails(tmp_path):
    with pytest.raises(SystemExit):
        junctions.main(["--top", "absent_top", "--output", str(tmp_path / "x"), str(CASE)])


def test_port_count_mismatch_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("x2 mid OUT VBAT VSS VC leaf", "x2 mid OUT VBAT VSS leaf"))
    with pytest.raises(SystemExit):
        junctions.main(["--output", str(tmp_path / "x"), str(broken)])
