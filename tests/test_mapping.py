from __future__ import annotations

import json
from pathlib import Path

import pytest

from snapccs.mapping import MappingError, check_log, check_netlist, liberty_cells, main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/yosys"
MADEUP = CASES / "madeup.lib"
LIBRARY = {"sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__mux2_1"}
ONE = "00000000000000000000000000000001"


def inverter(type_: str, a: int, y: int) -> dict:
    return {"type": type_, "port_directions": {"A": "input", "Y": "output"}, "connections": {"A": [a], "Y": [y]}}


def netlist(tmp_path: Path, cells: list[dict], extra: dict | None = None) -> Path:
    """One module, input a (bit 2) and output y (bit 3), plus any further modules."""
    module = {"attributes": {"top": ONE},
              "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
              "cells": {f"c{k}": cell for k, cell in enumerate(cells)}}
    path = tmp_path / "mapped.json"
    path.write_text(json.dumps({"modules": {"top": module, **(extra or {})}}))
    return path


def run(tmp_path: Path, *args: str) -> int:
    return main(["--out", str(tmp_path / "out"), *args])


# NETLIST

def test_library_cells_pass(tmp_path):
    black_box = {"sky130_fd_sc_hd__clkinv_4": {"attributes": {"blackbox": ONE}, "ports": {}, "cells": {}}}
    path = netlist(tmp_path, [inverter("sky130_fd_sc_hd__clkinv_4", 2, 3)], black_box)
    top, counts = check_netlist(path, LIBRARY)
    assert (top, dict(counts)) == ("top", {"sky130_fd_sc_hd__clkinv_4": 1})


def test_cell_outside_library_fails(tmp_path):
    path = netlist(tmp_path, [inverter("sky130_fd_sc_hd__inv_2", 2, 3)])
    with pytest.raises(MappingError, match="outside the Liberty: sky130_fd_sc_hd__inv_2"):
        check_netlist(path, LIBRARY)


def test_internal_cell_fails(tmp_path):
    path = netlist(tmp_path, [inverter("$_NOT_", 2, 3)])
    with pytest.raises(MappingError, match=r"internal cells left: \$_NOT_"):
        check_netlist(path, LIBRARY)


def test_empty_netlist_fails(tmp_path):
    with pytest.raises(MappingError, match="no cell instance"):
        check_netlist(netlist(tmp_path, []), LIBRARY)


def test_undriven_output_fails(tmp_path):
    path = netlist(tmp_path, [inverter("sky130_fd_sc_hd__clkinv_4", 2, 4)])
    with pytest.raises(MappingError, match="output y is not driven"):
        check_netlist(path, LIBRARY)


@pytest.mark.parametrize("text", ["{\"modules\": ", "{\"modules\": {\"top\": {\"cells\": {\"c0\": {}}}}}"])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "mapped.json"
    path.write_text(text)
    with pytest.raises(MappingError, match="unreadable"):
        check_netlist(path, LIBRARY)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MappingError, match="unreadable"):
        check_netlist(tmp_path / "mapped.json", LIBRARY)


# LOG AND LIBERTY

def test_log_error_fails():
    with pytest.raises(MappingError, match="ERROR: ABC failed"):
        check_log("4. Executing ABC pass\nERROR: ABC failed with status 6\n")


def test_log_warning_fails_but_abc_note_passes():
    note = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'
    assert check_log(f"{note}\nEnd of script.\n") == [note]
    with pytest.raises(MappingError, match="Merged scl conversion failed"):
        check_log(f"{note}\nWarning: ABC: Merged scl conversion failed, using liberty format\n")


def test_liberty_cells_read():
    assert len(liberty_cells(MADEUP)) == 7


def test_liberty_without_cells_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("nokit") {\n}\n')
    with pytest.raises(MappingError, match="no cell group"):
        liberty_cells(path)


# YOSYS RUNS

def test_committed_design_maps(tmp_path, capsys):
    assert run(tmp_path, "--lib", str(MADEUP)) == 0
    summary = capsys.readouterr().out.splitlines()[-1]
    assert summary.startswith("map: PASS adder_select on ")
    assert "sky130_fd_sc_hd__mux2_1" in summary


def test_committed_design_maps_without_term_in_a_long_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("TERM", raising=False)
    deep = tmp_path / ("folder" * 15)
    deep.mkdir()
    assert main(["--lib", str(MADEUP), "--out", str(deep / "out")]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("map: PASS adder_select on ")


def test_library_without_two_input_gate_fails(tmp_path, capsys):
    assert run(tmp_path, "--lib", str(MADEUP)) == 0
    text = MADEUP.read_text()
    start = text.index('    cell ("sky130_fd_sc_hd__nand2_1")')
    six = tmp_path / "six.lib"
    six.write_text(text[:start] + "}\n")
    assert run(tmp_path, "--lib", str(six)) == 1
    assert "two-input AND, NAND, OR or NOR" in capsys.readouterr().err
    assert not (tmp_path / "out/mapped.json").exists()


@pytest.mark.parametrize("option, value, message", [
    ("--yosys", "missing/yosys", "yosys not found"),
    ("--lib", "missing.lib", "Liberty missing.lib"),
    ("--design", "missing.v", "design missing.v does not exist"),
])
def test_missing_tool_or_input_fails(tmp_path, capsys, option, value, message):
    args = {"--lib": str(MADEUP), option: str(tmp_path / value) if option == "--yosys" else value}
    assert run(tmp_path, *[item for pair in args.items() for item in pair]) == 1
    assert message in capsys.readouterr().err
