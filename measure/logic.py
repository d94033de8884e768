"""Figures of the logic bench's Icarus runs: the channel testbench and the reset test."""

import re

FIGURE = re.compile(r"^(\w+) = (.*)$")
COUNT = re.compile(r"^\d+$")
FAILURE = re.compile(r"^FAIL at -?\d+\.\d+ ns: \S")
UNKNOWN = re.compile(r"^UNKNOWN at -?\d+\.\d+ ns: (\w+)$")


class LogicError(Exception):
    pass


def counts(text, names):
    """The named counts, which must be the log's last figure lines, in this order."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.append(match.groups())
    if [name for name, _ in found[-len(names):]] != list(names):
        raise LogicError(f"the log does not end on {', '.join(names)}")
    values = {}
    for name, value in found[-len(names):]:
        if not COUNT.match(value):
            raise LogicError(f"{name} is not a count: {value!r}")
        values[name] = int(value)
    return values


def tagged(text, prefix):
    return [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]


def channel_figures(text):
    """checks and failures of the channel testbench, with one FAIL line for each failure."""
    figures = counts(text, ("checks", "failures"))
    lines = tagged(text, "FAIL")
    garbled = [line for line in lines if not FAILURE.match(line)]
    if garbled:
        raise LogicError(f"unreadable failure line: {garbled[0]!r}")
    if figures["checks"] == 0:
        raise LogicError("the testbench made no check")
    if figures["failures"] != len(lines) or figures["failures"] > figures["checks"]:
        raise LogicError(f"failures = {figures['failures']} against {len(lines)} FAIL lines "
                         f"and {figures['checks']} checks")
    return figures


def reset_figures(text):
    """reset_samples and reset_unknown of the reset test, with one UNKNOWN line for each output."""
    figures = counts(text, ("reset_samples", "reset_unknown"))
    lines = tagged(text, "UNKNOWN")
    names = []
    for line in lines:
        match = UNKNOWN.match(line)
        if not match:
            raise LogicError(f"unreadable unknown line: {line!r}")
        names.append(match.group(1))
    if figures["reset_samples"] == 0:
        raise LogicError("the reset test took no sample")
    if len(set(names)) != len(names) or figures["reset_unknown"] != len(names):
        raise LogicError(f"reset_unknown = {figures['reset_unknown']} against the outputs {names}")
    return figures
