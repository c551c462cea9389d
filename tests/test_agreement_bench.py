"""Known answers for the agreement bench's transistor SFDR and error figure"""
import math
import os
from pathlib import Path

import numpy as np
import pytest

from sulvane import agreement_bench, dac_post, model
from sulvane.waveform import WaveformError

PERIOD = 1e-9
FIRST_EDGE = 0.52e-9
SWITCH_DELAY = 0.4e-9
STEP = 5e-12
CYCLES = 88
AMPLITUDE = 0.2
SPUR_BIN = 5
UNIT = 31.37e-6


def hold_gain(signal_bin):
    """Gain of a hold over one period, seen in a record of 32 points a period."""
    points = dac_post.OVERSAMPLING * dac_post.SINE_SAMPLES
    return math.sin(math.pi * signal_bin / dac_post.SINE_SAMPLES) / (
        dac_post.OVERSAMPLING * math.sin(math.pi * signal_bin / points))


def write_record(folder, name, spur, latency=dac_post.LATENCY):
    """A held sine at bin 31 with a spur of the given relative size at bin 5, played at the given latency."""
    print(f"writing {name} with a spur of {spur:g} at latency {latency}")
    time = (np.arange(round(CYCLES * PERIOD / STEP)) + 0.5) * STEP
    clock = np.where((time >= FIRST_EDGE) & ((time - FIRST_EDGE) % PERIOD < PERIOD / 2), 1.2, 0.0)
    cycle = np.floor((time - FIRST_EDGE - SWITCH_DELAY) / PERIOD).astype(int) - (latency - 1)
    sample = cycle - dac_post.SINE_START
    phase = 2 * np.pi * sample / dac_post.SINE_SAMPLES
    output = AMPLITUDE * (np.sin(dac_post.SINE_BIN * phase) + spur * np.sin(SPUR_BIN * phase))
    output[sample < 0] = 0.0
    np.savetxt(folder / f"{name}.txt", np.column_stack([time, output]))
    np.savetxt(folder / f"{name}_clock.txt", np.column_stack([time, clock]))


def expected_sfdr(spur):
    return 20 * math.log10(hold_gain(dac_post.SINE_BIN) / (spur * hold_gain(SPUR_BIN)))


@pytest.mark.parametrize("spur", [0.01, 0.02])
def test_transistor_sfdr_reads_a_known_spur(tmp_path, spur):
    write_record(tmp_path, "uneven", spur)
    assert agreement_bench.transistor_sfdr(tmp_path, "uneven") == pytest.approx(expected_sfdr(spur), abs=0.05)


def test_a_record_at_the_wrong_latency_fails(tmp_path):
    write_record(tmp_path, "flat", 0.01, latency=dac_post.LATENCY + 1)
    with pytest.raises(WaveformError, match="latency 6 cycles"):
        agreement_bench.transistor_sfdr(tmp_path, "flat")


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(OSError):
        agreement_bench.transistor_sfdr(tmp_path, "flat")
    write_record(tmp_path, "flat", 0.01)
    with open(tmp_path / "flat.txt", "a") as stream:
        stream.write("1e-7 nan-ish\n")
    with pytest.raises(WaveformError, match="not a number row"):
        agreement_bench.transistor_sfdr(tmp_path, "flat")


@pytest.mark.parametrize("model, transistors", [(40.0, 43.5), (43.5, 40.0)])
def test_the_error_is_the_absolute_difference(model, transistors):
    assert agreement_bench.sfdr_error(model, transistors) == pytest.approx(3.5)


@pytest.mark.parametrize("model, transistors", [(float("nan"), 42.0), (42.0, float("inf"))])
def test_an_sfdr_that_is_not_finite_fails(model, transistors):
    with pytest.raises(WaveformError):
        agreement_bench.sfdr_error(model, transistors)


def test_both_records_play_the_dac_bench_sine_at_their_own_codes():
    decks = agreement_bench.decks(Path.cwd(), "* header", "cells.spice")
    assert set(decks) == {"uneven", "flat"}
    for name, text in decks.items():
        assert "build/vvp/dac_sine.vvp" in text and "margins.txt" not in text
        assert f"wrdata {name}.txt v(outp)-v(outn)" in text
    # T8 sits at code 1 in the uneven record, so its first pin is high and the other three low
    pins = [word for line in decks["uneven"].splitlines() if line.startswith("+ trim_") for word in line.split()[1:]]
    assert len(pins) == 68
    assert pins[28:32] == ["trim_high", "trim_low", "trim_low", "trim_low"]
    assert pins[:4] == ["trim_high"] * 4
    assert len(agreement_bench.UNEVEN) == 17 and len(set(agreement_bench.UNEVEN)) > 2


def delayed_by_code(step):
    """Model parameters in which every group's instants move by step a code, and no cell differs otherwise."""
    table = np.tile(0.6e-9 + step * (np.arange(16) - 8), (17, 1))
    units = [16] * 15 + [1, 2, 4, 8, 16]
    return model.Parameters(rise=table, fall=table.copy(), currents=UNIT * np.array(units, float),
                            capacitance=1040e-15, flip_thermometer=0.0, flip_binary=0.0)


def test_the_uneven_codes_part_a_model_with_delays_from_one_without(tmp_path):
    print("playing the uneven codes on the model at 2.2 ps a code and with no delay")
    delayed = model.sine_sfdr(tmp_path, delayed_by_code(2.2e-12), agreement_bench.UNEVEN, dac_post.SINE_SAMPLES,
                              dac_post.SINE_BIN, "delayed")
    plain = model.sine_sfdr(tmp_path, delayed_by_code(0.0), agreement_bench.UNEVEN, dac_post.SINE_SAMPLES,
                            dac_post.SINE_BIN, "plain")
    assert 40.0 < delayed < 45.0
    assert plain - delayed > 3.0



def test_a_failed_block_simulation_stops_both_records(tmp_path, monkeypatch):
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text("#!/bin/sh\nexec sleep 60\n")
    (tool / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}{os.pathsep}{os.environ['PATH']}")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_DVDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    (tmp_path / "header.spice").write_text("* header\n")

    # Keep the records' processes, then fail the block simulations
    processes = []
    start_parts = agreement_bench.dac_bench.start_parts

    def recording(folder, decks):
        running = start_parts(folder, decks)
        processes.extend(entry[1] for entry in running.values())
        return running

    def failing(*arguments):
        raise WaveformError("ngspice failed on sweep.sp")

    monkeypatch.setattr(agreement_bench.dac_bench, "start_parts", recording)
    monkeypatch.setattr(agreement_bench, "model_parameters", failing)
    with pytest.raises(WaveformError, match="sweep.sp"):
        agreement_bench.main()
    assert len(processes) == 2
    assert all(process.returncode is not None for process in processes)
