"""Macro model: parameter file, calibration search and records"""
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spectrum
from .waveform import WaveformError

GROUPS = tuple(f"t{index}" for index in range(1, 16)) + ("b", "m0")
CELLS = tuple(f"t{index}" for index in range(1, 16)) + tuple(f"b{bit}" for bit in range(4)) + ("m0",)
CODES = 16
ROOT = Path(__file__).resolve().parents[1]
SEARCH_PROGRAM = ROOT / "build" / "vvp" / "calibration_model.vvp"
RECORD_PROGRAM = ROOT / "build" / "vvp" / "model_record.vvp"


@dataclass
class Parameters:
    rise: np.ndarray
    fall: np.ndarray
    currents: np.ndarray
    capacitance: float
    flip_thermometer: float
    flip_binary: float
    load_ohm: float = 25.0


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def write_parameters(path, parameters):
    """Write the model's parameter file; NaN instants are left out, so the model stops if it needs one."""
    rise = np.asarray(parameters.rise, float)
    fall = np.asarray(parameters.fall, float)
    currents = np.asarray(parameters.currents, float)
    if rise.shape != (len(GROUPS), CODES) or fall.shape != (len(GROUPS), CODES):
        raise WaveformError(f"rise and fall must be {len(GROUPS)} x {CODES}, not {rise.shape} and {fall.shape}")
    if currents.shape != (len(CELLS),) or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise WaveformError(f"currents must be {len(CELLS)} positive values")
    scalars = (parameters.load_ohm, parameters.capacitance, parameters.flip_thermometer, parameters.flip_binary)
    if not all(np.isfinite(scalars)) or parameters.load_ohm <= 0 or parameters.capacitance <= 0:
        raise WaveformError("load, capacitance and flip points must be finite, the first two positive")

    lines = [f"load_ohm {parameters.load_ohm:.9g}", f"capacitance_ff {parameters.capacitance * 1e15:.9g}"]
    lines += [f"current {name} {amperes * 1e6:.9g}" for name, amperes in zip(CELLS, currents)]
    for kind, table in (("rise", rise), ("fall", fall)):
        for group, name in enumerate(GROUPS):
            for code in range(CODES):
                if np.isfinite(table[group, code]):
                    lines.append(f"{kind} {name} {code} {table[group, code] * 1e12:.6f}")
    lines.append(f"flip thermometer {parameters.flip_thermometer * 1e12:.6f}")
    lines.append(f"flip binary {parameters.flip_binary * 1e12:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def run(program, folder, name, arguments):
    """Run one of the model's programs and return its output, raising on any failure."""
    if not program.exists():
        raise WaveformError(f"{program} is missing; run make all")
    done = subprocess.run(["vvp", "-n", str(program)] + arguments, cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if done.returncode != 0 or "FATAL" in output.upper() or f"{program.stem}:" not in done.stdout:
        raise WaveformError(f"{program.name} failed, see {Path(folder) / f'{name}.log'}")
    return done.stdout


def search(folder, parameters):
    """Run the calibration logic on the model's detector from reset to cal_done; return the codes and cal_error."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(folder / "search_parameters.txt", parameters)
    codes_path = folder / "search_codes.txt"
    codes_path.unlink(missing_ok=True)
    output = run(SEARCH_PROGRAM, folder, "search",
                 [f"+parameters={folder / 'search_parameters.txt'}", f"+codes={codes_path}"])
    summary = re.search(r"calibration_model: (\d+) windows .* cal_error (\d)", output)
    if not summary or not codes_path.exists():
        raise WaveformError(f"the search wrote no summary or codes, see {folder / 'search.log'}")
    table = codes_path.read_text().split()
    if len(table) != 2 * len(GROUPS) or not all(re.fullmatch(r"\d+", word) for word in table):
        raise WaveformError(f"{codes_path} does not hold {len(GROUPS)} lines of group and code")
    pairs = np.array(table, int).reshape(-1, 2)
    if sorted(pairs[:, 0].tolist()) != list(range(len(GROUPS))) or np.any((pairs[:, 1] < 0) | (pairs[:, 1] >= CODES)):
        raise WaveformError(f"{codes_path} does not hold one code from 0 to 15 a group")
    codes = [int(code) for code in pairs[np.argsort(pairs[:, 0]), 1]]
    log(f"search: {summary[1]} windows, codes {codes}, cal_error {summary[2]}")
    return codes, int(summary[2])


def record(folder, parameters, trim_codes, data_codes, points_per_period=32, name="record"):
    """Play the data codes periodically with the trim codes held; return one settled period of v(outp) - v(outn)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    trim_codes = [int(code) for code in trim_codes]
    data_codes = np.asarray(data_codes)
    if len(trim_codes) != len(GROUPS) or not all(0 <= code < CODES for code in trim_codes):
        raise WaveformError(f"trim codes must be {len(GROUPS)} codes from 0 to 15")
    if data_codes.ndim != 1 or data_codes.size == 0 or np.any(data_codes != np.rint(data_codes)) \
            or np.any((data_codes < 0) | (data_codes > 255)):
        raise WaveformError("data codes must be a 1-D list of integers from 0 to 255")
    if int(points_per_period) < 1:
        raise WaveformError("points_per_period must be 1 or more")

    parameters_path, trim_path = folder / f"{name}_parameters.txt", folder / f"{name}_trim.txt"
    data_path, record_path = folder / f"{name}_data.txt", folder / f"{name}.txt"
    write_parameters(parameters_path, parameters)
    trim_path.write_text("".join(f"{group} {code}\n" for group, code in enumerate(trim_codes)))
    data_path.write_text("".join(f"{int(code)}\n" for code in data_codes))
    record_path.unlink(missing_ok=True)
    run(RECORD_PROGRAM, folder, name,
        [f"+parameters={parameters_path}", f"+trim={trim_path}", f"+data={data_path}", f"+record={record_path}",
         f"+points={int(points_per_period)}"])

    expected = data_codes.size * int(points_per_period)
    if not record_path.exists():
        raise WaveformError(f"{record_path} was not written")
    try:
        values = np.loadtxt(record_path, ndmin=1)
    except ValueError as error:
        raise WaveformError(f"{record_path} is garbled: {error}") from None
    if values.shape != (expected,) or not np.all(np.isfinite(values)):
        raise WaveformError(f"{record_path} holds {values.size} values, not {expected} finite ones")
    return values


def sine_sfdr(folder, parameters, trim_codes, samples, signal_bin, name):
    """SFDR in dBc of the model's coherent sine, judged over the DAC's first Nyquist zone."""
    codes = spectrum.sine_codes(samples, signal_bin)
    values = record(folder, parameters, trim_codes, codes, name=name)
    sfdr = spectrum.sfdr_dbc(values, signal_bin, first_zone_bins=samples // 2)
    log(f"{name}: SFDR {sfdr:.2f} dBc at bin {signal_bin} of {samples}")
    return sfdr
