"""DAC bench: the macro converting a ramp and a sine, in three simulations"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import dac_post
from .waveform import WaveformError

# Each part is the whole macro with its front end, started from its own operating point, so the parts run side by
# side and none holds the whole record.
PARTS = (("ramp_low", 159e-9), ("ramp_high", 144e-9), ("sine", 88e-9))   # part, stop time
MID_CODES = (8,) * 17     # trim codes of T1 to T15, B and MSB0

MARGIN_STOP = 27e-9
CELLS = [cell for cell, _ in dac_post.CELLS]
GROUP_CLOCKS = " ".join(f"v(xdac.clock_{group})" for group in dac_post.GROUPS)
CELL_PATHS = [f"xdac.xgroup_b.xcell{cell[1:]}" if group == "b" else f"xdac.xgroup_{group}.xcell"
              for cell, group in dac_post.CELLS]
DATA_INPUTS = " ".join(f"v({path}.data_delayed)" for path in CELL_PATHS)
DRIVERS = " ".join(f"v(xdac.{cell}_p) v(xdac.{cell}_n)" for cell in CELLS)
DRIVER_DIFFERENCES = " ".join(f"v(xdac.{cell}_p)-v(xdac.{cell}_n)" for cell in CELLS)
COMMONS = " ".join(f"v(xdac.xarray.{cell}_common)" for cell in CELLS)
FAILED = re.compile(r"(?im)^.*\b(error|timestep too small)\b.*$")


def log(message):
    print(f"dac: {message}", file=sys.stderr, flush=True)


def trim_sources(part):
    """Trim code 0, then 15 while every cell toggles, then 8, in the low ramp; 8 throughout elsewhere.

    Each code changes 0.7 ns after a clk edge, after every group clock's rising edge and before the next.
    """
    if part == "ramp_low":
        return "\n".join([
            "vtrim_low trim_low 0 pwl(0 0 15.25n 0 15.35n {dvdd} 26.25n {dvdd} 26.35n 0)",
            "vtrim_high trim_high 0 pwl(0 0 15.25n 0 15.35n {dvdd})"])
    return "vtrim_low trim_low 0 dc 0\nvtrim_high trim_high 0 dc {dvdd}"


def trim_pins(codes):
    """The macro's 68 trim pins, four bits a group from the least significant, as deck continuation lines."""
    if len(codes) != len(MID_CODES) or any(not 0 <= int(code) <= 15 or int(code) != code for code in codes):
        raise WaveformError(f"expected {len(MID_CODES)} trim codes from 0 to 15, got {list(codes)}")
    nets = ["trim_high" if int(code) >> bit & 1 else "trim_low" for code in codes for bit in range(4)]
    return "\n".join("+ " + " ".join(nets[index:index + 12]) for index in range(0, len(nets), 12))


def control(part, stop, name=None):
    name = name or part
    lines = [
        ".control",
        "* Restore ngspice's usual trtol of 7, which it lowers to 1 whenever a deck holds XSPICE devices. On a",
        "* sine-only run at typical this cut the CPU time by 38% and moved the SFDR by 0.09 dB against trtol 1.",
        "set xtrtol=7",
        "save v(outp) v(outn) v(clk)"]
    if part == "ramp_low":
        # Pause after the toggling cycles and write the cell timing, so these files hold 27 ns and not the whole run
        lines += [
            f"save {GROUP_CLOCKS} {DATA_INPUTS} {DRIVERS} {COMMONS}",
            f"stop when time > {MARGIN_STOP:.4g}",
            f"tran 20p {stop:.4g}",
            f"wrdata margins.txt {GROUP_CLOCKS} {DATA_INPUTS} {DRIVER_DIFFERENCES}",
            f"wrdata commons.txt {COMMONS}",
            "delete all",
            "resume"]
    else:
        lines.append(f"tran 20p {stop:.4g}")
    lines += [
        f"wrdata {name}.txt v(outp)-v(outn)",
        f"wrdata {name}_clock.txt v(clk)",
        "rusage time",
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


def deck(root, header, netlist, part, stop, codes=MID_CODES, name=None):
    """A part of the record at the given trim codes, writing its files under name (the part's own by default)."""
    body = (root / "benches" / "dac_macro.sp").read_text().replace("$ROOT", str(root)).replace("$PART", part)
    body = body.replace("$TRIM_PINS", trim_pins(codes))
    title = (name or part).replace("_", " ")
    return "\n".join([f"* Sulvane dac bench, {title}", header, f".include {netlist}", body,
                      "* Trim codes", trim_sources(part), control(part, stop, name)])


def start_parts(folder, decks):
    """Start every deck at once; return {pid: (part, process, log stream, start instant)} for wait_parts."""
    started = time.monotonic()
    running = {}
    for part, text in decks.items():
        (folder / f"{part}.sp").write_text(text)
        stream = open(folder / f"{part}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", f"{part}.sp"], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        running[process.pid] = (part, process, stream, started)
        log(f"started {part}")
    return running


def stop_parts(running):
    """Kill the parts still running, after a failure elsewhere."""
    for part, process, stream, _ in running.values():
        if process.poll() is None:
            process.kill()
            process.wait()
            log(f"stopped {part}")
        stream.close()
    running.clear()


def run_parts(folder, decks):
    """Start every deck at once and wait for all; return {part: (CPU seconds, wall seconds)}."""
    return wait_parts(folder, start_parts(folder, decks))


def wait_parts(folder, running):
    """Wait for every part that start_parts began; return {part: (CPU seconds, wall seconds)}.

    Any other child process of this one must have ended before this is called, since it waits for any child.
    """
    usage, failures = {}, []
    while running:
        pid, status, resources = os.wait4(-1, 0)
        if pid not in running:
            continue
        part, process, stream, started = running.pop(pid)
        stream.close()
        process.returncode = os.waitstatus_to_exitcode(status)
        usage[part] = (resources.ru_utime + resources.ru_stime, time.monotonic() - started)
        log(f"{part} ended after {usage[part][0]:.0f} CPU s, {usage[part][1]:.0f} s from the start")
        # A singular-matrix warning that gmin stepping recovers from is not a failure; an error or a stalled step is
        text = (folder / f"{part}.log").read_text()
        failed = FAILED.search(text)
        if process.returncode != 0 or failed:
            failures.append(f"{part}: {failed[0].strip() if failed else f'exit {process.returncode}'}")
    if failures:
        raise WaveformError("ngspice failed on " + "; ".join(failures))
    return usage


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    # Simulate the three parts side by side
    decks = {part: deck(root, header, netlist, part, stop) for part, stop in PARTS}
    usage = run_parts(folder, decks)
    log("longest part " + max(usage, key=lambda part: usage[part][0]) +
        f", {max(cpu for cpu, _ in usage.values()) / 60:.1f} CPU minutes; all parts "
        f"{sum(cpu for cpu, _ in usage.values()) / 60:.1f} CPU minutes")

    # Measure the record
    os.environ["SIGNOFF_DIR"] = str(folder)
    dac_post.main()


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, OSError) as error:
        print(f"dac: failed: {error}", file=sys.stderr)
        sys.exit(1)
