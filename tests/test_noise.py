import math

import pytest

from measure.noise import block_of, device_totals, figures, integrate, read_raw
from measure.pulses import MeasureError


def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    open(path, "w").write("\n".join(lines))


def log_grid(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (i / per_decade) for i in range(count + 1)]


def test_white_noise_over_a_window():
    # one-sided white density S over a window T integrates to S T / 2
    frequencies = log_grid(1e3, 1e11, 400)
    density = [1e-9] * len(frequencies)
    assert integrate(frequencies, density, 600e-9) == pytest.approx(1e-18 * 300e-9, rel=0.03)
    assert integrate(frequencies, density, 300e-9) == pytest.approx(1e-18 * 150e-9, rel=0.03)


def test_figures_refer_to_the_input_and_split_by_block(tmp_path):
    frequencies = log_grid(1e3, 1e11, 200)
    # output 1 uV/rtHz white from two blocks of unequal share, gain 1e3 V/A
    for lna, lpf in ((0.8e-6, 0.6e-6), (0.6e-6, 0.8e-6)):
        names = ["frequency", "inoise_spectrum", "onoise_n.xlna.xm1.nsg13_lv_nmos",
                 "onoise_n.xlna.xm1.nsg13_lv_nmos_flicker", "onoise_n.xlpf.xr1.nr1",
                 "onoise_spectrum"]
        rows = [[f, 1e-9, lna, 0.0, lpf, 1e-6] for f in frequencies]
        path = tmp_path / "noise.raw"
        write_raw(path, names, rows)
        result = figures(str(path), window=600e-9)
        # sqrt(1e-12 * 300e-9) / 1e3 = 5.48e-13 C
        assert result["q_rms_pc"] == pytest.approx(0.548, rel=0.03)
        assert result["share_lna_pc"] == pytest.approx(0.548 * lna / 1e-6, rel=0.03)
        assert result["share_lpf_pc"] == pytest.approx(0.548 * lpf / 1e-6, rel=0.03)


def test_device_generators_are_not_counted_twice():
    names = ["onoise_n.x1.nsg13_lv_nmos", "onoise_n.x1.nsg13_lv_nmos_flicker",
             "onoise_n.xr.nr1", "onoise_n.xr.nr1_body thermal noise", "onoise_rmid",
             "onoise_spectrum"]
    assert device_totals(names) == ["onoise_n.x1.nsg13_lv_nmos", "onoise_n.xr.nr1", "onoise_rmid"]
    assert block_of("onoise_n.xint.xm3.nsg13_lv_pmos") == "int"
    assert block_of("onoise_rmid") == "bench"


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tf\n"
                    "\t1\tonoise_spectrum\tv\nValues:\n 0\t1e3\n\tbad\n")
    with pytest.raises(MeasureError):
        read_raw(str(path))


def test_short_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e3, 1e-6]])
    with pytest.raises(MeasureError):
        read_raw(str(path))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(str(tmp_path / "none.raw"))
