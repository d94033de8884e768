"""Figures read from the routing and timing reports."""

import re
from pathlib import Path

PATH_TYPES = {"setup": "max", "hold": "min"}
SLACK = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*")
MARKER_LINES = (re.compile(r"violation type: \S.*"), re.compile(r"\tsrcs:.*"),
                re.compile(r"\tbbox = \(.*\) on Layer \S+"))
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def worst_slack(path, check, corner):
    """The least slack in ns of a report_checks report of 'setup' or 'hold' paths at one corner."""
    text = read(path)
    paths = re.split(r"(?m)^Startpoint: ", text)[1:]
    if not paths:
        raise FlowError(f"{path}: no timing path")
    slacks = []
    for number, body in enumerate(paths, 1):
        path_type = re.search(r"(?m)^Path Type: (\w+)$", body)
        if not path_type or path_type[1] != PATH_TYPES[check]:
            raise FlowError(f"{path}: path {number} is not a {check} path")
        found = re.search(r"(?m)^Corner: (\S+)$", body)
        if not found or found[1] != corner:
            raise FlowError(f"{path}: path {number} is not at the {corner} corner")
        lines = [match for match in map(SLACK.fullmatch, body.splitlines()) if match]
        if len(lines) != 1:
            raise FlowError(f"{path}: path {number} has {len(lines)} slack lines")
        value, verdict = float(lines[0][1]), lines[0][2]
        if value < 0 and verdict == "MET" or value > 0 and verdict == "VIOLATED":
            raise FlowError(f"{path}: path {number} has a slack of {value} marked {verdict}")
        slacks.append(value)
    return min(slacks)


def route_violations(report, log):
    """The detailed router's markers, counted in its report and checked against its log's last count."""
    lines = [line for line in read(report).splitlines() if line.strip()]
    if len(lines) % len(MARKER_LINES):
        raise FlowError(f"{report}: {len(lines)} lines do not make whole markers")
    for number, line in enumerate(lines):
        if not MARKER_LINES[number % len(MARKER_LINES)].fullmatch(line):
            raise FlowError(f"{report}: line {number + 1} is not part of a marker: {line[:80]}")
    markers = len(lines) // len(MARKER_LINES)
    counts = ROUTE_COUNT.findall(read(log))
    if not counts:
        raise FlowError(f"{log}: the router never printed its number of violations")
    if int(counts[-1]) != markers:
        raise FlowError(f"{report} holds {markers} markers and {log} ends with {counts[-1]} violations")
    return markers


def constrained(path):
    """Fail unless OpenSTA's check_setup printed nothing: every endpoint constrained, no clockless register, no loop."""
    text = read(path).strip()
    if text:
        raise FlowError(f"{path}: {text.splitlines()[0]}")


def derated(path):
    """Fail unless the constraints as read carry the 5% early and late derates on cells and nets."""
    text = read(path)
    for side, factor in (("early", 0.95), ("late", 1.05)):
        found = re.findall(rf"(?m)^set_timing_derate -{side} (\d+\.\d+)$", text)
        if not found or float(found[-1]) != factor:
            raise FlowError(f"{path}: no {side} derate of {factor}")
