"""Cell currents from operating points of the array"""
import math
from pathlib import Path

import numpy as np

from .model import CELLS
from .waveform import WaveformError


def steering(cell, side, dvdd):
    """alter lines that put one cell's switch gates on side p or n."""
    high, low = (f"{cell}_p", f"{cell}_n") if side == "p" else (f"{cell}_n", f"{cell}_p")
    return [f"alter v{high} dc={dvdd:g}", f"alter v{low} dc=0"]


def control(dvdd):
    # Keep the all-to-n plot's currents, then measure each cell against them on its own
    lines = [".control",
             "set num_threads=1",
             "op",
             "let outp_base = vsense_outp#branch",
             "let replica_base = vsense_replica_p#branch",
             "set base_plot = $curplot"]
    for index, cell in enumerate(CELLS):
        sense, base = ("vsense_replica_p", "replica_base") if cell == "m0" else ("vsense_outp", "outp_base")
        redirect = ">" if index == 0 else ">>"
        lines += steering(cell, "p", dvdd)
        lines += ["op",
                  f"let microamps = 1e6 * ({sense}#branch - {{$base_plot}}.{base})",
                  f'echo "{cell} $&microamps" {redirect} currents.txt']
        lines += steering(cell, "n", dvdd)
    return lines + [".endc"]


def deck(root, header, netlist, avdd, dvdd):
    """A whole ngspice deck whose control block writes each cell's current into currents.txt."""
    root = Path(root)
    fragment = (root / "benches" / "cell_currents.sp").read_text().replace("$ROOT", str(root))
    return "\n".join([
        "* Sulvane cell currents run",
        header,
        f".include {netlist}",
        f".param avdd_level={avdd:g} dvdd_level={dvdd:g}",
        fragment,
        *control(dvdd),
        ".end",
        ""])


def read(path):
    """Each cell's current in amperes, in CELLS order, from currents.txt in microamperes."""
    values = []
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    if len(lines) != len(CELLS):
        raise WaveformError(f"{path}: {len(lines)} cells, expected {len(CELLS)}")
    for number, (words, cell) in enumerate(zip(lines, CELLS), 1):
        if len(words) != 2 or words[0] != cell:
            raise WaveformError(f"{path}:{number}: expected {cell} and a current, found {' '.join(words)!r}")
        try:
            microamps = float(words[1])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a current: {words[1]!r}") from None
        if not math.isfinite(microamps) or microamps <= 0:
            raise WaveformError(f"{path}:{number}: {cell} carries {words[1]} uA")
        values.append(microamps * 1e-6)
    return np.array(values)
