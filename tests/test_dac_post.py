"""Known answers for the DAC bench's figures"""
import numpy as np
import pytest

from sulvane import dac_post, spectrum
from sulvane.waveform import WaveformError

PERIOD = 1e-9
FIRST_EDGE = 0.52e-9
SWITCH_DELAY = 0.4e-9


def codes_played(total):
    """Codes of the stimulus, by cycle: zeros, the ramp, then the sine."""
    codes = np.zeros(total, int)
    codes[dac_post.RAMP_START:dac_post.SINE_START] = np.arange(256)
    cycles = np.arange(dac_post.SINE_START, total) - dac_post.SINE_START
    codes[dac_post.SINE_START:] = spectrum.sine_codes(dac_post.SINE_SAMPLES, dac_post.SINE_BIN)[cycles % 64]
    return codes


def bench_waveforms(level_of_code, total=380, step=5e-12, delay=SWITCH_DELAY):
    """A clock and a zero-order-hold output with the bench's latency."""
    time = np.arange(0, total * PERIOD, step)
    clock = ((time - FIRST_EDGE) % PERIOD < PERIOD / 2).astype(float) * 1.2
    clock[time < FIRST_EDGE] = 0.0
    codes = codes_played(total)
    cycle = np.floor((time - FIRST_EDGE - delay) / PERIOD).astype(int) - dac_post.LATENCY
    output = np.where(cycle >= 0, level_of_code(codes[np.clip(cycle, 0, total - 1)]), level_of_code(0))
    return time, clock, output


def ideal(code):
    return 1.5625e-3 * (np.asarray(code) - 127.5)


def test_ideal_dac_has_no_reversal_and_full_scale():
    time, clock, output = bench_waveforms(ideal)
    edges = dac_post.clock_edges(time, clock, 0.6)
    latency, offset = dac_post.sampling(time, output, edges)
    assert latency == dac_post.LATENCY
    assert offset == pytest.approx(SWITCH_DELAY + dac_post.SETTLED, abs=20e-12)
    levels = dac_post.ramp_levels(time, output, edges, latency, offset)
    assert levels[-1] - levels[0] == pytest.approx(255 * 1.5625e-3, rel=1e-6)
    assert dac_post.ramp.reversals(levels) == 0


def test_a_switching_delay_past_the_next_edge_moves_the_latency():
    time, clock, output = bench_waveforms(ideal, delay=1.02e-9)
    edges = dac_post.clock_edges(time, clock, 0.6)
    latency, offset = dac_post.sampling(time, output, edges)
    assert (latency, offset) == (dac_post.LATENCY + 1, pytest.approx(0.02e-9 + dac_post.SETTLED, abs=20e-12))
    assert dac_post.ramp.reversals(dac_post.ramp_levels(time, output, edges, latency, offset)) == 0


def test_one_missing_code_is_one_reversal():
    def faulty(code):
        code = np.asarray(code)
        return ideal(np.where(code == 100, 99, code))
    time, clock, output = bench_waveforms(faulty)
    edges = dac_post.clock_edges(time, clock, 0.6)
    latency, offset = dac_post.sampling(time, output, edges)
    assert dac_post.ramp.reversals(dac_post.ramp_levels(time, output, edges, latency, offset)) == 1


def test_sfdr_of_the_ideal_record_is_the_quantisation_floor():
    time, clock, output = bench_waveforms(ideal)
    edges = dac_post.clock_edges(time, clock, 0.6)
    expected = spectrum.sfdr_dbc(np.repeat(ideal(spectrum.sine_codes(64, 31)), dac_post.OVERSAMPLING), 31,
                                 first_zone_bins=32)
    assert dac_post.sine_sfdr(time, output, edges) == pytest.approx(expected, abs=0.3)


def test_bowed_transfer_loses_sfdr():
    time, clock, output = bench_waveforms(lambda code: ideal(code) + 2e-6 * (np.asarray(code) - 127.5) ** 2)
    edges = dac_post.clock_edges(time, clock, 0.6)
    assert dac_post.sine_sfdr(time, output, edges) < 40


def test_short_record_fails():
    time, clock, _ = bench_waveforms(ideal)
    short = time < 200 * PERIOD
    with pytest.raises(WaveformError):
        dac_post.clock_edges(time[short], clock[short], 0.6)


def test_main_reads_both_files(tmp_path, monkeypatch, capsys):
    time, clock, output = bench_waveforms(ideal)
    np.savetxt(tmp_path / "dac.txt", np.column_stack([time, output]))
    np.savetxt(tmp_path / "clock.txt", np.column_stack([time, clock]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    dac_post.main()
    printed = capsys.readouterr().out
    assert "ramp_reversals = 0" in printed and "sfdr_dbc = " in printed
    (tmp_path / "clock.txt").unlink()
    with pytest.raises(FileNotFoundError):
        dac_post.main()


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
