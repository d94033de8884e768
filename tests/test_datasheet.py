import os

import pytest

from measure import datasheet
from measure.pulses import MeasureError


def fake_build(root, skip=None):
    """A sign-off folder in which every row's figure is 1 at typical, 2 at slow and 3 at fast."""
    for _, configuration, bench, figure, corners, _, _ in datasheet.ROWS:
        for index, corner in enumerate(("typ", "slow", "fast")):
            if corner not in corners or (bench, figure) == skip:
                continue
            folder = os.path.join(root, configuration, "spec", bench, corner)
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, "post.log"), "a") as out:
                out.write(f"{figure} = {index + 1}\n")
    for sample, trip in enumerate([0.2, -0.2, 0.6, -0.6]):
        folder = os.path.join(root, "ibaqt", "spec", "offset", f"typ_sample_{sample + 1}")
        os.makedirs(folder, exist_ok=True)
        open(os.path.join(folder, "run.log"), "w").write(f"trip_mv = {trip}\n")
    return str(root)


def test_table_known_answer(tmp_path):
    text = datasheet.table(fake_build(tmp_path))
    gain = next(line for line in text.split("\n") if line.startswith("gain, ns/pC"))
    assert gain.split()[2:5] == ["1", "1", "3"]
    power = next(line for line in text.split("\n") if line.startswith("power"))
    assert "at most 4" in power and power.split()[-2] == "1"
    offset = next(line for line in text.split("\n") if line.startswith("trigger offset"))
    # sample sigma of 0.2, -0.2, 0.6, -0.6
    assert offset.split()[-2] == f"{(0.8 / 3) ** 0.5:.4g}"


def test_missing_figure_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.table(fake_build(tmp_path, skip=("inl", "inl_pct")))
    with pytest.raises(MeasureError):
        datasheet.figures_of(str(tmp_path))
