"""Known answers for the detector's ideal-step window figures"""
import numpy as np
import pytest

from sulvane import pd_window
from sulvane.waveform import WaveformError

STEP = 0.1e-9
TIME = np.arange(0, 271e-9 + STEP / 2, STEP)
DVDD = 1.2


def window(slope, level, offset=0.0):
    """An integrator that ramps from offset at release with the given slope, and a readout that reads lead once
    the integrator is above level."""
    integrator = offset + slope * np.clip(TIME - pd_window.RELEASE, 0, None)
    lead = np.where(integrator > level, DVDD, 0.0)
    return TIME, integrator, lead, np.full(TIME.size, DVDD)


def test_threshold_is_the_integrator_where_pd_lead_changes():
    lead = window(1e5, 2e-3)
    lag = window(-1e5, 2e-3)
    assert pd_window.threshold([lead, lag]) == pytest.approx(2e-3, abs=0.02e-3)


def test_threshold_is_none_without_a_change():
    assert pd_window.threshold([window(-1e5, 5.0)]) is None


def test_cycles_count_from_release_to_the_threshold():
    # 1e5 V/s reaches 1 mV 10 ns after release
    assert pd_window.decision_cycles(*window(1e5, 1e-3), 1e-3, expect_lead=True) == 10
    assert pd_window.decision_cycles(*window(-1e5, -3e-3), -3e-3, expect_lead=False) == 30


def test_a_lag_case_on_the_wrong_side_of_the_threshold_counts_too():
    # lag case that starts above a negative threshold: 20 ns to cross -2 mV at -1e5 V/s
    assert pd_window.decision_cycles(*window(-1e5, -2e-3), -2e-3, expect_lead=False) == 20


def test_a_wrong_read_fails():
    assert pd_window.decision_cycles(*window(1e5, 0.0), 0.0, expect_lead=False) == pd_window.FAILED
    assert pd_window.decision_cycles(*window(-1e5, 0.0), 0.0, expect_lead=True) == pd_window.FAILED


def test_without_a_threshold_pd_lead_decides():
    time, integrator, lead, supply = window(1e5, 1e-3)
    assert pd_window.decision_cycles(time, integrator, lead, supply, None, expect_lead=True) == 10


def test_flip_point_sign_and_size():
    # symmetric ends give zero; a detector biased to lead needs the group late
    assert pd_window.flip_point(10e-3, -10e-3, 0.0) == pytest.approx(0.0)
    assert pd_window.flip_point(20e-3, -10e-3, 0.0) == pytest.approx(1e-12)
    assert pd_window.flip_point(10e-3, -20e-3, 0.0) == pytest.approx(-1e-12)
    assert pd_window.flip_point(20e-3, -10e-3, 5e-3) == pytest.approx(0.0)


def test_flip_point_refuses_equal_ends():
    with pytest.raises(WaveformError):
        pd_window.flip_point(1e-3, 1e-3, 0.0)


def test_startup_is_the_last_time_a_node_is_away():
    common = 0.7 - 0.3 * np.exp(-(TIME - pd_window.ENABLE).clip(0) / 5e-9) * (TIME > pd_window.ENABLE)
    tail = np.where(TIME > 20e-9, 0.66, 0.0)
    # 0.3 V decays to 10 mV in 5 ns times ln(30), 17.0 ns; the tail settles at 15 ns after enable
    value = pd_window.startup(TIME, [common], tail)
    assert value == pytest.approx(5e-9 * np.log(30), abs=0.15e-9)
    late_tail = np.where(TIME > 40e-9, 0.66, 0.0)
    assert pd_window.startup(TIME, [common], late_tail) == pytest.approx(35e-9, abs=0.15e-9)


def write(folder, name, vectors):
    columns = []
    for vector in vectors:
        columns += [TIME, vector]
    np.savetxt(folder / name, np.column_stack(columns))


def test_measure_reads_the_three_windows(tmp_path):
    lead_t, lag_t, mixed_t = window(2e5, 1e-3), window(-1e5, 1e-3), window(-0.5e5, 1e-3)
    lead_b, lag_b = window(1e5, -1e-3), window(-2e5, -1e-3)
    settled = np.full(TIME.size, 0.7)
    tail = np.full(TIME.size, 0.66)
    supply = np.full(TIME.size, DVDD)
    write(tmp_path, "pd_window_lead.txt", [lead_t[1], lead_t[2], lead_b[1], lead_b[2]] + [settled] * 4 + [tail, supply])
    write(tmp_path, "pd_window_lag.txt", [lag_t[1], lag_t[2], lag_b[1], lag_b[2], supply])
    write(tmp_path, "pd_window_mixed.txt", [mixed_t[1], mixed_t[2], supply])
    figures = pd_window.measure(str(tmp_path))
    assert figures["thermometer_lead_cycles"] == 5
    assert figures["thermometer_lag_cycles"] == 0
    assert figures["mixed_lag_cycles"] == 0
    assert figures["binary_lead_cycles"] == 0
    assert figures["binary_lag_cycles"] == 5
    assert figures["lead_cycles"] == 5 and figures["lag_cycles"] == 5
    assert figures["thermometer_threshold_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["binary_threshold_mv"] == pytest.approx(-1.0, abs=0.02)
    # 200 ns of window: 40 mV and -20 mV, so 10 mV/ps over 6 ps
    assert figures["thermometer_mv_per_ps"] == pytest.approx(10.0, abs=0.01)
    assert figures["binary_mv_per_ps"] == pytest.approx(10.0, abs=0.01)
    # read at 225 ns: ends 45 - 1 and -22.5 - 1 mV
    assert figures["flip_thermometer_ideal_ps"] == pytest.approx(3 * (44 - 23.5) / (44 + 23.5), abs=1e-3)
    assert figures["flip_binary_ideal_ps"] == pytest.approx(3 * (23.5 - 44) / (23.5 + 44), abs=1e-3)
    assert figures["startup_ns"] == 0.0


def test_measure_fails_on_a_missing_window(tmp_path):
    with pytest.raises(OSError):
        pd_window.measure(str(tmp_path))


def test_measure_fails_on_a_garbled_window(tmp_path):
    (tmp_path / "pd_window_lead.txt").write_text("time value\n1 2\n")
    with pytest.raises(WaveformError):
        pd_window.measure(str(tmp_path))
