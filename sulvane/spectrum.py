"""SFDR of a coherent record"""
import numpy as np

from .waveform import WaveformError


def sfdr_dbc(record, signal_bin, first_zone_bins=None):
    """SFDR in dBc of one coherent period of a record, bins 1 to first_zone_bins (default: Nyquist of the record).

    The record may be oversampled: with R points over N clock periods, pass first_zone_bins = N // 2 to judge the
    first Nyquist zone of the DAC's own clock.
    """
    record = np.asarray(record, float)
    if record.ndim != 1 or record.size < 8 or not np.all(np.isfinite(record)):
        raise WaveformError("the record must be a finite 1-D array of 8 points or more")
    last = record.size // 2 if first_zone_bins is None else int(first_zone_bins)
    if not 1 <= signal_bin <= last <= record.size // 2:
        raise WaveformError(f"signal bin {signal_bin} lies outside bins 1 to {last}")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    band = power[1:last + 1].copy()
    carrier = band[signal_bin - 1]
    if carrier <= 0:
        raise WaveformError("the signal bin holds no power")
    band[signal_bin - 1] = 0.0
    spur = band.max()
    if spur <= 0:
        return float("inf")
    return 10.0 * np.log10(carrier / spur)


def sine_codes(samples, signal_bin, bits=8, amplitude_lsb=None):
    """Offset-binary codes of a coherent sine of the given bin, rounded, full scale less half an LSB."""
    if amplitude_lsb is None:
        amplitude_lsb = (2 ** bits - 1) / 2.0
    mid = (2 ** bits - 1) / 2.0
    phase = 2 * np.pi * signal_bin * np.arange(samples) / samples
    return np.clip(np.rint(mid + amplitude_lsb * np.sin(phase)), 0, 2 ** bits - 1).astype(int)
