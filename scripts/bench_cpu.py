"""CPU seconds of each sign-off bench, sampled from /proc while signoff runs."""

import argparse
import csv
import os
import sys
import time
from pathlib import Path

INTERVAL = 0.2  # s between samples; a process loses at most this much of its CPU time


def stat_times(text):
    """(start time, user plus system ticks) from the text of /proc/PID/stat."""
    close = text.rfind(")")
    if close < 0:
        raise ValueError("no command field in the stat line")
    fields = text[close + 2:].split()
    if len(fields) < 20:
        raise ValueError("stat line too short")
    return int(fields[19]), int(fields[11]) + int(fields[12])


def environment_value(blob, name):
    """The value of name in the NUL-separated text of /proc/PID/environ, or None."""
    key = name.encode() + b"="
    for entry in blob.split(b"\0"):
        if entry.startswith(key):
            return entry[len(key):].decode(errors="replace")
    return None


def bench_of(folder, runs):
    """The sign-off item that a working folder belongs to, or None outside the runs folder.

    A run of a bench is runs/CONFIG/spec/BENCH/RUN, so it counts as CONFIG BENCH; any other
    folder below runs counts as its first two levels.
    """
    try:
        parts = Path(folder).resolve().relative_to(Path(runs).resolve()).parts
    except ValueError:
        return None
    if len(parts) >= 3 and parts[1] == "spec":
        return f"{parts[0]} {parts[2]}"
    return " ".join(parts[:2]) if parts else None


def item_of(folder, runs):
    """The item of the process whose /proc folder this is, by SIGNOFF_DIR or its working folder."""
    found = environment_value(Path(folder, "environ").read_bytes(), "SIGNOFF_DIR")
    item = bench_of(found, runs) if found else None
    return item if item is not None else bench_of(os.readlink(Path(folder, "cwd")), runs)


def sample(runs, proc="/proc", known=None):
    """{(pid, start): (item, ticks)} of every process that works below runs.

    known caches the item of each (pid, start), None for a process outside the runs.
    """
    known = {} if known is None else known
    found = {}
    for entry in os.scandir(proc):
        if not entry.name.isdigit():
            continue
        try:
            start, ticks = stat_times(Path(entry.path, "stat").read_text())
            key = (int(entry.name), start)
            if key not in known:
                known[key] = item_of(entry.path, runs)
        except (OSError, ValueError):
            continue
        if known[key] is not None:
            found[key] = (known[key], ticks)
    return found


def totals(latest, tick):
    """CPU seconds by item from the latest sample of each process."""
    result = {}
    for item, ticks in latest.values():
        result[item] = result.get(item, 0.0) + ticks / tick
    return result


def write_table(path, seconds):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["item", "cpu_s"])
        for item, value in sorted(seconds.items(), key=lambda pair: -pair[1]):
            writer.writerow([item, f"{value:.1f}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff", help="signoff's runs folder")
    parser.add_argument("--out", default="build/bench_cpu.csv")
    parser.add_argument("--stop", default="build/bench_cpu.stop", help="sampling ends once this file exists")
    args = parser.parse_args()
    tick = os.sysconf("SC_CLK_TCK")
    latest = {}
    known = {}
    stop = Path(args.stop)
    while not stop.exists():
        latest.update(sample(args.runs, known=known))
        time.sleep(INTERVAL)
    latest.update(sample(args.runs, known=known))
    seconds = totals(latest, tick)
    write_table(args.out, seconds)
    for item, value in sorted(seconds.items(), key=lambda pair: -pair[1]):
        print(f"{item:40s} {value:8.1f} CPU-s")
    print(f"{'all sampled':40s} {sum(seconds.values()):8.1f} CPU-s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
