import os
import subprocess
import sys

import numpy
import pytest

from measure import benches
from measure.readout import log_figures, run
from measure.pulses import (MeasureError, crossings, deck_hits, pair, pulses, read_wave,
                            spice_number)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.2


def square_wave(edges, end, low=0.0, high=VDD, edge=100e-12):
    """Samples of a signal that is high between each (rise, fall) pair."""
    points = [(0.0, low)]
    for rise, fall in edges:
        points += [(rise - edge / 2, low), (rise + edge / 2, high),
                   (fall - edge / 2, high), (fall + edge / 2, low)]
    points.append((end, low))
    return points


def write_run(folder, hit_lines, edges, end, log=""):
    os.makedirs(folder, exist_ok=True)
    deck = "bench\n" + "\n".join(hit_lines) + "\n.end\n"
    open(os.path.join(folder, "run.sp"), "w").write(deck)
    open(os.path.join(folder, "run.log"), "w").write(log)
    with open(os.path.join(folder, "out.txt"), "w") as wave:
        for t, v in square_wave(edges, end):
            wave.write(f" {t:.12e} {v:.6e}\n")


def hit(name, q, t0):
    return f"x{name} pmt 0 qtc_hit q={q} t0={t0}"


# widths: 500 ns plus 4 ns per pC
def pulse_for(t0, q, lead=5e-9, w0=500e-9, gain=4e-9):
    return (t0 + lead, t0 + lead + w0 + gain * q)


def test_spice_numbers():
    assert spice_number("2.5u") == pytest.approx(2.5e-6)
    assert spice_number("500n") == pytest.approx(5e-7)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("3") == 3
    with pytest.raises(MeasureError):
        spice_number("{tready}")


def test_crossings_find_both_edges_in_order():
    times = [0, 1, 2, 3, 4]
    values = [0, 1.2, 1.2, 0, 0]
    rises, falls = crossings(times, values, 0.6)
    assert rises == [pytest.approx(0.5)]
    assert falls == [pytest.approx(2.5)]


def test_pulse_high_at_start_fails():
    with pytest.raises(MeasureError):
        pulses([0, 1], [1.2, 0], 0.6)


FUNC_HITS = [(1e-6, 2), (2.0025e-6, 2), (3e-6, 10), (5e-6, 50)]


def test_func_known_answer(tmp_path):
    hits = FUNC_HITS
    # the 10 pC pulse is 1 pC long: it must read 11 pC
    edges = [pulse_for(1e-6, 2), pulse_for(2.0025e-6, 2), pulse_for(3e-6, 11),
             pulse_for(5e-6, 50)]
    write_run(tmp_path, [hit(i, q, t) for i, (t, q) in enumerate(hits)], edges, 7e-6)
    figures = run("func", str(tmp_path), VDD)
    assert figures["q10_read_pc"] == pytest.approx(11.0, abs=0.01)
    assert figures["q10_err_pc"] == pytest.approx(1.0, abs=0.01)
    assert figures["ns_per_pc"] == pytest.approx(4.0, abs=0.01)
    assert figures["lead_ns"] == pytest.approx(5.0, abs=0.1)
    assert figures["spread_pc"] == pytest.approx(0.0, abs=0.01)
    assert figures["false_hits"] == 0


def test_func_gain_of_two_is_seen(tmp_path):
    hits = FUNC_HITS
    edges = [pulse_for(t, q, gain=8e-9) for t, q in hits]
    write_run(tmp_path, [hit(i, q, t) for i, (t, q) in enumerate(hits)], edges, 7e-6)
    figures = run("func", str(tmp_path), VDD)
    assert figures["ns_per_pc"] == pytest.approx(8.0, abs=0.01)
    assert figures["q10_err_pc"] == pytest.approx(0.0, abs=0.01)


def test_swapped_edges_fail(tmp_path):
    # a falling OUT that should rise: the record starts high
    write_run(tmp_path, [hit(1, 2, 1e-6)], [], 2e-6)
    wave = tmp_path / "out.txt"
    wave.write_text(" 0 1.2\n 1e-6 1.2\n 1.5e-6 0\n 2e-6 0\n")
    with pytest.raises(MeasureError):
        run("func", str(tmp_path), VDD)


def test_late_pulse_is_a_false_hit():
    hits = [(1e-6, 2)]
    found = [(1.2e-6, 1.7e-6)]
    paired, spare = pair(hits, found)
    assert paired == [None]
    assert spare == found


def test_inl_picks_the_worst_in_either_order(tmp_path):
    charges = [0.5, 1, 2, 5, 10, 20, 35, 50]
    for bent in (1, 6):
        times = [1e-6 + 2e-6 * i for i in range(len(charges))]
        edges = []
        for i, (t, q) in enumerate(zip(times, charges)):
            rise, fall = pulse_for(t, q)
            edges.append((rise, fall + (2e-9 if i == bent else 0)))
        folder = tmp_path / f"b{bent}"
        write_run(folder, [hit(i, q, t) for i, (t, q) in enumerate(zip(times, charges))],
                  edges, times[-1] + 2e-6)
        figures = run("inl", str(folder), VDD)
        # 2 ns off a 198 ns span, less the part the fit absorbs
        assert 0.6 < figures["inl_pct"] < 1.01


def test_shift_picks_largest_in_either_order():
    hits = [(1e-6, 2.0), (3e-6, 2.0), (5e-6, 2.0)]
    for shifts in ((1e-9, 3e-9), (3e-9, 1e-9)):
        paired = [(1e-6, 1.5e-6), (3e-6, 3.5e-6 + shifts[0]), (5e-6, 5.5e-6 + shifts[1])]
        assert benches.shift_from_first(hits, paired, 2.0, 4e-9) == pytest.approx(0.75)


PILEUP_HITS = [(0.5e-6, 2), (1.5e-6, 50), (2.5e-6, 2), (3.5e-6, 50), (5.5e-6, 2),
               (5.93e-6, 50), (7.0e-6, 500), (8.0e-6, 2)]


def run_pileup(folder, readings, late_pulse=False, log="ready_w = 5.09e-07\n"):
    """The 2 pC hits read these charges; the big hit ends at the bound, 845 ns."""
    edges = []
    for t, q in PILEUP_HITS:
        if q == 2:
            edges.append(pulse_for(t, readings.pop(0)))
        elif q == 500:
            edges.append((t + 5e-9, t + 850e-9))
        elif t == 5.93e-6:
            if late_pulse:
                # the running conversion cut short, and a pulse of the late hit's own
                edges[-1] = (edges[-1][0], t - 100e-9)
                edges.append((t + 5e-9, t + 300e-9))
        else:
            edges.append(pulse_for(t, q))
    write_run(folder, [hit(i, q, t) for i, (t, q) in enumerate(PILEUP_HITS)], edges,
              9e-6, log)
    return run("pileup", str(folder), VDD)


def test_pileup_reads_each_hit_after_another(tmp_path):
    # after the 50 pC hit 0.25 pC high, at the late hit 0.5 pC, after the overload 0.125 low
    figures = run_pileup(tmp_path, [2, 2.25, 2.5, 1.875])
    assert figures["dq_pc"] == pytest.approx(0.25, abs=0.01)
    assert figures["late_dq_pc"] == pytest.approx(0.5, abs=0.01)
    assert figures["overload_dq_pc"] == pytest.approx(0.125, abs=0.01)
    assert figures["late_pulses"] == 0
    assert figures["overload_width_ns"] == pytest.approx(845, abs=0.5)
    assert figures["ready_dq_pc"] == pytest.approx(0.25, abs=0.01)
    assert figures["ns_per_pc"] == pytest.approx(4.0, abs=0.01)


def test_pileup_readings_do_not_trade_places(tmp_path):
    figures = run_pileup(tmp_path, [2, 1.875, 2.25, 2.5])
    assert figures["dq_pc"] == pytest.approx(0.125, abs=0.01)
    assert figures["late_dq_pc"] == pytest.approx(0.25, abs=0.01)
    assert figures["overload_dq_pc"] == pytest.approx(0.5, abs=0.01)


def test_pileup_counts_a_pulse_of_the_late_hit(tmp_path):
    figures = run_pileup(tmp_path, [2, 2, 2, 2], late_pulse=True)
    assert figures["late_pulses"] == 1


def test_pileup_without_ready_width_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_pileup(tmp_path, [2, 2, 2, 2], log="")


def test_pileup_without_an_overload_fails(tmp_path):
    hits = [(0.5e-6, 2), (1.5e-6, 50), (2.5e-6, 2), (5.5e-6, 2), (5.93e-6, 50)]
    edges = [pulse_for(t, q) for t, q in hits[:4]]
    write_run(tmp_path, [hit(i, q, t) for i, (t, q) in enumerate(hits)], edges, 7e-6,
              "ready_w = 5.09e-07\n")
    with pytest.raises(MeasureError):
        run("pileup", str(tmp_path), VDD)


def test_pileup_without_a_late_hit_fails(tmp_path):
    hits = [(0.5e-6, 2), (1.5e-6, 50), (2.5e-6, 2), (7.0e-6, 500), (8.0e-6, 2)]
    edges = [pulse_for(t, q) for t, q in hits[:3]] + [(7.005e-6, 7.85e-6), pulse_for(8e-6, 2)]
    write_run(tmp_path, [hit(i, q, t) for i, (t, q) in enumerate(hits)], edges, 9e-6,
              "ready_w = 5.09e-07\n")
    with pytest.raises(MeasureError):
        run("pileup", str(tmp_path), VDD)


def test_power_sums_every_pin(tmp_path):
    log = "p_vsup = -2.5e-3\np_vmid = 1e-4\np_vth = 0\np_iref = 5e-6\n"
    write_run(tmp_path, [hit(1, 2, 1e-6)], [pulse_for(1e-6, 2)], 2e-6, log)
    assert run("power", str(tmp_path), VDD)["total_mw"] == pytest.approx(2.605)


def test_power_missing_pin_fails(tmp_path):
    write_run(tmp_path, [hit(1, 2, 1e-6)], [pulse_for(1e-6, 2)], 2e-6, "p_vsup = 1e-3\n")
    with pytest.raises(MeasureError):
        run("power", str(tmp_path), VDD)


LADDER_STEPS = [1, 2, 3, 4, 5, 6, 7, 8]
LADDER_TIMES = [1.7e-6 + 1.25e-6 * i for i in range(8)]


def run_ladder(folder, readings, strobes=(0.9e-6,), pedestal=500e-9):
    """CAL steps that read these charges, and STROBE conversions of this width."""
    lines = [f"xs{i} strobe_s 0 qtc_strobe t0={t}" for i, t in enumerate(strobes)]
    lines += [f"xc{i} a b qtc_calstep q={q} t0={t}"
              for i, (t, q) in enumerate(zip(LADDER_TIMES, LADDER_STEPS))]
    edges = [(t + 25e-9, t + 25e-9 + pedestal) for t in strobes]
    edges += [pulse_for(t, q) for t, q in zip(LADDER_TIMES, readings)]
    write_run(folder, lines, sorted(edges), 11.4e-6)
    return run("ladder", str(folder), VDD)


def test_ladder_known_answer(tmp_path):
    readings = [q + (0.04 if q == 4 else 0) for q in LADDER_STEPS]
    figures = run_ladder(tmp_path, readings, pedestal=499.2e-9)
    # 0.04 pC off, less the fit's share, against 8 pC
    assert 0.3 < figures["nonlin_pct"] < 0.5
    assert figures["ns_per_pc"] == pytest.approx(4.0, abs=0.01)
    assert figures["w0_ns"] == pytest.approx(500.0, abs=0.1)
    assert figures["pedestal_ns"] == pytest.approx(499.2, abs=0.01)
    # the intercept 0.8 ns over the pedestal is 0.2 pC at 4 ns/pC
    assert figures["cal_offset_pc"] == pytest.approx(0.2, abs=0.01)
    assert figures["false_hits"] == 0


@pytest.mark.parametrize("bends", [{2: 0.08, 7: -0.02}, {2: -0.02, 7: 0.08}])
def test_ladder_picks_the_worst_step_in_either_order(tmp_path, bends):
    readings = [q + bends.get(q, 0.0) for q in LADDER_STEPS]
    figures = run_ladder(tmp_path, readings)
    slope, intercept = numpy.polyfit(LADDER_STEPS, readings, 1)
    worst = max(abs(r - (intercept + slope * q)) for q, r in zip(LADDER_STEPS, readings))
    assert figures["nonlin_pct"] == pytest.approx(100 * worst / slope / 8, rel=1e-3)


@pytest.mark.parametrize("strobes", [(), (0.9e-6, 2.3e-6)])
def test_ladder_needs_one_strobe(tmp_path, strobes):
    with pytest.raises(MeasureError, match="one STROBE"):
        run_ladder(tmp_path, LADDER_STEPS, strobes=strobes)


def test_ladder_strobe_without_a_pulse_fails(tmp_path):
    folder = tmp_path / "run"
    run_ladder(folder, LADDER_STEPS)
    deck = (folder / "run.sp").read_text()
    (folder / "run.sp").write_text(deck.replace("t0=9e-07", "t0=1.2e-06"))
    with pytest.raises(MeasureError):
        run("ladder", str(folder), VDD)


def test_strobe_is_a_hit_of_no_charge():
    hits = deck_hits("xs1 strobe_s 0 qtc_strobe t0=0.9u\nxc1 a b qtc_calstep q=1 t0=1.7u\n")
    assert hits == [(pytest.approx(0.9e-6), 0.0), (pytest.approx(1.7e-6), 1.0)]


def test_strobe_with_a_charge_fails():
    with pytest.raises(MeasureError):
        deck_hits("xs1 strobe_s 0 qtc_strobe q=1 t0=0.9u\n")


def test_garbled_wave_fails(tmp_path):
    write_run(tmp_path, [hit(1, 2, 1e-6)], [pulse_for(1e-6, 2)], 2e-6)
    (tmp_path / "out.txt").write_text(" 0 0\n 1e-6 nonsense\n")
    with pytest.raises(MeasureError):
        read_wave(str(tmp_path / "out.txt"))


def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wave(str(tmp_path / "none.txt"))


def test_deck_without_hits_fails():
    with pytest.raises(MeasureError):
        deck_hits("bench\n.end\n")


def test_hit_without_time_fails():
    with pytest.raises(MeasureError):
        deck_hits("x1 pmt 0 qtc_hit q=2\n")


def test_missing_hit_pulse_fails(tmp_path):
    hits = FUNC_HITS
    write_run(tmp_path, [hit(i, q, t) for i, (t, q) in enumerate(hits)],
              [pulse_for(1e-6, 2), pulse_for(2.0025e-6, 2), pulse_for(5e-6, 50)], 7e-6)
    with pytest.raises(MeasureError):
        run("func", str(tmp_path), VDD)


def test_log_figures_reads_meas_lines():
    text = "ready_w             =  5.012e-07 targ=  1e-06\nError: nothing\nx = y\n"
    assert log_figures(text) == {"ready_w": pytest.approx(5.012e-07)}


def test_command_line_fails_without_run_folder(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "none"), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, "-m", "measure", "func"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_command_line_prints_figures(tmp_path):
    hits = FUNC_HITS
    write_run(tmp_path, [hit(i, q, t) for i, (t, q) in enumerate(hits)],
              [pulse_for(t, q) for t, q in hits], 7e-6)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, "-m", "measure", "func"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "q10_err_pc = " in result.stdout


def test_psrr_reading_shift_and_false_hit(tmp_path):
    hits = [(0.5e-6, 2), (1.6e-6, 10), (2.7e-6, 2), (3.9e-6, 2)]
    # the last 2 pC hit reads 0.25 pC high, and one pulse comes with no hit
    edges = [pulse_for(0.5e-6, 2), pulse_for(1.6e-6, 10), pulse_for(2.7e-6, 2),
             pulse_for(3.9e-6, 2.25), (6.0e-6, 6.3e-6)]
    write_run(tmp_path, [hit(i, q, t) for i, (t, q) in enumerate(hits)], edges, 7e-6)
    figures = run("psrr", str(tmp_path), VDD)
    assert figures["dq_pc"] == pytest.approx(0.25, abs=0.01)
    assert figures["false_hits"] == 1


CALISOL_HITS = [(0.5e-6, 2), (1.5e-6, 10), (2.5e-6, 2), (3.5e-6, 2), (4.5e-6, 2)]


@pytest.mark.parametrize("readings", [(2.25, 1.9, 2.5), (1.9, 2.25, 2.5)])
def test_calisol_keeps_the_test_edge_hit_apart(tmp_path, readings):
    # CAL-step hits read 0.25 and 0.1 pC off in some order, the TEST edge hit 0.5 pC
    edges = [pulse_for(0.5e-6, 2), pulse_for(1.5e-6, 10)]
    edges += [pulse_for(t, q) for (t, _), q in zip(CALISOL_HITS[2:], readings)]
    write_run(tmp_path, [hit(i, q, t) for i, (t, q) in enumerate(CALISOL_HITS)], edges, 5.5e-6)
    figures = run("calisol", str(tmp_path), VDD)
    assert figures["dq_pc"] == pytest.approx(0.25, abs=0.01)
    assert figures["testedge_dq_pc"] == pytest.approx(0.5, abs=0.01)
    assert figures["ns_per_pc"] == pytest.approx(4.0, abs=0.01)


def test_calisol_without_a_test_edge_hit_fails(tmp_path):
    hits = CALISOL_HITS[:3]
    write_run(tmp_path, [hit(i, q, t) for i, (t, q) in enumerate(hits)],
              [pulse_for(t, q) for t, q in hits], 3.5e-6)
    with pytest.raises(MeasureError):
        run("calisol", str(tmp_path), VDD)


def test_startup_first_hit_against_the_last(tmp_path):
    hits = [(4e-6, 2), (5.2e-6, 10), (6.4e-6, 2)]
    edges = [pulse_for(4e-6, 1.5), pulse_for(5.2e-6, 10), pulse_for(6.4e-6, 2)]
    write_run(tmp_path, [hit(i, q, t) for i, (t, q) in enumerate(hits)], edges, 7.4e-6)
    assert run("startup", str(tmp_path), VDD)["first_hit_err_pc"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("order", [(2.0, 2.3, 1.9), (1.9, 2.3, 2.0)])
def test_phase_spread_is_highest_less_lowest_in_either_order(tmp_path, order):
    times = [0.5e-6, 1.5025e-6, 2.505e-6]
    hits = [(t, 2) for t in times] + [(3.5e-6, 10), (4.5e-6, 50)]
    # readings of 2.0, 2.3 and 1.9 pC in some order: the spread is 0.4 pC
    edges = [pulse_for(t, q) for t, q in zip(times, order)]
    edges += [pulse_for(3.5e-6, 10), pulse_for(4.5e-6, 50)]
    write_run(tmp_path, [hit(i, q, t) for i, (t, q) in enumerate(hits)], edges, 5.5e-6)
    figures = run("func", str(tmp_path), VDD)
    # the gain from 2 to 10 pC reads the first hit, so it is 4 ns/pC only when that reads 2
    gain = (8 + 2 - order[0]) * 4 / 8
    assert figures["spread_pc"] == pytest.approx(0.4 * 4 / gain, abs=0.01)


def test_func_with_one_phase_fails(tmp_path):
    hits = [(1e-6, 2), (3e-6, 10), (5e-6, 50)]
    write_run(tmp_path, [hit(i, q, t) for i, (t, q) in enumerate(hits)],
              [pulse_for(t, q) for t, q in hits], 7e-6)
    with pytest.raises(MeasureError):
        run("func", str(tmp_path), VDD)


OVERLOAD_HITS = [(0.5e-6, 2), (1.7e-6, 10), (2.9e-6, 500), (3.9e-6, 2), (6.9e-6, 2), (10.9e-6, 2)]


def run_overload(folder, readings):
    """The big hit ends at the bound, 845 ns; the 2 pC probes read these charges."""
    edges = ([pulse_for(0.5e-6, 2), pulse_for(1.7e-6, 10), (2.905e-6, 3.75e-6)]
             + [pulse_for(t, q) for t, q in zip((3.9e-6, 6.9e-6, 10.9e-6), readings)])
    write_run(folder, [hit(i, q, t) for i, (t, q) in enumerate(OVERLOAD_HITS)], edges, 11.9e-6)
    return run("overload", str(folder), VDD)


def test_overload_reading_and_recovery(tmp_path):
    # 0.4 pC low at 1 us, 0.2 pC at 4 us, 0.05 pC at 8 us: 0.1 pC is crossed at 6 us
    figures = run_overload(tmp_path, (1.6, 1.8, 1.95))
    assert figures["dq_pc"] == pytest.approx(0.4, abs=0.01)
    assert figures["probe_delay_us"] == pytest.approx(1.0, abs=1e-6)
    assert figures["recovery_us"] == pytest.approx(6.0, abs=0.05)
    assert figures["overload_width_ns"] == pytest.approx(845, abs=0.5)


def test_overload_reading_high_recovers_alike(tmp_path):
    figures = run_overload(tmp_path, (2.4, 2.2, 2.05))
    assert figures["dq_pc"] == pytest.approx(0.4, abs=0.01)
    assert figures["recovery_us"] == pytest.approx(6.0, abs=0.05)


def test_overload_recovered_at_the_first_probe(tmp_path):
    figures = run_overload(tmp_path, (1.95, 1.98, 2.0))
    assert figures["dq_pc"] == pytest.approx(0.05, abs=0.01)
    assert figures["recovery_us"] == pytest.approx(1.0, abs=1e-6)


def test_overload_not_recovered_in_the_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_overload(tmp_path, (1.6, 1.7, 1.8))


def test_overload_without_a_big_hit_fails(tmp_path):
    hits = [(0.5e-6, 2), (1.7e-6, 10), (2.9e-6, 50), (3.9e-6, 2)]
    edges = [pulse_for(t, q) for t, q in hits]
    write_run(tmp_path, [hit(i, q, t) for i, (t, q) in enumerate(hits)], edges, 4.9e-6)
    with pytest.raises(MeasureError):
        run("overload", str(tmp_path), VDD)


def settled_run(w2=508e-9, w10=540e-9):
    hits = [(0.5e-6, 2.0), (1.5e-6, 10.0)]
    paired = [(0.505e-6, 0.505e-6 + w2), (1.505e-6, 1.505e-6 + w10)]
    return hits, paired, []


def power_up_run(w2, spare=()):
    return [(26.1e-6, 2.0)], [(26.105e-6, 26.105e-6 + w2)], list(spare)


def test_settled_error_known_answer():
    found = benches.settled_error(settled_run(), power_up_run(508.4e-9))
    assert found["err_pc"] == pytest.approx(0.1, abs=1e-6)
    assert found["dq_pc"] == pytest.approx(0.1, abs=1e-6)
    assert found["w2_ns"] == pytest.approx(508.4, abs=1e-6)
    assert found["settled_w2_ns"] == pytest.approx(508.0, abs=1e-6)
    assert found["ns_per_pc"] == pytest.approx(4.0, abs=1e-6)
    assert found["false_hits"] == 0


def test_settled_error_reads_through_the_settled_gain():
    # twice the gain halves the reading of the same width difference
    found = benches.settled_error(settled_run(w10=572e-9), power_up_run(508.4e-9))
    assert found["err_pc"] == pytest.approx(0.05, abs=1e-6)


def test_settled_error_short_width_reads_low():
    found = benches.settled_error(settled_run(), power_up_run(507.2e-9))
    assert found["dq_pc"] == pytest.approx(-0.2, abs=1e-6)
    assert found["err_pc"] == pytest.approx(0.2, abs=1e-6)


def test_settled_error_counts_false_hits_of_the_power_up():
    found = benches.settled_error(settled_run(), power_up_run(508e-9, [(3e-6, 3.5e-6)]))
    assert found["false_hits"] == 1


def test_settled_error_needs_the_settled_gain():
    hits, paired, spare = settled_run()
    with pytest.raises(MeasureError):
        benches.settled_error((hits[:1], paired[:1], spare), power_up_run(508e-9))


def test_settled_error_needs_a_power_up_pulse():
    with pytest.raises(MeasureError):
        benches.settled_error(settled_run(), ([(26.1e-6, 2.0)], [None], []))


def test_startup_bench_takes_no_argument():
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "startup.py"), "ramp"],
                          capture_output=True, text=True)
    assert done.returncode == 2


def test_startup_bench_fails_without_run_folder(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "startup.py")],
                          capture_output=True, text=True, env=env, cwd=tmp_path)
    assert done.returncode == 1
