"""Supply current of each block of the channel at rest, from its VDD pin in qtc_channel."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from measure import probes, spice  # noqa: E402
from measure.pulses import MeasureError  # noqa: E402

CHANNEL = os.path.join(ROOT, "circuits", "qtc_channel.spice")
PINS = os.path.join(ROOT, "benches", "include", "pins.inc")
PRINTED = re.compile(r"^supply_(\w+) = (\S+)$")

# the channel at rest: reset on, gate open, calibration off, no signal
BENCH = """
VSUP vdd_pin 0 {vdd}
IPMT pmt 0 0
CPMT pmt 0 5p
LPMT pmt in_pin 1n
VCAL cal_pin 0 0
VREL release_d 0 0
VARM arm_d 0 0
VCALEN calen_d 0 0
VOUT out_d 0 0
XDUT vdd_pin 0 in_pin vmid_pin vth_pin cal_pin iref_pin out_pin
+ disc_d below_d out_d release_d arm_d calen_d qtc_channel_sensed
"""


def sensed(channel):
    """qtc_channel with each instance's VDD through a 0 V source of its own."""
    lines, names = [], []
    for line in channel.lines:
        words = line.split()
        if words[0][0] in "Xx" and "VDD" in words[1:]:
            name = words[0].lower()
            names.append(name)
            words = [f"VDD_{name}" if word == "VDD" else word for word in words]
            lines += [" ".join(words), f"VS_{name} VDD VDD_{name} 0"]
        else:
            lines.append(line)
    if not names:
        raise MeasureError("no instance of qtc_channel takes VDD")
    return [f".subckt qtc_channel_sensed {' '.join(channel.ports)}", *lines, ".ends"], names


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        channel = probes.subcircuits(open(CHANNEL).read())["qtc_channel"]
        text, names = sensed(channel)
        pins = [line for line in open(PINS).read().split("\n") if line.strip()]
        control = [".control", "op",
                   *[f"let supply_{name} = 1e6*i(v.xdut.vs_{name})" for name in names],
                   "let supply_total = -1e6*i(vsup)",
                   "print " + " ".join(f"supply_{name}" for name in names) + " supply_total",
                   ".endc", ".end"]
        printed = spice.simulate(folder, "supplies", "\n".join([*spice.head("ibaqt supplies: the channel at rest"),
                                                                 *text, *pins, BENCH, *control]) + "\n")
        found = {match[1]: float(match[2]) for match in map(PRINTED.match, printed.split("\n")) if match}
        missing = [name for name in names + ["total"] if name not in found]
        if missing:
            raise MeasureError(f"no current printed for {', '.join(missing)}")
    except (MeasureError, KeyError, ValueError) as error:
        print(f"supplies: {error}", file=sys.stderr)
        return 1
    for name in names + ["total"]:
        print(f"{name}_ua = {found[name]:.2f}")
    print(f"sum_ua = {sum(found[name] for name in names):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
