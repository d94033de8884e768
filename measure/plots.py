"""Datasheet curves from run folders."""

import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy  # noqa: E402

from . import benches, noise  # noqa: E402
from .pulses import MeasureError, width  # noqa: E402
from .readout import conversions  # noqa: E402

USAGE = """\
python3 -m measure.plots transfer INL_RUN PNG           width against charge and its INL
python3 -m measure.plots noise PNG NOISE_RUN...         input-referred noise density at IN
python3 -m measure.plots resolution RECORDS_DIR PNG     charge-resolution histograms
"""

SIZE = (6.0, 4.0)
DPI = 100


def saved(figure, png, source):
    """Writes the picture with its source run in its metadata."""
    figure.tight_layout()
    figure.savefig(png, dpi=DPI, metadata={"Source": source, "Software": "measure/plots.py"})
    plot.close(figure)


def transfer(inl_run, png, vdd):
    hits, paired, spare = conversions(inl_run, vdd)
    if spare:
        raise MeasureError(f"{inl_run} has OUT pulses of no hit")
    charges = [charge for _, charge in hits]
    widths = [width(pulse) * 1e9 for pulse in paired]
    slope, intercept, worst = benches.linearity(charges, widths)
    inl = 100 * worst / (max(widths) - min(widths))
    residual = 100 * (numpy.array(widths) - (intercept + slope * numpy.array(charges))) / (max(widths) - min(widths))

    figure, (top, bottom) = plot.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    top.plot(charges, widths, "o", color="tab:blue")
    top.plot([0, 50], [intercept, intercept + 50 * slope], "-", color="tab:gray", linewidth=0.8)
    top.set_ylabel("OUT width (ns)")
    top.set_title(f"width against charge, {slope:.3f} ns/pC, INL {inl:.2f} % of full scale")
    bottom.plot(charges, residual, "o-", color="tab:red")
    bottom.axhline(0, color="tab:gray", linewidth=0.8)
    bottom.set_xlabel("charge (pC)")
    bottom.set_ylabel("INL (%)")
    saved(figure, png, inl_run)


def noise_density(png, runs):
    figure, axis = plot.subplots(figsize=SIZE)
    for run in runs:
        names, columns = noise.read_plots(os.path.join(run, "noise.raw"))[0]
        if "inoise_spectrum" not in columns:
            raise MeasureError(f"{run}: the first noise plot has no inoise_spectrum")
        keep = columns["frequency"] <= 30e6
        axis.loglog(columns["frequency"][keep], 1e12 * columns["inoise_spectrum"][keep], label=os.path.basename(run))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("current noise at IN (pA/rtHz)")
    axis.set_title("noise of the currents into Cint, referred to IN (.noise)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    saved(figure, png, " ".join(runs))


def resolution(records, png):
    data = json.load(open(os.path.join(records, "resolution.json")))
    readings, noise_pc = data["detail"], data["figures"]["noise_pc"]
    figure, axes = plot.subplots(1, len(readings), figsize=SIZE)
    for axis, (charge, samples) in zip(axes, readings.items()):
        samples = numpy.array(samples)
        axis.hist(samples, bins=40, color="tab:blue")
        axis.set_title(f"{charge} pC: {numpy.mean(samples):.3f} pC,\nsigma {numpy.std(samples):.3f} pC", fontsize=9)
        axis.set_xlabel("reading (pC)")
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("hits")
    figure.suptitle(f"model readings with {noise_pc:.3f} pC rms of .noise estimate added", fontsize=10)
    saved(figure, png, records)


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "transfer":
            transfer(argv[2], argv[3], float(os.environ.get("VDD", "1.2")))
        elif len(argv) >= 4 and argv[1] == "noise":
            noise_density(argv[2], argv[3:])
        elif len(argv) == 4 and argv[1] == "resolution":
            resolution(argv[2], argv[3])
        else:
            print(USAGE.strip(), file=sys.stderr)
            return 2
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
