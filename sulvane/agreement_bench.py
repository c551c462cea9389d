"""Agreement bench: the model's SFDR against the transistors'"""
import dataclasses
import math
import os
import resource
import sys
from pathlib import Path

from . import calibration_bench, dac_bench, dac_post, model
from .waveform import WaveformError

# With every code at 8 the record sits on its quantisation floor, where a model without delays would agree too, so
# the uneven record delays each thermometer group by its distance from mid-scale: T8 earliest, T1 and T15 latest.
# Each transition's error then follows the square of its levels and raises the third harmonic (bin 29). A first-order
# estimate (2.2 ps a code, 26 ps output time constant) gives 41.9 dBc, and 44.1 and 39.8 dBc at 1.7 and 2.8 ps a code,
# against 51.5 dBc with every code at 8.
UNEVEN = (15, 13, 11, 9, 7, 5, 3, 1, 3, 5, 7, 9, 11, 13, 15, 8, 8)   # T1 to T15, B, MSB0
RECORDS = (("uneven", UNEVEN), ("flat", dac_bench.MID_CODES))
SINE_STOP = dict(dac_bench.PARTS)["sine"]


def log(message):
    print(f"agreement: {message}", file=sys.stderr, flush=True)


def sfdr_error(model_dbc, transistor_dbc):
    """Absolute difference in dB, since a model that reads low must fail the row as surely as one that reads high."""
    if not (math.isfinite(model_dbc) and math.isfinite(transistor_dbc)):
        raise WaveformError(f"an SFDR is not finite: model {model_dbc}, transistors {transistor_dbc}")
    return abs(model_dbc - transistor_dbc)


def decks(root, header, netlist):
    """{record: deck} of the dac bench's sine part at each record's trim codes."""
    return {name: dac_bench.deck(root, header, netlist, "sine", SINE_STOP, codes, name) for name, codes in RECORDS}


def transistor_sfdr(folder, name):
    """SFDR of a sine record as the dac bench takes it, after checking that it plays at the designed latency."""
    time, output, edges, _ = dac_post.read_part(folder, name, dac_post.sine_edges_needed())
    latency = dac_post.latency_cycles(*dac_post.sampling(time, output, edges))
    if latency != dac_post.LATENCY:
        raise WaveformError(f"{name}: latency {latency} cycles, designed {dac_post.LATENCY}")
    return dac_post.sine_sfdr(time, output, edges)


def model_parameters(root, folder, header, netlist, levels):
    """The model's parameters from block simulations at this corner, with the detector's flip points at zero."""
    rise, fall = calibration_bench.timing_tables(root, folder, header, netlist, levels)
    parameters = calibration_bench.block_parameters(root, folder, header, netlist, levels, rise, fall,
                                                    {"thermometer": 0.0, "binary": 0.0}, "agreement")
    return dataclasses.replace(parameters, **calibration_bench.large_steps(root, folder, header, netlist, levels))


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    levels = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"]))

    # Start both transistor records, then make the model's parameters beside them
    running = dac_bench.start_parts(folder, decks(root, header, netlist))
    try:
        parameters = model_parameters(root, folder, header, netlist, levels)
    except BaseException:
        dac_bench.stop_parts(running)
        raise
    usage = dac_bench.wait_parts(folder, running)
    log(", ".join(f"{name} {cpu / 60:.1f} CPU minutes" for name, (cpu, _) in usage.items()))

    # Measure both records on the transistors and on the model
    figures = {}
    for name, codes in RECORDS:
        transistors = transistor_sfdr(folder, name)
        modelled = model.sine_sfdr(folder, parameters, list(codes), dac_post.SINE_SAMPLES, dac_post.SINE_BIN,
                                   f"{name}_model")
        log(f"{name}: transistors {transistors:.3f} dBc, model {modelled:.3f} dBc")
        figures[name] = (transistors, modelled, sfdr_error(modelled, transistors))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{(children.ru_utime + children.ru_stime) / 60:.1f} CPU minutes in all simulations")

    for name, prefix in (("uneven", ""), ("flat", "flat_")):
        transistors, modelled, error = figures[name]
        print(f"{prefix}sfdr_dbc = {transistors:.3f}")
        print(f"{prefix}model_sfdr_dbc = {modelled:.3f}")
        print(f"{prefix}sfdr_error_db = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, OSError) as error:
        print(f"agreement: failed: {error}", file=sys.stderr)
        sys.exit(1)
