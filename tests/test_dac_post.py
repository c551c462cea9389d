"""Known answers for the DAC bench's figures"""
import numpy as np
import pytest

from sulvane import dac_post, spectrum
from sulvane.waveform import WaveformError

PERIOD = 1e-9
FIRST_EDGE = 0.52e-9
SWITCH_DELAY = 0.4e-9


PART_CYCLES = {"ramp_low": 160, "ramp_high": 145, "sine": 88}


def codes_played(part, total):
    """Codes of one part's stimulus, by cycle: a held code, then its ramp or the sine."""
    if part == "sine":
        codes = np.full(total, 128)
        cycles = np.arange(dac_post.SINE_START, total) - dac_post.SINE_START
        codes[dac_post.SINE_START:] = spectrum.sine_codes(dac_post.SINE_SAMPLES, dac_post.SINE_BIN)[cycles % 64]
        return codes
    first, start = {name: (code, start) for name, code, _, start in dac_post.RAMP_PARTS}[part]
    codes = np.full(total, first)
    codes[start:] = np.clip(first + np.arange(total - start), 0, 255)
    return codes


def bench_waveforms(level_of_code, part="sine", step=5e-12, delay=SWITCH_DELAY):
    """A clock and a zero-order-hold output with the bench's latency.

    Each code switches the output delay after the clk edge that comes one before its latency edge.
    """
    total = PART_CYCLES[part]
    # Put the samples half a step off the edges, so rounding moves no edge by a whole step
    time = (np.arange(round(total * PERIOD / step)) + 0.5) * step
    clock = ((time - FIRST_EDGE) % PERIOD < PERIOD / 2).astype(float) * 1.2
    clock[time < FIRST_EDGE] = 0.0
    codes = codes_played(part, total)
    cycle = np.floor((time - FIRST_EDGE - delay) / PERIOD).astype(int) - (dac_post.LATENCY - 1)
    output = np.where(cycle >= 0, level_of_code(codes[np.clip(cycle, 0, total - 1)]), level_of_code(codes[0]))
    return time, clock, output


def ideal(code):
    return 1.5625e-3 * (np.asarray(code) - 127.5)


def sine_sampling(level_of_code, delay=SWITCH_DELAY):
    time, clock, output = bench_waveforms(level_of_code, "sine", delay=delay)
    edges = dac_post.clock_edges(time, clock, 0.6, dac_post.sine_edges_needed())
    return dac_post.sampling(time, output, edges)


def ramp_parts(level_of_code, latency, offset, delay=SWITCH_DELAY, parts=None):
    """{part: levels} of both ramp parts, each part's level function taken from parts where given."""
    levels = {}
    for part, _, codes, start in dac_post.RAMP_PARTS:
        time, clock, output = bench_waveforms((parts or {}).get(part, level_of_code), part, delay=delay)
        edges = dac_post.clock_edges(time, clock, 0.6, dac_post.ramp_edges_needed(codes, start))
        levels[part] = dac_post.ramp_levels(time, output, edges, latency, offset, codes, start)
    return levels


def test_ideal_dac_has_no_reversal_and_full_scale():
    latency, offset = sine_sampling(ideal)
    assert (latency, dac_post.latency_cycles(latency, offset)) == (dac_post.LATENCY - 1, dac_post.LATENCY)
    assert offset == pytest.approx(SWITCH_DELAY + dac_post.SETTLED, abs=20e-12)
    levels = ramp_parts(ideal, latency, offset)
    assert levels["ramp_low"].size == 128 and levels["ramp_high"].size == 129
    reversals, full_scale, seam = dac_post.ramp_figures(levels["ramp_low"], levels["ramp_high"])
    assert reversals == 0
    assert full_scale == pytest.approx(255 * 1.5625e-3, rel=1e-6)
    assert seam == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("delay", [0.10e-9, 0.54e-9, 0.67e-9, 0.90e-9])
def test_latency_holds_for_any_switching_phase(delay):
    # The sample moves into the next cycle once the switch comes later than half a period; the latency does not
    latency, offset = sine_sampling(ideal, delay=delay)
    assert latency == (dac_post.LATENCY - 1 if delay < PERIOD - dac_post.SETTLED else dac_post.LATENCY)
    assert dac_post.latency_cycles(latency, offset) == dac_post.LATENCY
    levels = ramp_parts(ideal, latency, offset, delay=delay)
    assert dac_post.ramp_figures(levels["ramp_low"], levels["ramp_high"])[0] == 0


def test_a_switching_delay_past_the_next_edge_moves_the_latency():
    latency, offset = sine_sampling(ideal, delay=1.02e-9)
    assert (latency, offset) == (dac_post.LATENCY, pytest.approx(0.02e-9 + dac_post.SETTLED, abs=20e-12))
    assert dac_post.latency_cycles(latency, offset) == dac_post.LATENCY + 1
    levels = ramp_parts(ideal, latency, offset, delay=1.02e-9)
    assert dac_post.ramp_figures(levels["ramp_low"], levels["ramp_high"])[0] == 0


def test_a_code_captured_a_cycle_early_is_one_cycle_short():
    assert dac_post.latency_cycles(*sine_sampling(ideal, delay=-0.3e-9)) == dac_post.LATENCY - 1


@pytest.mark.parametrize("missing", [100, 127, 128, 200])
def test_one_missing_code_is_one_reversal_in_either_part(missing):
    def faulty(code):
        code = np.asarray(code)
        return ideal(np.where(code == missing, missing - 1, code))
    latency, offset = sine_sampling(ideal)
    levels = ramp_parts(faulty, latency, offset)
    assert dac_post.ramp_figures(levels["ramp_low"], levels["ramp_high"])[0] == 1


@pytest.mark.parametrize("shift", [0.4e-3, -0.9e-3])
def test_the_seam_is_the_high_part_less_the_low_part(shift):
    # The high part sits shift above the low part; neither part reverses on its own, so only the seam shows it
    latency, offset = sine_sampling(ideal)
    levels = ramp_parts(ideal, latency, offset, parts={"ramp_high": lambda code: ideal(code) + shift})
    reversals, full_scale, seam = dac_post.ramp_figures(levels["ramp_low"], levels["ramp_high"])
    assert reversals == 0
    assert seam == pytest.approx(shift, abs=1e-9)
    assert full_scale == pytest.approx(255 * 1.5625e-3 + shift, rel=1e-6)


def test_a_ramp_sample_past_the_record_fails():
    time, clock, output = bench_waveforms(ideal, "ramp_high")
    short = time < 135 * PERIOD
    edges = dac_post.crossings(time, clock, 0.6, +1)
    with pytest.raises(WaveformError, match="past the record"):
        dac_post.ramp_levels(time[short], output[short], edges, 4, 0.85e-9, 129, 8)


def test_sfdr_of_the_ideal_record_is_the_quantisation_floor():
    time, clock, output = bench_waveforms(ideal)
    edges = dac_post.clock_edges(time, clock, 0.6, dac_post.sine_edges_needed())
    expected = spectrum.sfdr_dbc(np.repeat(ideal(spectrum.sine_codes(64, 31)), dac_post.OVERSAMPLING), 31,
                                 first_zone_bins=32)
    assert dac_post.sine_sfdr(time, output, edges) == pytest.approx(expected, abs=0.3)


def test_bowed_transfer_loses_sfdr():
    time, clock, output = bench_waveforms(lambda code: ideal(code) + 2e-6 * (np.asarray(code) - 127.5) ** 2)
    edges = dac_post.clock_edges(time, clock, 0.6, dac_post.sine_edges_needed())
    assert dac_post.sine_sfdr(time, output, edges) < 40


def test_short_record_fails():
    time, clock, _ = bench_waveforms(ideal)
    short = time < 80 * PERIOD
    with pytest.raises(WaveformError, match="rising edges"):
        dac_post.clock_edges(time[short], clock[short], 0.6, dac_post.sine_edges_needed())


# Cell data timing
EDGE = 20e-12           # linear edges of the synthetic group clocks, data and drivers
GROUP_DELAY = {0: 0.40e-9, 15: 0.45e-9}
SWITCH = 0.25e-9        # group clock edge to output crossing
NOMINAL = (1.00e-9, 1.00e-9)


def toggle(time, instants, low, high):
    """A waveform that starts low and toggles at each instant, with linear edges centred on it."""
    points, values, level = [time[0]], [low], low
    for instant in instants:
        points += [instant - EDGE / 2, instant + EDGE / 2]
        values += [level, high if level == low else low]
        level = values[-1]
    points.append(time[-1])
    values.append(level)
    return np.interp(time, points, values)


def margin_waveforms(data_delays=None, stop=28.5e-9, step=2e-12, quiet=(), missed=()):
    """Group clocks, latch data inputs and driver differences as the deck writes them.

    Group clocks rise GROUP_DELAY after each clk edge (code 0 before cycle 15, code 15 from it) and fall half a period
    later; every driver pair crosses SWITCH after its group clock; each cell's data rises and falls at its own delays
    after a clk edge, taken from data_delays (NOMINAL by default). Cells in quiet hold their data in the code 15 window,
    and no output switches in the cycles listed in missed.
    """
    data_delays = data_delays or {}
    time = np.arange(0, stop, step)
    edges = FIRST_EDGE + PERIOD * np.arange(int((stop - FIRST_EDGE) / PERIOD))
    groups = np.array([edge + GROUP_DELAY[0 if cycle < 15 else 15] for cycle, edge in enumerate(edges)])
    clock = toggle(time, np.sort(np.concatenate([groups, groups + PERIOD / 2])), 0.0, 1.2)
    group_clocks = {group: clock for group in dac_post.GROUPS}
    switches = np.array([group for cycle, group in enumerate(groups) if cycle >= 2 and cycle not in missed]) + SWITCH
    drivers = {cell: toggle(time, switches, -0.6, 0.6) for cell, _ in dac_post.CELLS}
    data = {}
    for cell, _ in dac_post.CELLS:
        rise, fall = data_delays.get(cell, NOMINAL)
        changes = [edge + (rise if cycle % 2 == 1 else fall) for cycle, edge in enumerate(edges[1:-1], 1)]
        if cell in quiet:
            changes = [change for change in changes if change < edges[15]]
        data[cell] = toggle(time, changes, 0.0, 1.2)
    return time, group_clocks, data, drivers, edges


def write_margins(path, time, group_clocks, data, drivers):
    vectors = ([group_clocks[group] for group in dac_post.GROUPS] + [data[cell] for cell, _ in dac_post.CELLS]
               + [drivers[cell] for cell, _ in dac_post.CELLS])
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]), fmt="%.6e")


def test_nominal_margins():
    time, group_clocks, data, drivers, edges = margin_waveforms()
    margins = dac_post.data_margins(time, group_clocks, data, drivers, edges, 0.6)
    # Data 1.00 ns after clk; code 0 crossing at 0.65 ns, next group clock at 1.40 ns; code 15 at 0.70 and 1.45 ns
    assert margins[0][0] == pytest.approx(350e-12, abs=1e-12)
    assert margins[0][2] == pytest.approx(400e-12, abs=1e-12)
    assert margins[15][0] == pytest.approx(300e-12, abs=1e-12)
    assert margins[15][2] == pytest.approx(450e-12, abs=1e-12)


@pytest.mark.parametrize("early, late", [("t1", "m0"), ("m0", "t1"), ("b2", "t15")])
def test_worst_cell_and_edge_are_picked(early, late):
    # The early cell's rising data comes 0.90 ns after clk, its falling data 0.95 ns; the late cell's rising data
    # 1.15 ns, its falling data 1.20 ns. The worst margins come from the rising edge of one and the falling edge of
    # the other, in whichever order the cells are listed.
    time, group_clocks, data, drivers, edges = margin_waveforms({early: (0.90e-9, 0.95e-9),
                                                                 late: (1.15e-9, 1.20e-9)})
    margins = dac_post.data_margins(time, group_clocks, data, drivers, edges, 0.6)
    assert margins[0] == (pytest.approx(250e-12, abs=1e-12), early, pytest.approx(200e-12, abs=1e-12), late)
    assert margins[15] == (pytest.approx(200e-12, abs=1e-12), early, pytest.approx(250e-12, abs=1e-12), late)


def test_data_before_the_crossing_is_a_negative_margin():
    time, group_clocks, data, drivers, edges = margin_waveforms({"t7": (0.60e-9, 1.00e-9)})
    margins = dac_post.data_margins(time, group_clocks, data, drivers, edges, 0.6)
    assert margins[0][:2] == (pytest.approx(-50e-12, abs=1e-12), "t7")
    assert margins[15][:2] == (pytest.approx(-100e-12, abs=1e-12), "t7")


def test_a_cell_that_stops_toggling_fails():
    with pytest.raises(WaveformError, match="cell b1"):
        dac_post.data_margins(*margin_waveforms(quiet=("b1",)), 0.6)


def test_the_cycle_after_the_trim_change_is_left_out():
    # A runt clock at the change leaves the outputs still for two cycles, which the code 15 window does not hold
    margins = dac_post.data_margins(*margin_waveforms(missed=(15, 16)), 0.6)
    assert margins[15][0] == pytest.approx(300e-12, abs=1e-12)
    with pytest.raises(WaveformError, match="cell t1 has 0 output crossings and 1 data changes"):
        dac_post.data_margins(*margin_waveforms(missed=(17,)), 0.6)


def test_a_missing_group_clock_edge_fails():
    time, group_clocks, data, drivers, edges = margin_waveforms()
    group_clocks["b"] = np.where((time > edges[20]) & (time < edges[21]), 0.0, group_clocks["b"])
    with pytest.raises(WaveformError, match="cycle 20"):
        dac_post.data_margins(time, group_clocks, data, drivers, edges, 0.6)


def test_margins_file_round_trip_and_garbled_files(tmp_path):
    waveforms = margin_waveforms()
    write_margins(tmp_path / "margins.txt", *waveforms[:4])
    time, group_clocks, data, drivers = dac_post.read_margins(tmp_path / "margins.txt")
    assert dac_post.data_margins(time, group_clocks, data, drivers, waveforms[4], 0.6)[15][0] == pytest.approx(
        300e-12, abs=1e-12)
    rows = (tmp_path / "margins.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(" ".join(row.split()[:-2]) for row in rows))
    with pytest.raises(WaveformError, match="columns"):
        dac_post.read_margins(tmp_path / "short.txt")
    rows[500] = rows[500].replace(rows[500].split()[7], "nan(ind)")
    (tmp_path / "garbled.txt").write_text("\n".join(rows))
    with pytest.raises(WaveformError):
        dac_post.read_margins(tmp_path / "garbled.txt")


def bench_folder(folder, delay=SWITCH_DELAY, data_delays=None):
    for part in PART_CYCLES:
        time, clock, output = bench_waveforms(ideal, part, delay=delay)
        np.savetxt(folder / f"{part}.txt", np.column_stack([time, output]))
        np.savetxt(folder / f"{part}_clock.txt", np.column_stack([time, clock]))
    write_margins(folder / "margins.txt", *margin_waveforms(data_delays)[:4])
    time, commons, _, _ = common_waveforms({"t9": 0.012, "b3": 0.027})
    table = np.column_stack([column for cell, _ in dac_post.CELLS for column in (time, commons[cell])])
    np.savetxt(folder / "commons.txt", table, fmt="%.6e")


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    dac_post.main()
    printed = capsys.readouterr().out
    for figure in ("latency_cycles = 5", "data_after_switch_ps = 300.0", "data_before_clock_ps = 400.0",
                   "ramp_reversals = 0", "full_scale_mv = 398.438", "ramp_seam_mv = 0.000", "sfdr_dbc = ",
                   "common_dip_thermometer_mv = 12.0", "common_dip_b0_mv = 0.0", "common_dip_b3_mv = 27.0"):
        assert figure in printed
    for part in PART_CYCLES:
        bench_folder(tmp_path)
        (tmp_path / f"{part}.txt").unlink()
        with pytest.raises(FileNotFoundError):
            dac_post.main()
    (tmp_path / "commons.txt").unlink()
    with pytest.raises(FileNotFoundError):
        dac_post.main()
    bench_folder(tmp_path)
    (tmp_path / "margins.txt").unlink()
    with pytest.raises(FileNotFoundError):
        dac_post.main()


@pytest.mark.parametrize("delay, latency", [(1.02e-9, 6), (-0.3e-9, 4)])
def test_main_fails_on_another_latency(tmp_path, monkeypatch, capsys, delay, latency):
    bench_folder(tmp_path, delay=delay)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match=f"latency {latency} cycles, designed 5"):
        dac_post.main()
    assert f"latency_cycles = {latency}" in capsys.readouterr().out


@pytest.mark.parametrize("cell, delays, message", [
    ("t3", (0.84e-9, 1.00e-9), "data 140.0 ps after the output crossing"),
    ("m0", (1.00e-9, 1.11e-9), "data 290.0 ps before the group clock")])
def test_main_fails_on_a_short_margin(tmp_path, monkeypatch, cell, delays, message):
    bench_folder(tmp_path, data_delays={cell: delays})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match=message):
        dac_post.main()


# Common-node dips
LOW_SIDE, HIGH_SIDE = 0.48, 0.50   # the common node's settled levels with one side on, then the other


def common_waveforms(depths=None, stop=28.5e-9, step=2e-12):
    """Common nodes that step between two levels at every output crossing, with a dip of the cell's depth there.

    The dip is a triangle 60 ps wide at its base, below the lower of the two levels.
    """
    depths = depths or {}
    time, group_clocks, data, drivers, edges = margin_waveforms(stop=stop, step=step)
    switches = dac_post.both_ways(time, drivers["t1"], 0.0)
    commons = {}
    for cell, _ in dac_post.CELLS:
        level = toggle(time, switches, LOW_SIDE, HIGH_SIDE)
        depth = depths.get(cell, 0.0)
        dip = np.zeros_like(time)
        for instant in switches:
            dip = np.maximum(dip, depth * np.clip(1 - np.abs(time - instant) / 30e-12, 0, None))
        commons[cell] = np.where(dip > 0, np.minimum(level, LOW_SIDE - dip), level)
    return time, commons, group_clocks, edges


def test_flat_common_nodes_do_not_dip():
    dips = dac_post.common_dips(*common_waveforms(), 0.6)
    assert all(dip == pytest.approx(0.0, abs=1e-9) for dip, _ in dips.values())


@pytest.mark.parametrize("first, second", [("t3", "m0"), ("m0", "t3"), ("b1", "b2"), ("b2", "b1")])
def test_dips_are_measured_per_cell_and_the_worst_is_picked(first, second):
    # 20 mV at the first cell and 45 mV at the second, in whichever order the cells are listed; the level step of
    # 20 mV between the sides does not count
    time, commons, group_clocks, edges = common_waveforms({first: 0.020, second: 0.045})
    dips = dac_post.common_dips(time, commons, group_clocks, edges, 0.6)
    assert dips[first][0] == pytest.approx(0.020, abs=0.5e-3)
    assert dips[second][0] == pytest.approx(0.045, abs=0.5e-3)
    figures = {name: (dip, cell) for name, dip, cell in dac_post.common_figures(dips)}
    if first.startswith("b"):
        assert figures[first] == (pytest.approx(0.020, abs=0.5e-3), first)
        assert figures[second] == (pytest.approx(0.045, abs=0.5e-3), second)
        assert figures["thermometer"][0] == pytest.approx(0.0, abs=1e-9)
    else:
        assert figures["thermometer"] == (pytest.approx(0.045, abs=0.5e-3), second)
        assert all(figures[cell][0] == pytest.approx(0.0, abs=1e-9) for cell in dac_post.BINARY_CELLS)


def test_a_rise_is_not_a_dip():
    time, commons, group_clocks, edges = common_waveforms()
    commons["t5"] = commons["t5"] + 0.030 * np.exp(-((time - 11.5e-9) / 20e-12) ** 2)
    assert dac_post.common_dips(time, commons, group_clocks, edges, 0.6)["t5"][0] == pytest.approx(0.0, abs=1e-9)


def test_commons_file_round_trip_and_bad_files(tmp_path):
    time, commons, group_clocks, edges = common_waveforms({"b0": 0.035})
    table = np.column_stack([column for cell, _ in dac_post.CELLS for column in (time, commons[cell])])
    np.savetxt(tmp_path / "commons.txt", table, fmt="%.6e")
    read_time, read_commons = dac_post.read_commons(tmp_path / "commons.txt", time.size)
    dips = dac_post.common_dips(read_time, read_commons, group_clocks, edges, 0.6)
    assert dips["b0"][0] == pytest.approx(0.035, abs=0.5e-3)
    with pytest.raises(WaveformError, match="rows"):
        dac_post.read_commons(tmp_path / "commons.txt", time.size + 1)
    np.savetxt(tmp_path / "short.txt", table[:, :-2], fmt="%.6e")
    with pytest.raises(WaveformError, match="columns"):
        dac_post.read_commons(tmp_path / "short.txt", time.size)


# Power bench code check
from sulvane import power_post  # noqa: E402


def cell_levels(code, supply=1.2):
    thermometer = [supply if code // 16 > index else 0.0 for index in range(15)]
    binary = [supply if code >> bit & 1 else 0.0 for bit in range(4)]
    return thermometer + binary


def test_cell_codes_decode_both_sections():
    levels = np.array([cell_levels(code) for code in (0, 1, 17, 128, 255)])
    assert list(power_post.cell_codes(levels, 1.2)) == [0, 1, 17, 128, 255]


def test_cell_codes_refuse_a_broken_thermometer():
    levels = np.array([cell_levels(48)])
    levels[0, 1] = 0.0
    with pytest.raises(WaveformError):
        power_post.cell_codes(levels, 1.2)


def played(latency, wrong=()):
    edges = FIRST_EDGE + PERIOD * np.arange(40)
    codes = spectrum.sine_codes(64, 31)[np.arange(40) % 64]
    decoded = np.concatenate([np.full(latency, 128), codes[:40 - latency]])
    for index in wrong:
        decoded[index] = (decoded[index] + 3) % 256
    return edges, decoded, codes


def test_power_code_check_finds_the_latency():
    errors, latency, checked = power_post.code_errors(*played(2))
    assert (errors, latency) == (0, 2) and checked > 20


def test_power_code_check_counts_wrong_codes():
    errors, latency, _ = power_post.code_errors(*played(3, wrong=(20, 25)))
    assert (errors, latency) == (2, 3)
