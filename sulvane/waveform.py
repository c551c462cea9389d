"""Waveform files and crossings"""
import numpy as np


class WaveformError(ValueError):
    """A waveform file or array that can't be measured."""


def read_columns(path, columns=2, min_rows=2):
    """Read an ngspice wrdata file as float columns; any unparsed line is an error."""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number row: {line.strip()!r}") from None
            if len(values) < columns:
                raise WaveformError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            rows.append(values)
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: holds a value that is not finite")
    return table


def check_trace(time, value):
    """Return time and value as arrays after checking that time rises and both agree in length."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise WaveformError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time must not decrease")
    return time, value


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), linearly interpolated."""
    if direction not in (1, -1):
        raise WaveformError("direction must be +1 (rising) or -1 (falling)")
    time, value = check_trace(time, value)
    # Drop repeated time points, which ngspice writes at the start, so no crossing lands on a zero-width step
    keep = np.concatenate([[True], np.diff(time) > 0])
    time, value = time[keep], value[keep]
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = value[index], value[index + 1]
    fraction = (level - start) / (end - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def resample(time, value, start, stop, points):
    """Sample a waveform uniformly on [start, stop) at the given number of points."""
    time, value = check_trace(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the waveform {time[0]:g} to {time[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, value)
