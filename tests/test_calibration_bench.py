"""Known answers for the calibration bench's measurements"""
import numpy as np
import pytest

from sulvane import calibration_bench as bench
from sulvane.waveform import WaveformError

FIRST_EDGE = 0.5e-9
HEADER = ".lib models mos_tt\n.option seed=3\n.temp -40\n.param vdd=1.14\n.param dvdd=1.14\n"


def test_header_moves_to_the_production_condition():
    text = bench.header_at(HEADER, **bench.PRODUCTION)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text and ".param dvdd=1.2\n" in text
    assert ".option seed=3" in text and "mos_tt" in text


def test_header_without_temperature_fails():
    with pytest.raises(WaveformError):
        bench.header_at(".param vdd=1.2\n", temp=27)


def toggling(rise_delay, fall_delay, stop=8e-9, low=-0.0125, high=0.0125, edge=40e-12):
    """A group output that rises after odd-numbered clock edges and falls a period later, with linear edges."""
    times, values = [0.0], [low]
    for launch in np.arange(FIRST_EDGE + bench.PERIOD, stop - 2 * bench.PERIOD, 2 * bench.PERIOD):
        up, down = launch + rise_delay, launch + bench.PERIOD + fall_delay
        times += [up - edge / 2, up + edge / 2, down - edge / 2, down + edge / 2]
        values += [low, high, high, low]
    times.append(stop)
    values.append(low)
    time = np.arange(0, stop, 1e-12)
    return time, np.interp(time, times, values)


def test_group_time_is_the_mean_of_both_delays():
    time, output = toggling(400e-12, 406e-12)
    assert bench.group_time(time, output, 5.5e-9) == pytest.approx(403e-12, abs=0.2e-12)


def test_group_time_does_not_swap_edges():
    time, output = toggling(400e-12, 440e-12)
    late_fall = bench.group_time(time, output, 5.5e-9)
    time, output = toggling(440e-12, 400e-12)
    late_rise = bench.group_time(time, output, 5.5e-9)
    assert late_fall == pytest.approx(late_rise, abs=0.3e-12) == pytest.approx(420e-12, abs=0.3e-12)


def test_group_time_with_no_step_fails():
    time = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(WaveformError):
        bench.group_time(time, np.zeros(time.shape), 5.5e-9)


def clock_with_delays(delays, stop=40e-9, level=1.2, edge=30e-12):
    """A group clock whose rising edge after each sweep edge comes with the given delay."""
    times, values = [0.0], [0.0]
    for code, delay in enumerate(delays):
        rise = bench.SWEEP_EDGE + code * bench.SWEEP_PERIODS * bench.PERIOD + delay
        times += [rise - edge / 2, rise + edge / 2, rise + 0.45e-9, rise + 0.45e-9 + edge]
        values += [0.0, level, level, 0.0]
    times.append(stop)
    values.append(0.0)
    time = np.arange(0, stop, 1e-12)
    return time, np.interp(time, times, values)


def test_sweep_times_add_each_buffer_step_to_the_mid_scale_timing():
    delays = 200e-12 + 2.2e-12 * np.arange(16)
    time, clock = clock_with_delays(delays)
    _, output = toggling(400e-12, 410e-12, stop=40e-9)
    outputs = np.repeat(output[:, None], bench.GROUPS, axis=1)
    _, tracker = clock_with_delays(np.full(16, 200e-12 + 8 * 2.2e-12))
    clocks = np.column_stack([np.repeat(clock[:, None], bench.GROUPS, axis=1), tracker])
    table = bench.sweep_times(time, outputs, clocks, 0.6, +1)
    assert table[0, 8] == pytest.approx(405e-12, abs=0.3e-12)
    assert table[5, 0] == pytest.approx(405e-12 - 8 * 2.2e-12, abs=0.3e-12)
    assert np.diff(table[3]) == pytest.approx(np.full(15, 2.2e-12), abs=0.1e-12)


def test_sweep_times_take_off_the_drift_that_the_tracker_shows():
    # every clock, the tracker's too, drifts 0.3 ps a step; the steps must stay 2.2 ps and code 8 must not move
    drift = 0.3e-12 * np.arange(16)
    time, clock = clock_with_delays(200e-12 + 2.2e-12 * np.arange(16) + drift)
    _, tracker = clock_with_delays(200e-12 + 8 * 2.2e-12 + drift)
    _, output = toggling(400e-12, 410e-12, stop=40e-9)
    clocks = np.column_stack([np.repeat(clock[:, None], bench.GROUPS, axis=1), tracker])
    table = bench.sweep_times(time, np.repeat(output[:, None], bench.GROUPS, axis=1), clocks, 0.6, +1)
    assert np.diff(table[0]) == pytest.approx(np.full(15, 2.2e-12), abs=0.1e-12)
    assert table[16, 8] == pytest.approx(405e-12, abs=0.3e-12)
    assert table[16, 0] == pytest.approx(405e-12 - 8 * 2.2e-12, abs=0.3e-12)


def test_sweep_times_without_the_tracker_fail():
    time, clock = clock_with_delays(200e-12 + 2.2e-12 * np.arange(16))
    _, output = toggling(400e-12, 410e-12, stop=40e-9)
    with pytest.raises(WaveformError):
        bench.sweep_times(time, np.repeat(output[:, None], bench.GROUPS, axis=1),
                          np.repeat(clock[:, None], bench.GROUPS, axis=1), 0.6, +1)


def test_sweep_tables_keep_both_edges_on_the_inverted_cell_clock():
    # the cell clock falls where the group clock rises; each edge keeps its own delay at every code
    delays = 200e-12 + 2.2e-12 * np.arange(16)
    time, clock = clock_with_delays(delays)
    _, tracker = clock_with_delays(np.full(16, 200e-12 + 8 * 2.2e-12))
    _, output = toggling(400e-12, 430e-12, stop=40e-9)
    clocks = 1.2 - np.column_stack([np.repeat(clock[:, None], bench.GROUPS, axis=1), tracker])
    rise, fall = bench.sweep_tables(time, np.repeat(output[:, None], bench.GROUPS, axis=1), clocks, 0.6)
    assert rise[2, 8] == pytest.approx(400e-12, abs=0.3e-12)
    assert fall[2, 8] == pytest.approx(430e-12, abs=0.3e-12)
    assert fall[2, 15] - rise[2, 15] == pytest.approx(30e-12, abs=0.3e-12)
    assert rise[2, 0] == pytest.approx(400e-12 - 8 * 2.2e-12, abs=0.3e-12)


def test_group_instants_keep_the_edges_apart_in_both_orders():
    time, output = toggling(400e-12, 440e-12)
    assert bench.group_instants(time, output, 5.5e-9) == pytest.approx((400e-12, 440e-12), abs=0.3e-12)
    time, output = toggling(440e-12, 400e-12)
    assert bench.group_instants(time, output, 5.5e-9) == pytest.approx((440e-12, 400e-12), abs=0.3e-12)


def test_corner_instants_time_both_toggles():
    time, output = toggling(400e-12, 420e-12, stop=12e-9)
    outputs = np.repeat(output[:, None], bench.GROUPS, axis=1)
    first, kept = bench.corner_instants(time, outputs)
    assert first.shape == kept.shape == (bench.GROUPS, 2)
    assert kept[4] == pytest.approx((400e-12, 420e-12), abs=0.3e-12)


def test_toggle_source_launches_on_the_timed_edges():
    points = bench.toggle_source(twice=True).split("pwl(")[1].rstrip(")").split()
    times = [float(word) for word in points[0::2]]
    assert times[1] == pytest.approx(bench.TOGGLE_EDGE - 0.5e-9)
    assert times[5] == pytest.approx(bench.TOGGLE_EDGE + bench.SECOND_TOGGLE - 0.5e-9)
    assert len(bench.toggle_source().split("pwl(")[1].split()) == 2 * 5


def test_kept_codes_follow_mid_scale_at_the_switch():
    lines = bench.trim_sources([8] * 17, [5] + [8] * 16).splitlines()
    assert lines[0].startswith("vtrim0_0 trim0_0 0 pwl(0 0 ")
    assert lines[0].endswith(f"{bench.CORNER_SWITCH:.5g} {{dvdd_level}})")
    assert lines[3].endswith(f"{bench.CORNER_SWITCH:.5g} 0)")


def test_at_codes_keeps_only_the_given_codes():
    table = np.zeros((bench.GROUPS, bench.CODES))
    kept = bench.at_codes(table, [3] * bench.GROUPS, np.arange(bench.GROUPS) * 1e-12)
    assert kept[5, 3] == pytest.approx(5e-12) and np.isnan(kept[5, 4]) and np.isnan(kept[5, 8])


@pytest.mark.parametrize("text", ["output_capacitance 1.04e-12\noutput_resistance 24.8\n"])
def test_capacitance_is_read(tmp_path, text):
    (tmp_path / "capacitance.txt").write_text(text)
    assert bench.read_capacitance(tmp_path / "capacitance.txt") == pytest.approx(1.04e-12)


@pytest.mark.parametrize("text", ["", "output_capacitance 1.04e-12\n", "output_capacitance 1.04e-9\noutput_resistance 25\n",
                                  "output_capacitance abc\noutput_resistance 25\n",
                                  "output_capacitance 1.04e-12\noutput_resistance 12.5\n"])
def test_capacitance_garbled_or_implausible_fails(tmp_path, text):
    (tmp_path / "capacitance.txt").write_text(text)
    with pytest.raises(WaveformError):
        bench.read_capacitance(tmp_path / "capacitance.txt")
    with pytest.raises(WaveformError):
        bench.read_capacitance(tmp_path / "missing.txt")


def test_static_sources_carry_each_code():
    lines = bench.trim_sources([5] + [8] * 16).splitlines()
    assert "vtrim0_0 trim0_0 0 dc {dvdd_level}" in lines and "vtrim0_1 trim0_1 0 dc 0" in lines
    assert "vtrim0_2 trim0_2 0 dc {dvdd_level}" in lines and "vtrim1_3 trim1_3 0 dc {dvdd_level}" in lines


def test_sweep_sources_step_through_every_code():
    line = bench.trim_sources(None).splitlines()[3]
    assert line.startswith("vtrim0_3 ")
    levels = line.split("pwl(")[1].rstrip(")").split()[1::2]
    # bit 3 starts high at mid-scale, drops for codes 0 to 7 and rises again for codes 8 to 15
    assert levels[:3] == ["{dvdd_level}", "{dvdd_level}", "0"]
    assert levels.count("{dvdd_level}") == 3 + 2 * 7


# Trim loop residual
from sulvane import trim_loop_post  # noqa: E402


def test_trim_loop_residual_is_mean_of_both_transitions():
    time, group = toggling(403e-12, 409e-12, stop=20e-9)
    _, reference = toggling(400e-12, 400e-12, stop=20e-9)
    assert trim_loop_post.residual(time, group, reference) == pytest.approx(6e-12, abs=0.2e-12)
    assert trim_loop_post.residual(time, reference, group) == pytest.approx(-6e-12, abs=0.2e-12)


def test_trim_loop_needs_a_toggling_output():
    time, group = toggling(403e-12, 409e-12, stop=20e-9)
    with pytest.raises(WaveformError):
        trim_loop_post.residual(time, np.zeros(time.shape), group)


def test_trim_loop_main_needs_cal_done(tmp_path, monkeypatch):
    time, group = toggling(403e-12, 409e-12, stop=20e-9)
    np.savetxt(tmp_path / "trim_loop.txt", np.column_stack([time, group, time, group, time, 0 * time]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        trim_loop_post.main()


# Array capacitances handed to the slices
def array_netlist(lines, name="sulvane_array"):
    return f".subckt {name} outp outn vss\n" + "\n".join(lines) + "\n.ends\n"


def all_commons(value="20f", skip=()):
    return [f"Cw_{group} {group}_common vss {value}" for group in bench.ARRAY_GROUPS if group not in skip]


@pytest.mark.parametrize("word, farads", [("7.26e-14", 7.26e-14), ("72.6f", 72.6e-15), ("72.6fF", 72.6e-15),
                                          ("1.5p", 1.5e-12), ("3", 3.0)])
def test_capacitance_reads_spice_numbers(word, farads):
    assert bench.capacitance(word) == pytest.approx(farads, rel=1e-9)


@pytest.mark.parametrize("word", ["", "abc", "1.2.3f", "nan(ind)"])
def test_capacitance_refuses_garbage(word):
    with pytest.raises(WaveformError):
        bench.capacitance(word)


def test_extracted_capacitors_add_up_on_both_nets():
    # t3's common node: 30 fF to ground and 5 fF to t4's; t4's: 40 fF to ground; the coupling counts on both
    lines = all_commons("20f", skip=("t3", "t4")) + [
        "Cw1 t3_common vss 3e-14", "Cw2 t3_common t4_common 5e-15", "Cw3 t4_common 0 40f",
        "+ ", "Cw4 b2_p vss 2.3e-15", "X1 t3_common t3_p t3_common vss sg13_lv_nmos w=12u l=0.13u"]
    loads = bench.array_loads(array_netlist(lines))
    assert loads["t3_common"] == pytest.approx(35e-15, rel=1e-9)
    assert loads["t4_common"] == pytest.approx(45e-15, rel=1e-9)
    assert loads["b2_p"] == pytest.approx(2.3e-15, rel=1e-9)
    assert loads["t3_p"] == 0.0
    assert "common_load_t3=3.5e-14" in bench.load_parameters(loads)
    assert "gate_p_load_b2=2.3e-15" in bench.load_parameters(loads)


def test_schematic_estimates_are_read_from_the_switch_matrix():
    matrix = array_netlist([f"X{group} {group}_common vss cparasitic C=20f" for group in bench.ARRAY_GROUPS],
                           "sulvane_switch_matrix")
    loads = bench.array_loads(array_netlist(["xmatrix outp outn vss sulvane_switch_pairs"]) + matrix)
    assert loads["m0_common"] == pytest.approx(20e-15, rel=1e-9)


def test_a_group_without_common_capacitance_fails():
    with pytest.raises(WaveformError, match="b1_common"):
        bench.array_loads(array_netlist(all_commons(skip=("b1",))))
    with pytest.raises(WaveformError, match="no sulvane_array"):
        bench.array_loads(array_netlist(all_commons(), "other_cell"))
