"""Code check of the power bench's gate-level front end"""
import os
import sys

import numpy as np

from . import spectrum
from .waveform import WaveformError, crossings, read_columns

SAMPLE_PHASE = 0.85e-9
START = 10e-9           # past reset and the bias's settling


def code_errors(time, output, edges, codes):
    """Fewest wrong codes over the plausible latencies, with the level of each code fitted as a line."""
    best = None
    for latency in range(1, 7):
        usable = [index for index in range(len(edges)) if edges[index] > START and index - latency >= 0
                  and edges[index] + SAMPLE_PHASE < time[-1]]
        if len(usable) < 16:
            continue
        expected = np.array([codes[index - latency] for index in usable])
        levels = np.interp(edges[usable] + SAMPLE_PHASE, time, output)
        slope, offset = np.polyfit(expected, levels, 1)
        if slope <= 0:
            continue
        decoded = np.rint((levels - offset) / slope)
        errors = int(np.count_nonzero(decoded != expected))
        if best is None or errors < best[0]:
            best = (errors, latency, len(usable))
    if best is None:
        raise WaveformError("too few clock edges to check the codes")
    return best


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"power: reading {folder}/power_output.txt and power_clock.txt", file=sys.stderr)
    output = read_columns(os.path.join(folder, "power_output.txt"), min_rows=100)
    clock = read_columns(os.path.join(folder, "power_clock.txt"), min_rows=100)
    edges = crossings(clock[:, 0], clock[:, 1], 0.5 * (clock[:, 1].max() + clock[:, 1].min()), +1)
    codes = spectrum.sine_codes(64, 31)[np.arange(len(edges)) % 64]
    errors, latency, checked = code_errors(output[:, 0], output[:, 1], edges, codes)
    print(f"codes_checked = {checked}")
    print(f"code_errors = {errors}")


if __name__ == "__main__":
    main()
