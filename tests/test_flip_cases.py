"""The flip-point cases start every coupling of the detector settled"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "benches" / "flip_cases.sp"
DETECTORS = [ROOT / "spice" / "sulvane_detector.spice", ROOT / "build" / "xschem" / "sulvane_detector.spice"]
COUPLED = re.compile(r"^(in|ref)_(gate|couple\d+)_(p|n)$")


def detector_couplings():
    """Coupled nodes of the detector's top level, from its hand-written netlist or else its schematic's."""
    for path in DETECTORS:
        if path.exists():
            print(f"reading {path.relative_to(ROOT)}")
            text = re.sub(r"\n\+", " ", path.read_text())
            body = re.search(r"(?ims)^\.subckt\s+sulvane_detector\b.*?^\.ends", text)
            assert body, f"{path} holds no sulvane_detector"
            words = {word for line in body[0].splitlines()[1:] for word in line.split()[1:]}
            return {word for word in words if COUPLED.match(word)}
    pytest.fail("no detector netlist: run make all first")


def test_every_coupling_is_started_settled():
    text = CASES.read_text()
    couplings = re.search(r"set couplings = \(([^)]*)\)", text)[1].split()
    couplings += re.search(r"set stage_couplings = \(([^)]*)\)", text)[1].split()
    nodes = detector_couplings()
    assert nodes, "the detector has no coupled nodes by the expected names"
    assert {f"{chain}_{coupling}_{side}" for chain in ("in", "ref") for coupling in couplings
            for side in "pn"} == nodes
    for case in ("thermometer", "binary"):
        started = set(re.findall(rf"^\.ic v\(x{case}\.xdetector\.(\w+)\)=\{{ic_{case}_(\w+)\}}", text, re.M))
        assert started == {(node, node) for node in nodes}
        declared = set(re.findall(rf"\bic_{case}_(\w+)=0", text))
        assert declared == nodes
