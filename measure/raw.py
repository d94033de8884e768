"""Plots of ngspice's ASCII raw files."""

import re

import numpy

from .pulses import MeasureError


def read_plots(path):
    """Every plot of an ASCII raw file, as (variable names, table of points by variables).
    A complex plot gives a complex table."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"no simulation record: {error}")
    chunks = re.split(r"^Title:", text, flags=re.MULTILINE)[1:]
    if not chunks:
        raise MeasureError(f"{path}: not an ASCII raw file")
    return [read_plot(path, chunk.split("\n")) for chunk in chunks]


def read_plot(path, lines):
    def header(key):
        found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(key + ":")]
        if len(found) != 1:
            raise MeasureError(f"{path}: garbled header ({key!r} {len(found)} times in a plot)")
        return found[0]

    is_complex = "complex" in header("Flags")
    try:
        count, points = int(header("No. Variables")), int(header("No. Points"))
        start, values_at = lines.index("Variables:") + 1, lines.index("Values:") + 1
    except ValueError:
        raise MeasureError(f"{path}: garbled header")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])

    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        parts = fields[-1].split(",")
        try:
            numbers.append(complex(float(parts[0]), float(parts[1])) if is_complex else float(parts[0]))
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: garbled value line {line!r}")
    if len(numbers) != count * points or points < 1:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    table = numpy.array(numbers).reshape(points, count)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    return names, table
