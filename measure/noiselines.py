"""python3 -m measure.noiselines RUN prints the current that each device of the integrator and
its bias puts onto Cint, in pA/rtHz at 10 kHz and 1 MHz, from a noise bench run."""

import os
import sys

from .noise import current_lines
from .pulses import MeasureError

BLOCKS = ("vi", "discharge", "reset", "bias")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.noiselines RUN", file=sys.stderr)
        return 2
    try:
        lines = current_lines(os.path.join(argv[1], "noise.raw"), BLOCKS)
    except MeasureError as error:
        print(f"noiselines: {error}", file=sys.stderr)
        return 1
    print(f"{'device':48s} {'block':10s} {'10 kHz':>8s} {'1 MHz':>8s}")
    for device, block, (low, high) in lines:
        print(f"{device:48s} {block:10s} {low:8.2f} {high:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
