"""Ramp, sine and cell data timing figures of the DAC bench"""
import os
import sys

import numpy as np

from . import ramp, spectrum
from .waveform import WaveformError, crossings, read_columns, resample

# Every part of the record runs in its own simulation. The low ramp starts its codes 24 cycles in, after the cell
# timing windows, the others 8 cycles in: the output at a held code settles from the first clock edges with a time
# constant of about 5 cycles and moves under 0.1 mV from cycle 13, where the first code is read (typical,
# 2026-12-21). The low ramp ends on code 127 and the high ramp starts on it, so every step of the ramp lies within
# one simulation.
RAMP_PARTS = (("ramp_low", 0, 128, 24), ("ramp_high", 127, 129, 8))   # part, first code, codes, first code's cycle
SINE_START = 8          # cycle of the first sine code in the sine part
SINE_SAMPLES = 64
SINE_BIN = 31
LATENCY = 5             # stimulus edge to the first clk edge after the switch: front end, falling-edge rank, cell
SETTLED = 0.45e-9       # after the switching instant, half a period before the next one
SINE_SETTLE = 8         # cycles of the sine dropped before the phase, latency and spectrum are taken
# A settle of 4 to 16 cycles moved the typical SFDR by under 0.4 dB, the choice of 64 samples and not settling
OVERSAMPLING = 32
PERIOD = 1e-9
MAX_LATENCY = 6


def clock_edges(time, clock, level, needed):
    edges = crossings(time, clock, level, +1)
    if edges.size < needed:
        raise WaveformError(f"the clock has {edges.size} rising edges, {needed} needed")
    return edges


def sine_edges_needed():
    return SINE_START + SINE_SETTLE + SINE_SAMPLES + MAX_LATENCY + 1


def ramp_edges_needed(codes, start):
    return start + codes + MAX_LATENCY + 1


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
    for latency in range(1, MAX_LATENCY + 1):
        levels = np.interp(edges[cycles + latency] + offset, time, output)
        fit = np.corrcoef(levels, codes[(cycles - SINE_START) % SINE_SAMPLES])[0, 1]
        if best is None or fit > best[0]:
            best = (fit, latency)
    if best[0] < 0.9:
        raise WaveformError(f"the sampled sine does not follow its codes (correlation {best[0]:.2f})")
    return best[1], offset


def latency_cycles(latency, offset):
    """Clock edges from a code's stimulus edge to the first edge after the output switches to it.

    The sampling latency counts to the sample, SETTLED after the switch, so it moves by one where the switching phase
    crosses half a period (0.54 ns at the fast corner, 0.67 ns at typical). An offset below SETTLED means the switch
    came in the cycle before the sample's.
    """
    return latency if offset < SETTLED else latency + 1


def ramp_levels(time, output, edges, latency, offset, codes, start):
    instants = edges[start + latency + np.arange(codes)] + offset
    if instants[-1] > time[-1]:
        raise WaveformError(f"the ramp's last sample at {1e9 * instants[-1]:.3f} ns lies past the record")
    return np.interp(instants, time, output)


def ramp_figures(low, high):
    """(reversals, full scale, seam) of a ramp played in two parts that share one code.

    The seam is the shared code's level in the high part less its level in the low part.
    """
    reversals = ramp.reversals(low) + ramp.reversals(high)
    return reversals, high[-1] - low[0], high[0] - low[-1]


def sine_sfdr(time, output, edges):
    first = SINE_START + LATENCY + SINE_SETTLE
    start, stop = edges[first], edges[first + SINE_SAMPLES]
    record = resample(time, output, start, stop, SINE_SAMPLES * OVERSAMPLING)
    return spectrum.sfdr_dbc(record, SINE_BIN, first_zone_bins=SINE_SAMPLES // 2)


# Cell data timing
# Each window is a range of clk cycles k, from first to last, in which every cell toggles and the group clock edges
# k and k + 1 both come at the window's trim code, as the deck's trim sources and the stimulus set them. The window
# at code 15 starts two cycles after the change: a code that changes while a group clock is high can stretch that
# high phase and leave a runt low phase, which the flip-flop may miss.
TRIM_WINDOWS = ((0, 6, 14), (15, 17, 25))   # trim code, first cycle, last cycle (excluded)
GROUPS = [f"t{slot}" for slot in range(1, 16)] + ["b", "m0"]
CELLS = [(f"t{slot}", f"t{slot}") for slot in range(1, 16)] + [(f"b{bit}", "b") for bit in range(4)] + [("m0", "m0")]
DATA_AFTER_SWITCH_MIN = 150e-12
DATA_BEFORE_CLOCK_MIN = 300e-12
BINARY_CELLS = [f"b{bit}" for bit in range(4)]


def group_edges(edges, group_rising, first, last):
    """The group clock's rising edge in each clk cycle from first to last, both included."""
    cycle_edges = []
    for cycle in range(first, last + 1):
        inside = group_rising[(group_rising >= edges[cycle]) & (group_rising < edges[cycle + 1])]
        if inside.size != 1:
            raise WaveformError(f"the group clock rises {inside.size} times in clk cycle {cycle}, expected once")
        cycle_edges.append(inside[0])
    return np.array(cycle_edges)


def cell_margins(name, clock_edges, switches, changes):
    """(data after switch, data before clock) of one cell, smallest over the cycles between its group clock edges.

    In each cycle the data change is timed from the cell's output crossing in the same cycle, so a change that
    comes before the crossing gives a negative margin, and to the group clock edge that ends the cycle.
    """
    after, before = np.inf, np.inf
    for start, end in zip(clock_edges[:-1], clock_edges[1:]):
        crossing = switches[(switches >= start) & (switches < end)]
        change = changes[(changes >= start) & (changes < end)]
        if crossing.size == 0 or change.size == 0:
            raise WaveformError(f"cell {name} has {crossing.size} output crossings and {change.size} data changes "
                                f"between group clock edges at {1e9 * start:.3f} and {1e9 * end:.3f} ns; the margin "
                                "cycles need one or more of each")
        after = min(after, change.min() - crossing.max())
        before = min(before, end - change.max())
    return after, before


def both_ways(time, value, level):
    return np.sort(np.concatenate([crossings(time, value, level, direction) for direction in (1, -1)]))


def data_margins(time, group_clocks, data, drivers, edges, level):
    """{trim code: (after, worst cell, before, worst cell)} over every cell in each trim window.

    group_clocks maps a group to its clock waveform, data a cell to its latch data input and drivers a cell to its
    driver outputs' difference, all on the one time axis.
    """
    results = {}
    for code, first, last in TRIM_WINDOWS:
        worst_after, worst_before = (np.inf, None), (np.inf, None)
        for cell, group in CELLS:
            rising = crossings(time, group_clocks[group], level, +1)
            clock_edges = group_edges(edges, rising, first, last)
            after, before = cell_margins(cell, clock_edges, both_ways(time, drivers[cell], 0.0),
                                         both_ways(time, data[cell], level))
            worst_after = min(worst_after, (after, cell), key=lambda pair: pair[0])
            worst_before = min(worst_before, (before, cell), key=lambda pair: pair[0])
        results[code] = (*worst_after, *worst_before)
    return results


def read_margins(path):
    """Time and the group clocks, latch data inputs and driver differences from the deck's margins file."""
    count = len(GROUPS) + 2 * len(CELLS)
    table = read_columns(path, columns=2 * count, min_rows=100)
    if table.shape[1] != 2 * count:
        raise WaveformError(f"{path}: {table.shape[1]} columns, expected {2 * count}")
    values = table[:, 1::2]
    group_clocks = dict(zip(GROUPS, values[:, :len(GROUPS)].T))
    data = dict(zip([cell for cell, _ in CELLS], values[:, len(GROUPS):len(GROUPS) + len(CELLS)].T))
    drivers = dict(zip([cell for cell, _ in CELLS], values[:, len(GROUPS) + len(CELLS):].T))
    return table[:, 0], group_clocks, data, drivers


def common_dips(time, commons, group_clocks, edges, level):
    """{cell: (largest dip, instant)} of each cell's common node over the trim windows.

    In each cycle between two of its group clock edges a cell switches once. Its common node is settled at both
    edges, at the level that the side then on sets; the dip is how far the node falls below the lower of the two
    within the cycle, as it does while both switches are nearly off. A rise is not counted: the node follows the
    outputs, which swing with the toggling cells.
    """
    dips = {}
    for cell, group in CELLS:
        rising = crossings(time, group_clocks[group], level, +1)
        worst = (0.0, None)
        for _, first, last in TRIM_WINDOWS:
            clock_edges = group_edges(edges, rising, first, last)
            for start, end in zip(clock_edges[:-1], clock_edges[1:]):
                inside = (time >= start) & (time <= end)
                if np.count_nonzero(inside) < 3:
                    raise WaveformError(f"cell {cell}: fewer than 3 common-node points between {1e9 * start:.3f} "
                                        f"and {1e9 * end:.3f} ns")
                settled = min(np.interp(start, time, commons[cell]), np.interp(end, time, commons[cell]))
                lowest = np.argmin(np.where(inside, commons[cell], np.inf))
                worst = max(worst, (settled - commons[cell][lowest], time[lowest]), key=lambda pair: pair[0])
        dips[cell] = worst
    return dips


def read_commons(path, rows):
    """The common nodes from the deck's commons file, on the margins file's time axis."""
    table = read_columns(path, columns=2 * len(CELLS), min_rows=100)
    if table.shape[1] != 2 * len(CELLS):
        raise WaveformError(f"{path}: {table.shape[1]} columns, expected {2 * len(CELLS)}")
    if table.shape[0] != rows:
        raise WaveformError(f"{path}: {table.shape[0]} rows, the margins file has {rows}")
    return table[:, 0], dict(zip([cell for cell, _ in CELLS], table[:, 1::2].T))


def common_figures(dips):
    """(name, dip, cell) of the worst thermometer-sized cell (T1 to T15, MSB0) and of each binary cell."""
    thermometer = max(((dip, cell) for cell, (dip, _) in dips.items() if cell not in BINARY_CELLS),
                      key=lambda pair: pair[0])
    figures = [("thermometer", *thermometer)]
    figures += [(cell, dips[cell][0], cell) for cell in BINARY_CELLS]
    return figures


def read_part(folder, part, needed):
    """Time, output difference and clock edges of one part of the record."""
    print(f"dac: reading {folder}/{part}.txt and {part}_clock.txt", file=sys.stderr)
    output = read_columns(os.path.join(folder, f"{part}.txt"), min_rows=1000)
    clock = read_columns(os.path.join(folder, f"{part}_clock.txt"), min_rows=1000)
    level = 0.5 * (clock[:, 1].max() + clock[:, 1].min())
    return output[:, 0], output[:, 1], clock_edges(clock[:, 0], clock[:, 1], level, needed), level


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # Take the switching phase and latency from the sine, then read both ramp parts with them
    time, output, edges, _ = read_part(folder, "sine", sine_edges_needed())
    sample_latency, offset = sampling(time, output, edges)
    latency = latency_cycles(sample_latency, offset)
    sfdr = sine_sfdr(time, output, edges)
    levels = {}
    for part, _, codes, start in RAMP_PARTS:
        part_time, part_output, part_edges, level = read_part(folder, part, ramp_edges_needed(codes, start))
        levels[part] = ramp_levels(part_time, part_output, part_edges, sample_latency, offset, codes, start)
        if part == "ramp_low":
            low_edges, low_level = part_edges, level
    reversals, full_scale, seam = ramp_figures(levels["ramp_low"], levels["ramp_high"])

    # Time the cell data and the common nodes in the low ramp's toggling cycles
    print(f"dac: reading {folder}/margins.txt", file=sys.stderr)
    time, group_clocks, data, drivers = read_margins(os.path.join(folder, "margins.txt"))
    margins = data_margins(time, group_clocks, data, drivers, low_edges, low_level)
    print(f"dac: reading {folder}/commons.txt", file=sys.stderr)
    common_time, commons = read_commons(os.path.join(folder, "commons.txt"), time.size)
    if not np.array_equal(common_time, time):
        raise WaveformError("commons.txt and margins.txt have different time axes")
    dips = common_dips(time, commons, group_clocks, low_edges, low_level)
    for code, (after, after_cell, before, before_cell) in margins.items():
        print(f"dac: trim code {code}: data {1e12 * after:.1f} ps after the output crossing ({after_cell}), "
              f"{1e12 * before:.1f} ps before the group clock ({before_cell})", file=sys.stderr)
    after = min(result[0] for result in margins.values())
    before = min(result[2] for result in margins.values())

    print(f"latency_cycles = {latency}")
    print(f"sample_offset_ns = {1e9 * offset:.3f}")
    print(f"data_after_switch_ps = {1e12 * after:.1f}")
    print(f"data_before_clock_ps = {1e12 * before:.1f}")
    for name, dip, cell in common_figures(dips):
        print(f"dac: common node of {cell} dips {1e3 * dip:.1f} mV at {1e9 * dips[cell][1]:.3f} ns"
              if dips[cell][1] is not None else f"dac: common node of {cell} never dips", file=sys.stderr)
        print(f"common_dip_{name}_mv = {1e3 * dip:.1f}")
    print(f"ramp_reversals = {reversals}")
    print(f"full_scale_mv = {1e3 * full_scale:.3f}")
    print(f"ramp_seam_mv = {1e3 * seam:.3f}")
    print(f"sfdr_dbc = {sfdr:.3f}")
    failures = []
    if latency != LATENCY:
        failures.append(f"latency {latency} cycles, designed {LATENCY}")
    if after < DATA_AFTER_SWITCH_MIN:
        failures.append(f"data {1e12 * after:.1f} ps after the output crossing, at least "
                        f"{1e12 * DATA_AFTER_SWITCH_MIN:.0f} ps needed")
    if before < DATA_BEFORE_CLOCK_MIN:
        failures.append(f"data {1e12 * before:.1f} ps before the group clock, at least "
                        f"{1e12 * DATA_BEFORE_CLOCK_MIN:.0f} ps needed")
    if failures:
        sys.exit("dac: " + "; ".join(failures))


if __name__ == "__main__":
    main()
