"""Start-up bench: the settled channel, then a 2 pC hit at the power-up time after each supply
event, read against the settled channel's."""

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


def figures(folder, vdd):
    settled = run(folder, vdd, "settled", SETTLED)
    found = {"false_hits": len(settled[2])}
    for case, path in CASES.items():
        power_up = run(folder, vdd, case, path)
        read = benches.settled_error(settled, power_up)
        found.update({f"{case}_{name}": read[name] for name in ("err_pc", "dq_pc", "w2_ns")})
        found["false_hits"] += read["false_hits"]
        if case == "ramp":
            # the first hit after the ramp against the last of the same run
            found["first_hit_err_pc"] = benches.startup(*power_up)["first_hit_err_pc"]
    found["settled_w2_ns"], found["ns_per_pc"] = read["settled_w2_ns"], read["ns_per_pc"]
    return {name: finite(name, value) for name, value in found.items()}


def main(argv):
    if len(argv) != 1:
        print("usage: python3 benches/startup.py", file=sys.stderr)
        return 2
    try:
        found = figures(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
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
