"""Residual skew of the trim loop bench"""
import os
import sys

import numpy as np

from .waveform import WaveformError, crossings, read_columns

SETTLE = 20e-9      # after cal_done, before measuring
PERIOD = 1e-9


def transitions(time, output):
    """Rising and falling crossings of the middle of a toggling step."""
    low, high = np.percentile(output, [10, 90])
    if high - low < 1e-3:
        raise WaveformError("the output does not toggle")
    middle = 0.5 * (low + high)
    return crossings(time, output, middle, +1), crossings(time, output, middle, -1)


def paired_difference(group, reference):
    """Mean of group less reference over transitions paired within half a period."""
    differences = []
    for instant in group:
        nearest = reference[np.argmin(np.abs(reference - instant))] if reference.size else np.nan
        if abs(nearest - instant) < PERIOD / 2:
            differences.append(instant - nearest)
    if len(differences) < 4:
        raise WaveformError(f"only {len(differences)} transitions could be paired")
    return float(np.mean(differences))


def residual(time, output, replica):
    """Switching time of the group against MSB0: the mean over both transitions."""
    rising, falling = transitions(time, output)
    reference_rising, reference_falling = transitions(time, replica)
    return 0.5 * (paired_difference(rising, reference_rising) + paired_difference(falling, reference_falling))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "trim_loop.txt")
    print(f"trim_loop: reading {path}", file=sys.stderr)
    table = read_columns(path, columns=6, min_rows=1000)
    time, output, replica, done = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    finished = crossings(time, done, 0.5 * done.max(), +1) if done.max() > 0.3 else np.array([])
    if finished.size == 0:
        raise WaveformError("cal_done never rose, so the loop did not stop")
    window = time > finished[0] + SETTLE
    value = residual(time[window], output[window], replica[window])
    print(f"cal_done_ns = {1e9 * finished[0]:.1f}")
    print(f"residual_signed_ps = {1e12 * value:.3f}")
    print(f"residual_ps = {1e12 * abs(value):.3f}")


if __name__ == "__main__":
    main()
