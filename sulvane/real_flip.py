"""Detector turning points on the whole macro's real cells"""
import sys

import numpy as np

from .pd_window import flip_point
from .waveform import WaveformError, check_trace, crossings, read_columns

PERIOD = 2e-9             # one rising and one falling transition of the toggling group and of MSB0
RECORD_STOP = 4.8e-9
RECORD_START = 2.6e-9     # the recorded period starts in a quiet phase, 0.5 ns after an output transition
CLOSE_LIMIT = 0.5e-3      # largest mismatch of a recorded output between the period's ends
SKEW = 3e-12              # the lead and lag windows sit this far either side of zero at the gates
REPLAY_START = 2e-9       # the replay holds each input at its mean until here, then repeats the period
RELEASE = 62e-9           # pd_reset held for the logic's 60 ns after a group change
HALF_WINDOW = 100e-9      # 100 clock cycles in each polarity
READ_DELAY = 10e-9        # the logic samples pd_lead one cal_clk cycle after the window, before its synchronisers
READ = RELEASE + 2 * HALF_WINDOW + READ_DELAY
TOLERANCE = 20e-6         # largest error of the replayed waveform against the record, volts
GRID = 2e-12
GROUPS = {"thermometer": ["t1"], "binary": ["b0", "b1", "b2", "b3"]}
UNITS = {"t1": 16, "b0": 1, "b1": 2, "b2": 4, "b3": 8}
GATES = ["t1", "b0", "b1", "b2", "b3", "m0"]
NODES = ["outp", "outn", "replica_p", "replica_n"]
WINDOW_COLUMNS = "v(xdetector.sum_p)-v(xdetector.sum_n) v(pd_lead) v(dvdd) (v(xdetector.sum_p)+v(xdetector.sum_n))/2"
TRIM_GROUPS = [f"t{index}" for index in range(1, 16)] + ["b", "m0"]
MID_CODE = 8


def log(message):
    print(f"real cells: {message}", file=sys.stderr, flush=True)


# Decks

def record_deck(header, netlist, root, case):
    """The whole macro in the calibration pattern of one group, every trim code at 8, for RECORD_STOP."""
    trims, pins = [], []
    for group in TRIM_GROUPS:
        for bit in range(4):
            pins.append(f"trim_{group}_{bit}")
            trims.append(f"vtrim_{group}_{bit} trim_{group}_{bit} 0 {'{dvdd}' if MID_CODE >> bit & 1 else 0}")
    if case == "binary":
        therm = ["dvdd" if slot <= 7 else "0" for slot in range(1, 16)]
        binary = ["data_cell"] * 4
        select = "dvdd"
    elif case == "thermometer":
        therm = ["data_cell"] + ["dvdd" if slot <= 8 else "0" for slot in range(2, 16)]
        binary = ["dvdd", "dvdd", "dvdd", "0"]
        select = "0"
    else:
        raise WaveformError(f"no calibration pattern for {case!r}")
    gates = " ".join(f"v(xdac.{gate}_p) v(xdac.{gate}_n)" for gate in GATES)
    columns = " ".join(f"v({node})" for node in ("outp", "outn")) + " v(xdac.replica_p) v(xdac.replica_n) " + \
        " ".join(f"v(xdac.{gate}_p)-v(xdac.{gate}_n)" for gate in GATES)
    return "\n".join([
        f"* Sulvane macro record, {case} group against MSB0",
        header,
        "* Gear with reltol 2e-4 and KLU, as the detector's windows",
        ".option method=gear reltol=2e-4 abstol=1e-10 klu",
        f".include {netlist}",
        f".include {root}/spice/sulvane_dac.spice",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        "iiref avdd iref dc 125.5u",
        "",
        "* Clock through a kit buffer from 30 ps edges",
        "vclock clock_source 0 pulse(0 {dvdd} 0.5n 30p 30p 0.47n 1n)",
        "xclock_driver clk clock_source dvdd 0 sg13g2_buf_8",
        "",
        "* Toggle the group and MSB0 every cycle, launched 150 ps after each falling clock edge",
        "vdata data_source 0 pulse(0 {dvdd} 1.15n 40p 40p 0.96n 2n)",
        "xbuffer_cell data_cell data_source dvdd 0 sg13g2_buf_2",
        "xbuffer_ref ref data_source dvdd 0 sg13g2_buf_2",
        "",
        "* Trim pins at code 8, detector enabled and held in reset",
        *trims,
        "vreset pd_reset 0 {dvdd}",
        "vswap pd_swap 0 0",
        "",
        "xdac avdd dvdd 0 clk " + " ".join(therm) + " " + " ".join(binary) + " ref outp outn iref",
        "+ " + " ".join(pins),
        f"+ dvdd pd_reset pd_swap {select} pd_lead sulvane_dac",
        "clead pd_lead 0 10f",
        "",
        "* Board: 50 ohm to avdd and the pad on each output",
        "rboard_p outp avdd 50",
        "rboard_n outn avdd 50",
        "cpad_p outp 0 300f",
        "cpad_n outn 0 300f",
        "",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) v(xdac.replica_p) v(xdac.replica_n) " + gates,
        f"tran 10p {RECORD_STOP:.4g} 0 50p",
        f"wrdata record_{case}.txt {columns}",
        ".endc",
        ".end",
        ""])


def replay_source(node, period, mean, delay):
    """A B source that holds the mean until REPLAY_START + delay, then repeats the recorded period."""
    times, values = period
    pairs = ", ".join(f"{time:.6g}, {value:.7g}" for time, value in zip(times, values))
    start = f"({REPLAY_START:.4g} + {delay})"
    phase = f"(time - {start} - {PERIOD:.4g} * floor((time - {start}) / {PERIOD:.4g}))"
    return f"b{node} {node} 0 v = time < {start} ? {mean:.7g} : pwl({phase}, {pairs})"


def replay_deck(header, netlist, root, case, periods, means, shifts):
    """The detector alone, its inputs replaying the recorded period, through a lead and then a lag window."""
    select = "dvdd" if case == "binary" else "0"
    sources = []
    for node in NODES:
        delay = "shift" if node.startswith("out") else "0"
        sources.append(replay_source(node, periods[node], means[node], delay))
    return "\n".join([
        f"* Sulvane detector on the recorded {case} group",
        header,
        "* Keep a 20 ps largest step: the replayed inputs set no breakpoints, and 50 ps moved the integrator by 1.2 mV",
        ".option method=gear reltol=2e-4 abstol=1e-10 klu",
        f".include {netlist}",
        f".include {root}/spice/sulvane_detector.spice",
        f".param shift={shifts['lead']:.6g}",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        "iiref avdd iref dc 125.5u",
        "xbias iref vsource vcascode vstarve_n vstarve_p vdetector pd_en avdd dvdd 0 sulvane_bias",
        "",
        "* Replay the macro's outputs and replica as recorded with the detector on them",
        *sources,
        "",
        "* Release pd_reset after the logic's hold, swap after 100 cycles",
        f"vreset reset_drive 0 pwl(0 {{dvdd}} {RELEASE:.5g} {{dvdd}} {RELEASE + 50e-12:.5g} 0)",
        f"vswap swap_drive 0 pwl(0 0 {RELEASE + HALF_WINDOW:.5g} 0 {RELEASE + HALF_WINDOW + 50e-12:.5g} {{dvdd}})",
        "rreset reset_drive pd_reset 1k",
        "rswap swap_drive pd_swap 1k",
        "ren dvdd pd_en 1k",
        f"rselect {select} pd_binary 1k",
        "xdetector outp outn replica_p replica_n pd_en pd_reset pd_swap pd_binary pd_lead vdetector avdd dvdd 0",
        "+ sulvane_detector",
        "clead pd_lead 0 10f",
        "",
        ".control",
        "set num_threads=1",
        "save v(xdetector.sum_p) v(xdetector.sum_n) v(pd_lead) v(dvdd)",
        f"tran 10p {READ + 1e-9:.5g} 0 20p",
        f"wrdata window_{case}_lead.txt {WINDOW_COLUMNS}",
        f"alterparam shift={shifts['lag']:.6g}",
        "reset",
        "save v(xdetector.sum_p) v(xdetector.sum_n) v(pd_lead) v(dvdd)",
        f"tran 10p {READ + 1e-9:.5g} 0 20p",
        f"wrdata window_{case}_lag.txt {WINDOW_COLUMNS}",
        ".endc",
        ".end",
        ""])


def readout_deck(header, netlist, common):
    """The readout alone, its inputs swept apart about the integrator's common level, on its own detector bias."""
    return "\n".join([
        "* Sulvane readout threshold",
        header,
        f".include {netlist}",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        "iiref avdd iref dc 125.5u",
        "xbias iref vsource vcascode vstarve_n vstarve_p vdetector dvdd avdd dvdd 0 sulvane_bias",
        "xdetector_bias dvdd 0 0 vdetector enable enable_b reset_b swap swap_b tail_bias pump_bias input_bias",
        "+ avdd dvdd 0 sulvane_detector_bias",
        "vdifference difference 0 dc 0",
        f"bsum_p sum_p 0 v = {common:.5g} + v(difference) / 2",
        f"bsum_n sum_n 0 v = {common:.5g} - v(difference) / 2",
        "xreadout sum_p sum_n pump_bias enable enable_b pd_lead dvdd 0 sulvane_readout",
        ".control",
        "set num_threads=1",
        "dc vdifference -5m 5m 0.01m",
        "wrdata readout.txt v(pd_lead) v(dvdd)",
        ".endc",
        ".end",
        ""])


# Measurements

def gate_instants(time, gate, start, stop):
    """The rising and the falling zero crossing of a switch pair's differential gate inside [start, stop)."""
    rising, falling = crossings(time, gate, 0.0, +1), crossings(time, gate, 0.0, -1)
    rising = rising[(rising >= start) & (rising < stop)]
    falling = falling[(falling >= start) & (falling < stop)]
    if rising.size != 1 or falling.size != 1:
        raise WaveformError(f"expected one rising and one falling gate crossing in {start:g} to {stop:g} s, "
                            f"found {rising.size} and {falling.size}")
    return float(rising[0]), float(falling[0])


def group_skew(time, gates, case, start=RECORD_START, stop=RECORD_START + PERIOD):
    """The group's switching less MSB0's at the switch gates, mean of both transitions, in seconds.

    gates maps a pair's name to its differential gate voltage. B is the unit-weighted instant of its four pairs.
    """
    if case not in GROUPS:
        raise WaveformError(f"no group {case!r}")
    pairs = GROUPS[case]
    weights = np.array([UNITS[pair] for pair in pairs], float)
    instants = np.array([gate_instants(time, gates[pair], start, stop) for pair in pairs])
    rising, falling = weights @ instants / weights.sum()
    reference = gate_instants(time, gates["m0"], start, stop)
    return 0.5 * ((rising - reference[0]) + (falling - reference[1]))


def simplify(times, values, tolerance):
    """Indices of the points a piecewise-linear path keeps so that every dropped point lies within tolerance."""
    kept, first = [0], 0
    while first < times.size - 1:
        last = first + 1
        for end in range(first + 2, times.size):
            span = slice(first, end + 1)
            line = values[first] + (values[end] - values[first]) * (times[span] - times[first]) / (times[end] - times[first])
            if np.max(np.abs(line - values[span])) > tolerance:
                break
            last = end
        kept.append(last)
        first = last
    return np.array(kept)


def recorded_period(time, value, start=RECORD_START, tolerance=TOLERANCE, grid=GRID):
    """One period of a recorded node from start, as (times from start, values), and its mean.

    The period's ends must agree within CLOSE_LIMIT; the small drift left is spread over the period so that its
    repeats join without a step.
    """
    time, value = check_trace(time, value)
    if start < time[0] or start + PERIOD > time[-1]:
        raise WaveformError(f"the record {time[0]:g} to {time[-1]:g} s does not hold a period from {start:g} s")
    offsets = np.arange(0.0, PERIOD + grid / 2, grid)
    samples = np.interp(start + offsets, time, value)
    drift = samples[-1] - samples[0]
    if abs(drift) > CLOSE_LIMIT:
        raise WaveformError(f"the record's ends differ by {1e3 * drift:.3f} mV over a period: not settled")
    samples = samples - drift * offsets / PERIOD
    kept = simplify(offsets, samples, tolerance)
    return (offsets[kept], samples[kept]), float(np.mean(samples[:-1]))


def edge_time(time, value, start=RECORD_START, low=0.2, high=0.8):
    """Mean time from 20% to 80% of the step over the rising and the falling transition inside one period."""
    time, value = check_trace(time, value)
    inside = (time >= start) & (time < start + PERIOD)
    if np.count_nonzero(inside) < 10:
        raise WaveformError("the record holds no period to time its edges")
    bottom, top = np.percentile(value[inside], [1, 99])
    if top - bottom <= 0:
        raise WaveformError("the recorded output does not step")
    times = []
    for direction in (+1, -1):
        instants = []
        for fraction in (low, high):
            level = bottom + (fraction if direction > 0 else 1 - fraction) * (top - bottom)
            found = crossings(time, value, level, direction)
            found = found[(found >= start) & (found < start + PERIOD)]
            if found.size != 1:
                raise WaveformError(f"expected one crossing of {fraction:.0%} in the period, found {found.size}")
            instants.append(found[0])
        times.append(instants[1] - instants[0])
    return float(np.mean(times))


def read_record(path):
    """The recorded period of each detector input, each node's mean and each pair's gate, from record_*.txt."""
    table = read_columns(path, columns=2 * (len(NODES) + len(GATES)), min_rows=200)
    time = table[:, 0]
    values = table[:, 1::2]
    periods, means = {}, {}
    for index, node in enumerate(NODES):
        periods[node], means[node] = recorded_period(time, values[:, index])
    gates = {gate: values[:, len(NODES) + index] for index, gate in enumerate(GATES)}
    edge = edge_time(time, values[:, 0] - values[:, 1])
    return time, periods, means, gates, edge


def window_end(path, read=READ):
    """The integrator at the logic's read instant, whether pd_lead reads lead there, and the integrator's common
    level, from a window_*.txt file."""
    table = read_columns(path, columns=8, min_rows=1000)
    time, integrator, lead, supply, common = table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    time, integrator = check_trace(time, integrator)
    if time[-1] < read:
        raise WaveformError(f"{path} ends at {time[-1]:g} s, before the read at {read:g} s")
    half = 0.5 * float(np.median(supply))
    reads_lead = bool(np.interp(read, time, lead) > half)
    return float(np.interp(read, time, integrator)), reads_lead, float(np.interp(read, time, common))


def threshold(path):
    """The input difference at which the readout turns to lead, from the DC sweep in readout.txt."""
    table = read_columns(path, columns=4, min_rows=100)
    difference, lead, supply = table[:, 0], table[:, 1], table[:, 3]
    half = 0.5 * float(np.median(supply))
    turns = crossings(difference, lead, half, +1)
    if turns.size != 1 or np.any(crossings(difference, lead, half, -1)):
        raise WaveformError(f"the readout turns {turns.size} times to lead in its sweep, expected once and never back")
    return float(turns[0])


def turning_point(lead_end, lag_end, level, skew=SKEW):
    """The skew at which the reading turns, interpolated between the lead window (group early by skew) and the lag
    window (late by skew), with the integrator taken against the readout's threshold."""
    return flip_point(lead_end, lag_end, level, skew)


def shifts_for(skew):
    """Delays of the group's replayed outputs that put its gates SKEW early and SKEW late against MSB0's."""
    return {"lead": -SKEW - skew, "lag": SKEW - skew}

