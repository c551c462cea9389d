"""Known answers for the detector's real-cell flip points"""
import numpy as np
import pytest

from sulvane import flip_points
from sulvane.waveform import WaveformError

STEP = 1e-12
TIME = np.arange(0, 9.0e-9, STEP)
FIRST = 0.04e-9          # first output transition, rising; one every nanosecond after it
SWAP = 3.87e-9
EDGE = 20e-12            # output time constant
DVDD = 1.2
RAMP = 20e-12            # amplifier edge, rail to rail


def toggling(shift, amplitude=12.5e-3):
    """A differential output that toggles each nanosecond from FIRST + shift, rising first."""
    value = np.full(TIME.size, -amplitude)
    level = -amplitude
    for k in range(9):
        start = FIRST + shift + k * 1e-9
        after = TIME >= start
        target = amplitude if k % 2 == 0 else -amplitude
        value[after] = target + (level - target) * np.exp(-(TIME[after] - start) / EDGE)
        level = target
    return value


def pulse(middle, width=0.5e-9):
    rise = np.clip((TIME - middle) / RAMP + 0.5, 0, 1)
    fall = np.clip((middle + width - TIME) / RAMP + 0.5, 0, 1)
    return DVDD * np.minimum(rise, fall)


def amplifier(shift, delay_low, delay_high=None, glitch=False):
    """A rail-level amplifier output whose edge comes a delay after each falling transition while pd_swap is low
    and after each rising one once it is high."""
    delay_high = delay_low if delay_high is None else delay_high
    value = np.zeros(TIME.size)
    for k in range(9):
        instant = FIRST + shift + k * 1e-9
        rising = k % 2 == 0
        if instant < SWAP and not rising:
            value = np.maximum(value, pulse(instant + delay_low))
        elif instant > SWAP and rising:
            value = np.maximum(value, pulse(instant + delay_high))
    if glitch:
        value = np.maximum(value, pulse(SWAP + 0.05e-9, 0.1e-9))
    return value


def table(skew, group_delay, reference_delay, gate=None, **options):
    """The flip_cells.txt layout: thermometer then binary case, each output, replica and both amplifier edges, then
    pd_swap, then each case's input gates."""
    vectors = []
    for _ in range(2):
        vectors += [toggling(skew), toggling(0.0), amplifier(skew, *group_delay, **options),
                    amplifier(0.0, *reference_delay, **options)]
    vectors.append(DVDD * np.clip((TIME - SWAP) / 50e-12 + 0.5, 0, 1))
    settled = np.where(np.floor(TIME / 1e-9) % 2 == 0, 5e-3, -5e-3)
    vectors += [settled if gate is None else gate, settled]
    return np.column_stack([column for vector in vectors for column in (TIME, vector)])


def test_flip_point_of_a_slower_group_amplifier():
    # group 1.5 ps late, its amplifier 1 ps slower: the edges meet when the group is 1 ps early
    thermometer, binary, means, drifts = flip_points.flip_points(table(1.5e-12, (301e-12,), (300e-12,)))
    assert thermometer == pytest.approx(-1e-12, abs=0.05e-12)
    assert binary == pytest.approx(-1e-12, abs=0.05e-12)
    assert set(means) == {f"{case}_{polarity}" for case in flip_points.CASES for polarity in flip_points.POLARITIES}


def test_flip_point_does_not_depend_on_the_skew():
    first, _, _, _ = flip_points.flip_points(table(-4e-12, (300e-12,), (300.5e-12,)))
    second, _, _, _ = flip_points.flip_points(table(3e-12, (300e-12,), (300.5e-12,)))
    assert first == pytest.approx(0.5e-12, abs=0.05e-12)
    assert second == pytest.approx(first, abs=0.05e-12)


def test_polarities_are_averaged():
    # after pd_swap rises the group amplifier is 2 ps slower
    thermometer, _, means, _ = flip_points.flip_points(table(0.0, (300e-12, 302e-12), (300e-12,)))
    assert means["thermometer_low"] == pytest.approx(0.0, abs=0.05e-12)
    assert means["thermometer_high"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert thermometer == pytest.approx(-1e-12, abs=0.05e-12)


def test_the_exchange_glitch_is_left_out():
    # both slicers flip at pd_swap; paired with the transition before it, that edge would read the 3 ps skew
    thermometer, _, _, _ = flip_points.flip_points(table(3e-12, (300e-12,), (300e-12,), glitch=True))
    assert thermometer == pytest.approx(0.0, abs=0.05e-12)


def test_edges_before_the_start_are_left_out():
    flips = flip_points.edge_flips(TIME, toggling(0.0), toggling(0.0), amplifier(0.0, 300e-12),
                                   amplifier(0.0, 300e-12), DVDD / 2, start=3.5e-9)
    assert flips.size == 3


def test_an_amplifier_that_never_switches_is_refused():
    with pytest.raises(WaveformError):
        flip_points.edge_flips(TIME, toggling(0.0), toggling(0.0), amplifier(0.0, 300e-12),
                               np.zeros(TIME.size), DVDD / 2)


def test_a_swap_that_never_rises_is_refused():
    cells = table(0.0, (300e-12,), (300e-12,))
    cells[:, flip_points.SWAP_COLUMN] = 0.0
    with pytest.raises(WaveformError):
        flip_points.flip_points(cells)


def test_settle_drift_reads_a_decaying_offset():
    settled = np.where(np.floor(TIME / 1e-9) % 2 == 0, 5e-3, -5e-3)
    # 2 mV at 0 ns decaying with 5 ns, sampled from 2.6 ns to 8.6 ns: the first centre less the last
    decaying = settled + 2e-3 * np.exp(-TIME / 5e-9)
    drift = flip_points.settle_drift(TIME, decaying, 2e-9, TIME[-1])
    expected = 1e-3 * (np.exp(-2.6 / 5) + np.exp(-3.6 / 5) - np.exp(-7.6 / 5) - np.exp(-8.6 / 5))
    assert drift == pytest.approx(expected, rel=0.02)
    assert flip_points.settle_drift(TIME, settled, 2e-9, TIME[-1]) == pytest.approx(0.0, abs=1e-9)


def test_report_prints_every_figure(tmp_path, capsys):
    np.savetxt(tmp_path / "flip_cells.txt", table(1.5e-12, (301e-12,), (300e-12,)))
    flip_points.report(tmp_path / "flip_cells.txt")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["flip_thermometer_ps"]) == pytest.approx(-1.0, abs=0.05)
    assert float(figures["flip_binary_less_thermometer_ps"]) == pytest.approx(0.0, abs=0.01)
    assert float(figures["flip_binary_settle_mv"]) == pytest.approx(0.0, abs=0.001)
    assert len(figures) == 9


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "flip_cells.txt"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(WaveformError):
        flip_points.report(path)


def test_the_first_polarity_is_the_direction_seen_before_the_swap():
    arguments = (TIME, toggling(0.0), toggling(0.0), amplifier(0.0, 300e-12), amplifier(0.0, 300e-12), DVDD / 2)
    assert flip_points.selected_direction(*arguments, 0.5e-9, SWAP) == -1


def test_mixed_directions_before_the_swap_are_refused():
    edges = np.maximum(amplifier(0.0, 300e-12), pulse(2.34e-9, 0.2e-9))
    arguments = (TIME, toggling(0.0), toggling(0.0), edges, edges, DVDD / 2)
    with pytest.raises(WaveformError):
        flip_points.selected_direction(*arguments, 0.5e-9, SWAP)


def test_a_first_polarity_edge_after_the_swap_still_counts():
    # a slow chain: the edge of the falling transition at 3.04 ns comes at 3.94 ns, after pd_swap rises
    thermometer, _, means, _ = flip_points.flip_points(table(2e-12, (900e-12,), (901e-12,)))
    assert means["thermometer_low"] == pytest.approx(1e-12, abs=0.05e-12)
    assert thermometer == pytest.approx(1e-12, abs=0.05e-12)
