"""Start-up benches: a 2 pC hit at the power-up time against the settled channel's."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import benches, spice  # noqa: E402
from measure.pulses import MeasureError, finite  # noqa: E402
from measure.readout import conversions  # noqa: E402

SETTLED = "benches/startup/settled.sp"
CASES = {
    "ramp": "benches/startup.sp",
    "slow_ramp": "benches/startup/slow_ramp.sp",
    "dropout": "benches/startup/dropout.sp",
}


def run(folder, vdd, name, path):
    """(hits, paired, spare) of one deck, run in folder."""
    wave = os.path.join(folder, "out.txt")
    if os.path.exists(wave):
        os.remove(wave)
    spice.simulate(folder, name, spice.deck(path, folder))
    if not os.path.exists(wave):
        raise MeasureError(f"{name}.sp wrote no OUT record")
    os.rename(wave, os.path.join(folder, name + "_out.txt"))
    return conversions(folder, vdd, name + ".sp", name + "_out.txt")


def figures(case, folder, vdd):
    settled = run(folder, vdd, "settled", SETTLED)
    power_up = run(folder, vdd, case, CASES[case])
    found = benches.settled_error(settled, power_up)
    if case == "ramp":
        # the first hit against the last of the same run
        found["first_hit_err_pc"] = benches.startup(*power_up)["first_hit_err_pc"]
    return {name: finite(name, value) for name, value in found.items()}


def main(argv):
    if len(argv) != 2 or argv[1] not in CASES:
        print(f"usage: python3 benches/startup.py {'|'.join(CASES)}", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1], os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        print(f"startup: missing or bad setting {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
