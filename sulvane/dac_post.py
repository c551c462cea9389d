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
LATENCY = 5             # stimulus edge to settled sample at typical: front end, falling-edge rank, cell flip-flop
SETTLED = 0.45e-9       # after the switching instant, half a period before the next one
SINE_SETTLE = 8         # cycles dropped after the ramp ends
OVERSAMPLING = 32
PERIOD = 1e-9


def clock_edges(time, clock, level):
    edges = crossings(time, clock, level, +1)
    if edges.size < SINE_START + LATENCY + SINE_SETTLE + SINE_SAMPLES + 1:
        raise WaveformError(f"the clock has {edges.size} rising edges, too few for the ramp and the sine")
    return edges


def sampling(time, output, edges):
    """(latency in cycles, offset after the clock edge) at which each code's settled level is read.

    The sine alternates in sign every sample, so its zero crossings give the switching phase within the cycle,
    whatever the corner. The offset lies half a period after it. The latency is the one at which the sampled sine
    follows its codes best; a wrong latency flips the sign pattern.
    """
    start, stop = edges[SINE_START + SINE_SETTLE], edges[SINE_START + SINE_SETTLE + 32]
    window = (time >= start) & (time <= stop)
    middle = 0.5 * (output[window].max() + output[window].min())
    instants = np.concatenate([crossings(time[window], output[window], middle, direction) for direction in (1, -1)])
    if instants.size < 16:
        raise WaveformError("the sine has too few zero crossings to find the switching phase")
    phases = 2 * np.pi * ((instants - edges[0]) % PERIOD) / PERIOD
    phase = (np.angle(np.mean(np.exp(1j * phases))) % (2 * np.pi)) * PERIOD / (2 * np.pi)
    offset = (phase + SETTLED) % PERIOD
    codes = spectrum.sine_codes(SINE_SAMPLES, SINE_BIN)
    cycles = SINE_START + SINE_SETTLE + np.arange(SINE_SAMPLES)
    best = None
    for latency in range(1, 7):
        levels = np.interp(edges[cycles + latency] + offset, time, output)
        fit = np.corrcoef(levels, codes[(cycles - SINE_START) % SINE_SAMPLES])[0, 1]
        if best is None or fit > best[0]:
            best = (fit, latency)
    if best[0] < 0.9:
        raise WaveformError(f"the sampled sine does not follow its codes (correlation {best[0]:.2f})")
    return best[1], offset


def ramp_levels(time, output, edges, latency, offset):
    instants = edges[RAMP_START + latency + np.arange(256)] + offset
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
    latency, offset = sampling(output[:, 0], output[:, 1], edges)
    levels = ramp_levels(output[:, 0], output[:, 1], edges, latency, offset)
    print(f"latency_cycles = {latency}")
    print(f"sample_offset_ns = {1e9 * offset:.3f}")
    print(f"ramp_reversals = {ramp.reversals(levels)}")
    print(f"full_scale_mv = {1e3 * (levels[-1] - levels[0]):.3f}")
    print(f"sfdr_dbc = {sine_sfdr(output[:, 0], output[:, 1], edges):.3f}")


if __name__ == "__main__":
    main()
