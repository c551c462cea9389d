"""The cell-current deck and its reader"""
import re
from pathlib import Path

import numpy as np
import pytest

from sulvane import cell_currents
from sulvane.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
# One cell each of 16, 1, 2, 4, 8 and 16 LSB, in microamperes
GOOD = {"t1": 501.9, "b0": 31.2, "b1": 62.9, "b2": 125.4, "b3": 250.8, "m0": 502.6}


def write(path, rows):
    path.write_text("".join(f"{cell} {value}\n" for cell, value in rows))
    return path


def good_rows():
    return [(cell, GOOD.get(cell, 500.0 + index)) for index, cell in enumerate(cell_currents.CELLS)]


def test_deck_moves_every_cell_to_the_p_side_and_back():
    text = cell_currents.deck(ROOT, "* header", "/some/cells.spice", 1.2, 1.2)
    print("checking the deck's 20 cells")
    assert ".include /some/cells.spice" in text and "$ROOT" not in text
    assert ".param avdd_level=1.2 dvdd_level=1.2" in text
    control = text[text.index(".control"):text.index(".endc")]
    written = re.findall(r'echo "(\w+) \$&microamps" (>>?) currents.txt', control)
    assert [cell for cell, _ in written] == list(cell_currents.CELLS)
    assert [redirect for _, redirect in written] == [">"] + [">>"] * 19
    assert control.count("\nop\n") == 21
    for cell in cell_currents.CELLS:
        sources = re.findall(rf"alter v{cell}_([pn]) dc=(\S+)", control)
        assert sources == [("p", "1.2"), ("n", "0"), ("n", "1.2"), ("p", "0")]
        assert re.search(rf"^v{cell}_p {cell}_p_drive 0 dc 0$", text, re.M)
        assert re.search(rf"^v{cell}_n {cell}_n_drive 0 dc {{dvdd_level}}$", text, re.M)


def test_deck_reads_msb0_on_the_replica_and_the_rest_on_outp():
    text = cell_currents.deck(ROOT, "* header", "cells.spice", 1.14, 1.26)
    assert ".param avdd_level=1.14 dvdd_level=1.26" in text and "alter vt1_p dc=1.26" in text
    measures = re.findall(r"let microamps = 1e6 \* \((\w+)#branch - \{\$base_plot\}\.(\w+)\)", text)
    assert measures[:19] == [("vsense_outp", "outp_base")] * 19
    assert measures[19] == ("vsense_replica_p", "replica_base")


def test_read_gives_amperes_in_cell_order(tmp_path):
    currents = cell_currents.read(write(tmp_path / "currents.txt", good_rows()))
    print(f"read {currents.size} currents")
    assert currents.shape == (20,)
    assert currents[0] == pytest.approx(501.9e-6) and currents[1] == pytest.approx(501.0e-6)
    assert currents[15] == pytest.approx(31.2e-6) and currents[18] == pytest.approx(250.8e-6)
    assert currents[19] == pytest.approx(502.6e-6)
    assert np.all(np.diff(currents[15:19]) > 0)


def test_read_fails_on_a_short_file(tmp_path):
    with pytest.raises(WaveformError, match="19 cells"):
        cell_currents.read(write(tmp_path / "currents.txt", good_rows()[:19]))


def test_read_fails_on_cells_out_of_order(tmp_path):
    rows = good_rows()
    rows[15], rows[16] = rows[16], rows[15]
    with pytest.raises(WaveformError, match="expected b0"):
        cell_currents.read(write(tmp_path / "currents.txt", rows))


@pytest.mark.parametrize("value", ["garbled", "nan", "-31.2", "0"])
def test_read_fails_on_a_garbled_current(tmp_path, value):
    rows = good_rows()
    rows[4] = ("t5", value)
    with pytest.raises(WaveformError, match=":5:"):
        cell_currents.read(write(tmp_path / "currents.txt", rows))


def test_read_fails_on_a_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="currents.txt"):
        cell_currents.read(tmp_path / "currents.txt")
