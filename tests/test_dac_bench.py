"""The dac bench's decks and its handling of failed simulations"""
import os
import re
import stat

import pytest

from sulvane import dac_bench
from sulvane.waveform import WaveformError

FAKE_NGSPICE = """#!/bin/sh
case "$2" in
  *{failing}*) echo "{message}"; exit {code} ;;
esac
echo "Note: Simulation executed from .control section"
"""


def fake_ngspice(folder, monkeypatch, failing="none", code=0, message="Error: timestep too small"):
    tool = folder / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text(FAKE_NGSPICE.format(failing=failing, code=code, message=message))
    (tool / "ngspice").chmod(stat.S_IRWXU)
    monkeypatch.setenv("PATH", f"{tool}{os.pathsep}{os.environ['PATH']}")


def test_each_part_plays_its_own_piece_of_the_record():
    decks = {part: dac_bench.deck(dac_bench.Path.cwd(), "* header", "cells.spice", part, stop)
             for part, stop in dac_bench.PARTS}
    assert "dac_ramp_low.vvp" in decks["ramp_low"] and "dac_sine.vvp" in decks["sine"]
    assert "wrdata margins.txt" in decks["ramp_low"]
    assert all("margins.txt" not in decks[part] for part in ("ramp_high", "sine"))
    assert "pwl(0 0 15.25n 0 15.35n {dvdd}" in decks["ramp_low"]
    assert "vtrim_high trim_high 0 dc {dvdd}" in decks["sine"]
    assert "tran 20p 1.44e-07" in decks["ramp_high"]
    for part, text in decks.items():
        assert f"wrdata {part}.txt v(outp)-v(outn)" in text and f"wrdata {part}_clock.txt v(clk)" in text
        assert "$ROOT" not in text and "$PART" not in text


def test_parts_that_run_clean_report_their_time(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    usage = dac_bench.run_parts(tmp_path, {"ramp_low": "* a\n.end\n", "sine": "* b\n.end\n"})
    assert set(usage) == {"ramp_low", "sine"}
    assert all(cpu >= 0 and wall >= 0 for cpu, wall in usage.values())


@pytest.mark.parametrize("code", [0, 1])
def test_a_part_that_fails_fails_the_bench(tmp_path, monkeypatch, code):
    fake_ngspice(tmp_path, monkeypatch, failing="sine", code=code)
    with pytest.raises(WaveformError, match="sine: Error: timestep too small"):
        dac_bench.run_parts(tmp_path, {"ramp_low": "* a\n.end\n", "sine": "* b\n.end\n"})


def test_a_part_that_crashes_silently_fails_the_bench(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, failing="ramp_high", code=139, message="")
    with pytest.raises(WaveformError, match="ramp_high: exit 139"):
        dac_bench.run_parts(tmp_path, {"ramp_high": "* a\n.end\n", "sine": "* b\n.end\n"})


def test_mid_scale_ties_the_top_bit_of_every_group_high():
    lines = dac_bench.trim_pins(dac_bench.MID_CODES).splitlines()
    assert len(lines) == 6 and all(line.startswith("+ ") for line in lines)
    pins = " ".join(line[2:] for line in lines).split()
    assert pins == ["trim_low", "trim_low", "trim_low", "trim_high"] * 17


def test_trim_pins_run_from_the_least_significant_bit():
    pins = " ".join(line[2:] for line in dac_bench.trim_pins([1] + [6] + [0] * 15).splitlines()).split()
    assert pins[:8] == ["trim_high", "trim_low", "trim_low", "trim_low", "trim_low", "trim_high", "trim_high",
                        "trim_low"]
    assert set(pins[8:]) == {"trim_low"}


@pytest.mark.parametrize("codes", [[8] * 16, [8] * 16 + [16], [8] * 16 + [-1], [8] * 16 + [7.5]])
def test_trim_codes_out_of_range_fail(codes):
    with pytest.raises(WaveformError):
        dac_bench.trim_pins(codes)


def test_stopped_parts_end_at_once(tmp_path, monkeypatch):
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text("#!/bin/sh\nexec sleep 60\n")
    (tool / "ngspice").chmod(stat.S_IRWXU)
    monkeypatch.setenv("PATH", f"{tool}{os.pathsep}{os.environ['PATH']}")
    running = dac_bench.start_parts(tmp_path, {"sine": "* a\n.end\n", "ramp_high": "* b\n.end\n"})
    processes = [entry[1] for entry in running.values()]
    dac_bench.stop_parts(running)
    assert running == {}
    assert all(process.returncode is not None for process in processes)


def subcircuits(*names):
    """{subcircuit: (instances by name, nets)} from the SPICE files in spice/."""
    found = {}
    for name in names:
        text = (dac_bench.Path.cwd() / "spice" / name).read_text().replace("\n+", " ")
        for subckt, body in re.findall(r"(?ms)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
            instances, nets = {}, set()
            for line in body.splitlines():
                words = [word for word in line.split() if "=" not in word]
                if words and words[0][0] in "xX":
                    instances[words[0]] = words[-1]
                    nets.update(words[1:-1])
            found[subckt] = (instances, nets)
    return found


def test_data_probes_reach_every_cell_of_the_macro():
    found = subcircuits("sulvane_dac.spice", "sulvane_group.spice", "sulvane_binary_group.spice",
                        "sulvane_cell.spice")
    paths = re.findall(r"v\(xdac\.(\S+)\.data_delayed\)", dac_bench.DATA_INPUTS)
    print(f"checking {len(paths)} data probes")
    assert len(paths) == 20 and len(set(paths)) == 20
    for path in paths:
        subckt = "sulvane_dac"
        for instance in path.split("."):
            subckt = found[subckt][0][instance]
        assert subckt == "sulvane_cell" and "data_delayed" in found[subckt][1]
    assert paths[15] == "xgroup_b.xcell0" and paths[18] == "xgroup_b.xcell3" and paths[19] == "xgroup_m0.xcell"
