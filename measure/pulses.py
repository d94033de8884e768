"""OUT pulses, the deck's hits, and the pairing of the two."""

import math
import re

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)
HIT = re.compile(r"^\s*x\S*\s+(\S+)\s+(\S+)\s+(qtc_hit|qtc_calstep|qtc_strobe)\s+(.*)$", re.IGNORECASE)


class MeasureError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SUFFIX[suffix.lower()] if suffix else value


def read_wave(path):
    """Two columns of time and value, as ngspice's wrdata writes them."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"no waveform: {error}")
    times, values = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise MeasureError(f"{path}:{number}: garbled line")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled line")
        if times and time < times[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise MeasureError(f"{path}: no samples")
    return times, values


def crossings(times, values, level):
    """Rising and falling crossings of a level, linearly interpolated."""
    rises, falls = [], []
    for i in range(1, len(times)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0) == (b < 0):
            continue
        t = times[i - 1] + (times[i] - times[i - 1]) * a / (a - b)
        (rises if b >= 0 else falls).append(t)
    return rises, falls


def pulses(times, values, level):
    """(rise, fall) of each high pulse; fall is None for one still high at the end."""
    rises, falls = crossings(times, values, level)
    if values[0] >= level:
        raise MeasureError("OUT is high when the record starts")
    result = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        result.append((rise, later[0] if later else None))
    return result


def deck_hits(deck_text):
    """(t0, q_pc) of every qtc_hit, qtc_calstep or qtc_strobe instance in the deck, in time order.

    A STROBE edge starts a conversion with no charge, so it is a hit of 0 pC.
    """
    hits = []
    for line in deck_text.split("\n"):
        match = HIT.match(line)
        if not match:
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(4)))
        if match.group(3).lower() == "qtc_strobe":
            if set(params) != {"t0"}:
                raise MeasureError(f"strobe without t0 alone: {line.strip()}")
            hits.append((spice_number(params["t0"]), 0.0))
            continue
        if set(params) != {"q", "t0"}:
            raise MeasureError(f"hit without q and t0: {line.strip()}")
        hits.append((spice_number(params["t0"]), spice_number(params["q"])))
    if not hits:
        raise MeasureError("the deck has no hits")
    return sorted(hits)


def pair(hits, found, window=60e-9):
    """Each hit's (rise, fall), or None, and the pulses that no hit explains."""
    taken = set()
    paired = []
    for t0, _ in hits:
        match = None
        for index, (rise, fall) in enumerate(found):
            if index not in taken and t0 <= rise <= t0 + window:
                match = index
                break
        if match is None:
            paired.append(None)
        else:
            taken.add(match)
            paired.append(found[match])
    spare = [p for index, p in enumerate(found) if index not in taken]
    return paired, spare


def width(pulse):
    if pulse is None:
        raise MeasureError("a hit gave no OUT pulse")
    rise, fall = pulse
    if fall is None:
        raise MeasureError("OUT never fell after a hit")
    return fall - rise


def fit_line(xs, ys):
    """Least-squares slope and intercept."""
    n = len(xs)
    if n < 2:
        raise MeasureError("a line needs two points")
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise MeasureError("all charges are equal")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return value
