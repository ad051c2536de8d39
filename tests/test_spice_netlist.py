import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rtl" / "spice_netlist.py"
CASES = ROOT / "tests" / "cases"
PINS = ["clk", "ready", "d", "request0", "request1"]


@pytest.fixture
def pair():
    return json.loads((CASES / "logic_pair.json").read_text())


def type_out(tmp_path, design, pins=PINS, top="pair"):
    source = tmp_path / "design.json"
    source.write_text(design if isinstance(design, str) else json.dumps(design))
    out = tmp_path / "design.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(source), "--top", top, "--pins", *pins, "--out", str(out)],
        capture_output=True, text=True, env=os.environ,
    )
    return result, out


def test_known_answer_with_kit_port_order(tmp_path, pair):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    result, out = type_out(tmp_path, pair)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (CASES / "logic_pair.spice").read_text()


def test_flip_flop_follows_the_spice_order(tmp_path, pair):
    # CLK D RESET_B VGND VNB VPB VPWR Q, where the Verilog order puts Q before RESET_B
    result, out = type_out(tmp_path, pair)
    assert result.returncode == 0, result.stderr
    line = next(line for line in out.read_text().splitlines() if line.startswith("xdfrtp_1_2 "))
    assert line.split()[1:] == ["clk", "n8", "ready", "vss", "vss", "vdd", "vdd", "request1",
                                "sky130_fd_sc_hd__dfrtp_1"]


def test_pin_order_is_taken_as_given(tmp_path, pair):
    result, out = type_out(tmp_path, pair, pins=["request1", "request0", "d", "ready", "clk"])
    assert result.returncode == 0, result.stderr
    assert out.read_text().splitlines()[0] == ".subckt pair vdd vss request1 request0 d ready clk"


def test_no_tie_cell_without_constants(tmp_path, pair):
    pair["modules"]["pair"]["cells"]["$abc$2"]["connections"]["B"] = [3]
    result, out = type_out(tmp_path, pair)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "conb_1" not in text
    assert "cwire_d d vss 2.00f" in text


def broken(pair, change):
    design = copy.deepcopy(pair)
    change(design["modules"]["pair"])
    return design


def retype(cell, kind):
    cell["type"] = kind


FAULTS = {
    "unknown_cell": lambda module: retype(module["cells"]["$abc$1"], "sky130_fd_sc_hd__inv_3"),
    "generic_gate": lambda module: retype(module["cells"]["$abc$1"], "$_NOT_"),
    "foreign_pin": lambda module: module["cells"]["$auto$ff$1"]["connections"].update(QN=[9]),
    "open_input": lambda module: module["cells"]["$auto$ff$1"]["connections"].pop("RESET_B"),
    "undefined_bit": lambda module: module["cells"]["$abc$2"]["connections"].update(B=["x"]),
    "wide_pin": lambda module: module["cells"]["$abc$2"]["connections"].update(A=[5, 3]),
    "constant_output": lambda module: module["ports"]["request"].update(bits=[6, "0"]),
    "supply_pin": lambda module: module["cells"]["$abc$1"]["connections"].update(VPWR=[2]),
    "no_cells": lambda module: module.update(cells={}),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_unmappable_netlist_fails(tmp_path, pair, fault):
    result, out = type_out(tmp_path, broken(pair, FAULTS[fault]))
    assert result.returncode != 0
    assert "spice_netlist:" in result.stderr
    assert not out.exists()


def test_garbled_json_fails(tmp_path, pair):
    text = json.dumps(pair)
    result, out = type_out(tmp_path, text[: len(text) // 2])
    assert result.returncode != 0
    assert not out.exists()


def test_missing_top_fails(tmp_path, pair):
    result, out = type_out(tmp_path, pair, top="presc_dmlogic")
    assert result.returncode != 0
    assert "not in the JSON" in result.stderr


def test_wrong_pin_list_fails(tmp_path, pair):
    result, out = type_out(tmp_path, pair, pins=["clk", "ready", "d", "request0"])
    assert result.returncode != 0
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    out = tmp_path / "design.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "absent.json"), "--top", "pair", "--out", str(out)],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert not out.exists()
