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
    with open(os.path.join(root, "ibaqt", "spec", "values.csv"), "w") as out:
        out.write('row,where,value,unit,netlist\nnoise,typ,0.11,pC,schematic\n'
                  'offset,"typ, sigma of 50 samples",0.4342,mV,schematic\n')
    return str(root)


def test_table_known_answer(tmp_path):
    text = datasheet.table(fake_build(tmp_path))
    gain = next(line for line in text.split("\n") if line.startswith("gain, ns/pC"))
    assert gain.split()[2:5] == ["1", "1", "3"]
    power = next(line for line in text.split("\n") if line.startswith("power"))
    assert "at most 4" in power and power.split()[-2] == "1"
    offset = next(line for line in text.split("\n") if line.startswith("trigger offset"))
    assert "50 samples" in offset and offset.split()[-2] == "0.4342"


def test_missing_figure_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.table(fake_build(tmp_path, skip=("inl", "inl_pct")))
    with pytest.raises(MeasureError):
        datasheet.figures_of(str(tmp_path))


def test_offset_row_missing_or_garbled(tmp_path):
    root = fake_build(tmp_path)
    path = os.path.join(root, "ibaqt", "spec", "values.csv")
    for text in ["row,where,value,unit,netlist\n", 'row,where,value\noffset,"typ, sigma of 50 samples",x\n',
                 'row,where,value\noffset,typ,0.4\n']:
        open(path, "w").write(text)
        with pytest.raises(MeasureError):
            datasheet.offset_sigma(root)
