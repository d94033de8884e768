"""Figures of one bench run from its deck, log and OUT record."""

import os
import re
import sys

from . import benches, noise
from .pulses import MeasureError, deck_hits, finite, pair, pulses, read_wave

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
POWER_PINS = ("p_vsup", "p_vmid", "p_vth", "p_iref")


def log_figures(text):
    """name = number lines that ngspice printed (meas results and echoes)."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def extra(bench, figures, logged, hits, paired):
    if bench == "power":
        missing = [name for name in POWER_PINS if name not in logged]
        if missing:
            raise MeasureError(f"the log has no {', '.join(missing)}")
        figures["total_mw"] = 1e3 * sum(abs(logged[name]) for name in POWER_PINS)
    if bench == "pileup":
        if "ready_w" not in logged:
            raise MeasureError("the log has no ready_w")
        slope = figures["ns_per_pc"] * 1e-9
        reference = paired[benches.first_of(hits, 2.0)]
        figures["ready_dq_pc"] = abs(logged["ready_w"] - (reference[1] - reference[0])) / slope


def conversions(folder, vdd, deck_name="run.sp", wave_name="out.txt"):
    """The deck's hits, each hit's OUT pulse or None, and the pulses no hit explains."""
    try:
        deck = open(os.path.join(folder, deck_name)).read()
    except OSError as error:
        raise MeasureError(str(error))
    hits = deck_hits(deck)
    times, values = read_wave(os.path.join(folder, wave_name))
    paired, spare = pair(hits, pulses(times, values, vdd / 2))
    return hits, paired, spare


def run(bench, folder, vdd):
    if bench == "noise":
        figures = noise.figures(os.path.join(folder, "noise.raw"))
        return {name: finite(name, value) for name, value in figures.items()}
    if bench not in benches.BENCHES:
        raise MeasureError(f"no bench {bench}")
    try:
        log = open(os.path.join(folder, "run.log")).read()
    except OSError as error:
        raise MeasureError(str(error))
    hits, paired, spare = conversions(folder, vdd)
    figures = benches.BENCHES[bench](hits, paired, spare)
    extra(bench, figures, log_figures(log), hits, paired)
    return {name: finite(name, value) for name, value in figures.items()}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure BENCH", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = run(argv[1], folder, vdd)
    except (KeyError, ValueError) as error:
        print(f"measure: missing or bad setting {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"measure: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

