import math

import pytest

from measure.noise import (block_of, current_lines, device_totals, figures, integrate, integrator_blocks,
                           read_plots)
from measure.pulses import MeasureError

RESISTOR = "onoise_n.xdut.xlpf.xr1.nr1"
PAIR = "onoise_n.xdut.xlna.xamp.xmin_p.nsg13_lv_pmos"
FOLLOWER = "onoise_n.xdut.xint.xmi1.nsg13_lv_pmos"
DISCHARGE = "onoise_n.xdut.xint.xmd1.nsg13_lv_nmos"
LADDER = "onoise_n.xdut.xvref.xr2a.nr1"
COMPARATOR = "onoise_n.xwcc.xm1.nsg13_lv_pmos"
SWITCH = "onoise_n.xdut.xint.xmr.nsg13_lv_pmos"

NETLIST = """.subckt qtc_integrator IN VMID VSTART RELEASE ARM CINT IBN VDD VSS
XMN0a IBN IBN VSS VSS sg13_lv_nmos w=2u l=4u
XRF IBN nbf VSS rppd w=0.5u l=3850u b=0
XMD1 CINT nbf VSS VSS sg13_lv_nmos w=2u l=4u
XMS1a c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u
XMI1 c1 vin s1 s1 sg13_lv_pmos w=80u l=1u
XMR CINT RELEASE VSTART VDD sg13_lv_pmos w=160u l=0.13u
.ends
.subckt qtc_vref VMID VREF VSTART IBN VDD VSS
XMB0 IBN IBN VSS VSS sg13_lv_nmos w=4u l=2u
.ends
"""


def plot_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def log_grid(start=1e3, stop=1e9, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (i / per_decade) for i in range(count + 1)]


def noise_plot(terms, gain, markers):
    """A plot of white device terms (output V/rtHz), its total, its gain and markers."""
    names = ["frequency", "inoise_spectrum"] + list(terms) + ["onoise_spectrum"] + list(markers)
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    rows = [[f, total / gain] + list(terms.values()) + [total] + list(markers.values())
            for f in log_grid()]
    return plot_text(names, rows)


def bench_record(path, currents, sampled, comparator):
    # currents: output 1 V per mA into Cint, 0.125 mA per mA at IN
    # sampled and comparator: 3 mV on Cint per pC at IN, comparator gain 20
    text = noise_plot(currents, 125.0, {"gate_s": 405e-9, "width_s": 500e-9})
    text += noise_plot(sampled, 1.0, {"sample_volts_per_pc": 3e-3})
    text += noise_plot(comparator, 20.0, {"input_volts_per_pc": 3e-3})
    path.write_text(text)
    (path.parent / "cells.spice").write_text(NETLIST)
    return str(path)


def test_white_noise_over_a_window():
    # a one-sided white density S over a window T integrates to S T / 2
    frequencies = log_grid(1e3, 1e11)
    density = [1e-9] * len(frequencies)
    assert integrate(frequencies, density, 400e-9) == pytest.approx(1e-18 * 200e-9, rel=0.02)
    assert integrate(frequencies, density, 800e-9) == pytest.approx(1e-18 * 400e-9, rel=0.02)


def test_sample_takes_the_full_variance():
    frequencies = log_grid()
    density = [1e-9] * len(frequencies)
    assert integrate(frequencies, density, 0) == pytest.approx(1e-18 * (1e9 - 1e3), rel=1e-6)
    # one pole at 1 MHz: S fc (pi/2 - atan(1 kHz / fc)) on a 20-a-decade grid
    pole = [1e-9 / math.sqrt(1 + (f / 1e6) ** 2) for f in frequencies]
    expected = 1e-18 * 1e6 * (math.atan(1e3) - math.atan(1e-3))
    assert integrate(frequencies, pole, 0) == pytest.approx(expected, rel=0.01)


def test_parts_are_referred_to_the_input(tmp_path):
    white = 1e-6
    path = bench_record(tmp_path / "noise.raw",
                        {RESISTOR: white, FOLLOWER: white, DISCHARGE: white},
                        {LADDER: 1e-9, SWITCH: 1e-9},
                        {COMPARATOR: 20e-9})
    result = figures(path)

    # 1 uV/rtHz is 1 nA/rtHz into Cint, 8 nA/rtHz at IN: sqrt(S T / 2)
    at_input = white / 1e3 / 0.125
    gate = at_input * math.sqrt(405e-9 / 2) * 1e12
    width = at_input * math.sqrt(500e-9 / 2) * 1e12
    assert result["share_lpf_pc"] == pytest.approx(gate, rel=0.02)
    assert result["q_gate_pc"] == pytest.approx(gate, rel=0.02)
    assert result["q_width_pc"] == pytest.approx(width * math.sqrt(2), rel=0.02)

    # 1 nV/rtHz from 1 kHz to 1 GHz is 31.6 uV, at 3 mV per pC
    sample = math.sqrt(1e-18 * 1e9) / 3e-3
    assert result["share_vref_pc"] == pytest.approx(sample, rel=0.02)
    assert result["q_sampled_pc"] == pytest.approx(sample * math.sqrt(2), rel=0.02)

    # comparator: 20 nV/rtHz at its output over a gain of 20
    assert result["q_comparator_pc"] == pytest.approx(sample, rel=0.02)

    # a block's share adds its parts, and the total adds every share
    assert result["share_vi_pc"] == pytest.approx(math.hypot(width, sample), rel=0.02)
    total = math.sqrt(gate ** 2 + 2 * width ** 2 + 3 * sample ** 2)
    assert result["q_rms_pc"] == pytest.approx(total, rel=0.02)


def test_devices_and_blocks():
    names = ["onoise_n.x1.nsg13_lv_nmos", "onoise_n.x1.nsg13_lv_nmos_flicker",
             "onoise_n.xr.nr1", "onoise_n.xr.nr1_body thermal noise", "onoise_rmid",
             "onoise_spectrum"]
    assert device_totals(names) == ["onoise_n.x1.nsg13_lv_nmos", "onoise_n.xr.nr1", "onoise_rmid"]
    discharge, reset = integrator_blocks(NETLIST)
    assert discharge == {"xmn0a", "xrf", "xmd1"}
    assert reset == {"xmr"}
    assert block_of(DISCHARGE, discharge, reset) == "discharge"
    assert block_of(SWITCH, discharge, reset) == "reset"
    assert block_of(FOLLOWER, discharge, reset) == "vi"
    assert block_of("onoise_r.xdut.xint.xci.r1", discharge, reset) == "vi"
    assert block_of(PAIR) == "lna"
    assert block_of(COMPARATOR) == "wcomp"
    assert block_of("onoise_rmid") == "bench"


def test_extracted_devices_split_by_their_nets():
    netlist = (".subckt qtc_integrator IN VMID VSTART RELEASE ARM CINT IBN VDD VSS\n"
               "X0 CINT nbf VSS VSS sg13_lv_nmos ad=0.68p w=2u l=4u\n"
               "X1 c1 nbf VSS VSS sg13_lv_nmos ad=0.68p w=2u l=4u\n"
               "X2 nbf VSS cap_cmim l=40u w=40u\n"
               "X3 rq CINT rtail VSS sg13_lv_nmos w=32u l=0.5u\n"
               "X4 rp VSTART rtail VSS sg13_lv_nmos w=32u l=0.5u\n"
               "X5 rq rq VDD VDD sg13_lv_pmos w=16u l=0.5u\n"
               "X6 rtail pbias VSS VSS sg13_lv_nmos w=48u l=1u\n"
               "X7 d1 pbias VDD VDD sg13_lv_pmos w=8u l=4u\n.ends\n")
    assert integrator_blocks(netlist) == ({"x0", "x2"}, {"x3", "x4", "x5", "x6"})
    with pytest.raises(MeasureError):
        integrator_blocks(netlist.replace("X7 ", "x5 "))


def test_missing_netlist_fails(tmp_path):
    path = bench_record(tmp_path / "noise.raw", {RESISTOR: 1e-6}, {LADDER: 1e-9},
                        {COMPARATOR: 20e-9})
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError):
        figures(path)


def test_missing_part_fails(tmp_path):
    text = noise_plot({RESISTOR: 1e-6}, 125.0, {"gate_s": 405e-9, "width_s": 500e-9})
    text += noise_plot({LADDER: 1e-9}, 1.0, {"sample_volts_per_pc": 3e-3})
    path = tmp_path / "noise.raw"
    path.write_text(text)
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(MeasureError):
        figures(str(path))


def test_terms_that_miss_the_total_fail(tmp_path):
    # a total twice the one device term, as if a device vector were lost
    path = bench_record(tmp_path / "noise.raw", {RESISTOR: 1e-6}, {LADDER: 1e-9},
                        {COMPARATOR: 20e-9})
    plots = open(path).read().split("Title:")
    plots[1] = plots[1].replace("\t1.000000000000000e-06\n\t4.05", "\t2.000000000000000e-06\n\t4.05")
    (tmp_path / "short.raw").write_text("Title:".join(plots))
    assert figures(path)["q_gate_pc"] > 0
    with pytest.raises(MeasureError):
        figures(str(tmp_path / "short.raw"))


def test_resistors_without_noise_fail(tmp_path):
    path = bench_record(tmp_path / "noise.raw", {PAIR: 1e-6}, {PAIR: 1e-9},
                        {COMPARATOR: 20e-9})
    with pytest.raises(MeasureError):
        figures(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tf\n"
                    "\t1\tonoise_spectrum\tv\nValues:\n 0\t1e3\n\tbad\n")
    with pytest.raises(MeasureError):
        read_plots(str(path))


def test_short_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(plot_text(["frequency", "onoise_spectrum"], [[1e3, 1e-6]]))
    with pytest.raises(MeasureError):
        read_plots(str(path))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(str(tmp_path / "none.raw"))


def test_current_lines_in_pa(tmp_path):
    # 1 uV/rtHz at the 1 kOhm sense is 1 nA/rtHz into Cint; the larger device comes first
    path = bench_record(tmp_path / "noise.raw", {FOLLOWER: 1e-6, DISCHARGE: 3e-6, PAIR: 9e-6},
                        {LADDER: 1e-9}, {COMPARATOR: 20e-9})
    lines = current_lines(path, ("vi", "discharge"))
    assert [(device, block) for device, block, values in lines] == [
        ("n.xdut.xint.xmd1.nsg13_lv_nmos", "discharge"), ("n.xdut.xint.xmi1.nsg13_lv_pmos", "vi")]
    assert lines[0][2] == pytest.approx([3000.0, 3000.0], rel=1e-6)
    assert lines[1][2] == pytest.approx([1000.0, 1000.0], rel=1e-6)
    with pytest.raises(MeasureError):
        current_lines(path, ("wcomp",))
    with pytest.raises(MeasureError):
        current_lines(path, ("vi",), (10.0, 1e6))
