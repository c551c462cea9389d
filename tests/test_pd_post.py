"""Known answers for the detector's real-cell flip points"""
import numpy as np
import pytest

from sulvane import pd_post
from sulvane.waveform import WaveformError

STEP = 1e-12
TIME = np.arange(0, 16.2e-9, STEP)
FIRST = 0.2e-9           # first output transition; one every nanosecond after it
EDGE = 20e-12            # output time constant
DVDD = 1.2
RAMP = 20e-12           # amplifier edge, rail to rail


def toggling(shift, amplitude=12.5e-3, offset=0.0):
    """A differential output that toggles each nanosecond from FIRST + shift, rising first."""
    value = np.full(TIME.size, offset - amplitude)
    level = offset - amplitude
    for k in range(16):
        start = FIRST + shift + k * 1e-9
        after = TIME >= start
        target = offset + amplitude if k % 2 == 0 else offset - amplitude
        value[after] = target + (level - target) * np.exp(-(TIME[after] - start) / EDGE)
        level = target
    return value


def amplifier(shift, delay, rising_transitions):
    """A rail-level amplifier output whose edge crosses mid-rail delay after each rising (or falling) transition,
    and falls half a nanosecond later."""
    value = np.zeros(TIME.size)
    for k in range(16):
        if (k % 2 == 0) != rising_transitions:
            continue
        middle = FIRST + shift + k * 1e-9 + delay
        rise = np.clip((TIME - middle) / RAMP + 0.5, 0, 1)
        fall = np.clip((middle + 0.5e-9 - TIME) / RAMP + 0.5, 0, 1)
        value = np.maximum(value, DVDD * np.minimum(rise, fall))
    return value


def tables(skew, group_delay, reference_delay, amplitude=12.5e-3):
    """The pd_cells_low.txt and pd_cells_high.txt layouts: thermometer then binary case, each output, replica and
    both amplifier edges, then dvdd. With pd_swap high the amplifiers answer the other transition."""
    result = []
    for rising in (True, False):
        columns = []
        for _ in range(2):
            for vector in (toggling(skew, amplitude), toggling(0.0),
                           amplifier(skew, group_delay, rising), amplifier(0.0, reference_delay, rising)):
                columns += [TIME, vector]
        columns += [TIME, np.full(TIME.size, DVDD)]
        result.append(np.column_stack(columns))
    return result


def test_flip_point_of_a_slower_group_amplifier():
    # group 1.5 ps late, its amplifier 1 ps slower: the edges meet when the group is 1 ps early
    thermometer, binary, means = pd_post.flip_points(tables(1.5e-12, 301e-12, 300e-12))
    assert thermometer == pytest.approx(-1e-12, abs=0.05e-12)
    assert binary == pytest.approx(-1e-12, abs=0.05e-12)
    assert set(means) == {f"{group}_{polarity}" for group in pd_post.GROUPS for polarity in pd_post.POLARITIES}


def test_flip_point_does_not_depend_on_the_skew():
    first, _, _ = pd_post.flip_points(tables(-4e-12, 300e-12, 300.5e-12))
    second, _, _ = pd_post.flip_points(tables(3e-12, 300e-12, 300.5e-12))
    assert first == pytest.approx(0.5e-12, abs=0.05e-12)
    assert second == pytest.approx(first, abs=0.05e-12)


def test_polarities_are_averaged():
    low, high = tables(0.0, 300e-12, 300e-12)
    # with pd_swap high the thermometer's group amplifier is 2 ps slower
    high[:, 5] = amplifier(0.0, 302e-12, False)
    thermometer, binary, means = pd_post.flip_points([low, high])
    assert means["thermometer_low"] == pytest.approx(0.0, abs=0.05e-12)
    assert means["thermometer_high"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert thermometer == pytest.approx(-1e-12, abs=0.05e-12)
    assert binary == pytest.approx(0.0, abs=0.05e-12)


def test_edges_before_the_start_are_left_out():
    flips = pd_post.edge_flips(TIME, toggling(0.0), toggling(0.0), amplifier(0.0, 300e-12, True),
                               amplifier(0.0, 300e-12, True), DVDD / 2, start=8e-9)
    assert flips.size == 4


def test_an_amplifier_that_never_switches_is_refused():
    with pytest.raises(WaveformError):
        pd_post.edge_flips(TIME, toggling(0.0), toggling(0.0), amplifier(0.0, 300e-12, True),
                           np.zeros(TIME.size), DVDD / 2)

