"""The sequencer through the kit's OpenROAD flow, printing its routing markers and its slack."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from flow.reports import FlowError, constrained, derated, route_violations, worst_slack

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = Path(PLATFORM, "qtc_seq", "base")
CORNERS = ("slow", "fast")

# One thread, because the flow runs beside the ngspice benches and signoff counts it as one job
THREADS = 1


def run(argv, log, environment):
    with open(log, "w") as stream:
        done = subprocess.run(argv, cwd=log.parent, env=environment, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"{Path(argv[0]).name} exited with {done.returncode}; see {log}")


def figures(flow_home, work):
    # Yosys keeps its history under HOME, so the tools get a home inside the run folder
    (work / "home").mkdir()
    environment = os.environ | {"OMP_NUM_THREADS": str(THREADS), "HOME": str(work / "home")}

    # Synthesis to the routed, filled and extracted design
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={work}",
         f"FLOW_DIR={HERE}", f"ROOT_DIR={ROOT}", f"NUM_CORES={THREADS}", "finish"], work / "make.log", environment)

    # Timing at each corner
    timing = work / "timing"
    timing.mkdir()
    paths = {"PLATFORM_DIR": flow_home / "platforms" / PLATFORM, "RESULTS_DIR": work / "results" / DESIGN,
               "SDC_FILE": HERE / "qtc_seq.sdc", "TIMING_DIR": timing}
    run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(HERE / "timing.tcl")], timing / "openroad.log",
        environment | {name: str(path) for name, path in paths.items()})
    derated(timing / "constraints.sdc")
    constrained(timing / "check_setup.rpt")

    return {
        "route_violations": route_violations(work / "reports" / DESIGN / "5_route_drc.rpt",
                                             work / "logs" / DESIGN / "5_2_route.log"),
        "setup_slack_ns": min(worst_slack(timing / f"{corner}_setup.rpt", "setup", corner) for corner in CORNERS),
        "hold_slack_ns": min(worst_slack(timing / f"{corner}_hold.rpt", "hold", corner) for corner in CORNERS),
    }


def main():
    if not os.environ.get("FLOW_HOME"):
        sys.exit("flow: FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM / "config.mk").is_file():
        sys.exit(f"flow: no ORFS with {PLATFORM} in {flow_home}")

    # Everything the flow writes stays in its own folder, emptied first
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    try:
        found = figures(flow_home, work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in found.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
