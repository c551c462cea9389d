"""Switching instant against the size of the output step"""
import re
from pathlib import Path

import numpy as np

from .waveform import WaveformError, crossings, read_columns

PERIOD = 1e-9
FIRST_EDGE = 2.5e-9       # source clock edge that launches the first step, after the biases settle
SINGLE = 8                # the thermometer cell that steps alone
THERMOMETER = 15
# One cell up and down, then every thermometer cell up and down, each on its own clock edge
STEPS = (("single", +1), ("single", -1), ("all", +1), ("all", -1))


def nominal(header):
    """The corner's header without its mismatch sections: the step timing is the array's own, not a sample's."""
    return re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", header)


def data_sources(levels):
    """PWL data of each thermometer cell, changing 0.65 ns after the clock edge before the one that takes it."""
    lines = []
    for slot in range(1, THERMOMETER + 1):
        state, points = 0, ["0 0"]
        for index, (which, direction) in enumerate(STEPS):
            if which == "single" and slot != SINGLE:
                continue
            change = FIRST_EDGE + (index - 1) * PERIOD + 0.65e-9
            new = 1 if direction > 0 else 0
            points += [f"{change:.5g} {state * levels[1]:g}", f"{change + 40e-12:.5g} {new * levels[1]:g}"]
            state = new
        lines.append(f"vdata_t{slot} data_source_t{slot} 0 pwl(" + " ".join(points) + ")")
        lines.append(f"xdata_buffer_t{slot} data_t{slot} data_source_t{slot} dvdd 0 sg13g2_buf_2")
    return lines


def deck(root, header, netlist, levels):
    """The extracted array with the 15 thermometer cells on its shared outputs, stepping one cell and then all."""
    groups = []
    for slot in range(1, THERMOMETER + 1):
        branch = (slot - 1) // 4 + 1
        groups += [f"xclock_leaf_t{slot} leaf_t{slot} tree_c{branch} dvdd 0 sg13g2_inv_4",
                   f"xgroup_t{slot} leaf_t{slot} clock_t{slot} data_t{slot} 0 0 0 dvdd vstarve_n vstarve_p "
                   f"t{slot}_p t{slot}_n dvdd 0 sulvane_group"]
    thermometer_pins = " ".join(f"t{slot}_p t{slot}_n" for slot in range(1, THERMOMETER + 1))
    stop = FIRST_EDGE + (len(STEPS) + 0.5) * PERIOD
    return "\n".join([
        "* Sulvane step timing",
        nominal(header),
        ".option method=trap klu",
        f".include {netlist}",
        f".include {root / 'spice' / 'sulvane_cell.spice'}",
        f".include {root / 'spice' / 'sulvane_group.spice'}",
        f".include {root / 'spice' / 'sulvane_load.spice'}",
        f"vavdd avdd 0 {levels[0]:g}",
        f"vdvdd dvdd 0 {levels[1]:g}",
        "iiref avdd iref dc 125.5u",
        "xbias iref vsource vcascode vstarve_n vstarve_p vdetector 0 avdd dvdd 0 sulvane_bias",
        "* Clock the groups through the macro's tree: two root stages, four branches, a leaf a group",
        f"vclock clock_source 0 pulse(0 {levels[1]:g} 0.5n 30p 30p 0.47n 1n)",
        "xclock_driver clock_root clock_source dvdd 0 sg13g2_buf_8",
        "xclock_root_first tree_a clock_root dvdd 0 sg13g2_inv_4",
        "xclock_root_second tree_b tree_a dvdd 0 sg13g2_inv_16",
        "xwire_root tree_b 0 cparasitic C=40f",
        *[f"xclock_branch_{branch} tree_c{branch} tree_b dvdd 0 sg13g2_inv_16" for branch in range(1, 5)],
        *[f"xwire_branch_{branch} tree_c{branch} 0 cparasitic C=30f" for branch in range(1, 5)],
        *data_sources(levels),
        *groups,
        "* Hold B at 0111 and MSB0 on the replica's p side",
        f"xarray outp outn replica_p replica_n {thermometer_pins}",
        "+ 0 dvdd 0 dvdd 0 dvdd dvdd 0 dvdd 0 vsource vcascode 0 sulvane_array",
        "xload outp outn replica_p replica_n avdd 0 sulvane_load",
        "rboard_p outp avdd 50",
        "rboard_n outn avdd 50",
        "cpad_p outp 0 300f",
        "cpad_n outn 0 300f",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn)",
        f"tran 10p {stop:.4g}",
        "wrdata steps.txt v(outp)-v(outn)",
        ".endc",
        ".end",
        ""])


def step_instants(time, output):
    """Each step's size in volts and the delay of its middle crossing after its source clock edge.

    The groups switch 0.5 ns to 0.9 ns after the edge that launches them, so each step's plateaus are read in the
    0.35 ns after its own edge and after the next one.
    """
    sizes, delays = [], []
    for index, (_, direction) in enumerate(STEPS):
        edge = FIRST_EDGE + index * PERIOD
        before = output[(time >= edge) & (time <= edge + 0.35e-9)]
        after = output[(time >= edge + PERIOD) & (time <= edge + PERIOD + 0.35e-9)]
        if before.size < 3 or after.size < 3:
            raise WaveformError(f"the record does not cover the step at {edge:.3e} s")
        size = after.mean() - before.mean()
        if size * direction <= 0:
            raise WaveformError(f"the step at {edge:.3e} s goes the wrong way ({1e3 * size:.2f} mV)")
        found = crossings(time, output, 0.5 * (before.mean() + after.mean()), +1 if size > 0 else -1)
        found = found[(found > edge + 0.35e-9) & (found < edge + PERIOD)]
        if found.size != 1:
            raise WaveformError(f"expected one crossing after {edge:.3e} s, found {found.size}")
        sizes.append(abs(size))
        delays.append(found[0] - edge)
    return np.array(sizes), np.array(delays)


def timing(sizes, delays):
    """Seconds a volt by which a large step crosses later than the single cell's, and the single step in volts."""
    single = [index for index, (which, _) in enumerate(STEPS) if which == "single"]
    large = [index for index, (which, _) in enumerate(STEPS) if which == "all"]
    reference, big = sizes[single].mean(), sizes[large].mean()
    if not big > 2 * reference > 0:
        raise WaveformError(f"the large step ({1e3 * big:.1f} mV) is not well above the single one "
                            f"({1e3 * reference:.1f} mV)")
    return (delays[large].mean() - delays[single].mean()) / (big - reference), reference


def read(path):
    table = read_columns(Path(path), columns=2, min_rows=100)
    return timing(*step_instants(table[:, 0], table[:, 1]))
