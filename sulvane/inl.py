"""Static linearity from a code sweep"""
import os
import sys

import numpy as np

from .waveform import WaveformError, read_columns

CODES = 256


def endpoint_linearity(levels):
    """INL and DNL in LSB against the line through the first and last code."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or levels.size < 3:
        raise WaveformError("need one level for each of three codes or more")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if not np.isfinite(lsb) or lsb <= 0:
        raise WaveformError("the end points do not rise, so the transfer has no positive LSB")
    ideal = levels[0] + lsb * np.arange(levels.size)
    inl = (levels - ideal) / lsb
    dnl = np.diff(levels) / lsb - 1.0
    return inl, dnl


def levels_from_sweep(table, codes=CODES):
    """Output level of every code from a (code, volts) sweep, checking that each code appears once."""
    code = np.rint(table[:, 0]).astype(int)
    if len(code) != codes or not np.array_equal(np.sort(code), np.arange(codes)):
        raise WaveformError(f"the sweep must hold codes 0 to {codes - 1} once each, found {len(code)} rows")
    if np.max(np.abs(table[:, 0] - code)) > 1e-3:
        raise WaveformError("a code in the sweep is not a whole number")
    return table[np.argsort(code), 1]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "inl.txt")
    print(f"inl: reading {path}", file=sys.stderr)
    levels = levels_from_sweep(read_columns(path))
    inl, dnl = endpoint_linearity(levels)
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"full_scale_mv = {1e3 * (levels[-1] - levels[0]):.3f}")


if __name__ == "__main__":
    main()
