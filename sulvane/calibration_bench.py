"""Calibration bench: switching times, the search on the model, skew and SFDR after trim"""
import dataclasses
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import cell_currents, flip_points, model, step_timing
from .skew import drift_max, spread
from .waveform import WaveformError, crossings, read_columns

GROUPS = 17               # T1 to T15, B, MSB0
CONVERTING = 16
BINARY = 15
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
SKEW_SAMPLES = 5          # the skew and sfdr rows' mismatch samples; later ones serve only the trim-gain row
CORNER_SWITCH = 6.1e-9    # the kept codes take effect 0.6 ns after the clock edge before, in the corner run
SECOND_TOGGLE = 4.0e-9    # the corner run times the kept codes this long after the codes at mid-scale
RECORD_SAMPLES = 4096
RECORD_BIN = 1991         # 486.08 MHz
PAD = 300e-15             # the board's pad capacitance on each output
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


def trim_sources(codes, later=None):
    """Static trim pins at each group's code, or mid-scale followed by a sweep through every code when codes is None.

    With later, the pins move from codes to later at CORNER_SWITCH.
    """
    def level(code, bit):
        return "{dvdd_level}" if code >> bit & 1 else "0"

    lines = []
    for group in range(GROUPS):
        for bit in range(4):
            node = f"trim{group}_{bit}"
            if codes is None:
                previous = level(MID_CODE, bit)
                points = [f"0 {previous}"]
                for code in range(CODES):
                    start = SWEEP_START + code * SWEEP_PERIODS * PERIOD
                    points += [f"{start - 20e-12:.5g} {previous}", f"{start:.5g} {level(code, bit)}"]
                    previous = level(code, bit)
                lines.append(f"v{node} {node} 0 pwl(" + " ".join(points) + ")")
            elif later is None:
                lines.append(f"v{node} {node} 0 dc {level(codes[group], bit)}")
            else:
                before, after = level(codes[group], bit), level(later[group], bit)
                lines.append(f"v{node} {node} 0 pwl(0 {before} {CORNER_SWITCH - 20e-12:.5g} {before} "
                             f"{CORNER_SWITCH:.5g} {after})")
    return "\n".join(lines)


def toggle_source(twice=False):
    """Data that rises before the clock edge at TOGGLE_EDGE and falls a period later, and again SECOND_TOGGLE on."""
    starts = [TOGGLE_EDGE] + ([TOGGLE_EDGE + SECOND_TOGGLE] if twice else [])
    points = ["0 0"]
    for edge in starts:
        rise, fall = edge - 0.5 * PERIOD, edge + 0.5 * PERIOD
        points += [f"{rise:.5g} 0", f"{rise + 60e-12:.5g} {{dvdd_level}}", f"{fall:.5g} {{dvdd_level}}",
                   f"{fall + 60e-12:.5g} 0"]
    return "vtoggle toggle_source 0 pwl(" + " ".join(points) + ")"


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


def cell_clock(slice_name, binary=False):
    """The clock node inside a slice's (first) cell: its flip-flop's inverted clock, which falls on the rising edge."""
    return f"v({slice_name}.xgroup.{'xcell0' if binary else 'xcell'}.xlatch.clock_b)"


CELL_CLOCKS = [cell_clock(f"xgroup{group}", group == BINARY) for group in range(GROUPS)] + [cell_clock("xtracker")]


def deck(root, header, netlist, levels, codes, stop, output, later=None):
    groups = (root / "benches" / "calibration_groups.sp").read_text().replace("$ROOT", str(root))
    differences = " ".join(f"v(out{group}_p)-v(out{group}_n)" for group in range(GROUPS))
    clocks = " ".join(CELL_CLOCKS)
    saved = " ".join(f"v(out{group}_p) v(out{group}_n)" for group in range(GROUPS)) + " " + clocks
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
        toggle_source(twice=later is not None),
        trim_sources(codes, later),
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


def simulate(folder, name, text, say=log):
    """Run one deck in folder with ngspice, reporting through say, and fail on any error it prints."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    say(f"running {path.name}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"{path.name} took {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} CPU seconds")
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    # A singular-matrix warning that gmin stepping recovers from is not a failure; an error or a stalled step is
    failed = re.search(r"(?im)^.*\b(error|timestep too small)\b.*$", done.stdout + done.stderr)
    if done.returncode != 0 or failed:
        raise WaveformError(f"ngspice failed on {path.name}: {failed[0] if failed else done.returncode}")


def read_groups(path, columns=GROUPS):
    """Time and one column for each group from a wrdata file of time and value pairs."""
    table = read_columns(path, columns=2 * columns, min_rows=100)
    return table[:, 0], table[:, 1::2]


def group_instants(time, output, rising_edge):
    """Delays of the rising transition launched at rising_edge and of the falling one launched a period later."""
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
    return rising[0] - rising_edge, falling[0] - rising_edge - PERIOD


def group_time(time, output, rising_edge):
    """Mean delay of the transition launched at rising_edge and the opposite one a period later."""
    return 0.5 * sum(group_instants(time, output, rising_edge))


def clock_delay(time, clock, edge, level, direction=-1):
    """Delay from a source clock edge to the cell clock's next crossing of level (falling: the inverted clock)."""
    found = crossings(time, clock, level, direction)
    found = found[(found > edge) & (found < edge + PERIOD)]
    if found.size != 1:
        raise WaveformError(f"expected one cell clock edge after {edge:.3e} s, found {found.size}")
    return found[0] - edge


def sweep_tables(time, outputs, clocks, level, direction=-1):
    """Rising and falling switching instants of every group at every code, in seconds.

    The switches are timed at mid-scale; the code sweep adds each group's own buffer delay change, read on the
    clock inside its cell, since everything after that sees the same edge whatever the code. The last clock column
    is the tracker's, held at mid-scale, and its change from step to step is taken off every group's.
    """
    if clocks.shape[1] != GROUPS + 1:
        raise WaveformError(f"expected {GROUPS} cell clocks and the tracker's, found {clocks.shape[1]} columns")
    edges = [SWEEP_EDGE + code * SWEEP_PERIODS * PERIOD for code in range(CODES)]
    tracker = np.array([clock_delay(time, clocks[:, GROUPS], edge, level, direction) for edge in edges])
    rise, fall = np.empty((GROUPS, CODES)), np.empty((GROUPS, CODES))
    for group in range(GROUPS):
        rising, falling = group_instants(time, outputs[:, group], TOGGLE_EDGE)
        delays = np.array([clock_delay(time, clocks[:, group], edge, level, direction) for edge in edges]) - tracker
        rise[group] = rising + delays - delays[MID_CODE]
        fall[group] = falling + delays - delays[MID_CODE]
    return rise, fall


def sweep_times(time, outputs, clocks, level, direction=-1):
    """Switching time of every group at every code (mean of both transitions), in seconds."""
    rise, fall = sweep_tables(time, outputs, clocks, level, direction)
    return 0.5 * (rise + fall)


def corner_instants(time, outputs):
    """Rising and falling instants of every group at mid-scale and, SECOND_TOGGLE later, at the kept codes."""
    first = np.array([group_instants(time, outputs[:, group], TOGGLE_EDGE) for group in range(GROUPS)])
    kept = np.array([group_instants(time, outputs[:, group], TOGGLE_EDGE + SECOND_TOGGLE) for group in range(GROUPS)])
    return first, kept


def timing_tables(root, folder, header, netlist, levels):
    """Run the code sweep and return each group's rising and falling instants at every code, (17, 16) in seconds."""
    stop = SWEEP_EDGE + CODES * SWEEP_PERIODS * PERIOD
    simulate(folder, "sweep", deck(root, header, netlist, levels, None, stop, "sweep.txt"))
    time, outputs = read_groups(folder / "sweep.txt")
    clock_time, clocks = read_groups(folder / "clocks_sweep.txt", columns=GROUPS + 1)
    clocks = np.column_stack([np.interp(time, clock_time, clocks[:, column]) for column in range(GROUPS + 1)])
    return sweep_tables(time, outputs, clocks, levels[1] / 2)


def capacitance_deck(root, header, netlist, levels):
    """An AC run of the array at mid-scale with its terminations, pads and bias, for the output pole."""
    gates = []
    for index, group in enumerate(ARRAY_GROUPS):
        on = group.startswith("t") and int(group[1:]) <= 8 or group == "m0"
        gates += [f"v{group}_p {group}_p 0 dc {levels[1] if on else 0:g}",
                  f"v{group}_n {group}_n 0 dc {0 if on else levels[1]:g}"]
    pins = " ".join(f"{group}_p {group}_n" for group in ARRAY_GROUPS)
    return "\n".join([
        "* Sulvane output capacitance",
        header,
        f".include {netlist}",
        f".include {root / 'spice' / 'sulvane_load.spice'}",
        f"vavdd avdd 0 {levels[0]:g}",
        f"vdvdd dvdd 0 {levels[1]:g}",
        "iiref avdd iref dc 125.5u",
        "xbias iref vsource vcascode vstarve_n vstarve_p vdetector 0 avdd dvdd 0 sulvane_bias",
        *gates,
        f"xarray outp outn replica_p replica_n {pins} vsource vcascode 0 sulvane_array",
        "xload outp outn replica_p replica_n avdd 0 sulvane_load",
        "rboard_p outp avdd 50",
        "rboard_n outn avdd 50",
        f"cpad_p outp 0 {PAD:g}",
        f"cpad_n outn 0 {PAD:g}",
        "* Drive outp alone with a unit AC current: its admittance is the load's conductance plus j w C",
        "iprobe 0 outp dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 500meg 500meg",
        "let admittance = 1 / v(outp)",
        "let farads = imag(admittance) / (2 * pi * 500e6)",
        "let ohms = 1 / real(admittance)",
        "echo \"output_capacitance $&farads\" > capacitance.txt",
        "echo \"output_resistance $&ohms\" >> capacitance.txt",
        ".endc",
        ".end",
        ""])


def read_capacitance(path):
    """The output capacitance in farads from capacitance.txt, checked against a sane range."""
    try:
        words = dict(line.split()[:2] for line in Path(path).read_text().splitlines() if line.strip())
        farads, ohms = float(words["output_capacitance"]), float(words["output_resistance"])
    except (OSError, KeyError, ValueError) as error:
        raise WaveformError(f"no output capacitance in {path}: {error}") from None
    if not (100e-15 < farads < 5e-12 and 15 < ohms < 40):
        raise WaveformError(f"output capacitance {farads:g} F and resistance {ohms:g} ohm are not plausible")
    return farads


def block_parameters(root, folder, header, netlist, levels, rise, fall, flips, name):
    """The model's parameters: the given instants, and each cell's current and the output pole from the array."""
    simulate(folder, f"currents_{name}", cell_currents.deck(root, header, netlist, *levels))
    currents = cell_currents.read(folder / "currents.txt")
    (folder / "currents.txt").rename(folder / f"currents_{name}.txt")
    simulate(folder, f"capacitance_{name}", capacitance_deck(root, header, netlist, levels))
    farads = read_capacitance(folder / "capacitance.txt")
    (folder / "capacitance.txt").rename(folder / f"capacitance_{name}.txt")
    log(f"{name}: converting cells carry {1e3 * currents[:-1].sum():.3f} mA, output {1e15 * farads:.0f} fF")
    return model.Parameters(rise=rise, fall=fall, currents=currents, capacitance=farads,
                            flip_thermometer=flips["thermometer"], flip_binary=flips["binary"])


def large_steps(root, folder, header, netlist, levels):
    """The model's step timing: how much earlier the macro's large output steps cross than one group's."""
    simulate(folder, "steps", step_timing.deck(root, header, netlist, levels))
    timing, reference = step_timing.read(folder / "steps.txt")
    print(f"step_timing_ps_per_v = {1e12 * timing:.3f}")
    return {"step_timing": timing, "step_reference": reference}


def at_codes(table, codes, values):
    """A table with only the given codes' entries kept and replaced by values, NaN elsewhere."""
    kept = np.full(table.shape, np.nan)
    kept[np.arange(GROUPS), codes] = values
    return kept


def main():
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner_levels = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"]))
    production_levels = (PRODUCTION["vdd"], PRODUCTION["dvdd"])
    at_production = (float(os.environ["SIGNOFF_TEMP"]) == PRODUCTION["temp"] and corner_levels == production_levels)

    # Refuse samples past the skew and sfdr rows' own
    # They serve only the stretch row trim_gain. Each would cost about 8 CPU minutes (flip points, code sweep and
    # operating points), 120 for the 15 samples, which CI has no room for next to the sfdr fault's 15 runs.
    if sample > SKEW_SAMPLES:
        raise WaveformError(f"sample {sample} serves only the trim-gain stretch row, and is not run for CPU time")

    # Measure the detector's flip points with the sample's own detector, at the production condition
    log(f"flip points, group timing and code sweep at {PRODUCTION['temp']:g} C and {PRODUCTION['vdd']:g} V")
    production = header_at(header, **PRODUCTION)
    simulate(folder, "flip", flip_deck(root, production))
    thermometer, binary = flip_points.report(folder / "flip_cells.txt")
    flips = {"thermometer": thermometer, "binary": binary}

    # Time every group at mid-scale, then sweep every code
    rise, fall = timing_tables(root, folder, production, netlist, production_levels)
    table = 0.5 * (rise + fall)
    steps = np.diff(table, axis=1)
    print(f"step_min_ps = {1e12 * steps.min():.3f}")
    print(f"step_max_ps = {1e12 * steps.max():.3f}")
    print(f"skew_untrimmed_ps = {1e12 * spread(table[:CONVERTING, MID_CODE]):.3f}")
    print(f"edge_difference_max_ps = {1e12 * np.abs(rise - fall)[:CONVERTING, MID_CODE].max():.3f}")

    # Search on the model's detector at the production condition, then keep the codes
    parameters = block_parameters(root, folder, production, netlist, production_levels, rise, fall, flips,
                                  "production")
    codes, error = model.search(folder, parameters)
    log("codes: " + " ".join(f"{NAMES[group]}={codes[group]}" for group in range(GROUPS)))
    print(f"cal_error = {error}")
    print(f"msb0_code = {codes[MSB0]}")
    residual = table[np.arange(GROUPS), codes] - table[MSB0, codes[MSB0]]
    print(f"residual_min_ps = {1e12 * residual[:CONVERTING].min():.3f}")
    print(f"residual_max_ps = {1e12 * residual[:CONVERTING].max():.3f}")
    beyond = residual[:CONVERTING] - np.array([thermometer] * 15 + [binary])
    log("residual less flip point: " + " ".join(f"{NAMES[group]}={1e12 * beyond[group]:+.2f}"
                                                 for group in range(CONVERTING)))

    # Time mid-scale and the kept codes at the corner's own supply and temperature
    middle = [MID_CODE] * GROUPS
    stop = TOGGLE_EDGE + SECOND_TOGGLE + 2.1 * PERIOD
    simulate(folder, "corner", deck(root, header, netlist, corner_levels, middle, stop, "corner.txt", codes))
    first, kept = corner_instants(*read_groups(folder / "corner.txt"))
    corner_rise = at_codes(rise, middle, first[:, 0])
    corner_fall = at_codes(fall, middle, first[:, 1])
    corner_rise[np.arange(GROUPS), codes] = kept[:, 0]
    corner_fall[np.arange(GROUPS), codes] = kept[:, 1]
    if at_production:
        corner = dataclasses.replace(parameters, rise=corner_rise, fall=corner_fall)
    else:
        corner = block_parameters(root, folder, header, netlist, corner_levels, corner_rise, corner_fall, flips,
                                  "corner")
    corner = dataclasses.replace(corner, **large_steps(root, folder, header, netlist, corner_levels))
    times = kept.mean(axis=1)
    relative = 1e12 * (times - times[MSB0])
    log("trimmed: " + " ".join(f"{NAMES[group]}={relative[group]:+.2f}" for group in range(GROUPS)))
    print(f"drift_max_ps = {drift_max(1e12 * residual[:CONVERTING], relative[:CONVERTING]):.3f}")
    print(f"skew_ps = {1e12 * spread(times[:CONVERTING]):.3f}")

    # Convert the long sine on the model, trimmed and with every code at mid-scale
    trimmed = model.sine_sfdr(folder, corner, codes, RECORD_SAMPLES, RECORD_BIN, "trimmed")
    untrimmed = model.sine_sfdr(folder, corner, middle, RECORD_SAMPLES, RECORD_BIN, "untrimmed")
    print(f"output_capacitance_ff = {1e15 * corner.capacitance:.1f}")
    print(f"sfdr_dbc = {trimmed:.2f}")
    print(f"sfdr_untrimmed_dbc = {untrimmed:.2f}")
    print(f"trim_gain_db = {trimmed - untrimmed:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, OSError) as error:
        print(f"calibration: failed: {error}", file=sys.stderr)
        sys.exit(1)
