"""Switching times and skew"""
import numpy as np

from .waveform import WaveformError, crossings


def switching_time(time, differential, low, high, after=0.0):
    """Mean instant of the first rising and the first falling crossing of the step's middle after a given time.

    low and high are the two settled levels of the differential output while this group toggles.
    """
    if not high > low:
        raise WaveformError("the step's high level must lie above its low level")
    middle = 0.5 * (low + high)
    rising = crossings(time, differential, middle, +1)
    falling = crossings(time, differential, middle, -1)
    rising, falling = rising[rising >= after], falling[falling >= after]
    if rising.size == 0 or falling.size == 0:
        raise WaveformError("the waveform has no rising and falling crossing of the step's middle")
    return 0.5 * (rising[0] + falling[0]), rising[0], falling[0]


def spread(times):
    """Largest less smallest of a set of times."""
    times = np.asarray(times, float)
    if times.size < 2 or not np.all(np.isfinite(times)):
        raise WaveformError("need two finite times or more")
    return float(times.max() - times.min())


def relative_times(times, reference):
    """Each time less the reference's, where times is a mapping from group name to time."""
    if reference not in times:
        raise WaveformError(f"no time for the reference {reference}")
    return {name: value - times[reference] for name, value in times.items()}


def drift_max(production, corner):
    """Largest change, either way, of a group's time against the reference between two conditions.

    Both arguments hold each group's time less the reference's, in the same group order.
    """
    production, corner = np.asarray(production, float), np.asarray(corner, float)
    if production.shape != corner.shape or production.size == 0:
        raise WaveformError("drift needs the same groups at both conditions")
    if not (np.all(np.isfinite(production)) and np.all(np.isfinite(corner))):
        raise WaveformError("drift needs finite times")
    change = corner - production
    return float(change[np.argmax(np.abs(change))])

