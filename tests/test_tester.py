import os
import subprocess
import sys

import numpy
import pytest

from measure.pulses import MeasureError
from tester import ladder, record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
STEPS = [1, 2, 3, 4, 5, 6, 7, 8]


def case(name):
    return os.path.join(CASES, name)


def run_tester(path):
    result = subprocess.run([sys.executable, "-m", "tester", path], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def printed(stdout):
    return dict((name, float(value)) for name, value in
                (line.split(" = ") for line in stdout.splitlines() if " = " in line))


def failed(stdout):
    return {line.split()[1] for line in stdout.splitlines() if line.startswith("FAIL")}


def write_record(folder, pedestal, widths):
    path = os.path.join(folder, "record.txt")
    with open(path, "w") as out:
        out.write(f"strobe {pedestal}\n")
        out.writelines(f"cal {q} {w}\n" for q, w in zip(STEPS, widths))
    return path


def line(intercept, gain, bends=None):
    bends = bends or {}
    return [intercept + gain * q + bends.get(q, 0.0) for q in STEPS]


# Fit

def test_good_channel_known_answer():
    code, stdout, _ = run_tester(case("ladder_good.txt"))
    figures = printed(stdout)
    assert code == 0
    assert stdout.splitlines()[-1] == "verdict: PASS"
    assert figures["gain_ns_per_pc"] == pytest.approx(4.25, abs=1e-4)
    assert figures["intercept_ns"] == pytest.approx(512.0, abs=1e-3)
    assert figures["pedestal_ns"] == pytest.approx(511.8)
    assert figures["cal_offset_pc"] == pytest.approx(0.2 / 4.25, abs=1e-4)
    assert figures["residual_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["width_50pc_ns"] == pytest.approx(511.8 + 50 * 4.25, abs=1e-2)


def test_bent_step_residual_known_answer():
    # One step d off leaves d (1 - 1/n - (q - mean)^2 / Sxx) at that step, 0.869 d at 4 pC, and
    # tilts the gain by d (q - mean) / Sxx.
    found = ladder.figures(*ladder.read(case("ladder_bent.txt")))
    gain = 4.25 + 0.5 * (4 - 4.5) / 42
    expected = 100 * 0.5 * (1 - 1 / 8 - 0.25 / 42) / gain / 8
    assert found["residual_pct"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("bends", [{2: 0.4, 7: -0.1}, {2: -0.1, 7: 0.4}, {3: -0.3, 5: 0.05},
                                   {3: 0.05, 5: -0.3}])
def test_largest_residual_in_either_order(bends):
    widths = line(512.0, 4.25, bends)
    found = ladder.figures(STEPS, widths, 512.0)
    slope, intercept = numpy.polyfit(STEPS, widths, 1)
    worst = max(abs(w - (intercept + slope * q)) for q, w in zip(STEPS, widths))
    assert found["residual_pct"] == pytest.approx(100 * worst / slope / 8, rel=1e-6)
    # the larger bend decides, wherever it sits
    assert found["residual_pct"] > 100 * 0.2 / 4.25 / 8


def test_gain_of_two_and_swapped_sign_are_read():
    double = ladder.figures(STEPS, line(512.0, 8.5), 512.0)
    falling = ladder.figures(STEPS, line(512.0, -4.25), 512.0)
    assert double["gain_ns_per_pc"] == pytest.approx(8.5, rel=1e-6)
    assert falling["gain_ns_per_pc"] == pytest.approx(-4.25, rel=1e-6)


# Limits

def test_good_channel_passes_every_limit():
    found = ladder.figures(*ladder.read(case("ladder_good.txt")))
    assert all(passed for _, passed in ladder.judge(found))


@pytest.mark.parametrize("name, flagged", [
    ("ladder_falling.txt", {"gain_ns_per_pc", "cal_offset_pc", "residual_pct"}),
    ("ladder_short_pedestal.txt", {"pedestal_ns"}),
    ("ladder_long_full_scale.txt", {"width_50pc_ns"}),
    ("ladder_bent.txt", {"residual_pct"}),
    ("ladder_cal_high.txt", {"cal_offset_pc"}),
    ("ladder_cal_low.txt", {"cal_offset_pc"}),
])
def test_channel_out_of_each_limit_is_flagged(name, flagged):
    code, stdout, _ = run_tester(case(name))
    assert code == 1
    assert stdout.splitlines()[-1].startswith("verdict: FAIL")
    assert failed(stdout) == flagged


@pytest.mark.parametrize("pedestal, gain, intercept, passes", [
    (445.0, 4.25, 445.0, True),
    (443.0, 4.25, 443.0, False),
    (627.0, 4.25, 627.0, True),
    (629.0, 4.25, 629.0, False),
    (512.0, 4.25, 512.0 + 0.09 * 4.25, True),
    (512.0, 4.25, 512.0 - 0.09 * 4.25, True),
    (512.0, 4.25, 512.0 + 0.11 * 4.25, False),
    (512.0, 4.25, 512.0 - 0.11 * 4.25, False),
])
def test_limits_either_side_of_their_bound(tmp_path, pedestal, gain, intercept, passes):
    code, _, _ = run_tester(write_record(tmp_path, pedestal, line(intercept, gain)))
    assert code == (0 if passes else 1)


@pytest.mark.parametrize("bend, passes", [(0.18, True), (0.2, False)])
def test_residual_either_side_of_its_bound(tmp_path, bend, passes):
    # 0.869 of the bend is left at 4 pC: 0.18 ns reads 0.46 %, 0.2 ns 0.51 %
    code, _, _ = run_tester(write_record(tmp_path, 512.0, line(512.0, 4.25, {4: bend})))
    assert code == (0 if passes else 1)


def test_every_limit_has_its_source_and_reason():
    for limit in ladder.LIMITS:
        assert limit.test in ladder.TESTS
        assert limit.source in ("specification", "channel timing")
        assert limit.reason


# Records that cannot be read

@pytest.mark.parametrize("name", ["empty.txt", "comments_only.txt", "garbled.txt",
                                  "no_strobe.txt", "two_strobes.txt", "two_charges.txt",
                                  "nan_width.txt", "negative_width.txt", "extra_field.txt"])
def test_unreadable_record_fails(name):
    with pytest.raises(ladder.RecordError):
        ladder.read(case(name))
    code, stdout, stderr = run_tester(case(name))
    assert code == 2
    assert "PASS" not in stdout
    assert stderr.startswith("tester: ")


def test_missing_record_fails(tmp_path):
    with pytest.raises(ladder.RecordError):
        ladder.read(str(tmp_path / "none.txt"))
    assert run_tester(str(tmp_path / "none.txt"))[0] == 2


def test_binary_record_fails(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(bytes(range(256)))
    assert run_tester(str(path))[0] == 2


def test_command_line_without_a_record_fails():
    result = subprocess.run([sys.executable, "-m", "tester"], cwd=ROOT, capture_output=True)
    assert result.returncode == 2


# Records from a ladder run

def write_ladder_run(folder, pedestal, widths, strobes=(0.9e-6,), spare=(), vdd=1.2):
    """A run folder with the ladder deck's instances and OUT pulses of these widths in ns."""
    starts = [1.7e-6 + 1.25e-6 * i for i in range(len(widths))]
    lines = ["bench", f".param vdd={vdd}"]
    lines += [f"xs{i} strobe_s 0 qtc_strobe t0={t}" for i, t in enumerate(strobes)]
    lines += [f"xc{i} a b qtc_calstep q={q} t0={t}" for i, (q, t) in enumerate(zip(STEPS, starts))]
    lines += [".end"]
    edges = [(t + 25e-9, t + 25e-9 + pedestal * 1e-9) for t in strobes]
    edges += [(t + 10e-9, t + 10e-9 + w * 1e-9) for t, w in zip(starts, widths)]
    edges += list(spare)
    points = [(0.0, 0.0)]
    for rise, fall in sorted(edges):
        points += [(rise - 50e-12, 0.0), (rise + 50e-12, vdd), (fall - 50e-12, vdd),
                   (fall + 50e-12, 0.0)]
    points.append((starts[-1] + 1e-6, 0.0))
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as deck:
        deck.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "out.txt"), "w") as wave:
        wave.writelines(f" {t:.12e} {v:.6e}\n" for t, v in points)
    return str(folder)


def test_record_from_a_run_reads_back(tmp_path):
    folder = write_ladder_run(tmp_path / "run", 511.8, line(512.0, 4.25))
    path = str(tmp_path / "record.txt")
    assert record.main(["record", folder, path]) == 0
    charges, widths, pedestal = ladder.read(path)
    assert charges == STEPS
    assert widths == pytest.approx(line(512.0, 4.25), abs=1e-3)
    assert pedestal == pytest.approx(511.8, abs=1e-3)
    code, stdout, _ = run_tester(path)
    assert code == 0
    assert printed(stdout)["gain_ns_per_pc"] == pytest.approx(4.25, abs=1e-3)


def test_record_from_a_run_with_a_stray_pulse_fails(tmp_path):
    folder = write_ladder_run(tmp_path, 511.8, line(512.0, 4.25), spare=[(11.2e-6, 11.3e-6)])
    with pytest.raises(MeasureError):
        record.from_run(folder)
    assert record.main(["record", folder, str(tmp_path / "record.txt")]) == 1
    assert not (tmp_path / "record.txt").exists()


@pytest.mark.parametrize("strobes", [(), (0.9e-6, 2.4e-6)])
def test_record_from_a_run_needs_one_strobe(tmp_path, strobes):
    folder = write_ladder_run(tmp_path, 511.8, line(512.0, 4.25), strobes=strobes)
    with pytest.raises(MeasureError, match="one STROBE"):
        record.from_run(folder)


def test_record_from_a_run_folder_that_is_not_there_fails(tmp_path):
    with pytest.raises(MeasureError):
        record.from_run(str(tmp_path / "none"))


@pytest.mark.parametrize("text", ["bench\n.end\n", "bench\n.param vdd=1.2\n.param vdd=1.08\n"])
def test_deck_supply_must_be_set_once(text):
    with pytest.raises(MeasureError):
        record.deck_vdd(text)


def test_record_of_the_typical_ladder_run_passes():
    # tests/cases/ladder_typ.txt is tester.record's output for the ladder bench at typical
    code, stdout, _ = run_tester(case("ladder_typ.txt"))
    figures = printed(stdout)
    assert code == 0
    assert figures["gain_ns_per_pc"] == pytest.approx(4.598, abs=0.001)
    assert figures["pedestal_ns"] == pytest.approx(501.21, abs=0.01)
    assert figures["residual_pct"] == pytest.approx(0.049, abs=0.001)
