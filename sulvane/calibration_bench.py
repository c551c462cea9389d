"""Calibration bench: switching times, the search, and skew after trim"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import flip_points
from .skew import drift_max, spread
from .waveform import WaveformError, crossings, read_columns

GROUPS = 17               # T1 to T15, B, MSB0
CONVERTING = 16
MSB0 = 16
CODES = 16
MID_CODE = 8
PERIOD = 1e-9
TOGGLE_EDGE = 3.5e-9      # clock edge that launches the measured rising transition; the falling one follows
SWEEP_EDGE = 6.5e-9       # code k is measured on the clock edge at SWEEP_EDGE + k periods
SWEEP_PERIODS = 1
SWEEP_START = 6.1e-9      # code k takes effect 0.6 ns after the edge before, once the group clocks have risen
PRODUCTION = {"temp": 27.0, "vdd": 1.20, "dvdd": 1.20}
NAMES = [f"T{index}" for index in range(1, 16)] + ["B", "MSB0"]
SKEW_SAMPLES = 5          # the skew row's mismatch samples; later ones serve only the trim-gain model row
ARRAY_GROUPS = [f"t{index}" for index in range(1, 16)] + [f"b{bit}" for bit in range(4)] + ["m0"]
ARRAY_CELLS = ("sulvane_array", "sulvane_switch_matrix")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def log(message):
    print(f"calibration: {message}", file=sys.stderr, flush=True)


def header_at(text, temp=None, vdd=None, dvdd=None):
    """The corner's header, with its temperature and supplies replaced where asked."""
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise WaveformError("the header has no single .temp line")
    for name, value in (("vdd", vdd), ("dvdd", dvdd)):
        if value is not None:
            text, count = re.subn(rf"(?m)^\.param\s+{name}\s*=\s*\S+", f".param {name}={value:g}", text)
            if count < 1:
                raise WaveformError(f"the header sets no .param {name}")
    return text


def trim_sources(codes):
    """Static trim pins at each group's code, or mid-scale followed by a sweep through every code when codes is None."""
    lines = []
    for group in range(GROUPS):
        for bit in range(4):
            node = f"trim{group}_{bit}"
            if codes is None:
                previous = "{dvdd_level}" if MID_CODE >> bit & 1 else "0"
                points = [f"0 {previous}"]
                for code in range(CODES):
                    level = "{dvdd_level}" if code >> bit & 1 else "0"
                    start = SWEEP_START + code * SWEEP_PERIODS * PERIOD
                    points += [f"{start - 20e-12:.5g} {previous}", f"{start:.5g} {level}"]
                    previous = level
                lines.append(f"v{node} {node} 0 pwl(" + " ".join(points) + ")")
            else:
                level = "{dvdd_level}" if codes[group] >> bit & 1 else "0"
                lines.append(f"v{node} {node} 0 dc {level}")
    return "\n".join(lines)


def capacitance(word):
    """A SPICE capacitance such as 7.26e-14, 72.6f or 72.6fF, in farads."""
    match = re.fullmatch(r"([-+0-9.eE]+?)([afpnum]?)f?", word.strip().lower())
    if not match:
        raise WaveformError(f"not a capacitance: {word!r}")
    try:
        value = float(match[1])
    except ValueError:
        raise WaveformError(f"not a capacitance: {word!r}") from None
    return value * SUFFIXES.get(match[2], 1.0)


def array_loads(text):
    """{net: farads} on each group's common node and switch gates, from the array's netlist.

    The extracted array gives plain capacitors, the schematic array cparasitic estimates in its switch matrix. A
    capacitor between two of the array's nets counts fully on both, as if the other side stood still.
    """
    text = re.sub(r"\n\+", " ", text)
    bodies = {name: body for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text)}
    if "sulvane_array" not in bodies:
        raise WaveformError("the netlist holds no sulvane_array")
    totals = {}
    for name in ARRAY_CELLS:
        for line in bodies.get(name, "").splitlines():
            words = line.split()
            if not words or words[0][0] in "*":
                continue
            if words[0][0] in "cC":
                nodes, value = words[1:3], capacitance(words[3])
            elif words[0][0] in "xX" and "cparasitic" in words:
                assignment = [word for word in words if word.lower().startswith("c=")]
                if len(assignment) != 1:
                    raise WaveformError(f"cparasitic without one C=: {line.strip()}")
                nodes, value = words[1:3], capacitance(assignment[0][2:])
            else:
                continue
            for node in nodes:
                totals[node] = totals.get(node, 0.0) + value
    loads = {}
    for group in ARRAY_GROUPS:
        if totals.get(f"{group}_common", 0.0) <= 0:
            raise WaveformError(f"the array's netlist has no capacitance on {group}_common")
        for side in ("common", "p", "n"):
            loads[f"{group}_{side}"] = totals.get(f"{group}_{side}", 0.0)
    return loads


def load_parameters(loads):
    """.param lines that hand each slice its group's array capacitances."""
    words = [f"{kind}_load_{group}={loads[f'{group}_{side}']:.4g}"
             for group in ARRAY_GROUPS for kind, side in (("common", "common"), ("gate_p", "p"), ("gate_n", "n"))]
    return "\n".join(".param " + " ".join(words[index:index + 6]) for index in range(0, len(words), 6))


def deck(root, header, netlist, levels, codes, stop, output):
    groups = (root / "benches" / "calibration_groups.sp").read_text().replace("$ROOT", str(root))
    differences = " ".join(f"v(out{group}_p)-v(out{group}_n)" for group in range(GROUPS))
    clocks = " ".join(f"v(xgroup{group}.group_clock)" for group in range(GROUPS)) + " v(xtracker.group_clock)"
    saved = " ".join(f"v(out{group}_p) v(out{group}_n) v(xgroup{group}.group_clock)" for group in range(GROUPS))
    saved += " v(xtracker.group_clock)"
    return "\n".join([
        "* Sulvane calibration bench run",
        header,
        "* Trapezoidal rule and KLU: about half the CPU time of gear, group timing within 0.25 ps of it",
        "* Keep reltol 1e-4: 2e-4 saved 17% but moved group times by up to 0.5 ps (typical, no mismatch)",
        ".option method=trap klu",
        f".include {netlist}",
        f".param avdd_level={levels[0]:g} dvdd_level={levels[1]:g}",
        load_parameters(array_loads(Path(netlist).read_text())),
        groups,
        trim_sources(codes),
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 20p {stop:.4g}",
        f"wrdata {output} {differences}",
        f"wrdata clocks_{output} {clocks}",
        ".endc",
        ".end",
        ""])


def flip_deck(root, header):
    """The detector's real-cell flip-point cases, whose own control block writes flip_cells.txt."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        "* Sulvane calibration flip points",
        header,
        "* Solve with SPARSE, not KLU: with KLU the operating point failed in the slow corner's sample 4 (and, before the",
        "* shunt that benches/flip_cases.sp sets, in typical sample 4). SPARSE converged in both, gave sample 1's flip",
        "* points within 0.001 ps of KLU's and took about 10% more CPU time.",
        ".option method=gear reltol=2e-4 abstol=1e-10 sparse",
        f".include {netlist}",
        f".include {root / 'spice' / 'sulvane_cell.spice'}",
        f".include {root / 'spice' / 'sulvane_load.spice'}",
        f".include {root / 'spice' / 'sulvane_detector.spice'}",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        (root / "benches" / "flip_cases.sp").read_text().replace("$ROOT", str(root)),
        ".end",
        ""])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log(f"running {path.name}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{path.name} took {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} CPU seconds")
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    # A singular-matrix warning that gmin stepping recovers from is not a failure; an error or a stalled step is
    failed = re.search(r"(?im)^.*\b(error|timestep too small)\b.*$", done.stdout + done.stderr)
    if done.returncode != 0 or failed:
        raise WaveformError(f"ngspice failed on {path.name}: {failed[0] if failed else done.returncode}")


def read_groups(path, columns=GROUPS):
    """Time and one column for each group from a wrdata file of time and value pairs."""
    table = read_columns(path, columns=2 * columns, min_rows=100)
    return table[:, 0], table[:, 1::2]


def group_time(time, output, rising_edge):
    """Mean delay of the transition launched at rising_edge and the opposite one a period later."""
    window = (time >= rising_edge - 0.5 * PERIOD) & (time <= rising_edge + 2 * PERIOD)
    low, high = np.percentile(output[window], [10, 90])
    if high - low <= 0:
        raise WaveformError(f"no step near {rising_edge:.3e} s")
    middle = 0.5 * (low + high)
    rising = crossings(time, output, middle, +1)
    falling = crossings(time, output, middle, -1)
    rising = rising[(rising > rising_edge) & (rising < rising_edge + PERIOD)]
    falling = falling[(falling > rising_edge + PERIOD) & (falling < rising_edge + 2 * PERIOD)]
    if rising.size != 1 or falling.size != 1:
        raise WaveformError(f"expected one rising and one falling crossing after {rising_edge:.3e} s")
    return 0.5 * ((rising[0] - rising_edge) + (falling[0] - rising_edge - PERIOD))


def clock_delay(time, clock, edge, level):
    """Delay from a source clock edge to the group clock's next rising crossing of level."""
    rising = crossings(time, clock, level, +1)
    rising = rising[(rising > edge) & (rising < edge + PERIOD)]
    if rising.size != 1:
        raise WaveformError(f"expected one group clock edge after {edge:.3e} s, found {rising.size}")
    return rising[0] - edge


def sweep_times(time, outputs, clocks, level):
    """Switching time of every group at every code, in seconds.

    The switches are timed at mid-scale; the code sweep adds each group's own buffer delay change, read on its
    group clock, since everything after the buffer sees the same edge whatever the code. The last clock column is
    the tracker's, held at mid-scale, and its change from step to step is taken off every group's.
    """
    if clocks.shape[1] != GROUPS + 1:
        raise WaveformError(f"expected {GROUPS} group clocks and the tracker's, found {clocks.shape[1]} columns")
    edges = [SWEEP_EDGE + code * SWEEP_PERIODS * PERIOD for code in range(CODES)]
    tracker = np.array([clock_delay(time, clocks[:, GROUPS], edge, level) for edge in edges])
    table = np.empty((GROUPS, CODES))
    for group in range(GROUPS):
        switching = group_time(time, outputs[:, group], TOGGLE_EDGE)
        delays = np.array([clock_delay(time, clocks[:, group], edge, level) for edge in edges]) - tracker
        table[group] = switching + delays - delays[MID_CODE]
    return table


def static_times(time, outputs):
    return np.array([group_time(time, outputs[:, group], TOGGLE_EDGE) for group in range(GROUPS)])


def search(root, folder, table, flips):
    """Run the calibration logic on the switching times and the detector's flip points in seconds, and return the
    final codes."""
    times_path, codes_path = folder / "times.txt", folder / "codes.txt"
    with open(times_path, "w") as stream:
        for group in range(GROUPS):
            for code in range(CODES):
                stream.write(f"{group} {code} {table[group, code] * 1e12:.4f}\n")
    program = root / "build" / "vvp" / "calibration_search.vvp"
    arguments = [f"+flip_{name}={1e12 * value:.4f}" for name, value in flips.items()]
    done = subprocess.run(["vvp", "-n", str(program), f"+times={times_path}", f"+codes={codes_path}"] + arguments,
                          cwd=folder, capture_output=True, text=True)
    (folder / "search.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "calibration_search:" not in done.stdout or "FATAL" in done.stdout.upper():
        raise WaveformError(f"the search failed, see {folder / 'search.log'}")
    log(done.stdout.strip().splitlines()[-2] if len(done.stdout.strip().splitlines()) > 1 else done.stdout.strip())
    codes = read_columns(codes_path, columns=2, min_rows=GROUPS)
    error = int(re.search(r"cal_error (\d)", done.stdout)[1])
    return [int(code) for code in codes[np.argsort(codes[:, 0]), 1]], error


def main():
    # Refuse samples past the skew row's own: they serve only the trim-gain model row, which is not built yet, and
    # their transistor runs would cost CI about 50 CPU minutes for figures that nothing reads.
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)
    if sample > SKEW_SAMPLES:
        raise WaveformError(f"sample {sample} serves only the trim-gain model row, which is not built, so it is not run")

    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner_levels = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"]))

    # Measure the detector's flip points with the sample's own detector, at the production condition
    log(f"flip points, group timing and code sweep at {PRODUCTION['temp']:g} C and {PRODUCTION['vdd']:g} V")
    production = header_at(header, **PRODUCTION)
    simulate(folder, "flip", flip_deck(root, production))
    thermometer, binary = flip_points.report(folder / "flip_cells.txt")
    flips = {"thermometer": thermometer, "binary": binary}

    # Time every group at mid-scale, then sweep every code
    stop = SWEEP_EDGE + CODES * SWEEP_PERIODS * PERIOD
    simulate(folder, "sweep", deck(root, production, netlist, (PRODUCTION["vdd"], PRODUCTION["dvdd"]), None, stop,
                                   "sweep.txt"))
    time, outputs = read_groups(folder / "sweep.txt")
    clock_time, clocks = read_groups(folder / "clocks_sweep.txt", columns=GROUPS + 1)
    table = sweep_times(time, outputs, np.column_stack([np.interp(time, clock_time, clocks[:, column])
                                                        for column in range(GROUPS + 1)]), PRODUCTION["dvdd"] / 2)
    steps = np.diff(table, axis=1)
    print(f"step_min_ps = {1e12 * steps.min():.3f}")
    print(f"step_max_ps = {1e12 * steps.max():.3f}")
    print(f"skew_untrimmed_ps = {1e12 * spread(table[:CONVERTING, MID_CODE]):.3f}")

    # Search on the flip points, then keep the codes
    codes, error = search(root, folder, table, flips)
    print(f"cal_error = {error}")
    print(f"msb0_code = {codes[MSB0]}")
    residual = table[np.arange(GROUPS), codes] - table[MSB0, codes[MSB0]]
    print(f"residual_min_ps = {1e12 * residual[:CONVERTING].min():.3f}")
    print(f"residual_max_ps = {1e12 * residual[:CONVERTING].max():.3f}")
    beyond = residual[:CONVERTING] - np.array([thermometer] * 15 + [binary])
    log("residual less flip point: " + " ".join(f"{NAMES[group]}={1e12 * beyond[group]:+.2f}"
                                                 for group in range(CONVERTING)))

    # Measure with the kept codes at the corner's own supply and temperature
    simulate(folder, "trimmed", deck(root, header, netlist, corner_levels, codes, 5.6e-9, "trimmed.txt"))
    times = static_times(*read_groups(folder / "trimmed.txt"))
    relative = 1e12 * (times - times[MSB0])
    log("trimmed: " + " ".join(f"{NAMES[group]}={relative[group]:+.2f}" for group in range(GROUPS)))
    print(f"drift_max_ps = {drift_max(1e12 * residual[:CONVERTING], relative[:CONVERTING]):.3f}")
    print(f"skew_ps = {1e12 * spread(times[:CONVERTING]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, OSError) as error:
        print(f"calibration: failed: {error}", file=sys.stderr)
        sys.exit(1)
