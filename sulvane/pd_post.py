"""Detector flip points from the pd bench's real-cell cases"""
import os
import sys

import numpy as np

from . import pd_window
from .waveform import WaveformError, crossings, read_columns

START = 5e-9         # first edge used; the two polarities settle alike from the operating point
PERIOD = 1e-9
GROUPS = ("thermometer", "binary")
POLARITIES = ("low", "high")
MIN_EDGES = 3


def log(message):
    print(f"pd: {message}", file=sys.stderr, flush=True)


def transitions(time, output):
    """Crossings of the middle of a toggling step, with +1 for rising and -1 for falling."""
    low, high = np.percentile(output, [10, 90])
    if high - low < 1e-3:
        raise WaveformError("the output does not toggle")
    middle = 0.5 * (low + high)
    rising, falling = crossings(time, output, middle, +1), crossings(time, output, middle, -1)
    instants = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    order = np.argsort(instants)
    return instants[order], directions[order]


def cause(instants, directions, edge):
    """The last transition before an amplifier edge, within one period, or None."""
    before = np.nonzero(instants < edge)[0]
    if before.size == 0 or edge - instants[before[-1]] > PERIOD:
        return None
    return instants[before[-1]], directions[before[-1]]


def edge_flips(time, group, reference, group_edge, reference_edge, threshold, start=START):
    """For each rising group-amplifier edge from start on: (group crossing less MSB0 crossing) less
    (group edge less MSB0 edge), the skew at which the two edges would coincide."""
    group_instants, group_directions = transitions(time, group)
    reference_instants, reference_directions = transitions(time, reference)
    group_edges = crossings(time, group_edge, threshold, +1)
    reference_edges = crossings(time, reference_edge, threshold, +1)
    if reference_edges.size == 0:
        raise WaveformError("the reference amplifier never switches")
    flips = []
    for edge in group_edges[group_edges >= start]:
        partner = reference_edges[np.argmin(np.abs(reference_edges - edge))]
        if abs(partner - edge) > PERIOD / 2:
            continue
        group_cause = cause(group_instants, group_directions, edge)
        reference_cause = cause(reference_instants, reference_directions, partner)
        if group_cause is None or reference_cause is None or group_cause[1] != reference_cause[1]:
            continue
        flips.append((group_cause[0] - reference_cause[0]) - (edge - partner))
    if len(flips) < MIN_EDGES:
        raise WaveformError(f"only {len(flips)} amplifier edges could be paired with their transitions")
    return np.array(flips)


def flip_points(tables, start=START):
    """Flip points in seconds from the pd_swap low and high tables: each polarity's mean over its edges, then the
    mean of the two polarities, for the thermometer cell and the binary group."""
    means = {}
    for polarity, table in zip(POLARITIES, tables):
        time = table[:, 0]
        threshold = 0.5 * float(np.median(table[:, 17]))
        for index, group in enumerate(GROUPS):
            column = 1 + 8 * index
            flips = edge_flips(time, table[:, column], table[:, column + 2], table[:, column + 4],
                               table[:, column + 6], threshold, start)
            log(f"{group}, pd_swap {polarity}: {flips.size} edges, {' '.join(f'{1e12 * flip:.3f}' for flip in flips)} ps")
            means[f"{group}_{polarity}"] = float(np.mean(flips))
    thermometer = 0.5 * (means["thermometer_low"] + means["thermometer_high"])
    binary = 0.5 * (means["binary_low"] + means["binary_high"])
    return thermometer, binary, means


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    tables = []
    for polarity in POLARITIES:
        path = os.path.join(folder, f"pd_cells_{polarity}.txt")
        log(f"reading {path}")
        tables.append(read_columns(path, columns=18, min_rows=1000))
    thermometer, binary, means = flip_points(tables)
    print(f"flip_thermometer_ps = {1e12 * thermometer:.3f}")
    print(f"flip_binary_ps = {1e12 * binary:.3f}")
    print(f"flip_binary_less_thermometer_ps = {1e12 * (binary - thermometer):.3f}")
    for case, value in means.items():
        print(f"flip_{case}_ps = {1e12 * value:.3f}")
    for name, value in pd_window.measure(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
