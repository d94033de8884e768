"""python3 -m tester.record RUN RECORD writes the tester's record of one ladder bench run."""

import os
import re
import sys

from measure.benches import ladder_conversions
from measure.pulses import MeasureError, spice_number
from measure.readout import conversions

VDD = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def deck_vdd(deck_text):
    """The supply that signoff set in the run's deck."""
    values = {spice_number(value) for value in VDD.findall(deck_text)}
    if len(values) != 1:
        raise MeasureError(f"the deck sets vdd {len(values)} ways, not once")
    return values.pop()


def from_run(folder):
    """(charges in pC, widths in ns, STROBE pedestal in ns) of a ladder run folder.

    A pulse that neither a CAL step nor the STROBE explains voids the record, because the
    tester would take every width at its word.
    """
    try:
        deck = open(os.path.join(folder, "run.sp")).read()
    except OSError as error:
        raise MeasureError(str(error))
    hits, paired, spare = conversions(folder, deck_vdd(deck))
    if spare:
        raise MeasureError(f"{len(spare)} OUT pulses with no CAL step or STROBE")
    charges, widths, pedestal = ladder_conversions(hits, paired)
    return charges, [w * 1e9 for w in widths], pedestal * 1e9


def text(charges, widths, pedestal, source):
    lines = ["# ibaqt CAL ladder record: charge in pC, width in ns",
             f"# written by python3 -m tester.record from {source}",
             f"strobe {pedestal:.4f}"]
    lines += [f"cal {q:g} {w:.4f}" for q, w in zip(charges, widths)]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m tester.record RUN_FOLDER RECORD", file=sys.stderr)
        return 2
    folder, path = argv[1], argv[2]
    try:
        record = text(*from_run(folder), os.path.normpath(folder))
    except MeasureError as error:
        print(f"tester.record: {folder}: {error}", file=sys.stderr)
        return 1
    with open(path, "w") as out:
        out.write(record)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
