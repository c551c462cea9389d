"""Detector decisions from the pd bench's ideal-step windows"""
import math
import os
import sys

import numpy as np

from .waveform import WaveformError, check_trace, crossings, read_columns

ENABLE = 5e-9
RELEASE = 45.5e-9
SWAP = 145.5e-9
WINDOW_END = 245.5e-9
READ = 270.5e-9
PERIOD = 1e-9
SKEW = 3e-12
FAILED = 1000
SETTLED_VOLTS = 0.01
SETTLED_TAIL = 0.01


def log(message):
    print(f"pd: {message}", file=sys.stderr, flush=True)


def value_at(time, value, instant):
    """The waveform at an instant inside it, linearly interpolated."""
    time, value = check_trace(time, value)
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"{instant:g} s lies outside the waveform {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(instant, time, value))


def threshold(traces, start=RELEASE, stop=READ):
    """The integrator difference at which pd_lead changes: the mean of the integrator at every crossing of pd_lead
    through half of dvdd within the windows given as (time, integrator, lead, dvdd) tuples, or None without one."""
    levels = []
    for time, integrator, lead, supply in traces:
        half = 0.5 * float(np.median(supply))
        for direction in (1, -1):
            for instant in crossings(time, lead, half, direction):
                if start <= instant <= stop:
                    levels.append(value_at(time, integrator, instant))
    return float(np.mean(levels)) if levels else None


def decision_cycles(time, integrator, lead, supply, level, expect_lead, start=RELEASE, stop=READ):
    """Clock cycles after release from which the decision stays right up to the read, FAILED if it is wrong at the
    read. The decision is the integrator against the readout threshold, or pd_lead itself where no threshold was
    seen."""
    time, integrator = check_trace(time, integrator)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError("the window holds no samples")
    if level is None:
        decided = lead[inside] > 0.5 * float(np.median(supply))
    else:
        decided = integrator[inside] > level
    wrong = decided != expect_lead
    if wrong[-1]:
        return FAILED
    if not np.any(wrong):
        return 0
    last = time[inside][np.nonzero(wrong)[0][-1]]
    return max(0, math.ceil((last - start) / PERIOD - 1e-9))


def flip_point(lead_end, lag_end, level, skew=SKEW):
    """The skew, positive for a late group, at which the integrator ends on the threshold, interpolated between
    the lead case (group early by skew) and the lag case (late by skew)."""
    lead_end, lag_end = lead_end - level, lag_end - level
    if lead_end == lag_end:
        raise WaveformError("the lead and lag cases end on the same integrator value")
    return skew * (lead_end + lag_end) / (lead_end - lag_end)


def startup(time, commons, tail, enable=ENABLE, settled_at=SWAP - 5e-9):
    """Time after enable until every coupled node's common level stays within 10 mV of its settled value and the
    tail bias within 1% of its own."""
    time, tail = check_trace(time, tail)
    away = np.zeros(time.size, bool)
    for common in commons:
        settled = value_at(time, common, settled_at)
        away |= np.abs(np.asarray(common) - settled) > SETTLED_VOLTS
    settled = value_at(time, tail, settled_at)
    away |= np.abs(tail - settled) > SETTLED_TAIL * abs(settled)
    away &= (time >= enable) & (time <= settled_at)
    if not np.any(away):
        return 0.0
    return float(time[np.nonzero(away)[0][-1]] - enable)


def detector(cases, name):
    """Cycles, threshold, flip point and millivolts per picosecond of one detector from its lead and lag windows
    (and mixed, where given), each a (time, integrator, lead, dvdd) tuple."""
    level = threshold(cases.values())
    if level is None:
        log(f"{name}: pd_lead never changed, so its decisions are read from pd_lead")
    figures = {}
    for case, trace in cases.items():
        figures[f"{name}_{case}_cycles"] = decision_cycles(*trace, level, expect_lead=(case == "lead"))
    ends = {case: value_at(cases[case][0], cases[case][1], READ) for case in ("lead", "lag")}
    used = 0.0 if level is None else level
    figures[f"flip_{name}_ideal_ps"] = 1e12 * flip_point(ends["lead"], ends["lag"], used)
    swing = [value_at(cases[case][0], cases[case][1], WINDOW_END) - value_at(cases[case][0], cases[case][1], RELEASE)
             for case in ("lead", "lag")]
    figures[f"{name}_mv_per_ps"] = 1e3 * (swing[0] - swing[1]) / (2 * SKEW * 1e12)
    figures[f"{name}_threshold_mv"] = 1e3 * used
    for case in ("lead", "lag"):
        figures[f"{name}_{case}_end_mv"] = 1e3 * (ends[case] - used)
    return figures


def measure(folder):
    """Every window figure of the pd bench from the files in folder."""
    tables = {}
    for case, columns in (("lead", 10), ("lag", 5), ("mixed", 3)):
        path = os.path.join(folder, f"pd_window_{case}.txt")
        log(f"reading {path}")
        tables[case] = read_columns(path, columns=2 * columns, min_rows=1000)
    trace = lambda table, first, supply: (table[:, 0], table[:, first], table[:, first + 2], table[:, supply])
    thermometer = detector({"lead": trace(tables["lead"], 1, 19), "lag": trace(tables["lag"], 1, 9),
                            "mixed": trace(tables["mixed"], 1, 5)}, "thermometer")
    binary = detector({"lead": trace(tables["lead"], 5, 19), "lag": trace(tables["lag"], 5, 9)}, "binary")
    figures = {**thermometer, **binary}
    figures["lead_cycles"] = max(thermometer["thermometer_lead_cycles"], binary["binary_lead_cycles"])
    figures["lag_cycles"] = max(thermometer["thermometer_lag_cycles"], binary["binary_lag_cycles"])
    figures["mixed_lag_cycles"] = figures.pop("thermometer_mixed_cycles")
    lead = tables["lead"]
    figures["startup_ns"] = 1e9 * startup(lead[:, 0], [lead[:, 2 * k + 1] for k in range(4, 8)], lead[:, 17])
    return figures
