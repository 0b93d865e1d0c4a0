# ----------------------------------------------------------------------------
# test_kit_cells_listed.py : kit cells of the gate netlist are extracted
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GATES = ROOT / "build" / "seq" / "cliresa_seq.spice"


def listed_cells():
    config = tomllib.loads((ROOT / "signoff" / "cliresa.toml").read_text())
    return {cell["name"]: cell for cell in config.get("cell", [])}


def used_cells(text):
    return set(re.findall(r"\bsky130_fd_sc_hd__\w+", text))


def test_every_used_kit_cell_is_extracted():
    if not GATES.exists():
        pytest.fail("build/seq/cliresa_seq.spice is missing; run make seq first")
    used = used_cells(GATES.read_text())
    for deck in (ROOT / "benches").glob("*.sp"):
        used |= used_cells(deck.read_text())
    listed = listed_cells()
    assert used, "no kit cell found in the gate netlist"
    missing = sorted(name for name in used if name not in listed)
    assert not missing, f"kit cells simulated from the plain netlist: {missing}"
    for name in used:
        assert listed[name].get("parasitics") == "c", name


def test_used_cells_reads_names():
    text = "X1 a b VSS VSS VDDL VDDL y sky130_fd_sc_hd__nand2_1\n* sky130_fd_sc_hd__buf_2 in a comment"
    assert used_cells(text) == {"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_2"}
