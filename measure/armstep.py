"""The current step at ARM over mismatch samples, from make mismatch's armstep runs.

python3 -m measure.armstep FOLDER prints each corner's spread and, last, the worst sample as
"worst = CORNER SEED SAMPLE", from FOLDER/CORNER/seedN/spec/values.csv.
"""

import csv
import math
import os
import re
import sys

from .pulses import MeasureError

ROW = "arm_step"
WHERE = re.compile(r"(\w+) sample (\d+)$")
SEED = re.compile(r"seed(\d+)$")


def samples(path, seed):
    """(corner, seed, sample, step in uA) of each arm_step value in one values.csv. signoff
    numbers a draw's samples from seed times 10,000, and sample is the place in the draw (from
    1), which is what --samples takes."""
    found = []
    try:
        rows = list(csv.DictReader(open(path)))
    except OSError as error:
        raise MeasureError(f"no values in {path}: {error}")
    for row in rows:
        if row.get("row") != ROW:
            continue
        match = WHERE.match(row.get("where") or "")
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            value = math.nan
        if not match or not math.isfinite(value) or row.get("unit") != "uA":
            raise MeasureError(f"{path}: an arm_step line that does not read: {row}")
        found.append((match.group(1), seed, int(match.group(2)), value))
    if not found:
        raise MeasureError(f"{path}: no arm_step values")
    numbers = sorted({number for _, _, number, _ in found})
    return [(corner, seed, numbers.index(number) + 1, value) for corner, seed, number, value in found]


def gather(folder):
    """Every sample under FOLDER/CORNER/seedN."""
    found = []
    corners = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    for corner in corners:
        for name in sorted(os.listdir(os.path.join(folder, corner))):
            match = SEED.match(name)
            if match:
                path = os.path.join(folder, corner, name, "spec", "values.csv")
                found += samples(path, int(match.group(1)))
    if not found:
        raise MeasureError(f"no armstep runs under {folder}")
    return found


def worst(found):
    """The sample with the largest step either way."""
    return max(found, key=lambda item: abs(item[3]))


def summary(found):
    lines = []
    for corner in sorted({item[0] for item in found}):
        values = [item[3] for item in found if item[0] == corner]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) if len(values) > 1 else 0.0
        lines.append(f"{corner}: {len(values)} samples, step {min(values):.3f} to {max(values):.3f} uA, "
                     f"mean {mean:.3f}, sigma {sigma:.3f}, 3 sigma {3 * sigma:.3f}")
    corner, seed, sample, value = worst(found)
    lines.append(f"worst = {corner} {seed} {sample} ({value:.3f} uA)")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.armstep FOLDER", file=sys.stderr)
        return 2
    try:
        print("\n".join(summary(gather(argv[1]))))
    except MeasureError as error:
        print(f"armstep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
