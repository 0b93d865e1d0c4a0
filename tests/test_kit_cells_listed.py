# ----------------------------------------------------------------------------
# test_kit_cells_listed.py : kit cells of the gate netlist are extracted
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GATES = ROOT / "build" / "seq" / "cliresa_seq.spice"
COSIM = ROOT / "build" / "seq" / "cosim" / "cliresa_seq_cosim.spice"


def configuration():
    return tomllib.loads((ROOT / "signoff" / "cliresa.toml").read_text())


def listed_cells():
    return {cell["name"]: cell for cell in configuration().get("cell", [])}


def bench_cells(name):
    for bench in configuration().get("bench", []):
        if bench["name"] == name:
            return set(bench.get("cell", []))
    pytest.fail(f"no bench {name} in signoff/cliresa.toml")


def used_cells(text):
    return set(re.findall(r"\bsky130_fd_sc_hd__\w+", text))


def used_kit_cells():
    for view in (GATES, COSIM):
        if not view.exists():
            pytest.fail(f"{view.relative_to(ROOT)} is missing; run make seq first")
    used = used_cells(GATES.read_text()) | used_cells(COSIM.read_text())
    for source in list((ROOT / "benches").glob("*.sp")) + list((ROOT / "benches").glob("*.py")):
        used |= used_cells(source.read_text())
    return used


def test_every_used_kit_cell_is_extracted():
    used = used_kit_cells()
    listed = listed_cells()
    assert used, "no kit cell found in the gate netlist"
    missing = sorted(name for name in used if name not in listed)
    assert not missing, f"kit cells simulated from the plain netlist: {missing}"
    for name in used:
        assert listed[name].get("parasitics") == "c", name


def test_cycle_bench_lists_every_cell_it_simulates():
    config = configuration()
    needed = used_kit_cells() | set(config["library"]["cells"])
    missing = sorted(needed - bench_cells("cycle"))
    assert not missing, f"cells that the cycle command would not receive: {missing}"


def test_used_cells_reads_names():
    text = "X1 a b VSS VSS VDDL VDDL y sky130_fd_sc_hd__nand2_1\n* sky130_fd_sc_hd__buf_2 in a comment"
    assert used_cells(text) == {"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_2"}
