import json
import os

import pytest

from measure import records
from measure.pulses import MeasureError

from test_model import closed_form_ns, linear_channel


def model_run(folder, celsius=27.0, **changes):
    """A finished model bench run's folder, as signoff leaves it."""
    os.makedirs(folder, exist_ok=True)
    values = linear_channel(**changes)
    lines = [f"{name} = {value!r}" for name, value in values.items()]
    lines += ["tran_w2_ns = 500", "model_w2_ns = 500.5", "tran_w50_ns = 740", "model_w50_ns = 741",
              "bound_margin_ns = 100", "speedup = 1500", "width_err_pct = 0.2"]
    open(os.path.join(folder, "command.log"), "w").write("\n".join(lines) + "\n")
    open(os.path.join(folder, "header.spice"), "w").write(f"* typ\n.temp {celsius}\n.param vdd=1.2\n")
    return str(folder)


def test_settings_leave_out_the_bench_figures(tmp_path):
    figures = records.run_figures(model_run(tmp_path / "run"))
    values = records.settings_of(figures)
    assert "width_err_pct" not in values and "tran_w2_ns" not in values
    assert values["idis_ua"] == 30.0


def test_missing_or_unfinished_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        records.run_figures(str(tmp_path))
    (tmp_path / "command.log").write_text("idis_ua = 30\n")
    with pytest.raises(MeasureError):
        records.run_figures(str(tmp_path))


def test_transfer_known_answer(tmp_path):
    values = linear_channel()
    pedestal, gain, inl = records.transfer(str(tmp_path), values)
    assert gain == pytest.approx((closed_form_ns(values, 50) - closed_form_ns(values, 0)) / 50, rel=0.005)
    assert pedestal == pytest.approx(closed_form_ns(values, 0), abs=1.0)
    assert inl < 0.2


def test_temperature_drift_known_answer(tmp_path):
    # a discharge 10 % larger at the hot end gives 10 % less gain and a shorter pedestal there
    cold = model_run(tmp_path / "cold", -20.0)
    hot = model_run(tmp_path / "hot", 85.0, idis_ua=33.0)
    figures, rows = records.drift([hot, cold], str(tmp_path), "temp")
    assert [row["temp"] for row in rows] == [-20.0, 85.0]
    assert figures["gain_pct_per_c"] == pytest.approx(100 * (30.0 / 33.0 - 1) / 105, rel=0.02)
    assert figures["pedestal_ns_per_c"] < 0
    with pytest.raises(MeasureError):
        records.drift([cold], str(tmp_path), "temp")


def test_supply_is_read_from_the_header(tmp_path):
    run = model_run(tmp_path / "run")
    assert records.setting_of(run, "vdd") == 1.2
    assert records.setting_of(run, "temp") == 27.0
    open(os.path.join(run, "header.spice"), "w").write("* typ\n")
    with pytest.raises(MeasureError):
        records.setting_of(run, "vdd")


def test_rate_clean_readings(tmp_path):
    figures = records.rate(model_run(tmp_path / "run"), str(tmp_path), hits=400)
    assert 40 < figures["taken_pct"] < 75
    assert figures["clean_error_max_pc"] < 0.05
    assert figures["piled_error_rms_pc"] > 1.0


def test_resolution_adds_the_noise(tmp_path):
    noise_run = tmp_path / "noise"
    noise_run.mkdir()
    original = records.noise_of
    records.noise_of = lambda folder: 0.1
    try:
        figures, readings = records.resolution(model_run(tmp_path / "run"), str(noise_run), str(tmp_path))
    finally:
        records.noise_of = original
    for charge in records.RESOLUTION_PC:
        assert figures[f"sigma_{charge:g}pc"] == pytest.approx(0.1, rel=0.08)
        assert figures[f"mean_{charge:g}pc"] == pytest.approx(charge, abs=0.05)
    records.write(str(tmp_path), "resolution", figures, {f"{q:g}": r for q, r in readings.items()})
    assert json.load(open(tmp_path / "resolution.json"))["figures"]["noise_pc"] == 0.1


def test_noise_of_needs_a_record(tmp_path):
    with pytest.raises(MeasureError):
        records.noise_of(str(tmp_path))
