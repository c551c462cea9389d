"""Code check of the power bench's gate-level front end"""
import os
import sys

import numpy as np

from . import spectrum
from .waveform import WaveformError, crossings, read_columns

LOOK_AHEAD = 0.05e-9    # before each clock edge, where the cell data hold what the cells sample on it
START = 10e-9           # past reset
THERMOMETER = 15
BINARY = 4


def cell_codes(levels, supply):
    """Codes from the thermometer and binary cell data, one row of 19 levels for each instant."""
    bits = np.asarray(levels) > supply / 2
    if bits.ndim != 2 or bits.shape[1] != THERMOMETER + BINARY:
        raise WaveformError(f"expected {THERMOMETER + BINARY} cell data levels at each instant")
    thermometer = bits[:, :THERMOMETER]
    if np.any(thermometer[:, 1:] & ~thermometer[:, :-1]):
        raise WaveformError("a thermometer code has a cell on above a cell off")
    weights = 1 << np.arange(BINARY)
    return 16 * thermometer.sum(axis=1) + bits[:, THERMOMETER:] @ weights


def code_errors(edges, decoded, codes):
    """Fewest wrong codes over the plausible latencies: (errors, latency, codes checked)."""
    best = None
    for latency in range(1, 5):
        usable = [index for index in range(latency, len(edges)) if edges[index] > START]
        if len(usable) < 16:
            continue
        errors = sum(int(decoded[index] != codes[index - latency]) for index in usable)
        if best is None or errors < best[0]:
            best = (errors, latency, len(usable))
    if best is None:
        raise WaveformError("too few clock edges to check the codes")
    return best


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"power: reading {folder}/power_cells.txt and power_clock.txt", file=sys.stderr)
    clock = read_columns(os.path.join(folder, "power_clock.txt"), min_rows=100)
    cells = read_columns(os.path.join(folder, "power_cells.txt"), columns=2 * (THERMOMETER + BINARY), min_rows=100)
    supply = clock[:, 1].max()
    edges = crossings(clock[:, 0], clock[:, 1], supply / 2, +1)
    levels = np.column_stack([np.interp(edges - LOOK_AHEAD, cells[:, 0], cells[:, 1 + 2 * index])
                              for index in range(THERMOMETER + BINARY)])
    decoded = cell_codes(levels, supply)
    codes = spectrum.sine_codes(64, 31)[np.arange(len(edges)) % 64]
    errors, latency, checked = code_errors(edges, decoded, codes)
    print(f"codes_checked = {checked}")
    print(f"code_errors = {errors}")


if __name__ == "__main__":
    main()
