"""Known answers for the macro model"""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sulvane import model, spectrum
from sulvane.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_parameters.txt"
SAMPLES, SIGNAL_BIN, POINTS = 4096, 1991, 32
PERIOD = 1e-9
STEP = PERIOD / POINTS
INSTANT = 0.75e-9
CODE_STEP = 2.2e-12
LOAD, CAPACITANCE = 25.0, 1040e-15
TAU = LOAD * CAPACITANCE
CURRENTS = np.array([16 * 31.37e-6] * 15 + [31.37e-6 * 2 ** bit for bit in range(4)] + [16 * 31.37e-6])
MID = [8] * 17
T8 = 7
UNEVEN = [8, 11, 5, 9, 14, 2, 7, 12, 4, 10, 6, 13, 3, 8, 9, 11, 8]


@pytest.fixture(scope="module", autouse=True)
def programs():
    print("building the model's programs")
    subprocess.run(["make", "-s", "-C", str(ROOT), "build/vvp/calibration_model.vvp", "build/vvp/model_record.vvp"],
                   check=True, capture_output=True, text=True)


def parameters(rise=None, fall=None, flips=(0.0, 0.0)):
    flat = np.full((17, 16), INSTANT)
    rise = flat if rise is None else rise
    return model.Parameters(rise=rise, fall=rise.copy() if fall is None else fall, currents=CURRENTS,
                            capacitance=CAPACITANCE, flip_thermometer=flips[0], flip_binary=flips[1])


def sloped(offsets_rise=None, offsets_fall=None):
    """Instants of 0.75 ns plus 2.2 ps a code from code 8, plus each group's own offsets."""
    codes = np.arange(16)
    rise = np.tile(INSTANT + CODE_STEP * (codes - 8), (17, 1))
    fall = rise.copy()
    if offsets_rise is not None:
        rise += np.asarray(offsets_rise)[:, None]
    if offsets_fall is not None:
        fall += np.asarray(offsets_fall)[:, None]
    return rise, fall


def cell_data(codes):
    data = np.zeros((len(codes), 19))
    for slot in range(1, 16):
        data[:, slot - 1] = (codes >> 4) >= slot
    for bit in range(4):
        data[:, 15 + bit] = (codes >> bit) & 1
    return data


def carrier(codes, bin_):
    """Record DFT of the ideal output at one bin: held levels through the pole, from INSTANT after each edge."""
    levels = ((2 * cell_data(codes) - 1) * CURRENTS[:19]).sum(axis=1)
    frequency = bin_ / (len(codes) * PERIOD)
    pole = 1 / (1 + 2j * np.pi * frequency * TAU)
    hold = PERIOD * np.sinc(frequency * PERIOD) * np.exp(-1j * np.pi * frequency * PERIOD)
    return LOAD / STEP * pole * hold * np.exp(-2j * np.pi * frequency * INSTANT) * np.fft.fft(levels)[bin_]


def timing_error(codes, bin_, cell, late_rise, late_fall):
    """Record DFT at one bin of the error of one late cell, to first order.

    Each transition leaves out the cell's current times its delay. That charge is placed in the middle of the late
    interval and passed through the output pole, and it is summed as the record samples it, since at 32 points a
    period the pole's images fold back by several tenths of a dB.
    """
    points = len(codes) * POINTS
    step = 2 * CURRENTS[cell] * np.diff(cell_data(codes)[:, cell], prepend=cell_data(codes)[-1, cell])
    delay = np.where(step > 0, late_rise, late_fall)
    charge = -step * delay
    middle = np.arange(len(codes)) * PERIOD + INSTANT + delay / 2
    first = np.floor(middle / STEP + 1e-9) + 1
    weight = charge * LOAD / TAU * np.exp(-(first * STEP - middle) / TAU)
    ratio = np.exp(-STEP / TAU) * np.exp(-2j * np.pi * bin_ / points)
    return np.sum(weight * np.exp(-2j * np.pi * bin_ * first / points)) / (1 - ratio)


def spur_bin(codes_bin, harmonic, samples=SAMPLES):
    folded = harmonic * codes_bin % samples
    return min(folded, samples - folded)


@pytest.fixture(scope="module")
def sine():
    return spectrum.sine_codes(SAMPLES, SIGNAL_BIN)


@pytest.fixture(scope="module")
def ideal(sine, tmp_path_factory):
    print("recording the ideal sine")
    return np.fft.fft(model.record(tmp_path_factory.mktemp("ideal"), parameters(), MID, sine, name="ideal"))


def late_record(folder, sine, late_rise, late_fall, name):
    rise, fall = np.full((17, 16), INSTANT), np.full((17, 16), INSTANT)
    rise[T8] += late_rise
    fall[T8] += late_fall
    print(f"recording T8 late by {late_rise * 1e12:g} ps rising and {late_fall * 1e12:g} ps falling")
    return np.fft.fft(model.record(folder, parameters(rise, fall), MID, sine, name=name))


def test_the_ideal_carrier_follows_the_held_levels_through_the_pole(sine, ideal):
    expected = carrier(sine, SIGNAL_BIN)
    assert abs(ideal[SIGNAL_BIN]) == pytest.approx(abs(expected), rel=0.005)
    assert np.cos(np.angle(ideal[SIGNAL_BIN] / expected)) > 0.999


def test_a_late_group_gives_the_first_order_spur_and_doubles_it_with_twice_the_delay(sine, ideal, tmp_path):
    third = spur_bin(SIGNAL_BIN, 3)
    reference = abs(carrier(sine, SIGNAL_BIN))
    measured = {}
    for delay in (5e-12, 10e-12):
        late = late_record(tmp_path, sine, delay, delay, f"late_{delay * 1e12:g}")
        model_dbc = 20 * np.log10(abs(late[third] - ideal[third]) / abs(late[SIGNAL_BIN]))
        formula_dbc = 20 * np.log10(abs(timing_error(sine, third, T8, delay, delay)) / reference)
        print(f"T8 {delay * 1e12:g} ps late: bin {third} at {model_dbc:.2f} dBc, first order {formula_dbc:.2f} dBc")
        assert model_dbc == pytest.approx(formula_dbc, abs=0.5)
        measured[delay] = model_dbc
    assert measured[10e-12] - measured[5e-12] == pytest.approx(20 * np.log10(2), abs=1.0)


def test_the_model_without_delays_differs_on_an_uneven_trim_pattern(sine, tmp_path):
    rise, fall = sloped()
    with_delays = model.sine_sfdr(tmp_path, parameters(rise, fall), UNEVEN, SAMPLES, SIGNAL_BIN, "uneven")
    without = model.sine_sfdr(tmp_path, parameters(), UNEVEN, SAMPLES, SIGNAL_BIN, "flat")
    print(f"uneven pattern: {with_delays:.2f} dBc with its delays, {without:.2f} dBc without")
    assert without - with_delays > 3.0


def even_phase(record, codes_bin, spur):
    """Phase of the folded second harmonic against the carrier, unchanged by a shift of whole clock periods."""
    return np.angle(record[spur]) + 2 * np.angle(record[codes_bin])


def test_a_late_rising_edge_gives_the_even_order_spur_of_the_formula_and_a_late_falling_edge_flips_it(
        sine, ideal, tmp_path):
    second = spur_bin(SIGNAL_BIN, 2)
    expected = np.angle(timing_error(sine, second, T8, 10e-12, 0.0)) + 2 * np.angle(carrier(sine, SIGNAL_BIN))
    for late_rise, late_fall, sign in ((10e-12, 0.0, 1), (0.0, 10e-12, -1)):
        late = late_record(tmp_path, sine, late_rise, late_fall, "even")
        error = late - ideal
        error[SIGNAL_BIN] = late[SIGNAL_BIN]
        agreement = np.cos(even_phase(error, SIGNAL_BIN, second) - expected)
        print(f"rise {late_rise * 1e12:g} ps, fall {late_fall * 1e12:g} ps late: cosine {agreement:.3f} "
              f"against the formula's phase")
        assert sign * agreement > 0.95
        level = 20 * np.log10(abs(error[second]) / abs(late[SIGNAL_BIN]))
        formula = 20 * np.log10(abs(timing_error(sine, second, T8, late_rise, late_fall)) /
                                abs(carrier(sine, SIGNAL_BIN)))
        assert level == pytest.approx(formula, abs=0.5)


# Detector
@pytest.fixture(scope="module")
def detector(tmp_path_factory):
    path = tmp_path_factory.mktemp("detector") / "model_detector.vvp"
    print(f"compiling {path.name}")
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "tests" / "cases" / "model_detector.sv"),
                    str(ROOT / "model" / "sulvane_dac_model.sv")], check=True, capture_output=True, text=True)
    return path


def detect(program, folder, case, group, rising=100, falling=100, code=8, partner=None):
    """Run one window on group 1 to 16 (16 is B) and return the counted edges, their mean skew and pd_lead."""
    model.write_parameters(folder / "detector.txt", case)
    arguments = ["vvp", "-n", str(program), f"+parameters={folder / 'detector.txt'}", f"+group={group}",
                 f"+rising={rising}", f"+falling={falling}", f"+code={code}"]
    if partner is not None:
        arguments.append(f"+partner={partner}")
    done = subprocess.run(arguments, capture_output=True, text=True)
    assert not failed(done), done.stdout + done.stderr
    found = re.search(r"counted (\d+), mean ([-0-9.]+) ps, pd_lead (\d)", done.stdout)
    assert found, done.stdout
    print(f"group {group}: {found[0]}")
    return int(found[1]), float(found[2]), int(found[3])


def skewed(group, late_rise, late_fall, flips):
    rise, fall = sloped()
    rise[group] += late_rise
    fall[group] += late_fall
    return parameters(rise, fall, flips)


@pytest.mark.parametrize("group, flips", [(5, (2.0e-12, -3.0e-12)), (5, (-3.0e-12, 2.0e-12)),
                                          (16, (-3.0e-12, 2.0e-12)), (16, (2.0e-12, -3.0e-12))])
def test_the_detector_reads_lead_below_its_flip_point_and_lag_above(detector, tmp_path, group, flips):
    flip = flips[1] if group == 16 else flips[0]
    for offset, lead in ((-0.4e-12, 1), (0.4e-12, 0)):
        counted, mean, read = detect(detector, tmp_path, skewed(group - 1, flip + offset, flip + offset, flips), group)
        assert counted == 100
        assert mean == pytest.approx((flip + offset) * 1e12, abs=1e-3)
        assert read == lead


def test_the_detector_counts_rising_edges_then_falling_ones(detector, tmp_path):
    case = skewed(4, -3.0e-12, 5.0e-12, (0.0, 0.0))
    assert detect(detector, tmp_path, case, 5, rising=100, falling=0)[:2] == (50, pytest.approx(-3.0, abs=1e-3))
    assert detect(detector, tmp_path, case, 5, rising=0, falling=100)[:2] == (50, pytest.approx(5.0, abs=1e-3))
    counted, mean, read = detect(detector, tmp_path, case, 5, rising=100, falling=70)
    assert (counted, read) == (85, 0)
    assert mean == pytest.approx((50 * -3.0 + 35 * 5.0) / 85, abs=1e-3)


def test_the_detector_times_the_group_at_its_code_against_msb0(detector, tmp_path):
    case = skewed(4, 0.0, 0.0, (0.0, 0.0))
    assert detect(detector, tmp_path, case, 5, code=11)[1:] == (pytest.approx(3 * CODE_STEP * 1e12, abs=1e-3), 0)
    assert detect(detector, tmp_path, case, 5, code=6)[1:] == (pytest.approx(-2 * CODE_STEP * 1e12, abs=1e-3), 1)


def test_the_detector_weighs_cells_switching_together_by_their_current(detector, tmp_path):
    case = skewed(4, -2.0e-12, -2.0e-12, (0.0, 0.0))
    case.rise[5] += 6.0e-12
    case.fall[5] += 6.0e-12
    assert detect(detector, tmp_path, case, 5, partner=6)[1] == pytest.approx(2.0, abs=1e-3)
    case.currents = case.currents.copy()
    case.currents[5] *= 3
    assert detect(detector, tmp_path, case, 5, partner=6)[1] == pytest.approx((-2.0 + 3 * 6.0) / 4, abs=1e-3)
    assert detect(detector, tmp_path, case, 6, partner=5)[1] == pytest.approx((-2.0 + 3 * 6.0) / 4, abs=1e-3)


# Search
# MSB0's instants are flat over its codes, so the offset removal and any move of MSB0 leave every decision as it
# was, and each group ends at the last code whose mean skew still reads lead.
# The logic reads pd_lead two cal_clk cycles after the second polarity ends, so it weighs 60 falling edges against 50
# rising ones. The groups with unequal edges sit far enough from their flip points for either weighting.
OFFSETS_RISE = np.array([0.3, -3.1, 4.2, -0.9, 1.1, 3.1, -5.2, 2.4, -1.7, 7.6, -6.6, 0.8, 3.3, -2.6, 5.1, -2.0, 0.0])
OFFSETS_FALL = np.array([0.3, -3.1, 4.2, 3.1, 1.1, -0.9, -5.2, 2.4, -1.7, 7.6, -6.6, 0.8, 3.3, -2.6, 5.1, 2.0, 0.0])


def search_parameters(flips):
    rise, fall = sloped(OFFSETS_RISE * 1e-12, OFFSETS_FALL * 1e-12)
    rise[16], fall[16] = INSTANT, INSTANT
    return parameters(rise, fall, flips)


def expected_codes(flips, falling=0.5):
    """The last code whose mean skew, with the given weight on falling edges, lies below the group's flip point."""
    offsets = (1 - falling) * OFFSETS_RISE + falling * OFFSETS_FALL
    result = []
    for group in range(16):
        flip = flips[0] if group < 15 else flips[1]
        skew = CODE_STEP * 1e12 * (np.arange(16) - 8) + offsets[group]
        result.append(int(np.nonzero(skew < flip * 1e12)[0].max()))
    return result


@pytest.mark.parametrize("flips", [(2.5e-12, -1.5e-12), (-2.5e-12, 1.5e-12)])
def test_the_search_ends_at_the_last_lead_below_each_flip_point(tmp_path, flips):
    codes, error = model.search(tmp_path, search_parameters(flips))
    assert error == 0
    assert codes[:16] == expected_codes(flips)


def test_a_group_that_never_leads_ends_in_cal_error(tmp_path):
    case = search_parameters((0.0, 0.0))
    case.rise[2] += 40e-12
    case.fall[2] += 40e-12
    codes, error = model.search(tmp_path, case)
    assert error == 1
    assert codes[2] == 0


def test_a_search_that_needs_a_missing_instant_fails(tmp_path):
    case = search_parameters((0.0, 0.0))
    case.rise[16, 8] = np.nan
    with pytest.raises(WaveformError):
        model.search(tmp_path, case)
    assert "no rise instant for group m0 at code 8" in (tmp_path / "search.log").read_text()


def test_the_cases_tell_flip_points_and_polarities_apart():
    flips = (2.5e-12, -1.5e-12)
    assert expected_codes(flips) != expected_codes((flips[1], flips[0]))
    assert expected_codes(flips)[:15] != expected_codes((-flips[0], flips[1]))[:15]
    assert expected_codes(flips) != expected_codes(flips, falling=0.0)
    for flips in ((2.5e-12, -1.5e-12), (-2.5e-12, 1.5e-12)):
        assert expected_codes(flips, falling=0.62) == expected_codes(flips)


# Failures
def run_record(folder, parameters_path, data="0\n255\n128\n127\n", trim=None):
    (folder / "data.txt").write_text(data)
    (folder / "trim.txt").write_text("".join(f"{group} 8\n" for group in range(17)) if trim is None else trim)
    (folder / "record.txt").unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(model.RECORD_PROGRAM), f"+parameters={parameters_path}",
                 f"+trim={folder / 'trim.txt'}", f"+data={folder / 'data.txt'}", f"+record={folder / 'record.txt'}",
                 "+points=4"]
    return subprocess.run(arguments, cwd=folder, capture_output=True, text=True)


def failed(done):
    return done.returncode != 0 or "FATAL" in (done.stdout + done.stderr).upper()


def test_the_case_file_records(tmp_path):
    done = run_record(tmp_path, CASE)
    assert not failed(done), done.stdout + done.stderr
    assert len((tmp_path / "record.txt").read_text().split()) == 16


def test_an_instant_that_is_not_needed_may_be_missing(tmp_path, sine):
    rise = np.full((17, 16), INSTANT)
    rise[T8, 3] = np.nan
    values = model.record(tmp_path, parameters(rise), MID, sine[:64], points_per_period=4)
    assert values.size == 256


@pytest.mark.parametrize("kind", ["rise", "fall"])
def test_a_missing_instant_that_is_needed_fails(tmp_path, sine, kind):
    table = np.full((17, 16), INSTANT)
    table[T8, 8] = np.nan
    case = parameters(table, None) if kind == "rise" else parameters(None, table)
    with pytest.raises(WaveformError):
        model.record(tmp_path, case, MID, sine[:64], points_per_period=4)
    assert f"no {kind} instant for group t8 at code 8" in (tmp_path / "record.log").read_text()


def test_a_missing_file_fails(tmp_path):
    assert failed(run_record(tmp_path, tmp_path / "absent.txt"))
    assert not (tmp_path / "record.txt").exists()


@pytest.mark.parametrize("change", [
    ("current t8 501.92", "current t8 5o1.92"),
    ("current t8 501.92", "current t8 501.92 7"),
    ("rise t8 8 750.0", "rise t8 8 750.0\nrise t8 8 751.0"),
    ("flip binary -1.0", "flip binary -1.0\nflip binary -1.0"),
    ("load_ohm 25", "load_ohm"),
    ("current b3 250.96", ""),
    ("flip thermometer 0.5", "flip thermometer"),
    ("rise t8 8 750.0", "rise t16 8 750.0"),
    ("fall t8 8 750.0", "fall t8 16 750.0"),
    ("fall t8 8 750.0", "fall t8 8 -5.0"),
    ("capacitance_ff 1040.0", "capacitance 1040.0"),
], ids=["garbled number", "extra field", "repeated instant", "repeated flip", "no value", "missing current",
        "no flip value", "unknown group", "code out of range", "instant before the edge", "unknown item"])
def test_a_garbled_repeated_or_missing_line_fails(tmp_path, change):
    text = CASE.read_text()
    assert change[0] in text
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace(change[0], change[1], 1))
    done = run_record(tmp_path, garbled)
    assert failed(done)
    assert "sulvane_dac_model:" in done.stdout + done.stderr


def test_garbled_record_inputs_fail(tmp_path):
    assert not failed(run_record(tmp_path, CASE))
    assert failed(run_record(tmp_path, CASE, data="0\n256\n"))
    assert failed(run_record(tmp_path, CASE, data="0\n1.5\n"))
    assert failed(run_record(tmp_path, CASE, data=""))
    assert failed(run_record(tmp_path, CASE, trim="".join(f"{group} 8\n" for group in range(16))))
    assert failed(run_record(tmp_path, CASE, trim="0 8\n" * 17))
    assert failed(run_record(tmp_path, CASE, trim="x 8\n"))
    with pytest.raises(WaveformError):
        model.record(tmp_path, parameters(), MID[:16], [0, 1])
    with pytest.raises(WaveformError):
        model.record(tmp_path, parameters(), MID, [0, 1.5])


def test_write_parameters_refuses_wrong_shapes(tmp_path):
    case = parameters()
    case.currents = CURRENTS[:19]
    with pytest.raises(WaveformError):
        model.write_parameters(tmp_path / "parameters.txt", case)
