"""CPU time of each sign-off run, sampled while CI runs

Run it beside CI; it samples every process once a second and, when stopped (Ctrl-C or SIGTERM) or when the file
given with --until appears, prints each run folder's CPU minutes, the longest first, and the total it saw:

    python3 scripts/cpu_usage.py --root . --out build/cpu_usage.txt &

A process belongs to the run folder (build/signoff/CONFIG/spec/BENCH/RUN) that its working directory or a deck on
its command line lies in, and otherwise to its program's name. A process that ends between two samples loses up to
a second, and one that lives under a second is missed, so the sum is a little below CI's own user and system time.
"""
import argparse
import os
import re
import signal
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
RUN = re.compile(r"build/signoff/([^/]+)/spec/([^/]+)/([^/]+)")


def log(message):
    print(f"cpu_usage: {message}", file=sys.stderr, flush=True)


def owner(pid):
    """The run folder or program that a process works for, or None once it has gone."""
    try:
        arguments = Path(f"/proc/{pid}/cmdline").read_bytes().split(b"\0")
        folder = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    words = [word.decode(errors="replace") for word in arguments if word]
    if not words:
        return None
    for place in [folder] + [word for word in words if word.endswith((".sp", ".spice", ".tcl"))]:
        match = RUN.search(place if place.startswith("/") else os.path.join(folder, place))
        if match:
            return "/".join(match.groups())
    return Path(words[0]).name


def uptime():
    return float(Path("/proc/uptime").read_text().split()[0])


def cpu_seconds(pid):
    """(user and system time, start after boot) of a process in seconds, from /proc/PID/stat."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    fields = text[text.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / TICKS, int(fields[19]) / TICKS


def report(usage, started, out):
    lines = [f"{seconds / 60:8.2f}  {name}" for name, seconds in sorted(usage.items(), key=lambda item: -item[1])]
    total = sum(usage.values())
    lines.append(f"{total / 60:8.2f}  total seen over {(time.monotonic() - started) / 60:.1f} minutes")
    text = "\n".join(lines) + "\n"
    if out:
        Path(out).write_text(text)
    print(text, end="")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="file for the table")
    parser.add_argument("--until", help="stop once this file exists")
    parser.add_argument("--interval", type=float, default=1.0)
    options = parser.parse_args()

    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    signal.signal(signal.SIGINT, lambda *_: stopping.append(True))
    me = os.getpid()
    seen = {}      # pid: (owner, last CPU seconds)
    usage = {}     # owner: CPU seconds of processes that have ended
    started = time.monotonic()
    booted = uptime()
    log("sampling every process")

    # Sample until stopped
    while not stopping and not (options.until and Path(options.until).exists()):
        alive = set()
        for entry in os.listdir("/proc"):
            if not entry.isdigit() or int(entry) == me:
                continue
            pid = int(entry)
            sample = cpu_seconds(pid)
            if sample is None:
                continue
            seconds, start = sample
            if pid in seen and seen[pid][3] != start:
                # Book a process whose number has been taken again
                name, first, last, _ = seen.pop(pid)
                usage[name] = usage.get(name, 0.0) + last - first
            if pid not in seen:
                name = owner(pid)
                if name is None:
                    continue
                # Count a process started before sampling from its first sample only
                seen[pid] = (name, seconds if start < booted else 0.0, seconds, start)
            name, first, _, start = seen[pid]
            seen[pid] = (name, first, seconds, start)
            alive.add(pid)
        # Book the processes that have ended
        for pid in [pid for pid in seen if pid not in alive]:
            name, first, last, _ = seen.pop(pid)
            usage[name] = usage.get(name, 0.0) + last - first
        time.sleep(options.interval)

    # Book the processes still running
    for name, first, last, _ in seen.values():
        usage[name] = usage.get(name, 0.0) + last - first
    report(usage, started, options.out)


if __name__ == "__main__":
    main()
