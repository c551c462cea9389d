"""Known answers for the measurement package"""
import numpy as np
import pytest

from sulvane import inl, ramp, skew, spectrum
from sulvane.waveform import WaveformError, crossings, read_columns, resample

CODES = np.arange(256)


# INL
def bowed(amount_lsb):
    """A transfer whose INL peaks at mid-scale with the given value in LSB."""
    bow = amount_lsb * CODES * (255 - CODES) / 127.5 ** 2
    return 0.8e-3 * (CODES + bow)


@pytest.mark.parametrize("amount", [0.3, -0.3, 0.6])
def test_inl_bow_has_its_peak_and_sign(amount):
    values, _ = inl.endpoint_linearity(bowed(amount))
    peak = values[np.argmax(np.abs(values))]
    assert peak == pytest.approx(amount, abs=0.01)


def test_inl_ignores_gain_and_offset():
    values, dnl = inl.endpoint_linearity(0.25 + 3.1e-3 * CODES)
    assert np.max(np.abs(values)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9


def test_dnl_of_one_missing_code():
    levels = CODES.astype(float)
    levels[128:] += 1.0
    _, dnl = inl.endpoint_linearity(levels)
    assert dnl[127] == pytest.approx(2 * 255 / 256 - 1, abs=1e-9)


def test_inl_refuses_a_falling_transfer():
    with pytest.raises(WaveformError):
        inl.endpoint_linearity(-CODES.astype(float))


def test_sweep_file_round_trip(tmp_path):
    path = tmp_path / "inl.txt"
    np.savetxt(path, np.column_stack([CODES[::-1], bowed(0.2)[::-1]]))
    levels = inl.levels_from_sweep(read_columns(path))
    assert np.allclose(levels, bowed(0.2))


def test_sweep_missing_code_fails(tmp_path):
    path = tmp_path / "inl.txt"
    np.savetxt(path, np.column_stack([CODES[:-1], bowed(0.2)[:-1]]))
    with pytest.raises(WaveformError):
        inl.levels_from_sweep(read_columns(path))


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "inl.txt"
    path.write_text("0 0.1\n1 abc\n")
    with pytest.raises(WaveformError):
        read_columns(path)
    with pytest.raises(FileNotFoundError):
        read_columns(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(WaveformError):
        read_columns(empty)


def test_inl_main_prints_figure(tmp_path, monkeypatch, capsys):
    np.savetxt(tmp_path / "inl.txt", np.column_stack([CODES, bowed(-0.4)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    inl.main()
    assert "inl_lsb = 0.4000" in capsys.readouterr().out


# SFDR
def tone(points, signal_bin, spurs):
    phase = 2 * np.pi * np.arange(points) / points
    record = np.sin(signal_bin * phase)
    for spur_bin, amplitude in spurs:
        record += amplitude * np.sin(spur_bin * phase + 0.3)
    return record


def test_sfdr_of_one_spur():
    assert spectrum.sfdr_dbc(tone(64, 31, [(5, 0.01)]), 31) == pytest.approx(40.0, abs=0.01)


def test_sfdr_halved_spur_gains_six_db():
    assert spectrum.sfdr_dbc(tone(64, 31, [(5, 0.005)]), 31) == pytest.approx(46.02, abs=0.01)


@pytest.mark.parametrize("spurs", [[(2, 0.02), (7, 0.01)], [(2, 0.01), (7, 0.02)]])
def test_sfdr_takes_the_larger_spur_in_either_order(spurs):
    assert spectrum.sfdr_dbc(tone(64, 31, spurs), 31) == pytest.approx(33.98, abs=0.01)


def test_sfdr_oversampled_record_limits_the_band():
    record = tone(64 * 16, 31, [(40, 0.1), (3, 0.001)])
    assert spectrum.sfdr_dbc(record, 31, first_zone_bins=32) == pytest.approx(60.0, abs=0.01)
    assert spectrum.sfdr_dbc(record, 31) == pytest.approx(20.0, abs=0.01)


def test_sfdr_wrong_bin_fails():
    with pytest.raises(WaveformError):
        spectrum.sfdr_dbc(tone(64, 31, []), 40)
    with pytest.raises(WaveformError):
        spectrum.sfdr_dbc(np.array([1.0, np.nan] * 8), 1)


def test_sine_codes_cover_the_range():
    codes = spectrum.sine_codes(64, 31)
    assert codes.min() == 0 and codes.max() == 255 and len(codes) == 64


# Switching times
def square(rise_at, fall_at, low=-0.0125, high=0.0125, edge=40e-12):
    time = np.array([0, rise_at - edge / 2, rise_at + edge / 2, fall_at - edge / 2, fall_at + edge / 2, 4e-9])
    value = np.array([low, low, high, high, low, low])
    return time, value


def test_switching_time_is_mean_of_both_transitions():
    time, value = square(1.0e-9, 2.006e-9)
    mean, rising, falling = skew.switching_time(time, value, -0.0125, 0.0125)
    assert rising == pytest.approx(1.0e-9, abs=1e-15)
    assert falling == pytest.approx(2.006e-9, abs=1e-15)
    assert mean == pytest.approx(1.503e-9, abs=1e-15)


def test_switching_time_uses_the_step_middle_not_zero():
    time, value = square(1.0e-9, 2.0e-9, low=-0.0243, high=-0.0008)
    _, rising, _ = skew.switching_time(time, value, -0.0243, -0.0008)
    assert rising == pytest.approx(1.0e-9, abs=1e-15)
    with pytest.raises(WaveformError):
        skew.switching_time(time, value, -0.0008, -0.0243)


def test_falling_and_rising_are_not_swapped():
    time, value = square(1.0e-9, 2.0e-9)
    assert crossings(time, value, 0.0, +1)[0] == pytest.approx(1.0e-9)
    assert crossings(time, value, 0.0, -1)[0] == pytest.approx(2.0e-9)


def test_spread_in_either_order():
    assert skew.spread([1e-12, 4e-12, -2e-12]) == pytest.approx(6e-12)
    assert skew.spread([-2e-12, 4e-12, 1e-12]) == pytest.approx(6e-12)
    with pytest.raises(WaveformError):
        skew.spread([1e-12])


def test_relative_times_sign():
    relative = skew.relative_times({"m0": 10e-12, "t1": 13e-12}, "m0")
    assert relative["t1"] == pytest.approx(3e-12)
    with pytest.raises(WaveformError):
        skew.relative_times({"t1": 1.0}, "m0")


# Ramp
def test_reversals_counts_flat_and_falling_steps():
    levels = np.arange(256, dtype=float)
    assert ramp.reversals(levels) == 0
    levels[100] = levels[99]
    levels[200] = levels[199] - 0.5
    assert ramp.reversals(levels) == 2
    with pytest.raises(WaveformError):
        ramp.reversals([1.0])


def test_resample_refuses_a_window_outside():
    with pytest.raises(WaveformError):
        resample([0, 1e-9], [0, 1], 0, 2e-9, 10)


def test_repeated_start_points_give_no_crossing():
    time = np.array([0, 0, 0, 1e-9, 2e-9, 3e-9])
    value = np.array([1.2, 0.0, 1.2, 0.0, 1.2, 0.0])
    assert crossings(time, value, 0.6, +1) == pytest.approx([1.5e-9])


# Drift of kept trim between two conditions
def test_drift_is_the_largest_change_with_its_sign():
    production = [0.0, -1.0, 0.5, 0.2]
    corner = [0.3, -2.5, 0.4, 1.0]
    assert skew.drift_max(production, corner) == pytest.approx(-1.5)


def test_drift_picks_the_worst_in_either_order():
    assert skew.drift_max([0.0, 0.0], [2.0, -1.0]) == pytest.approx(2.0)
    assert skew.drift_max([0.0, 0.0], [-1.0, 2.0]) == pytest.approx(2.0)


def test_drift_is_not_symmetric_in_its_arguments():
    assert skew.drift_max([1.0, 0.0], [0.0, 0.0]) == pytest.approx(-1.0)


@pytest.mark.parametrize("production, corner", [([0.0, 1.0], [0.0]), ([], []), ([0.0, np.nan], [0.0, 1.0])])
def test_drift_with_missing_or_garbled_times_fails(production, corner):
    with pytest.raises(WaveformError):
        skew.drift_max(production, corner)
