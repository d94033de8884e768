import os
import subprocess
import sys

import pytest

from measure.logic import LogicError, channel_figures, reset_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FINISH = "logic/tests/qtc_channel_test.sv:687: $finish called at 141433000 (1ps)\n"

CHANNEL_PASS = "checks = 997\nfailures = 0\n" + FINISH

CHANNEL_FAIL = (
    "FAIL at 1828.000 ns: 0.5 pC: one ARM, 396.650 ns after OUT (1 seen)\n"
    "FAIL at 139108.000 ns: 1000 pC: bound at 832.843 ns\n"
    "checks = 997\n"
    "failures = 2\n" + FINISH
)

RESET_PASS = "reset_samples = 250\nreset_unknown = 0\n"

RESET_UNKNOWN = (
    "UNKNOWN at 10.000 ns: out\n"
    "UNKNOWN at 10.000 ns: release_cint\n"
    "UNKNOWN at 10.000 ns: channel_out\n"
    "reset_samples = 250\n"
    "reset_unknown = 3\n"
)


# Channel testbench

def test_channel_known_answers():
    assert channel_figures(CHANNEL_PASS) == {"checks": 997, "failures": 0}
    assert channel_figures(CHANNEL_FAIL) == {"checks": 997, "failures": 2}


@pytest.mark.parametrize("text", [
    "",
    FINISH,
    "checks = 997\n",
    "failures = 0\n",
    "failures = 0\nchecks = 997\n",
    "checks = 997\nfailures = zero\n",
    "checks = 997\nfailures = -1\n",
    "checks = 997\nfailures = 0.5\n",
    "checks = 0\nfailures = 0\n",
    "checks = 997\nfailures = 0\nchecks = 998\n",
    CHANNEL_FAIL.replace("failures = 2", "failures = 1"),
    CHANNEL_FAIL.replace("failures = 2", "failures = 3"),
    CHANNEL_FAIL.replace("FAIL at 1828.000 ns:", "FAIL 1828 ns"),
    "FAIL at 5.000 ns: x\nchecks = 0\nfailures = 1\n",
    CHANNEL_PASS[:10],
])
def test_channel_garbled_or_missing(text):
    with pytest.raises(LogicError):
        channel_figures(text)


# Reset test

def test_reset_known_answers():
    assert reset_figures(RESET_PASS) == {"reset_samples": 250, "reset_unknown": 0}
    assert reset_figures(RESET_UNKNOWN) == {"reset_samples": 250, "reset_unknown": 3}


@pytest.mark.parametrize("text", [
    "",
    "reset_samples = 250\n",
    "reset_unknown = 0\n",
    "reset_samples = 0\nreset_unknown = 0\n",
    "reset_samples = 250\nreset_unknown = x\n",
    RESET_UNKNOWN.replace("reset_unknown = 3", "reset_unknown = 2"),
    RESET_UNKNOWN.replace("channel_out", "channel out"),
    "UNKNOWN at 10.000 ns: arm\nUNKNOWN at 20.000 ns: arm\nreset_samples = 250\nreset_unknown = 2\n",
])
def test_reset_garbled_or_missing(text):
    with pytest.raises(LogicError):
        reset_figures(text)


# The bench itself

def test_bench_without_icarus_fails_and_prints_no_figure(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "no iverilog" in done.stderr
