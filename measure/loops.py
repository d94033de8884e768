"""Return ratios of broken loops and their phase margins."""

import re

import numpy

from . import raw
from .pulses import MeasureError


def read_raw(path):
    """(variable names in lower case, table) of the one plot of an ASCII raw file."""
    plots = raw.read_plots(path)
    if len(plots) != 1:
        raise MeasureError(f"{path}: {len(plots)} plots, not one")
    names, table = plots[0]
    return [name.lower() for name in names], table


def read_ac(path, wanted):
    """Frequency and the wanted complex vectors of an .ac run."""
    names, table = read_raw(path)
    if not numpy.iscomplexobj(table) or names[0] != "frequency" or len(table) < 2:
        raise MeasureError(f"{path}: not an AC record")
    frequency = table[:, 0].real
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    vectors = {}
    for name in wanted:
        if name.lower() not in names:
            raise MeasureError(f"{path}: no vector {name}")
        vectors[name] = table[:, names.index(name.lower())]
    return frequency, vectors


def read_points(path):
    """Node voltages, by node name in lower case, at each point of an operating point or DC sweep."""
    names, table = read_raw(path)
    if numpy.iscomplexobj(table):
        raise MeasureError(f"{path}: not an operating point")
    nodes = [(i, match[1]) for i, match in enumerate(re.fullmatch(r"v\((.+)\)", name) for name in names) if match]
    if not nodes:
        raise MeasureError(f"{path}: no node voltages")
    return [{node: float(row[i]) for i, node in nodes} for row in table]


def read_op(path):
    """Node voltages of an operating point, by node name in lower case."""
    points = read_points(path)
    if len(points) != 1:
        raise MeasureError(f"{path}: {len(points)} points, not an operating point")
    return points[0]


def return_ratio(voltage_drive, voltage_load, current):
    """Loop gain at a break from Middlebrook's two injections.

    Both runs use one probe: a voltage source from the driving side of the break to its
    loaded side, and a current source into the driving side. voltage_drive and
    voltage_load are the two sides' voltages with 1 V in the voltage source; current is
    the current through it, driving side to loaded side, with 1 A in the current source.
    A negative-feedback loop gives a positive ratio at DC.
    """
    voltage_drive, voltage_load, current = (numpy.asarray(x, dtype=complex)
                                            for x in (voltage_drive, voltage_load, current))
    if not voltage_drive.shape == voltage_load.shape == current.shape:
        raise MeasureError("the injection runs differ in length")
    if numpy.any(voltage_load == 0) or numpy.any(current == 0):
        raise MeasureError("a probe side carries no signal, so the loop is not broken there")
    by_voltage = -voltage_drive / voltage_load
    by_current = (1 - current) / current
    return (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


MAX_STEP_DEG = 45


def margin(frequency, ratio):
    """(phase margin in deg, crossover in Hz, DC gain in dB) of a loop gain.

    The phase is unwrapped from the lowest frequency, which must see negative feedback
    (a positive real part) and more than 0 dB. Where the gain crosses 0 dB more than
    once, the least margin is taken. A phase lead past 0 deg counts against the margin
    too, because -1 is then approached from the other side.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    ratio = numpy.asarray(ratio, dtype=complex)
    if frequency.shape != ratio.shape or len(frequency) < 2:
        raise MeasureError("frequency and loop gain differ in length")
    if not (numpy.all(numpy.isfinite(ratio)) and numpy.all(numpy.diff(frequency) > 0)):
        raise MeasureError("loop gain not finite, or frequency not rising")

    first = ratio[0]
    if first.real <= 0:
        raise MeasureError(f"positive feedback: the loop gain at {frequency[0]:g} Hz is "
                           f"{abs(first):.3g} at {numpy.degrees(numpy.angle(first)):.1f} deg")
    gain_db = 20 * numpy.log10(numpy.abs(ratio))
    if gain_db[0] <= 0:
        raise MeasureError(f"the loop gain is {gain_db[0]:.1f} dB at {frequency[0]:g} Hz, so it has no crossover")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(ratio)))

    above = gain_db > 0
    crossings = numpy.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise MeasureError(f"the loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    # Unwrapping takes the shorter way round, so a step this large may have gone the other.
    steps = numpy.abs(numpy.diff(phase[:crossings[-1] + 2]))
    if numpy.max(steps) > MAX_STEP_DEG:
        i = int(numpy.argmax(steps))
        raise MeasureError(f"the phase moves {steps[i]:.0f} deg between {frequency[i]:g} and "
                           f"{frequency[i + 1]:g} Hz, too fast for the sweep")
    found = []
    for i in crossings:
        share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        crossover = frequency[i] * (frequency[i + 1] / frequency[i]) ** share
        at = phase[i] + share * (phase[i + 1] - phase[i])
        found.append((180 - abs(at), crossover))
    worst, crossover = min(found)
    return worst, crossover, gain_db[0]


def gain_margin(frequency, ratio):
    """(gain margin in dB, frequency of the peak) of a loop whose gain stays below 0 dB at
    every frequency, so that it cannot encircle -1 whatever its sign."""
    frequency = numpy.asarray(frequency, dtype=float)
    ratio = numpy.asarray(ratio, dtype=complex)
    if frequency.shape != ratio.shape or len(frequency) < 2 or not numpy.all(numpy.isfinite(ratio)):
        raise MeasureError("frequency and loop gain differ in length, or the gain is not finite")
    peak = int(numpy.argmax(numpy.abs(ratio)))
    gain_db = 20 * numpy.log10(abs(ratio[peak]))
    if gain_db >= 0:
        raise MeasureError(f"the loop gain reaches {gain_db:.1f} dB at {frequency[peak]:g} Hz")
    return -gain_db, frequency[peak]


NAME = re.compile(r"^[a-z]\w*$")


def figure_lines(results):
    """name = number lines of each loop's margin and crossover, and the least margin."""
    lines = []
    for name, (degrees, crossover, _) in results.items():
        if not NAME.match(name):
            raise MeasureError(f"bad loop name {name!r}")
        lines += [f"{name}_pm_deg = {degrees:.2f}", f"{name}_fc_mhz = {crossover / 1e6:.4g}"]
    if not results:
        raise MeasureError("no loop was measured")
    lines.append(f"pm_min_deg = {min(degrees for degrees, _, _ in results.values()):.2f}")
    return lines
