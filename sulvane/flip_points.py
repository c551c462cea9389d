"""Detector flip points from the real-cell cases"""
import sys

import numpy as np

from .waveform import WaveformError, crossings, read_columns

PERIOD = 1e-9
CASES = ("thermometer", "binary")
POLARITIES = ("low", "high")
VECTORS = 11              # per case: output, replica, in_rise, ref_rise; then pd_swap; then each case's input gates
SWAP_COLUMN = 17
GATE_COLUMNS = {"thermometer": 19, "binary": 21}
START = 1.0e-9            # first amplifier edge used; the couplings start settled
SWAP_GUARD = 0.2e-9       # the exchange flips both slicers, so edges this soon after pd_swap are left out
# The exchange takes effect 0.35 ns to 0.65 ns after pd_swap rises, so an edge of the first polarity can still come
# up to a period after it. Each polarity therefore keeps only the edges of its own transition direction, and drops
# an edge whose delay from its transition stands apart from the others', as a glitch of the exchange's does.
QUIET_PHASE = 0.6e-9      # output transitions come 0.0 to 0.45 ns past each whole nanosecond
MIN_EDGES = 2
DELAY_SPREAD = 0.15e-9    # an edge whose delay from its transition is this far from the others' is an exchange glitch


def log(message):
    print(f"flip points: {message}", file=sys.stderr, flush=True)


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


def edge_flips(time, group, reference, group_edge, reference_edge, threshold, start=START, stop=np.inf,
               direction=None):
    """For each rising group-amplifier edge in [start, stop): (group crossing less MSB0 crossing) less
    (group edge less MSB0 edge), the skew at which the two edges would coincide. With a direction (+1 or -1), only
    edges caused by output transitions of that direction count."""
    group_instants, group_directions = transitions(time, group)
    reference_instants, reference_directions = transitions(time, reference)
    group_edges = crossings(time, group_edge, threshold, +1)
    reference_edges = crossings(time, reference_edge, threshold, +1)
    if reference_edges.size == 0:
        raise WaveformError("the reference amplifier never switches")
    flips, delays = [], []
    for edge in group_edges[(group_edges >= start) & (group_edges < stop)]:
        partner = reference_edges[np.argmin(np.abs(reference_edges - edge))]
        if abs(partner - edge) > PERIOD / 2:
            continue
        group_cause = cause(group_instants, group_directions, edge)
        reference_cause = cause(reference_instants, reference_directions, partner)
        if group_cause is None or reference_cause is None or group_cause[1] != reference_cause[1]:
            continue
        if direction is not None and group_cause[1] != direction:
            continue
        flips.append((group_cause[0] - reference_cause[0]) - (edge - partner))
        delays.append(edge - group_cause[0])
    delays = np.array(delays)
    if delays.size:
        usual = np.abs(delays - np.median(delays)) <= DELAY_SPREAD
        flips = [flip for flip, kept in zip(flips, usual) if kept]
    if len(flips) < MIN_EDGES:
        raise WaveformError(f"only {len(flips)} amplifier edges could be paired with their transitions")
    return np.array(flips)


def swap_instant(time, swap):
    """The one rising crossing of pd_swap at half its final level."""
    level = 0.5 * float(swap[-1])
    if level < 0.3:
        raise WaveformError("pd_swap never rises")
    rising = crossings(time, swap, level, +1)
    if rising.size != 1:
        raise WaveformError(f"pd_swap rises {rising.size} times, expected once")
    return float(rising[0])


def settle_drift(time, gate, first, last):
    """Largest spread of the coupled node's centre over the run, the mean of the samples in two neighbouring quiet
    half-periods. A settled coupling swings about a fixed centre, so this reads zero."""
    instants = np.arange(np.ceil(first / PERIOD) * PERIOD + QUIET_PHASE, last, PERIOD)
    if instants.size < 3:
        raise WaveformError("too few quiet half-periods to judge the coupling's settling")
    samples = np.interp(instants, time, gate)
    centres = 0.5 * (samples[:-1] + samples[1:])
    return float(centres.max() - centres.min())


def selected_direction(time, group, reference, group_edge, reference_edge, threshold, start, moment):
    """The direction (+1 or -1) of the output transitions whose edges reach the pump before pd_swap rises."""
    instants, directions = transitions(time, group)
    edges = crossings(time, group_edge, threshold, +1)
    causes = [cause(instants, directions, edge) for edge in edges[(edges >= start) & (edges < moment)]]
    seen = {found[1] for found in causes if found is not None}
    if len(seen) != 1:
        raise WaveformError("the edges before pd_swap rises do not all follow one transition direction")
    return seen.pop()


def flip_points(table, start=START):
    """Flip points in seconds from flip_cells.txt: pd_swap low before its rise and high after it, each polarity's
    mean over its edges, then the mean of the two polarities, for the thermometer cell and the binary group."""
    time = table[:, 0]
    swap = table[:, SWAP_COLUMN]
    moment = swap_instant(time, swap)
    threshold = 0.5 * float(swap[-1])
    means, drifts, results = {}, {}, {}
    for index, case in enumerate(CASES):
        column = 1 + 8 * index
        arguments = (time, table[:, column], table[:, column + 2], table[:, column + 4], table[:, column + 6],
                     threshold)
        selected = selected_direction(*arguments, start, moment)
        windows = {"low": (start, moment + PERIOD, selected), "high": (moment + SWAP_GUARD, np.inf, -selected)}
        for polarity, (begin, end, direction) in windows.items():
            flips = edge_flips(*arguments, begin, end, direction)
            log(f"{case}, pd_swap {polarity}: {flips.size} edges, "
                + " ".join(f"{1e12 * flip:.3f}" for flip in flips) + " ps")
            means[f"{case}_{polarity}"] = float(np.mean(flips))
        results[case] = 0.5 * (means[f"{case}_low"] + means[f"{case}_high"])
        drifts[case] = settle_drift(time, table[:, GATE_COLUMNS[case]], start, time[-1])
    return results["thermometer"], results["binary"], means, drifts


def report(path, prefix=""):
    """Read flip_cells.txt, print the flip points as figures, and return them in seconds."""
    log(f"reading {path}")
    table = read_columns(path, columns=2 * VECTORS, min_rows=500)
    thermometer, binary, means, drifts = flip_points(table)
    print(f"{prefix}flip_thermometer_ps = {1e12 * thermometer:.3f}")
    print(f"{prefix}flip_binary_ps = {1e12 * binary:.3f}")
    print(f"{prefix}flip_binary_less_thermometer_ps = {1e12 * (binary - thermometer):.3f}")
    for case, value in means.items():
        print(f"{prefix}flip_{case}_ps = {1e12 * value:.3f}")
    for case, value in drifts.items():
        print(f"{prefix}flip_{case}_settle_mv = {1e3 * value:.3f}")
    return thermometer, binary
