import math
import os
import subprocess

import pytest

from measure import model, spice
from measure.pulses import MeasureError


def block_figures():
    return {
        "lna": {"lna_gain": -2.5, "lna_rin_ohm": 50.0, "sig_1m": 2.5, "sig_50m": 2.5 / math.sqrt(2.0) * 1.0002,
                "lna_base_mv": 0.1},
        "lpf": {"lpf_fc_mhz": 6.0, "lpf_q": 0.58, "lpf_gain_dc": 1.0, "lpf_offset_mv": 0.2},
        "disc": {"offset_mv": -0.1, "disc_prop_ns": 4.0},
        "vi": {"gm_ms": 1.0, "gm2_ms_per_v": 0.0, "gm_cint_per_v": -0.1, "vi_max_ua": 800.0, "vi_min_ua": -20.0, "cint_pf": 40.0,
               "idis_ua": 30.0, "idis_slope_us": 10.0},
        "integrator": {"vstart_v": 0.6, "vref_v": 0.26, "reset_tau_ns": 7.0, "wcomp_delay_ns": 35.0,
                       "ramp_ns": 460.0},
    }


def test_settings_known_answer():
    values = model.settings(block_figures(), 1.2)
    assert values["lna_gain"] == 2.5
    # a fall of sqrt(2) between 1 and 50 MHz puts the pole near 50 MHz
    assert values["lna_pole_mhz"] == pytest.approx(50.0, rel=0.01)
    assert values["idis_at_v"] == model.IDIS_AT_V
    assert values["vdd"] == 1.2


def test_pedestal_known_answer():
    values = {"cint_pf": 40.0, "idis_ua": 30.0, "idis_slope_us": 10.0, "idis_at_v": 0.45, "vref_v": 0.26,
              "vstart_v": 0.6}

    # integrate the ramp back from VREF on a fine step, independently of the closed form
    level, step = 0.26, 1e-12
    for _ in range(460000):
        level += (30e-6 + 10e-6 * (level - 0.45)) / 40e-12 * step
    expected = (level - 0.6) * 40e-12 * 1e15
    assert model.pedestal_fc(values, 460.0) == pytest.approx(expected, abs=0.5)

    # with a flat discharge the ramp is a line: 30 uA for 460 ns less 40 pF times 0.34 V
    flat = dict(values, idis_slope_us=0.0)
    assert model.pedestal_fc(flat, 460.0) == pytest.approx(30e-6 * 460e-9 * 1e15 - 40e-12 * 0.34 * 1e15)


def test_settings_refuse_bad_figures():
    for block, name, value in [("lna", "lna_gain", 2.5), ("lna", "sig_50m", 3.0), ("vi", "cint_pf", -1.0),
                               ("integrator", "vref_v", 0.7), ("vi", "gm_ms", float("nan"))]:
        figures = block_figures()
        figures[block][name] = value
        with pytest.raises(MeasureError):
            model.settings(figures, 1.2)
    figures = block_figures()
    del figures["vi"]["idis_ua"]
    with pytest.raises(MeasureError):
        model.settings(figures, 1.2)
    figures = block_figures()
    del figures["disc"]
    with pytest.raises(MeasureError):
        model.settings(figures, 1.2)


def test_edges():
    text = "fall 1.0000\nrise 506.7620\nfall 1016.4470\nrise 1504.5550\nend 2450.0000\n" \
           "model/qtc_model_tb.sv:116: $finish called at 2450000 (1ps)\n"
    assert model.edges(text) == [(506.762, 1016.447), (1504.555, None)]
    for bad in ["rise 5.0\nfall 9.0\n", "rise 5.0\nunknown 6.0\nend 9.0\n", "rise 5.0\nrise 6.0\nend 9.0\n",
                "rise x\nend 9.0\n", ""]:
        with pytest.raises(MeasureError):
            model.edges(bad)


def test_record_end(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\ntran 5n 2.45u\n.endc\n")
    assert model.record_end(str(deck)) == pytest.approx(2450.0)
    deck.write_text("title\n.control\nop\n.endc\n")
    with pytest.raises(MeasureError):
        model.record_end(str(deck))


def linear_channel(**changes):
    """Settings whose widths have a closed form: no offsets, a nearly flat discharge."""
    values = {"rin_ohm": 50.0, "lna_gain": 2.5, "lna_pole_mhz": 50.0, "lna_base_mv": 0.0, "lpf_fc_mhz": 6.0,
              "lpf_q": 0.58, "lpf_gain": 1.0, "lpf_offset_mv": 0.0, "disc_offset_mv": 0.0, "disc_delay_ns": 4.0,
              "gm_ms": 1.0, "gm2_ms_per_v": 0.0, "vi_max_ua": 800.0, "vi_min_ua": -20.0, "cint_pf": 40.0,
              "idis_ua": 30.0, "idis_slope_us": 1e-4, "idis_at_v": 0.45, "vstart_v": 0.6, "vref_v": 0.26,
              "pedestal_fc": 0.0, "reset_tau_ns": 7.0, "wcomp_delay_ns": 35.0}
    values.update(changes)
    return values


def closed_form_ns(values, charge_pc):
    """Release to crossing at the discharge, then the comparator's delay."""
    signal = values["gm_ms"] * 1e-3 * values["rin_ohm"] * values["lna_gain"] * charge_pc * 1e-12
    held = values["cint_pf"] * 1e-12 * (values["vstart_v"] - values["vref_v"]) + values["pedestal_fc"] * 1e-15
    return (held + signal) / (values["idis_ua"] * 1e-6) * 1e9 + values["wcomp_delay_ns"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return model.compiled(str(tmp_path_factory.mktemp("model")), "model")


def test_model_widths_known_answer(built, tmp_path):
    values = linear_channel()
    events = [(500.0, 2.0), (1500.0, 10.0), (2500.0, 40.0)]
    widths = model.run(str(tmp_path), "known", values, events, 3450.0)
    for event in events:
        assert widths[event] == pytest.approx(closed_form_ns(values, event[1]), abs=1.0)

    # Twice the Gm, twice the gain; more discharge, shorter widths; the pedestal adds. The
    # crossing must still come after ARM, about 410 ns after the release.
    for change in [{"gm_ms": 2.0}, {"idis_ua": 32.0}, {"pedestal_fc": 300.0}]:
        values = linear_channel(**change)
        widths = model.run(str(tmp_path), "changed", values, events, 3450.0)
        for event in events:
            assert widths[event] == pytest.approx(closed_form_ns(values, event[1]), abs=1.0)


def test_model_bound_and_busy(built, tmp_path):
    values = linear_channel()
    events = [(500.0, 2.0), (900.0, 2.0), (1500.0, 400.0)]
    found = model.edges(subprocess.run(
        ["vvp", "-n", built, f"+events={write_events(tmp_path, events, 2600.0)}",
         *[f"+{key}={value!r}" for key, value in values.items()]], capture_output=True, text=True).stdout)

    # the hit while busy gives no pulse, and far beyond full scale the width ends at the bound
    assert len(found) == 2
    assert 840.0 <= found[1][1] - found[1][0] <= 850.5


def write_events(folder, events, end_ns):
    path = os.path.join(str(folder), "events.txt")
    with open(path, "w") as out:
        for start, charge in events:
            out.write(f"hit {start} {charge}\n")
        out.write(f"end {end_ns} 0\n")
    return path


def test_model_build_fails_loudly(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCES", ("model/no_such_file.sv",))
    with pytest.raises(MeasureError):
        model.compiled(str(tmp_path), "broken")


def test_model_refuses_bad_records(built, tmp_path):
    for text in ["hit 500 2\n", "hit 500\nend 900 0\n", "hit 900 2\nhit 500 2\nend 1900 0\n", "jump 5 5\nend 9 0\n"]:
        path = tmp_path / "bad.txt"
        path.write_text(text)
        done = subprocess.run(["vvp", "-n", built, f"+events={path}"], capture_output=True, text=True)
        assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    with pytest.raises(MeasureError):
        model.run(str(tmp_path), "none", linear_channel(), [(500.0, 2.0)], 400.0)


def test_flattened_reads_includes(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ROOT", str(tmp_path))
    (tmp_path / "inner.inc").write_text("R1 a b 1k\n.model seq d_cosim sim_args=[\"$ROOT/build/qtc_seq.vvp\"]\n")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "qtc_seq.vvp").write_text("vvp")
    (tmp_path / "deck.sp").write_text("my deck\n.include sg13g2_stdcell.spice\n.include inner.inc\nC1 b 0 1p\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    lines = [line for line in spice.flattened("deck.sp", str(run)) if line]
    assert lines == ["my deck", "R1 a b 1k", ".model seq d_cosim sim_args=[\"./qtc_seq.vvp\"]", "C1 b 0 1p", ".end"]
    assert (run / "qtc_seq.vvp").read_text() == "vvp"
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    assert spice.deck("deck.sp", str(run)).startswith("* my deck\n.include \"h.spice\"\n.include \"n.spice\"\n")
    (tmp_path / "empty.sp").write_text("")
    with pytest.raises(MeasureError):
        spice.deck("empty.sp", str(run))
