"""Gate-level netlist conversion"""
import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "gates_to_spice.py"
CELLS = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
"""


def design(cell_type="sg13g2_nand2_1"):
    return {"modules": {"top": {
        "attributes": {"top": "00000000000000000000000000000001"},
        "ports": {"a": {"direction": "input", "bits": [2]}, "b[1]": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4]}},
        "cells": {"u1": {"type": cell_type, "connections": {"A": [2], "B": [3], "Y": [5]}},
                  "u2": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [4]}}},
        "netnames": {"inner": {"bits": [5]}}}}}


def convert(tmp_path, netlist):
    (tmp_path / "top.json").write_text(json.dumps(netlist))
    (tmp_path / "cells.spice").write_text(CELLS)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "top.json"), str(tmp_path / "cells.spice"),
                           str(tmp_path / "top.spice")], capture_output=True, text=True)


def test_pins_follow_the_kit_order_and_supplies(tmp_path):
    done = convert(tmp_path, design())
    assert done.returncode == 0, done.stderr
    lines = (tmp_path / "top.spice").read_text().splitlines()
    assert lines[1] == ".subckt top a b_1 y dvdd vss"
    assert "xgate0 n_inner a b_1 dvdd vss sg13g2_nand2_1" in lines
    assert "xgate1 y n_inner dvdd vss sg13g2_inv_1" in lines


def test_unknown_cell_fails(tmp_path):
    done = convert(tmp_path, design("sg13g2_nokit_1"))
    assert done.returncode != 0 and "not a kit cell" in done.stderr


def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "top.json").write_text("{ not json")
    (tmp_path / "cells.spice").write_text(CELLS)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "top.json"), str(tmp_path / "cells.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
