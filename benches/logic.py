"""Logic bench: the channel testbench and the reset test, compiled and run in Icarus."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.logic import LogicError, channel_figures, reset_figures  # noqa: E402
from measure.spice import children_cpu  # noqa: E402

SOURCES = ("logic/qtc_seq.sv", "model/qtc_channel_model.sv")
RUNS = (
    ("channel", "qtc_channel_test", "logic/tests/qtc_channel_test.sv", channel_figures),
    ("reset", "qtc_reset_test", "logic/tests/qtc_reset_test.sv", reset_figures),
)

# The channel testbench takes about 10 s; its own watchdog stops a hung run long before this.
TIMEOUT_S = 600


def tool(argv, log):
    """Run one tool with its output in log; its standard output, or LogicError."""
    try:
        done = subprocess.run(argv, cwd=os.path.dirname(log), stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError(f"no {argv[0]} on the path")
    except subprocess.TimeoutExpired:
        raise LogicError(f"{argv[0]} ran past {TIMEOUT_S} s; see {log}")
    with open(log, "w") as stream:
        stream.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{argv[0]} exited with {done.returncode}; see {log}")
    return done.stdout, done.stderr


def bench(folder, name, top, testbench, read):
    image = os.path.join(folder, name + ".vvp")
    files = [os.path.join(ROOT, path) for path in SOURCES + (testbench,)]
    tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, *files], os.path.join(folder, name + "_build.log"))
    text, errors = tool(["vvp", "-n", image], os.path.join(folder, name + ".log"))
    if errors.strip():
        raise LogicError(f"vvp wrote to standard error on {name}: {errors.strip()[:200]}")
    try:
        return read(text)
    except LogicError as error:
        raise LogicError(f"{name}: {error}")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    folder = os.path.abspath(folder)

    figures = {}
    before = children_cpu()
    try:
        for run in RUNS:
            figures.update(bench(folder, *run))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {children_cpu() - before:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
