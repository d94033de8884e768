"""python3 -m tester.plot RECORD PNG draws a CAL ladder record and its fit for the datasheet."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .ladder import LADDER_TOP_PC, RecordError, figures, read  # noqa: E402


def draw(record, png):
    charges, widths, pedestal = read(record)
    found = figures(charges, widths, pedestal)
    gain, intercept = found["gain_ns_per_pc"], found["intercept_ns"]
    residuals = [w - (intercept + gain * q) for q, w in zip(charges, widths)]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1.4]})

    # widths and line
    span = [0.0, LADDER_TOP_PC]
    top.plot(span, [intercept + gain * q for q in span], "-", color="tab:blue", linewidth=1,
             label=f"fit, {gain:.3f} ns/pC, intercept {intercept:.1f} ns")
    top.plot(charges, widths, "o", color="tab:blue", markersize=4, label="CAL steps")
    top.plot([0.0], [pedestal], "s", color="tab:red", markersize=5,
             label=f"STROBE pedestal, {pedestal:.1f} ns")
    top.set_ylabel("OUT width (ns)")
    top.legend(fontsize=8, loc="upper left")
    top.grid(alpha=0.3)

    # residuals
    bottom.axhline(0.0, color="gray", linewidth=0.8)
    bottom.plot(charges, residuals, "o", color="tab:blue", markersize=4)
    bottom.set_ylabel("residual (ns)")
    bottom.set_xlabel("CAL charge (pC)")
    bottom.set_xlim(-0.4, LADDER_TOP_PC + 0.4)
    bottom.grid(alpha=0.3)
    if "residual_pct" in found:
        bottom.set_title(f"largest {found['residual_pct']:.3f} % of {LADDER_TOP_PC:g} pC",
                         fontsize=8, loc="right")

    figure.tight_layout()
    figure.savefig(png, metadata={"Software": "python3 -m tester.plot",
                                  "Description": f"CAL ladder fit drawn from {record}"})
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m tester.plot RECORD PNG", file=sys.stderr)
        return 2
    try:
        draw(argv[1], argv[2])
    except RecordError as error:
        print(f"tester.plot: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
