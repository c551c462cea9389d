"""Known answers for the step timing"""
import numpy as np
import pytest

from sulvane import step_timing
from sulvane.waveform import WaveformError

SINGLE, LARGE = 0.025, 0.375


def steps(single_delay, large_delay, edge=30e-12):
    """Output of the deck's four steps: one cell up and down, then every cell up and down, with linear edges."""
    times, values, level = [0.0], [0.0], 0.0
    for index, (which, direction) in enumerate(step_timing.STEPS):
        launch = step_timing.FIRST_EDGE + index * step_timing.PERIOD
        middle = launch + (single_delay if which == "single" else large_delay)
        new = level + direction * (SINGLE if which == "single" else LARGE)
        times += [middle - edge / 2, middle + edge / 2]
        values += [level, new]
        level = new
    times.append(step_timing.FIRST_EDGE + 5 * step_timing.PERIOD)
    values.append(level)
    time = np.arange(0, times[-1], 1e-12)
    return time, np.interp(time, times, values)


def test_sizes_and_delays_are_read_from_each_step():
    sizes, delays = step_timing.step_instants(*steps(600e-12, 596e-12))
    assert sizes == pytest.approx([SINGLE, SINGLE, LARGE, LARGE], rel=1e-6)
    assert delays == pytest.approx([600e-12, 600e-12, 596e-12, 596e-12], abs=0.05e-12)


@pytest.mark.parametrize("single_delay, large_delay", [(600e-12, 596e-12), (596e-12, 600e-12)])
def test_timing_is_the_large_step_less_the_single_over_their_sizes(single_delay, large_delay):
    timing, reference = step_timing.timing(*step_timing.step_instants(*steps(single_delay, large_delay)))
    assert timing == pytest.approx((large_delay - single_delay) / (LARGE - SINGLE), rel=0.02)
    assert reference == pytest.approx(SINGLE, rel=1e-6)


def test_a_short_record_or_a_missing_step_fails():
    time, output = steps(600e-12, 596e-12)
    with pytest.raises(WaveformError):
        step_timing.step_instants(time[time < 6.0e-9], output[time < 6.0e-9])
    with pytest.raises(WaveformError):
        step_timing.step_instants(time, np.where(time > 5.0e-9, output[time <= 5.0e-9][-1], output))
    with pytest.raises(WaveformError):
        step_timing.step_instants(time, -output)


def test_a_large_step_no_larger_than_the_single_fails():
    with pytest.raises(WaveformError):
        step_timing.timing(np.array([SINGLE] * 4), np.array([600e-12] * 4))


def test_the_header_loses_only_its_mismatch_sections():
    header = (".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/cornerRES.lib res_wcs_mismatch\n"
              ".lib /kit/cornerDIO.lib dio_ss\n.option seed=3\n")
    text = step_timing.nominal(header)
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text and ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert "mismatch" not in text and "dio_ss" in text and "seed=3" in text


def test_data_change_between_the_edges():
    lines = step_timing.data_sources((1.2, 1.2))
    single = next(line for line in lines if line.startswith(f"vdata_t{step_timing.SINGLE} "))
    other = next(line for line in lines if line.startswith("vdata_t1 "))
    assert single.count("1.2") == 4 and other.count("1.2") == 2
    first_change = float(single.split("pwl(")[1].split()[2])
    assert first_change == pytest.approx(step_timing.FIRST_EDGE - 0.35e-9)
