"""Tests of flow/seq_spice.py on a small hand-written Yosys netlist."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "seq_spice.py"

CELLS = """\
* two kit-style cells
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XP0 L_HI VSS VDD VDD sg13_lv_pmos w=1u l=130.00n ng=1 m=1
.ends
"""

PORTS = {"clk": 2, "pd": 3, "en_bias": 4, "en_drive": 5, "en_out": 6, "pd_keep": 7, "ready": 8}


def module(cells):
    return {
        "modules": {
            "majpdac_seq": {
                "ports": {
                    name: {"direction": "input" if name in ("clk", "pd") else "output", "bits": [bit]}
                    for name, bit in PORTS.items()
                },
                "cells": cells,
                "netnames": {"pd_b": {"hide_name": 0, "bits": [9]}},
            }
        }
    }


def flop(d, reset):
    return {"type": "sg13g2_dfrbpq_1", "connections": {"Q": [4], "CLK": [2], "D": d, "RESET_B": reset}}


def run(tmp_path, design, text=None):
    json_path = tmp_path / "seq.json"
    if text is None:
        text = json.dumps(design)
    json_path.write_text(text)
    cells_path = tmp_path / "cells.spice"
    cells_path.write_text(CELLS)
    output = tmp_path / "seq.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--json", str(json_path), "--cells", str(cells_path), "--output", str(output)],
        capture_output=True,
        text=True,
    )
    return result, output


def test_pin_order_follows_kit(tmp_path):
    design = module({
        "b": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Y": [9]}},
        "a": flop(["1"], [9]),
    })
    result, output = run(tmp_path, design)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert ".subckt majpdac_seq clk pd en_bias en_drive en_out pd_keep ready vdig vss" in text
    lines = [line.split() for line in text.splitlines() if line.startswith("X0 ") or line.startswith("X1 ")]
    flop_line = next(words for words in lines if words[-1] == "sg13g2_dfrbpq_1")
    inverter_line = next(words for words in lines if words[-1] == "sg13g2_inv_1")
    # Q CLK D RESET_B VDD VSS, with the constant one on vdig
    assert flop_line[1:-1] == ["en_bias", "clk", "vdig", "n_pd_b", "vdig", "vss"]
    # Y A VDD VSS, output first although the JSON lists A first
    assert inverter_line[1:-1] == ["n_pd_b", "pd", "vdig", "vss"]
    assert text.count(".subckt sg13g2_inv_1 ") == 1
    assert ".subckt sg13g2_tiehi" not in text


def test_missing_cell_fails(tmp_path):
    design = module({"a": {"type": "sg13g2_nand9_1", "connections": {"A": [3], "Y": [9]}}})
    result, output = run(tmp_path, design)
    assert result.returncode != 0
    assert "sg13g2_nand9_1" in result.stderr
    assert not output.exists()


def test_missing_pin_fails(tmp_path):
    design = module({"a": {"type": "sg13g2_dfrbpq_1", "connections": {"Q": [4], "CLK": [2], "D": [3]}}})
    result, _ = run(tmp_path, design)
    assert result.returncode != 0
    assert "RESET_B" in result.stderr


def test_missing_port_fails(tmp_path):
    design = module({})
    del design["modules"]["majpdac_seq"]["ports"]["ready"]
    result, _ = run(tmp_path, design)
    assert result.returncode != 0
    assert "ready" in result.stderr


@pytest.mark.parametrize("text", ['{"modules": {"majpdac_seq": ', "", "not json at all"])
def test_garbled_json_fails(tmp_path, text):
    result, output = run(tmp_path, None, text=text)
    assert result.returncode != 0
    assert not output.exists()
