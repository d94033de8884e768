import os

import pytest

from measure.pulses import MeasureError
from measure.timetable import rows, run_time


def make_run(folder, tran, points, wall):
    os.makedirs(folder)
    deck, log = os.path.join(folder, "run.sp"), os.path.join(folder, "run.log")
    open(deck, "w").write(f"bench\n.control\n{tran}\n.endc\n.end\n")
    open(log, "w").write("done\n")
    if points:
        with open(os.path.join(folder, "out.txt"), "w") as wave:
            wave.writelines(f" {i}e-9 0\n" for i in range(points))
    os.utime(deck, (1000, 1000))
    os.utime(log, (1000 + wall, 1000 + wall))


def test_known_run(tmp_path):
    folder = tmp_path / "spec" / "func" / "typ"
    make_run(folder, "tran 5n 6.5u", 13000, 240)
    simulated, wall, rate = run_time(str(folder))
    assert simulated == pytest.approx(6.5)
    assert wall == pytest.approx(240)
    assert rate == pytest.approx(2000)


def test_each_corner_is_a_row(tmp_path):
    make_run(tmp_path / "spec" / "func" / "slow", "tran 5n 2u", 10, 50)
    make_run(tmp_path / "spec" / "func" / "typ", "tran 5n 4u", 10, 30)
    make_run(tmp_path / "spec" / "noise" / "typ", "noise v(out) vin dec 10 1k 1g", 0, 5)
    (tmp_path / "spec" / "table.md").write_text("signoff table\n")
    table = rows(str(tmp_path))
    assert [(b, c) for b, c, *_ in table] == [("func", "slow"), ("func", "typ"),
                                               ("noise", "typ")]
    assert table[0][2] == pytest.approx(2) and table[1][2] == pytest.approx(4)
    assert table[2][2] is None


def test_log_older_than_deck_fails(tmp_path):
    folder = tmp_path / "run"
    make_run(folder, "tran 5n 2u", 10, -5)
    with pytest.raises(MeasureError):
        run_time(str(folder))


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "run"
    make_run(folder, "tran 5n 2u", 10, 5)
    os.remove(folder / "run.log")
    with pytest.raises(MeasureError):
        run_time(str(folder))


def test_empty_run_fails(tmp_path):
    os.makedirs(tmp_path / "spec")
    with pytest.raises(MeasureError):
        rows(str(tmp_path))


def test_samples_add_up(tmp_path):
    for sample, wall in ((1, 4), (2, 6), (3, 5)):
        make_run(tmp_path / "spec" / "offset" / f"typ_sample_{sample}", "tran 10n 31u", 0, wall)
    table = rows(str(tmp_path))
    assert len(table) == 1
    bench, corner, simulated, wall, rate = table[0]
    assert corner == "typ samples (3)"
    assert wall == pytest.approx(15)
