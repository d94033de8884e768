"""Pedestal and gain of one channel from its CAL ladder and STROBE record, judged as at test."""

import math
import operator
import sys
from collections import namedtuple

from measure.pulses import MeasureError, fit_line

LADDER_TOP_PC = 8.0
FULL_SCALE_PC = 50.0

Limit = namedtuple("Limit", "figure test bound unit source reason")

# Limits
# A figure that could not be worked out fails its limit.
LIMITS = (
    Limit("gain_ns_per_pc", ">", 0.0, "ns/pC", "channel timing",
          "the width is the only reading of charge, so it must grow with charge"),
    Limit("pedestal_ns", ">", 444.0, "ns", "channel timing",
          "ARM at 410 ns at the latest plus the width comparator's 34 ns"),
    Limit("width_50pc_ns", "<", 840.0, "ns", "channel timing",
          "the earliest window bound, which would cut a 50 pC width short"),
    Limit("residual_pct", "<=", 0.5, "%", "specification",
          "the CAL ladder row, largest residual as a share of 8 pC"),
    Limit("cal_offset_pc", "within", 0.1, "pC", "specification",
          "0.1 pC for a reading shift, as the STROBE pedestal stands for the ladder's zero"),
)

TESTS = {
    ">": operator.gt,
    "<": operator.lt,
    "<=": operator.le,
    "within": lambda value, bound: abs(value) <= bound,
}


class RecordError(Exception):
    pass


def positive(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: not a number: {text!r}")
    if not math.isfinite(value) or value <= 0:
        raise RecordError(f"{where}: not a finite number above 0: {text!r}")
    return value


def parse(text, name="record"):
    """(charges in pC, widths in ns, STROBE pedestal in ns) from a record's text.

    A record holds one line 'strobe WIDTH_NS' and a line 'cal CHARGE_PC WIDTH_NS' for each
    CAL step. '#' starts a comment, and blank lines are skipped.
    """
    charges, widths, pedestals = [], [], []
    for index, line in enumerate(text.split("\n"), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{name}:{index}"
        kind = fields[0].lower()
        if kind == "strobe" and len(fields) == 2:
            pedestals.append(positive(fields[1], where))
        elif kind == "cal" and len(fields) == 3:
            charges.append(positive(fields[1], where))
            widths.append(positive(fields[2], where))
        else:
            raise RecordError(f"{where}: garbled line: {line.strip()!r}")

    if len(pedestals) != 1:
        raise RecordError(f"{name}: needs one strobe line, has {len(pedestals)}")
    if len(set(charges)) < 3:
        raise RecordError(f"{name}: needs CAL steps of three charges at least")
    return charges, widths, pedestals[0]


def read(path):
    try:
        text = open(path).read()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read the record: {error}")
    return parse(text, path)


def figures(charges, widths, pedestal):
    """Fit width = intercept + gain * q and compare the intercept with the STROBE pedestal.

    Figures in pC need a rising line, so they are left out when the gain is not positive.
    """
    try:
        gain, intercept = fit_line(charges, widths)
    except MeasureError as error:
        raise RecordError(str(error))
    residual = max(abs(w - (intercept + gain * q)) for q, w in zip(charges, widths))
    found = {"gain_ns_per_pc": gain, "intercept_ns": intercept, "pedestal_ns": pedestal}
    if gain > 0:
        found["cal_offset_pc"] = (intercept - pedestal) / gain
        found["residual_pct"] = 100.0 * residual / gain / LADDER_TOP_PC
    found["width_50pc_ns"] = pedestal + FULL_SCALE_PC * gain
    return found


def judge(found):
    """(limit, passed) for every limit, in the table's order."""
    return [(limit, limit.figure in found and TESTS[limit.test](found[limit.figure], limit.bound))
            for limit in LIMITS]


def report(found, verdicts, out=None):
    out = out or sys.stdout
    for name, value in found.items():
        print(f"{name} = {value:.6g}", file=out)
    for limit, passed in verdicts:
        bound = f"{limit.test} {limit.bound:g}"
        shown = "not measured" if limit.figure not in found else f"{found[limit.figure]:.6g}"
        state = "pass" if passed else "FAIL"
        print(f"{state}  {limit.figure} {bound} {limit.unit}, {limit.source} ({shown})", file=out)
    failed = [limit.figure for limit, passed in verdicts if not passed]
    if failed:
        print(f"verdict: FAIL ({', '.join(failed)})", file=out)
    else:
        print("verdict: PASS", file=out)
    return 1 if failed else 0


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tester RECORD", file=sys.stderr)
        return 2
    try:
        found = figures(*read(argv[1]))
    except RecordError as error:
        print(f"tester: {error}", file=sys.stderr)
        return 2
    return report(found, judge(found))
