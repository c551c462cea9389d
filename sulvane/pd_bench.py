"""Detector bench: ideal-step windows and turning points on the whole macro's real cells"""
import os
import sys
from pathlib import Path

from . import calibration_bench, pd_window, real_flip
from .waveform import WaveformError

CASES = ("thermometer", "binary")


def log(message):
    print(f"pd: {message}", file=sys.stderr, flush=True)


def simulate(folder, name, text):
    calibration_bench.simulate(folder, name, text, say=log)


def detector_deck(root, header, netlist):
    """benches/pd.sp with the corner's header and the leaf cells."""
    title, body = (root / "benches" / "pd.sp").read_text().split("\n", 1)
    return "\n".join([title, header, f".include {netlist}", body.replace("$ROOT", str(root)), ""])


def real_cells(root, folder, header, netlist):
    """Record the macro in each group's calibration pattern, replay it into the detector at a 3 ps lead and lag,
    and print where the reading turns."""
    ends, reads, commons, edges = {}, {}, [], {}
    for case in CASES:
        simulate(folder, f"record_{case}", real_flip.record_deck(header, netlist, root, case))
        time, periods, means, gates, edges[case] = real_flip.read_record(folder / f"record_{case}.txt")
        skew = real_flip.group_skew(time, gates, case)
        print(f"real_skew_{case}_ps = {1e12 * skew:.3f}")
        shifts = real_flip.shifts_for(skew)
        simulate(folder, f"replay_{case}", real_flip.replay_deck(header, netlist, root, case, periods, means, shifts))
        for side in ("lead", "lag"):
            ends[case, side], reads[case, side], common = real_flip.window_end(folder / f"window_{case}_{side}.txt")
            commons.append(common)

    # Compare B's edge with a thermometer step's on the same outputs
    print(f"real_binary_edge_ratio = {edges['binary'] / edges['thermometer']:.4f}")

    # Take the readout's threshold at the integrator's common level at the read
    simulate(folder, "readout", real_flip.readout_deck(header, netlist, sum(commons) / len(commons)))
    level = real_flip.threshold(folder / "readout.txt")
    print(f"real_threshold_mv = {1e3 * level:.3f}")

    flips = {}
    for case in CASES:
        flips[case] = real_flip.turning_point(ends[case, "lead"], ends[case, "lag"], level)
        for side in ("lead", "lag"):
            log(f"{case}: a 3 ps {side} ends {1e3 * (ends[case, side] - level):+.3f} mV from the threshold, "
                f"pd_lead reads {'lead' if reads[case, side] else 'lag'}")
            print(f"real_{side}_{case}_mv = {1e3 * (ends[case, side] - level):.3f}")
        print(f"real_flip_{case}_ps = {1e12 * flips[case]:.3f}")
    for case in CASES:
        print(f"real_flip_ps = {1e12 * flips[case]:.3f}")


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)

    # Ideal-step windows on the detector alone
    simulate(folder, "detector", detector_deck(root, header, netlist))
    figures = pd_window.measure(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Turning points on the whole macro, which its rows judge without mismatch
    if sample:
        log(f"sample {sample}: the real-cell turning points are judged without mismatch, so they are not run here")
        return
    real_cells(root, folder, header, netlist)


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, OSError) as error:
        print(f"pd: failed: {error}", file=sys.stderr)
        sys.exit(1)
