"""Long records on the channel model, with settings from model bench runs."""

import glob
import json
import os
import re
import sys

import numpy

from . import model, noise
from .pulses import MeasureError, fit_line
from .readout import log_figures

USAGE = """\
python3 -m measure.records rate MODEL_RUN OUT           Poisson hits at a 1 MHz mean
python3 -m measure.records temperature MODEL_RUNS OUT   pedestal and gain against temperature
python3 -m measure.records supply MODEL_RUNS OUT        pedestal and gain against the DC supply
python3 -m measure.records resolution MODEL_RUN NOISE_RUN OUT
"""

SEED = 20261221

# charges of the model's own transfer curve, pC
CURVE_PC = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 35.0, 50.0)
SPACING_NS = 1500.0

RATE_HITS = 4000
RATE_MEAN_NS = 1000.0
RATE_PC = (0.5, 2.0, 10.0, 50.0)
CLEAN_BEFORE_NS = 1000.0
CLEAN_AFTER_NS = 420.0

RESOLUTION_PC = (0.5, 2.0, 50.0)
RESOLUTION_HITS = 2000

# figures of a model bench run that are not settings of the model
NOT_SETTINGS = {"tran_w2_ns", "model_w2_ns", "tran_w50_ns", "model_w50_ns", "tran_cpu_s", "model_cpu_s", "speedup",
                "width_err_pct", "model_pedestal_ns", "model_gain_ns_per_pc", "model_inl_pct"}


def run_figures(folder):
    """Figures that a model bench run printed (its command.log, under signoff's run folder)."""
    path = os.path.join(folder, "command.log")
    try:
        figures = log_figures(open(path).read())
    except OSError as error:
        raise MeasureError(f"no model bench output: {error}")
    if "width_err_pct" not in figures:
        raise MeasureError(f"{path} is not a finished model bench run")
    return figures


def settings_of(figures):
    return {name: value for name, value in figures.items() if name not in NOT_SETTINGS}


def spaced(charges, start_ns=500.0):
    return [(start_ns + index * SPACING_NS, charge) for index, charge in enumerate(charges)]


def isolated(folder, values, charges):
    """Width of each charge alone, hits far apart."""
    events = spaced(charges)
    widths = model.run(folder, "isolated", values, events, events[-1][0] + SPACING_NS)
    return {charge: widths[event] for event, charge in zip(events, charges)}


def transfer(folder, values):
    """Pedestal (ns), gain (ns/pC) and INL (% of full scale) of the model's transfer curve."""
    widths = isolated(folder, values, CURVE_PC)
    ys = [widths[charge] for charge in CURVE_PC]
    gain, pedestal = fit_line(list(CURVE_PC), ys)
    if gain <= 0:
        raise MeasureError("the model's width does not grow with charge")
    residual = max(abs(y - (pedestal + gain * q)) for q, y in zip(CURVE_PC, ys))
    return pedestal, gain, 100 * residual / (ys[-1] - ys[0])


def rate(model_run, out, hits=RATE_HITS):
    """Poisson hits at a 1 MHz mean, each reading against the same charge alone."""
    values = settings_of(run_figures(model_run))
    generator = numpy.random.default_rng(SEED)
    gaps = generator.exponential(RATE_MEAN_NS, hits)
    starts = 500.0 + numpy.cumsum(gaps)
    charges = generator.choice(RATE_PC, hits)

    # Starts on the model's 1 ps grid, so that each hit is found again by its start.
    events = [(round(float(t), 3), float(q)) for t, q in zip(starts, charges)]
    found = model.edges(model.run_text(out, "rate", values, events, events[-1][0] + 2 * SPACING_NS))
    reference = isolated(out, values, RATE_PC)
    pedestal, gain, _ = transfer(out, values)

    # A reading is clean when no other hit came within the second before it or before its ARM.
    times = numpy.array([start for start, _ in events])
    taken, clean, piled = 0, [], []
    pulses = iter(found)
    pulse = next(pulses, None)
    for index, (start, charge) in enumerate(events):
        if pulse is None or not start <= pulse[0] <= start + 60.0:
            continue
        if pulse[1] is None:
            raise MeasureError("OUT never fell in the rate record")
        taken += 1
        error = ((pulse[1] - pulse[0]) - reference[charge]) / gain
        others = numpy.concatenate([times[:index], times[index + 1:]])
        alone = not numpy.any((others > start - CLEAN_BEFORE_NS) & (others < start + CLEAN_AFTER_NS))
        (clean if alone else piled).append(error)
        pulse = next(pulses, None)
    if pulse is not None:
        raise MeasureError("the rate record has an OUT pulse of no hit")
    if not clean:
        raise MeasureError("the rate record has no clean reading")
    clean, piled = numpy.array(clean), numpy.array(piled)
    figures = {
        "hits": hits,
        "taken_pct": 100.0 * taken / hits,
        "clean_pct": 100.0 * len(clean) / taken,
        "clean_error_max_pc": float(numpy.max(numpy.abs(clean))),
        "clean_error_rms_pc": float(numpy.sqrt(numpy.mean(clean ** 2))),
        "piled_error_rms_pc": float(numpy.sqrt(numpy.mean(piled ** 2))) if len(piled) else 0.0,
        "piled_within_0p1_pct": 100.0 * float(numpy.mean(numpy.abs(piled) <= 0.1)) if len(piled) else 100.0,
        "pedestal_ns": pedestal,
        "gain_ns_per_pc": gain,
    }
    return figures


def setting_of(folder, key):
    """The temperature (key temp) or supply (key vdd) of a run, from its header."""
    try:
        header = open(os.path.join(folder, "header.spice")).read()
    except OSError as error:
        raise MeasureError(f"no header in {folder}: {error}")
    match = re.search(r"^\.temp\s+(\S+)" if key == "temp" else r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M)
    if not match:
        raise MeasureError(f"no {key} in {folder}/header.spice")
    return float(match.group(1))


def drift(model_runs, out, key):
    """Pedestal and gain of the model from each run's block figures, and the transistors'
    two-point pedestal and gain from the same runs, against temperature or supply."""
    rows = []
    for folder in model_runs:
        figures = run_figures(folder)
        pedestal, gain, inl = transfer(out, settings_of(figures))
        tran_gain = (figures["tran_w50_ns"] - figures["tran_w2_ns"]) / 48.0
        rows.append({key: setting_of(folder, key), "pedestal_ns": pedestal, "gain_ns_per_pc": gain, "inl_pct": inl,
                     "tran_pedestal_ns": figures["tran_w2_ns"] - 2.0 * tran_gain, "tran_gain_ns_per_pc": tran_gain,
                     "width_err_pct": figures["width_err_pct"]})
    if len({row[key] for row in rows}) < 2:
        raise MeasureError(f"a drift needs runs at two values of {key} or more")
    rows.sort(key=lambda row: row[key])
    low, high = rows[0], rows[-1]
    span = high[key] - low[key]
    unit = "c" if key == "temp" else "v"
    figures = {}
    for view in ("", "tran_"):
        figures[f"{view}pedestal_ns_per_{unit}"] = (high[f"{view}pedestal_ns"] - low[f"{view}pedestal_ns"]) / span
        figures[f"{view}gain_pct_per_{unit}"] = 100 * (high[f"{view}gain_ns_per_pc"] / low[f"{view}gain_ns_per_pc"] - 1) / span
    figures["pedestal_span_ns"] = max(r["pedestal_ns"] for r in rows) - min(r["pedestal_ns"] for r in rows)
    figures["gain_span_pct"] = 100 * (max(r["gain_ns_per_pc"] for r in rows) / min(r["gain_ns_per_pc"] for r in rows) - 1)
    return figures, rows


def noise_of(noise_run):
    """The .noise estimate of a noise bench run folder."""
    return noise.figures(os.path.join(noise_run, "noise.raw"))["q_rms_pc"]


def resolution(model_run, noise_run, out):
    """Readings of isolated hits through the model's own line, with the .noise estimate's charge
    noise added to each as a seeded Gaussian sample."""
    values = settings_of(run_figures(model_run))
    sigma = noise_of(noise_run)
    pedestal, gain, _ = transfer(out, values)
    widths = isolated(out, values, RESOLUTION_PC)
    generator = numpy.random.default_rng(SEED)
    readings = {}
    figures = {"noise_pc": sigma}
    for charge in RESOLUTION_PC:
        samples = (widths[charge] - pedestal) / gain + generator.normal(0.0, sigma, RESOLUTION_HITS)
        readings[charge] = samples
        figures[f"mean_{charge:g}pc"] = float(numpy.mean(samples))
        figures[f"sigma_{charge:g}pc"] = float(numpy.std(samples))
    return figures, readings


def write(out, name, figures, extra=None):
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, name + ".json"), "w") as handle:
        json.dump({"figures": figures, "detail": extra}, handle, indent=1,
                  default=lambda value: value.tolist() if hasattr(value, "tolist") else str(value))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "rate":
            os.makedirs(argv[3], exist_ok=True)
            write(argv[3], "rate", rate(argv[2], argv[3]))
        elif len(argv) == 4 and argv[1] in ("temperature", "supply"):
            runs = sorted(glob.glob(os.path.join(argv[2], "*")))
            os.makedirs(argv[3], exist_ok=True)
            figures, rows = drift([run for run in runs if os.path.isdir(run)], argv[3],
                                  "temp" if argv[1] == "temperature" else "vdd")
            write(argv[3], argv[1], figures, rows)
            for row in rows:
                print(" ".join(f"{key}={value:.5g}" for key, value in row.items()))
        elif len(argv) == 5 and argv[1] == "resolution":
            os.makedirs(argv[4], exist_ok=True)
            figures, readings = resolution(argv[2], argv[3], argv[4])
            write(argv[4], "resolution", figures, {f"{q:g}": r for q, r in readings.items()})
        else:
            print(USAGE.strip(), file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
