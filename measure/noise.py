"""Input-referred charge noise of the channel from the noise bench's .noise plots."""

import math
import os

import numpy

from . import raw
from .pulses import MeasureError

# Nets of qtc_integrator's bias filter and its power-up detector and timers. A device on these
# alone, or a sink on Cint with its gate on the filtered bias, belongs to the discharge. The
# split is made from the run's netlist, because the extracted integrator numbers its devices
# afresh.
BIAS_NETS = {"ibn", "nbf", "byb", "pdp", "pdv", "nok", "tba", "tbv", "pwrup", "vdd", "vss"}

# The reset of Cint is every device reached from VSTART or RELEASE without crossing these
# nets, which it shares with the V/I and the discharge.
SHARED_NETS = {"cint", "vdd", "vss", "pbias", "nbf", "ibn", "in", "vmid", "arm", "armb", "vin"}

# Blocks whose noise reaches Cint until the crossing. ARM switches only the V/I's input to
# VMID, so the V/I's own devices, the discharge and their bias keep feeding Cint after it.
# The bias filter also feeds the V/I's sinks, and that path is counted over the width too.
OVER_WIDTH = ("vi", "discharge", "reset", "bias")

# channel instance to block
BLOCKS = {"xlna": "lna", "xlpf": "lpf", "xvref": "vref", "xwc": "wcomp", "xbias": "bias",
          "xdisc": "disc", "xcal": "cal", "xdecap": "decap"}

# substeps of each analysis step, and the window products above which the window's
# kernel is replaced by its mean
SUBSTEPS = 16
KERNEL_MEAN_ABOVE = 4.0

# the sums of device terms must match ngspice's own total to this fraction
TOTAL_TOLERANCE = 0.02


def read_plots(path):
    """Every plot of an ASCII raw file, as (names, columns by name)."""
    plots = []
    for names, table in raw.read_plots(path):
        if numpy.iscomplexobj(table) or len(table) < 2:
            raise MeasureError(f"{path}: a plot that is not a noise spectrum")
        columns = {}
        for index, name in enumerate(names):
            columns.setdefault(name, table[:, index])
        plots.append((names, columns))
    return plots


def kernel(frequency, window):
    """|H|^2 of integration over the window, or 1 for a sample (window 0)."""
    if window == 0:
        return numpy.ones_like(frequency)
    x = math.pi * frequency
    exact = (numpy.sin(x * window) / x) ** 2
    return numpy.where(frequency * window < KERNEL_MEAN_ABOVE, exact, 0.5 / x ** 2)


def integrate(frequencies, density, window):
    """Integral of a one-sided density squared times the window's kernel.

    The density is interpolated on a log-log scale between the analysis points, so
    that the kernel's ripple is resolved without a dense analysis.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise MeasureError("frequencies do not rise")
    fraction = (numpy.arange(SUBSTEPS) + 0.5) / SUBSTEPS
    low, high = frequencies[:-1, None], frequencies[1:, None]
    fine = low * (high / low) ** fraction
    width = fine * numpy.log(high / low) / SUBSTEPS
    floor = 1e-300
    slope = numpy.log((power[1:] + floor) / (power[:-1] + floor))[:, None]
    fine_power = (power[:-1, None] + floor) * numpy.exp(slope * fraction) - floor
    return float(numpy.sum(fine_power * kernel(fine, window) * width))


def device_totals(names):
    """Per-device total vectors, leaving out each device's own generators."""
    devices = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    found = set(devices)
    totals = []
    for name in devices:
        parent = name
        while "_" in parent:
            parent = parent.rsplit("_", 1)[0]
            if parent in found:
                break
        else:
            totals.append(name)
    return list(dict.fromkeys(totals))


def integrator_devices(netlist):
    """Instance name, nets and model of each device of qtc_integrator in a netlist's text."""
    devices, inside = [], False
    for line in netlist.lower().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == "qtc_integrator"
            continue
        if fields[0] == ".ends" or not inside or not fields[0].startswith("x"):
            continue
        words = [field for field in fields[1:] if "=" not in field]
        if any(fields[0] == name for name, nets, model in devices):
            raise MeasureError(f"two devices named {fields[0]} in qtc_integrator")
        if words:
            devices.append((fields[0], words[:-1], words[-1]))
    return devices


def integrator_blocks(netlist):
    """The discharge and reset devices of qtc_integrator, by their nets."""
    devices = integrator_devices(netlist)
    discharge = {name for name, nets, model in devices
                 if (model.startswith("sg13_lv_") and nets[:2] == ["cint", "nbf"])
                 or (nets and set(nets) <= BIAS_NETS)}

    reached, reset = {"vstart", "release"}, set()
    while True:
        found = {name for name, nets, model in devices if name not in reset and reached & set(nets)}
        if not found:
            break
        reset |= found
        for name, nets, model in devices:
            if name in found:
                reached |= set(nets) - SHARED_NETS
    return discharge - reset, reset


def block_of(name, discharge=frozenset(), reset=frozenset()):
    """Block of a device vector, as onoise_n.xdut.xlna.xamp.xmin_p.nsg13_lv_pmos gives lna."""
    path = name[len("onoise_"):]
    parts = path.split(".")
    if len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) < 2:
        return "bench"
    if parts[0] == "xdut":
        parts = parts[1:]
    if parts[0] in ("xwcc", "xbiasc"):
        return "wcomp"
    if parts[0] == "xint":
        if len(parts) > 2 and parts[1] in discharge:
            return "discharge"
        return "reset" if len(parts) > 2 and parts[1] in reset else "vi"
    if parts[0] in BLOCKS:
        return BLOCKS[parts[0]]
    return "buffers" if len(parts) > 2 else "bench"


def constant(columns, name):
    value = float(columns[name][0])
    if not value > 0:
        raise MeasureError(f"{name} is {value}")
    return value


def low_frequency_gain(columns):
    if "inoise_spectrum" not in columns or "onoise_spectrum" not in columns:
        raise MeasureError("a plot without its noise spectra")
    if not columns["inoise_spectrum"][0] > 0:
        raise MeasureError("no gain at the lowest frequency")
    return columns["onoise_spectrum"][0] / columns["inoise_spectrum"][0]


def part_terms(names, columns, split=(frozenset(), frozenset())):
    """Kind of one plot and, per block, its variance in pC^2 at IN."""
    frequencies = columns.get("frequency")
    if frequencies is None:
        raise MeasureError("a plot without frequencies")
    devices = device_totals(names)
    if not devices:
        raise MeasureError("a plot without device terms")

    if "gate_s" in columns and "width_s" in columns:
        kind = "currents"
        scale = 1e12 / low_frequency_gain(columns)
        gate, width = constant(columns, "gate_s"), constant(columns, "width_s")
        windows = {}
        for name in devices:
            windows[name] = width if block_of(name, *split) in OVER_WIDTH else gate
    elif "sample_volts_per_pc" in columns:
        kind = "sampled"
        scale = 1 / constant(columns, "sample_volts_per_pc")
        windows = dict.fromkeys(devices, 0)
    elif "input_volts_per_pc" in columns:
        kind = "comparator"
        scale = 1 / (low_frequency_gain(columns) * constant(columns, "input_volts_per_pc"))
        windows = dict.fromkeys(devices, 0)
    else:
        raise MeasureError("a plot of no known part")

    terms = {}
    check = 0.0
    for name in devices:
        variance = integrate(frequencies, columns[name], windows[name]) * scale ** 2
        block = block_of(name, *split)
        terms[block] = terms.get(block, 0.0) + variance
        check += integrate(frequencies, columns[name], gate if kind == "currents" else 0)
    reference = integrate(frequencies, columns["onoise_spectrum"], gate if kind == "currents" else 0)
    if not abs(check - reference) <= TOTAL_TOLERANCE * reference:
        raise MeasureError(f"{kind}: device terms sum to {check:.4g}, the total is {reference:.4g}")
    return kind, terms


def figures(path):
    """Figures of a run folder's noise record; its netlist (cells.spice) splits the integrator."""
    plots = read_plots(path)
    try:
        split = integrator_blocks(open(os.path.join(os.path.dirname(path), "cells.spice")).read())
    except OSError as error:
        raise MeasureError(f"no netlist beside the noise record: {error}")
    if not all(split):
        raise MeasureError("no discharge or no reset devices in qtc_integrator")
    parts, blocks = {}, {}
    for names, columns in plots:
        kind, terms = part_terms(names, columns, split)
        if kind in parts:
            raise MeasureError(f"two plots of the {kind} part")
        parts[kind] = terms
        for block, variance in terms.items():
            blocks[block] = blocks.get(block, 0.0) + variance
    missing = {"currents", "sampled", "comparator"} - set(parts)
    if missing:
        raise MeasureError(f"no {', '.join(sorted(missing))} part")
    if not any(name.endswith(".nr1") and numpy.any(columns[name] > 0)
               for names, columns in plots for name in device_totals(names)):
        raise MeasureError("no rppd resistor made noise")

    currents = parts["currents"]
    result = {"q_rms_pc": math.sqrt(sum(blocks.values()))}
    result["q_gate_pc"] = math.sqrt(sum(v for b, v in currents.items() if b not in OVER_WIDTH))
    result["q_width_pc"] = math.sqrt(sum(v for b, v in currents.items() if b in OVER_WIDTH))
    result["q_sampled_pc"] = math.sqrt(sum(parts["sampled"].values()))
    result["q_comparator_pc"] = math.sqrt(sum(parts["comparator"].values()))
    for block in sorted(blocks):
        result[f"share_{block}_pc"] = math.sqrt(blocks[block])
    return result


# the noise bench senses the current into Cint with a 1 kOhm transresistance
SENSE_OHMS = 1e3


def current_lines(path, blocks, frequencies=(1e4, 1e6)):
    """Each device of the given blocks in the currents part, with its current into Cint in
    pA/rtHz at the given frequencies, largest at the first frequency first."""
    plots = read_plots(path)
    try:
        netlist = open(os.path.join(os.path.dirname(path), "cells.spice")).read()
    except OSError as error:
        raise MeasureError(f"no netlist beside the noise record: {error}")
    split = integrator_blocks(netlist)
    currents = [(names, columns) for names, columns in plots if "gate_s" in columns]
    if len(currents) != 1:
        raise MeasureError(f"{path}: {len(currents)} plots of currents into Cint, not one")
    names, columns = currents[0]
    grid = columns["frequency"]
    if min(frequencies) < grid[0] or max(frequencies) > grid[-1]:
        raise MeasureError(f"{path}: the frequencies lie outside the analysis")
    lines = []
    for name in device_totals(names):
        block = block_of(name, *split)
        if block in blocks:
            values = [float(numpy.interp(f, grid, columns[name])) / SENSE_OHMS * 1e12 for f in frequencies]
            lines.append((name[len("onoise_"):], block, values))
    if not lines:
        raise MeasureError(f"{path}: no device of {', '.join(blocks)}")
    return sorted(lines, key=lambda line: -line[2][0])
