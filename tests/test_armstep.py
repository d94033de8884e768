import pytest

from measure.armstep import gather, main, summary, worst
from measure.pulses import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def write(folder, corner, seed, lines):
    path = folder / corner / f"seed{seed}" / "spec"
    path.mkdir(parents=True)
    (path / "values.csv").write_text(HEADER + "".join(lines))


def line(corner, sample, value, row="arm_step", unit="uA"):
    return f"{row},{corner} sample {sample},{value},{unit},schematic\n"


def test_worst_either_sign_in_both_orders():
    low = ("typ", 1, 2, -0.4)
    high = ("slow", 2, 5, 0.3)
    assert worst([low, high]) == low
    assert worst([high, low]) == low
    assert worst([("fast", 1, 1, 0.1), ("fast", 1, 2, 0.2)])[2] == 2
    assert worst([("fast", 1, 2, 0.2), ("fast", 1, 1, 0.1)])[2] == 2


def test_gather_and_summary(tmp_path):
    # signoff numbers a draw's samples from seed times 10,000
    write(tmp_path, "typ", 1, [line("typ", 10002, -0.3), line("typ", 10001, 0.1), line("mismatch_q10", 1, 9, "x", "pC")])
    write(tmp_path, "typ", 2, [line("typ", 20001, 0.2)])
    write(tmp_path, "fast", 3, [line("fast", 30001, 0.0), line("fast", 30004, -0.05)])
    found = gather(tmp_path)
    assert sorted(found) == sorted([("typ", 1, 1, 0.1), ("typ", 1, 2, -0.3), ("typ", 2, 1, 0.2),
                                    ("fast", 3, 1, 0.0), ("fast", 3, 2, -0.05)])
    lines = summary(found)
    assert lines[-1].startswith("worst = typ 1 2")
    typ = [text for text in lines if text.startswith("typ:")][0]
    # mean 0.0, sigma of 0.1, -0.3, 0.2 is 0.2646
    assert "3 samples" in typ and "mean 0.000" in typ and "sigma 0.265" in typ


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    with pytest.raises(MeasureError):
        gather(tmp_path / "none")
    write(tmp_path, "typ", 1, [line("typ", 1, "nan")])
    with pytest.raises(MeasureError):
        gather(tmp_path)
    assert main(["armstep", str(tmp_path)]) == 1


def test_wrong_unit_and_no_rows_fail(tmp_path):
    write(tmp_path, "typ", 1, [line("typ", 1, 0.1, unit="mA")])
    with pytest.raises(MeasureError):
        gather(tmp_path)
    other = tmp_path / "other"
    write(other, "typ", 1, [line("typ", 1, 0.1, row="mismatch_w0")])
    with pytest.raises(MeasureError):
        gather(other)
