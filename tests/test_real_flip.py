"""Known answers for the detector's turning points on the macro's real cells"""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sulvane import real_flip
from sulvane.waveform import WaveformError

STEP = 1e-12
TIME = np.arange(0, real_flip.RECORD_STOP, STEP)
EDGE = 15e-12            # gate swing time constant


def gate(rising_at, falling_at, period=real_flip.PERIOD):
    """A differential gate that rises through zero at rising_at and falls at falling_at, every period."""
    value = np.full(TIME.size, -1.2)
    for start in np.arange(0, TIME[-1], period):
        for instant, sign in ((start + rising_at, +1), (start + falling_at, -1)):
            after = TIME >= instant - EDGE
            value[after] = sign * 1.2 * np.clip((TIME[after] - instant) / EDGE, -1, 1)
    return value


def gates(reference, groups):
    """Gates of MSB0 at reference (rising, falling) and of each named pair at its own instants."""
    found = {name: gate(1.0e-9, 2.0e-9) for name in real_flip.GATES}
    found["m0"] = gate(*reference)
    for name, instants in groups.items():
        found[name] = gate(*instants)
    return found


def test_a_late_thermometer_group_has_a_positive_skew():
    found = gates((1.09e-9, 2.09e-9), {"t1": (1.093e-9, 2.095e-9)})
    assert real_flip.group_skew(TIME, found, "thermometer") == pytest.approx(4e-12, abs=0.05e-12)


def test_swapped_edges_are_told_apart():
    # the rising transition 6 ps early and the falling one on time averages to 3 ps early
    found = gates((1.09e-9, 2.09e-9), {"t1": (1.084e-9, 2.09e-9)})
    assert real_flip.group_skew(TIME, found, "thermometer") == pytest.approx(-3e-12, abs=0.05e-12)


def test_the_binary_group_is_weighted_by_its_units():
    # b3 (8 units) on time, b0 (1 unit) 15 ps late: the group is 1 ps late, not the plain mean's 3.75 ps
    found = gates((1.09e-9, 2.09e-9), {"b0": (1.105e-9, 2.105e-9), "b1": (1.09e-9, 2.09e-9),
                                       "b2": (1.09e-9, 2.09e-9), "b3": (1.09e-9, 2.09e-9)})
    assert real_flip.group_skew(TIME, found, "binary") == pytest.approx(1e-12, abs=0.05e-12)


def test_the_binary_group_ignores_the_thermometer_pair():
    found = gates((1.09e-9, 2.09e-9), {name: (1.088e-9, 2.088e-9) for name in ("b0", "b1", "b2", "b3")})
    found["t1"] = np.full(TIME.size, -1.2)
    assert real_flip.group_skew(TIME, found, "binary") == pytest.approx(-2e-12, abs=0.05e-12)


def test_a_gate_that_never_switches_fails():
    found = gates((1.09e-9, 2.09e-9), {})
    found["t1"] = np.full(TIME.size, -1.2)
    with pytest.raises(WaveformError):
        real_flip.group_skew(TIME, found, "thermometer")


def test_an_unknown_group_fails():
    with pytest.raises(WaveformError):
        real_flip.group_skew(TIME, gates((1.09e-9, 2.09e-9), {}), "msb0")


def recorded(drift=0.0, constant=25e-12):
    """A node that steps 12.5 mV down and back each period with the given time constant, plus a linear drift."""
    value = np.full(TIME.size, 1.2)
    level = 1.2
    for instant in np.arange(0.14e-9, TIME[-1], 1e-9):
        target = 1.1875 if level == 1.2 else 1.2
        after = TIME >= instant
        value[after] = target + (level - target) * np.exp(-(TIME[after] - instant) / constant)
        level = target
    return value + drift * TIME


def test_a_recorded_period_keeps_its_shape_within_the_tolerance():
    value = recorded()
    (times, values), mean = real_flip.recorded_period(TIME, value)
    window = (TIME >= real_flip.RECORD_START) & (TIME < real_flip.RECORD_START + real_flip.PERIOD)
    replayed = np.interp(TIME[window] - real_flip.RECORD_START, times, values)
    original = value[window]
    assert np.max(np.abs(replayed - original)) < 1.5 * real_flip.TOLERANCE
    assert mean == pytest.approx(1.19375, abs=0.05e-3)
    assert times.size < 300


def test_a_small_drift_is_spread_over_the_period():
    (times, values), _ = real_flip.recorded_period(TIME, recorded(drift=0.1e-3 / 2e-9))
    assert values[-1] == pytest.approx(values[0], abs=1e-9)


def test_an_unsettled_record_fails():
    with pytest.raises(WaveformError):
        real_flip.recorded_period(TIME, recorded(drift=1e-3 / 2e-9))


def test_a_record_too_short_for_the_period_fails():
    short = TIME < 4e-9
    with pytest.raises(WaveformError):
        real_flip.recorded_period(TIME[short], recorded()[short])


def test_the_turn_lies_where_the_integrator_meets_the_threshold():
    # 4 mV per ps and a turn at -1 ps: the lead window (-3 ps) ends 8 mV above, the lag window 16 mV below
    assert real_flip.turning_point(7e-3, -17e-3, -1e-3) == pytest.approx(-1e-12, abs=1e-15)
    # the same windows read in the other order give the opposite sign
    assert real_flip.turning_point(-17e-3, 7e-3, -1e-3) == pytest.approx(1e-12, abs=1e-15)


def test_a_turn_beyond_the_windows_is_extrapolated():
    # both windows read lag: the turn lies 1 ps beyond the lead window
    assert real_flip.turning_point(-4e-3, -28e-3, 0.0) == pytest.approx(-4e-12, abs=1e-15)


def test_the_shifts_put_the_gates_three_picoseconds_either_side():
    shifts = real_flip.shifts_for(-4e-12)
    assert shifts["lead"] == pytest.approx(1e-12)
    assert shifts["lag"] == pytest.approx(7e-12)


def write_window(path, integrator, lead, read=real_flip.READ):
    time = np.linspace(0, read + 1e-9, 2000)
    columns = [integrator * time / time[-1], np.where(time > 0.5 * read, lead, 1.2 - lead),
               np.full(time.size, 1.2), np.full(time.size, 0.9)]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, table)


def test_a_window_reads_the_integrator_and_pd_lead_at_the_read(tmp_path):
    write_window(tmp_path / "window.txt", -5e-3, 0.0)
    end, reads_lead, common = real_flip.window_end(tmp_path / "window.txt")
    assert end == pytest.approx(-5e-3 * real_flip.READ / (real_flip.READ + 1e-9), rel=1e-3)
    assert reads_lead is False
    assert common == pytest.approx(0.9)


def test_a_window_that_stops_before_the_read_fails(tmp_path):
    write_window(tmp_path / "window.txt", -5e-3, 0.0, read=200e-9)
    with pytest.raises(WaveformError):
        real_flip.window_end(tmp_path / "window.txt")


def test_a_garbled_window_fails(tmp_path):
    (tmp_path / "window.txt").write_text("0 1 2 3 4 5 6 7\nnot a number\n")
    with pytest.raises(WaveformError):
        real_flip.window_end(tmp_path / "window.txt")


def sweep(path, turns):
    difference = np.linspace(-5e-3, 5e-3, 1001)
    lead = np.zeros(difference.size)
    for index, turn in enumerate(turns):
        lead = np.where(difference > turn, 1.2 if index % 2 == 0 else 0.0, lead)
    np.savetxt(path, np.column_stack([difference, lead, difference, np.full(difference.size, 1.2)]))


def test_the_threshold_is_where_the_readout_turns_to_lead(tmp_path):
    sweep(tmp_path / "readout.txt", [-0.07e-3])
    assert real_flip.threshold(tmp_path / "readout.txt") == pytest.approx(-0.07e-3, abs=0.011e-3)


def test_a_readout_that_turns_back_fails(tmp_path):
    sweep(tmp_path / "readout.txt", [-1e-3, 1e-3])
    with pytest.raises(WaveformError):
        real_flip.threshold(tmp_path / "readout.txt")


def test_a_missing_readout_sweep_fails(tmp_path):
    with pytest.raises(OSError):
        real_flip.threshold(tmp_path / "readout.txt")


def instance(deck, name):
    lines = deck.replace("\n+", " ").splitlines()
    found = [line.split() for line in lines if line.split() and line.split()[0] == name]
    assert len(found) == 1
    return found[0]


def test_the_thermometer_pattern_toggles_t1_with_half_the_others_on():
    words = instance(real_flip.record_deck("", "cells.spice", "/root", "thermometer"), "xdac")
    therm = words[5:20]
    assert therm[0] == "data_cell"
    assert therm[1:8] == ["dvdd"] * 7 and therm[8:] == ["0"] * 7
    assert words[20:24] == ["dvdd", "dvdd", "dvdd", "0"]
    assert words[-3] == "0"


def test_the_binary_pattern_toggles_b_with_t1_to_t7_on_and_the_divider_in():
    words = instance(real_flip.record_deck("", "cells.spice", "/root", "binary"), "xdac")
    assert words[5:20] == ["dvdd"] * 7 + ["0"] * 8
    assert words[20:24] == ["data_cell"] * 4
    assert words[-3] == "dvdd"


def test_every_trim_pin_sits_at_code_8():
    deck = real_flip.record_deck("", "cells.spice", "/root", "binary")
    for group in real_flip.TRIM_GROUPS:
        assert instance(deck, f"vtrim_{group}_3")[-1] == "{dvdd}"
        for bit in range(3):
            assert instance(deck, f"vtrim_{group}_{bit}")[-1] == "0"


def test_an_unknown_pattern_fails():
    with pytest.raises(WaveformError):
        real_flip.record_deck("", "cells.spice", "/root", "msb0")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_replay_source_repeats_the_period_after_its_delay(tmp_path):
    # a 2 ns period that ramps to 1 V over 20 ps and back at 1 ns: with a 3 ps delay it crosses 0.75 V on the way up
    # at 2.018 ns and 4.018 ns
    period = (np.array([0.0, 20e-12, 1.0e-9, 1.02e-9, 2e-9]), np.array([0.0, 1.0, 1.0, 0.0, 0.0]))
    source = real_flip.replay_source("node", period, 0.5, "3e-12")
    deck = "\n".join(["* replay", source, "rload node 0 1k", ".control", "tran 1p 6n 0 1p",
                      "meas tran first when v(node)=0.75 rise=1", "meas tran second when v(node)=0.75 rise=2",
                      "echo rises $&first $&second", ".endc", ".end", ""])
    (tmp_path / "replay.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "replay.sp"], cwd=tmp_path, capture_output=True, text=True)
    rises = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("rises ")]
    assert done.returncode == 0 and len(rises) == 1
    assert float(rises[0][0]) == pytest.approx(2.018e-9, abs=0.2e-12)
    assert float(rises[0][1]) == pytest.approx(4.018e-9, abs=0.2e-12)


def test_the_bench_fails_without_its_inputs(tmp_path):
    done = subprocess.run([sys.executable, "-m", "sulvane.pd_bench"], capture_output=True, text=True,
                          cwd=Path(__file__).resolve().parent.parent,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


def test_a_slower_step_has_a_longer_edge():
    # a 25 ps time constant takes 25 ps x ln 4 = 34.7 ps from 20% to 80%, and 50 ps twice that
    fast = real_flip.edge_time(TIME, recorded())
    assert fast == pytest.approx(25e-12 * np.log(4), rel=0.02)
    assert real_flip.edge_time(TIME, recorded(constant=50e-12)) == pytest.approx(2 * fast, rel=0.02)


def test_a_flat_record_has_no_edge():
    with pytest.raises(WaveformError):
        real_flip.edge_time(TIME, np.full(TIME.size, 1.2))
