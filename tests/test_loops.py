import math

import numpy
import pytest

from measure.loops import figure_lines, gain_margin, margin, read_ac, read_op, read_points, return_ratio
from measure.probes import Break, net_in_parent, probed, subcircuits, wrapped
from measure.pulses import MeasureError


def grid(start=1.0, stop=3e9, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    return start * 10 ** (numpy.arange(count + 1) / per_decade)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    """Phase margin of the two-pole loop, from its crossover found by bisection."""
    low, high = first, gain * first
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    phase = -math.degrees(math.atan(low / first) + math.atan(low / second))
    return 180 + phase, low


# two-pole loops

def test_two_pole_margin_and_crossover():
    frequency = grid()
    degrees, crossover, dc_db = margin(frequency, two_pole(frequency, 1e4, 1e3, 1e7))
    expected, expected_crossover = exact_margin(1e4, 1e3, 1e7)
    assert 50 < expected < 54
    assert degrees == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert dc_db == pytest.approx(80, abs=0.01)


def test_a_second_pole_four_times_closer_costs_its_phase():
    frequency = grid()
    degrees, _, _ = margin(frequency, two_pole(frequency, 1e4, 1e3, 2.5e6))
    expected, _ = exact_margin(1e4, 1e3, 2.5e6)
    assert expected < 30
    assert degrees == pytest.approx(expected, abs=0.3)


def test_phase_is_taken_from_the_dc_end_not_from_1_khz():
    # A pole at 100 Hz has taken 84 deg by 1 kHz. Measured from there, the margin would
    # read about 109 deg.
    frequency = grid()
    degrees, _, _ = margin(frequency, two_pole(frequency, 1e5, 100.0, 2e6))
    expected, _ = exact_margin(1e5, 100.0, 2e6)
    assert expected < 30
    assert degrees == pytest.approx(expected, abs=0.3)


def test_positive_feedback_is_rejected():
    frequency = grid()
    with pytest.raises(MeasureError, match="positive feedback"):
        margin(frequency, -two_pole(frequency, 1e4, 1e3, 1e7))


def test_gain_below_0_db_at_dc_is_rejected():
    frequency = grid()
    with pytest.raises(MeasureError, match="no crossover"):
        margin(frequency, two_pole(frequency, 0.5, 1e3, 1e7))


def test_gain_that_never_falls_to_0_db_is_rejected():
    frequency = grid(stop=1e5)
    with pytest.raises(MeasureError, match="stays above 0 dB"):
        margin(frequency, two_pole(frequency, 1e4, 1e3, 1e7))


def test_phase_past_minus_180_gives_a_negative_margin():
    frequency = grid()
    s = 1j * frequency
    ratio = 1e4 / ((1 + s / 1e3) * (1 + s / 1e6) ** 2)
    degrees, _, _ = margin(frequency, ratio)
    assert degrees < 0


# loops below 0 dB

def test_a_loop_below_0_db_keeps_its_gain_margin():
    frequency = grid()
    s = 1j * frequency
    for sign in (1, -1):
        decibels, peak = gain_margin(frequency, sign * 0.39 / (1 + s / 3e7) ** 2)
        assert decibels == pytest.approx(-20 * math.log10(0.39), abs=0.01)
        assert peak == pytest.approx(1.0)


def test_a_loop_that_reaches_0_db_is_rejected():
    frequency = grid()
    s = 1j * frequency
    with pytest.raises(MeasureError, match="reaches"):
        gain_margin(frequency, -1.5 / (1 + s / 3e7))
    with pytest.raises(MeasureError, match="reaches"):
        gain_margin(frequency, -0.5 * (1 + s / 1e6) / (1 + s / 1e7) ** 2)


def test_a_resonance_faster_than_the_sweep_is_rejected():
    frequency = grid(per_decade=5)
    s = 1j * frequency
    resonance = 1 / (1 + s / (50 * 1e5) + (s / 1e5) ** 2)
    with pytest.raises(MeasureError, match="too fast for the sweep"):
        margin(frequency, two_pole(frequency, 1e4, 1e3, 1e7) * resonance)


# several crossings

def three_crossings(worst_first):
    """A gain that crosses 0 dB down, up and down again, with 30 deg of margin at the
    first crossing or at the last two and 80 deg at the others."""
    frequency = grid(stop=1e7, per_decade=100)
    decades = numpy.log10(frequency)
    gain_db = 80 - 20 * decades + 20 * numpy.exp(-0.5 * ((decades - math.log10(5e4)) / 0.1) ** 2)
    step = 1 / (1 + numpy.exp(-(decades - math.log10(2e4)) / 0.01))
    rise = 1 / (1 + numpy.exp(-(decades - 1) / 0.2))
    early, late = (-150, -100) if worst_first else (-100, -150)
    phase = early * rise + (late - early) * step
    ratio = 10 ** (gain_db / 20) * numpy.exp(1j * numpy.radians(phase))
    return frequency, ratio


@pytest.mark.parametrize("worst_first", [True, False])
def test_the_worst_of_several_crossings_is_taken(worst_first):
    frequency, ratio = three_crossings(worst_first)
    magnitude = numpy.abs(ratio)
    assert numpy.count_nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1)) == 3
    degrees, crossover, _ = margin(frequency, ratio)
    assert degrees == pytest.approx(30, abs=0.5)
    if worst_first:
        assert crossover < 2e4
    else:
        assert crossover > 2e4


# double injection

def test_return_ratio_of_a_driven_load():
    # an amplifier of gain -A and output resistance Ro, opened at its output, driving a
    # conductance G: T = A / (1 + Ro G)
    frequency = grid()
    gain = 1e3 / (1 + 1j * frequency / 1e4)
    ro, load = 2e3, 1e-4
    g = ro * load
    voltage_load = -1 / (1 + gain + g)
    voltage_drive = voltage_load + 1
    current = load / (load + (1 + gain) / ro)
    ratio = return_ratio(voltage_drive, voltage_load, current)
    assert numpy.allclose(ratio, gain / (1 + g), rtol=1e-9)


def test_return_ratio_of_a_bilateral_two_port():
    # with a loop closed through any two-port, 1 + T vanishes where the closed loop's
    # determinant y11 + y12 + y21 + y22 does
    rng = numpy.random.default_rng(1)
    y11, y12, y21, y22 = rng.normal(size=4) + 1j * rng.normal(size=4)
    voltage_drive = (y12 + y22) / (y12 + y22 + y11 + y21)
    voltage_load = voltage_drive - 1
    current = (y21 + y22) / (y11 + y12 + y21 + y22)
    ratio = return_ratio(numpy.array([voltage_drive]), numpy.array([voltage_load]), numpy.array([current]))
    total = y11 + y12 + y21 + y22
    denominator = (y12 + y22) * (y21 + y22) + (y11 + y12) * (y11 + y21) + 2 * (y11 + y21) * (y21 + y22)
    assert ratio[0] == pytest.approx((y12 - y21) * total / denominator)
    assert 1 + ratio[0] == pytest.approx(total ** 2 / denominator)


def test_an_unbroken_probe_is_rejected():
    with pytest.raises(MeasureError, match="not broken"):
        return_ratio(numpy.ones(3), numpy.zeros(3), numpy.ones(3))


# AC records

def raw_text(names, rows, flags="complex"):
    lines = ["Title: test", "Date: today", "Plotname: AC Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        fields = [f"{v.real:.15e},{v.imag:.15e}" if flags == "complex" else f"{v:.15e}" for v in row]
        lines.append(f" {index}\t{fields[0]}")
        lines += [f"\t{field}" for field in fields[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def test_ac_record_is_read(tmp_path):
    path = tmp_path / "voltage.raw"
    path.write_text(raw_text(["frequency", "v(drive_a)", "v(load_a)"],
                             [[1, 2 + 1j, -1], [10, 3 - 2j, 0.5j]]))
    frequency, vectors = read_ac(str(path), ["v(drive_a)", "v(load_a)"])
    assert list(frequency) == [1, 10]
    assert vectors["v(drive_a)"][1] == 3 - 2j
    assert vectors["v(load_a)"][1] == 0.5j


def test_missing_ac_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no simulation record"):
        read_ac(str(tmp_path / "voltage.raw"), ["v(a)"])


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "voltage.raw"
    path.write_text(raw_text(["frequency", "v(a)"], [[1, 1], [10, 1]]))
    with pytest.raises(MeasureError, match="no vector v\\(b\\)"):
        read_ac(str(path), ["v(b)"])


@pytest.mark.parametrize("damage", ["truncate", "word", "nan", "header", "real"])
def test_garbled_ac_record_fails(tmp_path, damage):
    text = raw_text(["frequency", "v(a)"], [[1, 1 + 1j], [10, 2 + 2j], [100, 3 + 3j]])
    if damage == "truncate":
        text = text[:text.rindex("3.0")]
    elif damage == "word":
        text = text.replace("2.000000000000000e+00,2", "two,2")
    elif damage == "nan":
        text = text.replace("2.000000000000000e+00,2", "nan,2")
    elif damage == "header":
        text = text.replace("No. Points: 3", "No. Points: three")
    else:
        text = raw_text(["frequency", "v(a)"], [[1, 1], [10, 2]], flags="real")
    path = tmp_path / "voltage.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_ac(str(path), ["v(a)"])


def test_operating_points_are_read(tmp_path):
    path = tmp_path / "rest.raw"
    path.write_text(raw_text(["i(i-sweep)", "v(a)", "i(v1)"], [[0, 0.5, 1e-3], [1e-5, 0.4, 2e-3]], flags="real"))
    points = read_points(str(path))
    assert points == [{"a": 0.5}, {"a": 0.4}]
    with pytest.raises(MeasureError, match="not an operating point"):
        read_op(str(path))


def test_figures_name_each_loop_and_the_least():
    lines = figure_lines({"lna": (76.1, 44.6e6, 51.5), "vi1": (41.5, 74.1e6, 42.3)})
    assert lines == ["lna_pm_deg = 76.10", "lna_fc_mhz = 44.6", "vi1_pm_deg = 41.50",
                     "vi1_fc_mhz = 74.1", "pm_min_deg = 41.50"]
    with pytest.raises(MeasureError):
        figure_lines({})


# opening a loop in a netlist

NETLIST = """* cells
.subckt amp INP INM OUT VDD VSS
XM1 OUT INM VSS VSS sg13_lv_nmos w=1u l=1u
.ends
.subckt block IN OUT VDD VSS
XR1 IN INM VSS rppd w=1u l=1u b=0
XR2 INM OUT VSS rppd w=1u l=2u b=0
XA VSS INM OUT VDD VSS amp
XMF s1 d1 VDD VDD sg13_lv_pmos w=20u
+ l=1u ng=2
XMO OUT d1 VDD VDD sg13_lv_pmos w=20u l=1u
XMG d1 vbn c1 VSS sg13_lv_nmos w=8u l=0.5u
.ends block
.subckt top A B VDD VSS
XB A B VDD VSS block
XC B A VDD VSS block2
.ends
"""


def test_an_amplifier_output_is_opened():
    known = subcircuits(NETLIST)
    text = probed(known, Break("block", "OUT", "amp", "OUT", "driver"), "block_lna")
    lines = text.split("\n")
    assert lines[0] == ".subckt block_lna IN OUT VDD VSS probe_drive probe_load"
    assert "XA VSS INM probe_drive VDD VSS amp" in lines
    assert "XR2 INM OUT VSS rppd w=1u l=2u b=0" in lines
    assert "Vprobe_tie OUT probe_load 0" in lines
    assert lines[-1] == ".ends block_lna"


def test_a_feedback_gate_is_opened_and_its_neighbours_kept():
    known = subcircuits(NETLIST)
    text = probed(known, Break("block", "d1", "sg13_lv_pmos", "g", "load", beside="s1"), "block_vi1")
    assert "XMF s1 probe_load VDD VDD sg13_lv_pmos w=20u l=1u ng=2" in text
    assert "XMO OUT d1 VDD VDD sg13_lv_pmos w=20u l=1u" in text
    assert "Vprobe_tie d1 probe_drive 0" in text


def test_a_break_that_moves_nothing_fails():
    known = subcircuits(NETLIST)
    with pytest.raises(MeasureError, match="no g of a sg13_lv_nmos on d1"):
        probed(known, Break("block", "d1", "sg13_lv_nmos", "g", "load"), "x")
    with pytest.raises(MeasureError, match="no subcircuit nothing"):
        probed(known, Break("nothing", "d1", "sg13_lv_nmos", "g", "load"), "x")
    with pytest.raises(MeasureError, match="has no pin"):
        probed(known, Break("block", "OUT", "amp", "OUTP", "driver"), "x")


def test_the_parent_passes_the_probe_out():
    known = subcircuits(NETLIST)
    text = wrapped(known, "top", "block", "block_lna", "top_lna")
    assert text.split("\n")[0] == ".subckt top_lna A B VDD VSS probe_drive probe_load"
    assert "XB A B VDD VSS probe_drive probe_load block_lna" in text
    assert net_in_parent(known, "top", "block", "OUT") == "b"
    assert net_in_parent(known, "top", "block", "d1") == "xb.d1"
