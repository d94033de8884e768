"""Run time of every bench and corner of a sign-off run, from its run folders."""

import os
import re
import sys

from .pulses import MeasureError, spice_number

TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def run_time(folder):
    """(simulated us or None, wall seconds, timepoints per us or None) of one run folder.

    The wall time runs from the writing of the deck to the log's last line, and the
    timepoints are the rows that wrdata wrote.
    """
    deck, log = os.path.join(folder, "run.sp"), os.path.join(folder, "run.log")
    try:
        text = open(deck).read()
        wall = os.path.getmtime(log) - os.path.getmtime(deck)
    except OSError as error:
        raise MeasureError(str(error))
    if wall < 0:
        raise MeasureError(f"{folder}: the log is older than the deck")
    tran = TRAN.search(text)
    if not tran:
        return None, wall, None
    simulated = spice_number(tran.group(2)) * 1e6
    wave = os.path.join(folder, "out.txt")
    if not os.path.exists(wave):
        return simulated, wall, None
    points = sum(1 for line in open(wave) if line.strip())
    return simulated, wall, points / simulated


SAMPLE = re.compile(r"^(.*)_sample_\d+$")


def rows(root):
    """One row a bench and corner; mismatch samples of a corner add up into one row."""
    found = {}
    spec = os.path.join(root, "spec")
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for corner in sorted(os.listdir(os.path.join(spec, bench))):
            folder = os.path.join(spec, bench, corner)
            if not os.path.exists(os.path.join(folder, "run.sp")):
                continue
            simulated, wall, rate = run_time(folder)
            sample = SAMPLE.match(corner)
            key = (bench, f"{sample.group(1)} samples" if sample else corner)
            if key in found:
                total, walls, _, count = found[key]
                found[key] = (total, walls + wall, None, count + 1)
            else:
                found[key] = (simulated, wall, rate, 1)
    if not found:
        raise MeasureError(f"{root}: no run folders")
    return [(bench, corner if count == 1 else f"{corner} ({count})", simulated, wall, rate)
            for (bench, corner), (simulated, wall, rate, count) in sorted(found.items())]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.timetable RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        table = rows(argv[1])
    except (MeasureError, OSError) as error:
        print(f"timetable: {error}", file=sys.stderr)
        return 1
    total = 0.0
    for bench, corner, simulated, wall, rate in table:
        total += wall
        us = "" if simulated is None else f"{simulated:.2f}"
        points = "" if rate is None else f"{rate:.0f}"
        print(f"{bench:12s} {corner:16s} {us:>7s} {wall:8.0f} {points:>7s}")
    print(f"{'total':29s} {'':>7s} {total:8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
