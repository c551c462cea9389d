"""Ramp steps"""
import numpy as np

from .waveform import WaveformError


def reversals(levels):
    """Number of steps in a rising code ramp whose level does not rise."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise WaveformError("need two finite levels or more")
    return int(np.count_nonzero(np.diff(levels) <= 0))
