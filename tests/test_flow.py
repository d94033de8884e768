from pathlib import Path

import pytest

from flow.reports import FlowError, constrained, derated, route_violations, worst_slack

CASES = Path(__file__).parent / "cases" / "flow"


def paths_of(name):
    text = (CASES / name).read_text()
    return ["Startpoint: " + body for body in text.split("Startpoint: ")[1:]]


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# Timing reports

def test_known_setup_and_hold():
    assert worst_slack(CASES / "slow_setup.rpt", "setup", "slow") == pytest.approx(1.003, abs=1e-6)
    assert worst_slack(CASES / "fast_hold.rpt", "hold", "fast") == pytest.approx(0.119, abs=1e-6)


def test_check_and_corner_must_match():
    with pytest.raises(FlowError, match="not a hold path"):
        worst_slack(CASES / "slow_setup.rpt", "hold", "slow")
    with pytest.raises(FlowError, match="not a setup path"):
        worst_slack(CASES / "fast_hold.rpt", "setup", "fast")
    with pytest.raises(FlowError, match="not at the fast corner"):
        worst_slack(CASES / "slow_setup.rpt", "setup", "fast")


@pytest.mark.parametrize("name, check, corner, worst", [
    ("slow_setup.rpt", "setup", "slow", 1.003),
    ("fast_hold.rpt", "hold", "fast", 0.119),
])
def test_worst_path_in_either_order(tmp_path, name, check, corner, worst):
    paths = paths_of(name)
    assert len(paths) > 1
    for order in (paths, paths[::-1]):
        report = write(tmp_path, name, "".join(order))
        assert worst_slack(report, check, corner) == pytest.approx(worst, abs=1e-6)


def test_violated_slack_keeps_its_sign(tmp_path):
    text = (CASES / "slow_setup.rpt").read_text().replace("1.003   slack (MET)", "-1.003   slack (VIOLATED)")
    assert worst_slack(write(tmp_path, "setup.rpt", text), "setup", "slow") == pytest.approx(-1.003, abs=1e-6)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("1.003   slack (MET)", "-1.003   slack (MET)"),
    lambda text: text.replace("7.818   slack (MET)", "7.818   slack"),
    lambda text: text[:text.index("9.368")],
    lambda text: "No paths found.\n",
    lambda text: "",
])
def test_garbled_timing_report_fails(tmp_path, change):
    report = write(tmp_path, "setup.rpt", change((CASES / "slow_setup.rpt").read_text()))
    with pytest.raises(FlowError):
        worst_slack(report, "setup", "slow")


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        worst_slack(tmp_path / "slow_setup.rpt", "setup", "slow")


# Routing markers

def test_known_markers():
    assert route_violations(CASES / "route_drc.rpt", CASES / "route.log") == 10


def test_clean_route(tmp_path):
    log = write(tmp_path, "route.log", (CASES / "route.log").read_text().replace("violations = 10.", "violations = 0."))
    assert route_violations(write(tmp_path, "route_drc.rpt", ""), log) == 0


def test_markers_must_agree_with_the_log(tmp_path):
    clean = write(tmp_path, "clean.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FlowError, match="10 markers"):
        route_violations(CASES / "route_drc.rpt", clean)
    silent = write(tmp_path, "silent.log", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="never printed"):
        route_violations(CASES / "route_drc.rpt", silent)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: lines[1:],
    lambda lines: lines[:3] + ["Segmentation fault"] + lines[4:],
])
def test_garbled_marker_report_fails(tmp_path, change):
    lines = (CASES / "route_drc.rpt").read_text().splitlines()
    report = write(tmp_path, "route_drc.rpt", "\n".join(change(lines)) + "\n")
    with pytest.raises(FlowError):
        route_violations(report, CASES / "route.log")


def test_missing_route_files_fail(tmp_path):
    with pytest.raises(FlowError):
        route_violations(tmp_path / "route_drc.rpt", CASES / "route.log")
    with pytest.raises(FlowError):
        route_violations(CASES / "route_drc.rpt", tmp_path / "route.log")


# Constraints as read

def test_unconstrained_endpoints_fail(tmp_path):
    constrained(write(tmp_path, "clean.rpt", ""))
    warning = "Warning: There are 2 unconstrained endpoints.\n  strobe_sync[0]$_DFF_PN0_/D\n"
    with pytest.raises(FlowError, match="unconstrained"):
        constrained(write(tmp_path, "check_setup.rpt", warning))
    with pytest.raises(FlowError):
        constrained(tmp_path / "missing.rpt")


@pytest.mark.parametrize("text, passes", [
    ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n", True),
    ("set_timing_derate -late 1.0500\n", False),
    ("set_timing_derate -early 0.9700\nset_timing_derate -late 1.0300\n", False),
    ("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n", False),
])
def test_derates(tmp_path, text, passes):
    constraints = write(tmp_path, "constraints.sdc", text)
    if passes:
        derated(constraints)
    else:
        with pytest.raises(FlowError, match="derate"):
            derated(constraints)
