"""Known answers for the calibration search's lead test"""
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TIMES = ROOT / "tests" / "cases" / "search_times.txt"
SOURCES = [ROOT / "benches" / "calibration_search.sv", ROOT / "rtl" / "sulvane_calibration.sv"]


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("search") / "calibration_search.vvp"
    print(f"compiling {path.name}")
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(source) for source in SOURCES], check=True,
                   capture_output=True, text=True)
    return path


def run_search(program, folder, flips):
    codes = folder / "codes.txt"
    arguments = ["vvp", "-n", str(program), f"+times={TIMES}", f"+codes={codes}"]
    arguments += [f"+flip_{name}={value}" for name, value in flips.items()]
    print(f"searching with {flips}")
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    return done, codes


def expected_codes(flips):
    """The last code at which the group's time less MSB0's is still below its flip point.

    MSB0's row in the table is flat, so moving its code leaves every decision as it was.
    """
    table = np.loadtxt(TIMES)
    times = np.zeros((17, 16))
    times[table[:, 0].astype(int), table[:, 1].astype(int)] = table[:, 2]
    result = []
    for group in range(16):
        flip = flips["thermometer"] if group < 15 else flips["binary"]
        lead = np.nonzero(times[group] - times[16, 0] < flip)[0]
        result.append(int(lead.max()))
    return result


@pytest.mark.parametrize("flips", [{"thermometer": 2.5, "binary": -1.5}, {"thermometer": -2.5, "binary": 1.5}])
def test_search_ends_at_the_last_lead_below_each_flip_point(program, tmp_path, flips):
    done, codes = run_search(program, tmp_path, flips)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "cal_error 0" in done.stdout
    found = np.loadtxt(codes, dtype=int)
    assert found[:16, 1].tolist() == expected_codes(flips)


def test_a_reversed_flip_point_gives_other_codes():
    flips = {"thermometer": 2.5, "binary": -1.5}
    reversed_flips = {name: -value for name, value in flips.items()}
    assert expected_codes(flips) != expected_codes(reversed_flips)


def test_search_without_flip_points_fails(program, tmp_path):
    done, codes = run_search(program, tmp_path, {"thermometer": 1.0})
    assert done.returncode != 0 or "FATAL" in done.stdout.upper()
    assert not codes.exists()
