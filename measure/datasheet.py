"""The datasheet's table of electrical characteristics, from a sign-off run's folders."""

import csv
import os
import re
import sys

from .pulses import MeasureError
from .readout import log_figures

USAGE = """\
python3 -m measure.datasheet BUILD/signoff
"""

CORNERS = ("typ", "slow", "fast")

# label, configuration, bench, figure, corners, limit, view
ROWS = [
    ("gain, ns/pC", "ibaqt", "inl", "ns_per_pc", CORNERS, "", "schematic"),
    ("pedestal W0 (line at 0 pC), ns", "ibaqt", "inl", "w0_ns", CORNERS, "", "schematic"),
    ("width at 50 pC, ns", "ibaqt", "func", "w50_ns", CORNERS, "", "schematic"),
    ("width at 50 pC, transistor channel of the model bench, ns", "ibaqt", "model", "tran_w50_ns", CORNERS,
     "at most 840 (own row)", "schematic"),
    ("INL from the least-squares line, 0.5 to 50 pC, % of full scale", "ibaqt", "inl", "inl_pct", CORNERS,
     "at most 1.5 (0.75 stretch)", "schematic"),
    ("10 pC read back through the 2 and 50 pC line, pC", "ibaqt", "func", "q10_err_pc", CORNERS, "at most 0.3",
     "schematic"),
    ("OUT rise after the 2 pC pulse starts, ns", "ibaqt", "func", "lead_ns", CORNERS, "at most 15", "schematic"),
    ("spread of 2 pC readings over four clock phases, pC", "ibaqt", "func", "spread_pc", CORNERS,
     "at most 0.05 (own row)", "schematic"),
    ("2 pC hit 1.0 us after 50 pC, shift, pC", "ibaqt", "pileup", "dq_pc", CORNERS, "at most 0.1", "schematic"),
    ("2 pC hit 10 ns after ready, shift, pC", "ibaqt", "pileup", "ready_dq_pc", CORNERS, "at most 0.1 (own row)",
     "schematic"),
    ("50 pC hit 430 ns into a 2 pC conversion, shift, pC", "ibaqt", "pileup", "late_dq_pc", CORNERS,
     "at most 0.1 (own row)", "schematic"),
    ("2 pC hit 1.0 us after 500 pC, shift, pC", "ibaqt", "pileup", "overload_dq_pc", CORNERS,
     "at most 0.1 (own row)", "schematic"),
    ("input-referred charge noise (.noise estimate), pC rms", "ibaqt", "noise", "q_rms_pc", ("typ", "slow"),
     "at most 0.05", "schematic"),
    ("2 pC shift under 20 mVpp 50 MHz ripple on VDD, pC", "ibaqt", "psrr", "dq_pc", CORNERS, "at most 0.1",
     "schematic"),
    ("false triggers under that ripple", "ibaqt", "psrr", "false_hits", CORNERS, "0", "schematic"),
    ("2 pC shift from a 1 V CAL step, test mode off, pC", "ibaqt", "calisol", "dq_pc", CORNERS, "at most 0.05",
     "schematic"),
    ("2 pC shift from TEST rising inside the conversion, pC", "ibaqt", "calisol", "testedge_dq_pc", CORNERS,
     "at most 0.05 (own row)", "schematic"),
    ("CAL switch off-state coupling, fF", "ibaqt", "cal_block", "off_ff", CORNERS, "at most 10 (own row)",
     "schematic"),
    ("first 2 pC hit after power-up, error, pC", "ibaqt", "startup", "first_hit_err_pc", CORNERS, "at most 0.1",
     "schematic"),
    ("2 pC at the power-up time after a 1 us ramp, against settled, pC", "ibaqt", "startup", "ramp_err_pc",
     CORNERS, "at most 0.1 (own row)", "schematic"),
    ("the same after a 20 us ramp, pC", "ibaqt", "startup", "slow_ramp_err_pc", CORNERS, "at most 0.1 (own row)",
     "schematic"),
    ("the same after 2 us with VDD at 0 V, pC", "ibaqt", "startup", "dropout_err_pc", CORNERS,
     "at most 0.1 (own row)", "schematic"),
    ("least phase margin of every loop, deg", "ibaqt", "stability", "pm_min_deg", CORNERS, "at least 45",
     "schematic"),
    ("power, hits at 1 MHz, mW", "ibaqt", "power", "total_mw", ("typ",), "at most 4", "schematic"),
    ("CAL ladder non-linearity, % of 8 pC", "ibaqt", "ladder", "nonlin_pct", ("typ",), "at most 0.5 (stretch)",
     "schematic"),
    ("STROBE pedestal in test mode, ns", "ibaqt", "ladder", "pedestal_ns", ("typ",), "", "schematic"),
    ("integrator alone, INL from the least-squares line, %", "qtc_integrator", "integrator", "inl_pct", CORNERS,
     "at most 1.5", "extracted"),
    ("model gain, ns/pC", "ibaqt", "model", "model_gain_ns_per_pc", CORNERS, "", "model"),
    ("model pedestal W0, ns", "ibaqt", "model", "model_pedestal_ns", CORNERS, "", "model"),
    ("model against transistors, widths at 2 and 50 pC, %", "ibaqt", "model", "width_err_pct", CORNERS,
     "at most 2", "model"),
    ("model's speed against transistors, same record", "ibaqt", "model", "speedup", CORNERS, "",
     "model"),
    ("logic bench, failed checks", "ibaqt", "logic", "failures", ("typ",), "0", "logic"),
    ("outputs unknown after reset", "ibaqt", "logic", "reset_unknown", ("typ",), "0", "logic"),
    ("sequencer's routing markers", "ibaqt", "flow", "route_violations", ("typ",), "0", "routed"),
    ("sequencer's setup slack, slow and fast, ns", "ibaqt", "flow", "setup_slack_ns", ("typ",), "at least 0",
     "routed"),
    ("sequencer's hold slack, slow and fast, ns", "ibaqt", "flow", "hold_slack_ns", ("typ",), "at least 0",
     "routed"),
]


def figures_of(folder):
    """Every figure that a run printed: its post step, its command, or the deck itself."""
    found = {}
    for name in ("run.log", "command.log", "post.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            found.update(log_figures(open(path).read()))
    if not found:
        raise MeasureError(f"no figures in {folder}")
    return found


def value(build, configuration, bench, figure, corner):
    folder = os.path.join(build, configuration, "spec", bench, corner)
    figures = figures_of(folder)
    if figure not in figures:
        raise MeasureError(f"{folder} printed no {figure}")
    return figures[figure]


def offset_sigma(build):
    """The offset row's sigma as signoff worked it out over the samples, and its sample count."""
    path = os.path.join(build, "ibaqt", "spec", "values.csv")
    try:
        rows = [row for row in csv.DictReader(open(path)) if row["row"] == "offset"]
    except (OSError, KeyError) as error:
        raise MeasureError(f"no offset row in {path}: {error}")
    match = re.match(r"typ, sigma of (\d+) samples$", rows[0]["where"]) if len(rows) == 1 else None
    if not match:
        raise MeasureError(f"{path} has no single offset row at typical over samples")
    try:
        return float(rows[0]["value"]), int(match.group(1))
    except ValueError:
        raise MeasureError(f"{path}: the offset row's value is not a number")


def number(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def table(build):
    lines = []
    for label, configuration, bench, figure, corners, limit, view in ROWS:
        values = {corner: value(build, configuration, bench, figure, corner) for corner in corners}
        low, high = min(values.values()), max(values.values())
        typical = values.get("typ")
        lines.append([label, limit, number(low) if len(values) > 1 else "",
                      number(typical) if typical is not None else "", number(high) if len(values) > 1 else "",
                      view])
    sigma, count = offset_sigma(build)
    lines.append(["trigger offset at IN, sigma of %d samples, mV" % count, "at most 0.5", "", number(sigma), "",
                  "schematic"])
    header = ["Parameter", "Limit", "Min", "Typ", "Max", "View"]
    widths = [max(len(row[column]) for row in lines + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in lines]
    return "\n".join(out + [rule])


def main(argv):
    if len(argv) != 2:
        print(USAGE.strip(), file=sys.stderr)
        return 2
    try:
        print(table(argv[1]))
    except (MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
