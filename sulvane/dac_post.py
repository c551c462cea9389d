"""Ramp and sine figures of the DAC bench"""
import os
import sys

import numpy as np

from . import ramp, spectrum
from .waveform import WaveformError, crossings, read_columns, resample

RAMP_START = 24         # cycle of the first ramp code, as in the stimulus; the bias settles before it
SINE_START = 24 + 256   # cycle of the first sine code
SINE_SAMPLES = 64
SINE_BIN = 31
LATENCY = 3             # input register, output register, cell flip-flop
SAMPLE_PHASE = 0.85e-9  # after the clock edge that the cells sample on, past the output's settling
SINE_SETTLE = 8         # cycles dropped after the ramp ends
OVERSAMPLING = 32


def clock_edges(time, clock, level):
    edges = crossings(time, clock, level, +1)
    if edges.size < SINE_START + LATENCY + SINE_SETTLE + SINE_SAMPLES + 1:
        raise WaveformError(f"the clock has {edges.size} rising edges, too few for the ramp and the sine")
    return edges


def ramp_levels(time, output, edges):
    instants = edges[RAMP_START + LATENCY + np.arange(256)] + SAMPLE_PHASE
    return np.interp(instants, time, output)


def sine_sfdr(time, output, edges):
    first = SINE_START + LATENCY + SINE_SETTLE
    start, stop = edges[first], edges[first + SINE_SAMPLES]
    record = resample(time, output, start, stop, SINE_SAMPLES * OVERSAMPLING)
    return spectrum.sfdr_dbc(record, SINE_BIN, first_zone_bins=SINE_SAMPLES // 2)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"dac: reading {folder}/dac.txt and clock.txt", file=sys.stderr)
    output = read_columns(os.path.join(folder, "dac.txt"), min_rows=1000)
    clock = read_columns(os.path.join(folder, "clock.txt"), min_rows=1000)
    level = 0.5 * (clock[:, 1].max() + clock[:, 1].min())
    edges = clock_edges(clock[:, 0], clock[:, 1], level)
    levels = ramp_levels(output[:, 0], output[:, 1], edges)
    print(f"ramp_reversals = {ramp.reversals(levels)}")
    print(f"full_scale_mv = {1e3 * (levels[-1] - levels[0]):.3f}")
    print(f"sfdr_dbc = {sine_sfdr(output[:, 0], output[:, 1], edges):.3f}")


if __name__ == "__main__":
    main()
