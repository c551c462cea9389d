"""Detector flip points from the pd bench's real-cell cases"""
import os
import sys

from . import pd_window
from .flip_points import report
from .waveform import WaveformError


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        report(os.path.join(folder, "flip_cells.txt"))
        for name, value in pd_window.measure(folder).items():
            print(f"{name} = {value:.6g}")
    except (WaveformError, OSError) as error:
        print(f"pd: failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
