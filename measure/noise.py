"""Input-referred charge noise over a window, from an ngspice .noise raw file."""

import math

from .pulses import MeasureError

# width of a 2 pC hit at its longest (the timing plan's 600 ns)
WINDOW = 600e-9


def read_raw(path):
    """Names and columns of an ASCII raw file of one real plot."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"no noise record: {error}")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ASCII raw file")
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"{path}: garbled value line {line!r}")
    if len(numbers) != count * points or points < 2:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} x {points}")
    columns = {name: numbers[index::count] for index, name in enumerate(names)}
    return names, columns


def window_kernel(frequency, window):
    """|H|^2 of integration over the window; the sine's mean above 2/T."""
    x = math.pi * frequency
    if frequency * window < 2:
        return (math.sin(x * window) / x) ** 2
    return 0.5 / x ** 2


def integrate(frequencies, density, window):
    """Integral of a one-sided V/rtHz density squared times the window kernel."""
    total = 0.0
    for i in range(1, len(frequencies)):
        f0, f1 = frequencies[i - 1], frequencies[i]
        if f1 <= f0:
            raise MeasureError("frequencies do not rise")
        y0 = density[i - 1] ** 2 * window_kernel(f0, window)
        y1 = density[i] ** 2 * window_kernel(f1, window)
        total += 0.5 * (y0 + y1) * (f1 - f0)
    return total


def block_of(name):
    """lna from onoise_n.xlna.xm1.nsg13_lv_nmos; bench for the bench's own parts."""
    path = name[len("onoise_"):]
    if path.startswith("n."):
        path = path[2:]
    parts = path.split(".")
    if len(parts) > 1 and parts[0].startswith("x"):
        return parts[0][1:]
    return "bench"


def device_totals(names):
    """Per-device total vectors, leaving out each device's own generators."""
    devices = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    return [n for n in devices if not any(n != m and n.startswith(m + "_") for m in devices)]


def figures(path, window=WINDOW):
    names, columns = read_raw(path)
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in columns:
            raise MeasureError(f"{path}: no {needed}")
    frequencies = columns["frequency"]
    if columns["inoise_spectrum"][0] <= 0:
        raise MeasureError("no gain at the lowest frequency")
    gain = columns["onoise_spectrum"][0] / columns["inoise_spectrum"][0]
    total = integrate(frequencies, columns["onoise_spectrum"], window)
    shares = {}
    for name in device_totals(names):
        block = block_of(name)
        shares[block] = shares.get(block, 0.0) + integrate(frequencies, columns[name], window)
    result = {"q_rms_pc": math.sqrt(total) / gain * 1e12}
    for block in sorted(shares):
        result[f"share_{block}_pc"] = math.sqrt(shares[block]) / gain * 1e12
    return result
