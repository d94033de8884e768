"""Figures of each transistor bench, from its hits and OUT pulses."""

import math

from tester.ladder import RecordError
from tester.ladder import figures as tester_figures

from .pulses import MeasureError, fit_line, width


def first_of(hits, charge, after=-1.0):
    for index, (t0, q) in enumerate(hits):
        if q == charge and t0 > after:
            return index
    raise MeasureError(f"the deck has no {charge} pC hit")


def slope_between(hits, paired, low, high):
    """ns per pC from the first hits of two charges."""
    a, b = first_of(hits, low), first_of(hits, high)
    slope = (width(paired[b]) - width(paired[a])) / (high - low)
    if slope <= 0:
        raise MeasureError("the width does not grow with charge")
    return slope


def func(hits, paired, spare):
    """Read-back of 10 pC through the 2 and 50 pC line, and the spread of the 2 pC hits.

    The 2 pC hits land at several phases of the clock, so their spread is the clock-phase
    figure; it is read with the 2 to 10 pC gain.
    """
    a, b, c = first_of(hits, 2.0), first_of(hits, 10.0), first_of(hits, 50.0)
    w2, w10, w50 = (width(paired[i]) for i in (a, b, c))
    slope = (w50 - w2) / 48.0
    if slope <= 0:
        raise MeasureError("the width does not grow with charge")
    q10 = 2.0 + (w10 - w2) / slope
    phases = [width(paired[i]) for i, (_, q) in enumerate(hits) if q == 2.0]
    if len(phases) < 2:
        raise MeasureError("the deck needs 2 pC hits at two clock phases at least")
    return {
        "lead_ns": (paired[a][0] - hits[a][0]) * 1e9,
        "w2_ns": w2 * 1e9,
        "w10_ns": w10 * 1e9,
        "w50_ns": w50 * 1e9,
        "ns_per_pc": slope * 1e9,
        "q10_read_pc": q10,
        "q10_err_pc": abs(q10 - 10.0),
        "spread_pc": (max(phases) - min(phases)) / slope_between(hits, paired, 2.0, 10.0),
        "false_hits": len(spare),
    }


def linearity(charges, widths):
    """Slope, intercept and the largest residual, all in seconds and pC."""
    slope, intercept = fit_line(charges, widths)
    if slope <= 0:
        raise MeasureError("the width does not grow with charge")
    residual = max(abs(w - (slope * q + intercept)) for q, w in zip(charges, widths))
    return slope, intercept, residual


def inl(hits, paired, spare):
    charges = [q for _, q in hits]
    widths = [width(p) for p in paired]
    slope, intercept, residual = linearity(charges, widths)
    span = slope * (max(charges) - min(charges))
    return {
        "inl_pct": 100.0 * residual / span,
        "ns_per_pc": slope * 1e9,
        "w0_ns": intercept * 1e9,
        "false_hits": len(spare),
    }


def ladder_conversions(hits, paired):
    """(charges, widths, pedestal) of a ladder run: the CAL steps and its one STROBE conversion."""
    strobes = [width(p) for (_, q), p in zip(hits, paired) if q == 0.0]
    if len(strobes) != 1:
        raise MeasureError(f"the ladder needs one STROBE conversion, the deck has {len(strobes)}")
    steps = [(q, width(p)) for (_, q), p in zip(hits, paired) if q != 0.0]
    return [q for q, _ in steps], [w for _, w in steps], strobes[0]


def ladder(hits, paired, spare):
    """The CAL ladder's line and the STROBE pedestal, as the production tester fits them.

    nonlin_pct is the tester's residual_pct, from the CAL steps alone. cal_offset_pc is the
    intercept less the pedestal, read as charge through the ladder's gain.
    """
    charges, widths, pedestal = ladder_conversions(hits, paired)
    try:
        found = tester_figures(charges, [w * 1e9 for w in widths], pedestal * 1e9)
    except RecordError as error:
        raise MeasureError(str(error))
    if "residual_pct" not in found:
        raise MeasureError("the width does not grow with charge")
    return {
        "nonlin_pct": found["residual_pct"],
        "ns_per_pc": found["gain_ns_per_pc"],
        "w0_ns": found["intercept_ns"],
        "pedestal_ns": found["pedestal_ns"],
        "cal_offset_pc": found["cal_offset_pc"],
        "false_hits": len(spare),
    }


def shifts_from_first(hits, paired, charge, slope):
    """Reading change of each later hit of a charge against its first, with its index."""
    indices = [i for i, (_, q) in enumerate(hits) if q == charge]
    if len(indices) < 2:
        raise MeasureError(f"the deck needs two {charge} pC hits")
    reference = width(paired[indices[0]])
    return [(i, abs(width(paired[i]) - reference) / slope) for i in indices[1:]]


def shift_from_first(hits, paired, charge, slope):
    """Largest reading change of the later hits of a charge against its first."""
    return max(shift for _, shift in shifts_from_first(hits, paired, charge, slope))


def after_big(hits, big, charge=2.0):
    """The first hit of a charge 0.9 to 1.1 us after the hit at index big."""
    after = first_of(hits, charge, after=hits[big][0])
    if not 0.9e-6 <= hits[after][0] - hits[big][0] <= 1.1e-6:
        raise MeasureError(f"no {charge} pC hit follows the {hits[big][1]} pC hit by 1.0 us")
    return after


def late_hit(hits):
    """(running, late): a hit landing 0.4 to 0.6 us into a 2 pC conversion, past its gate."""
    for index in range(1, len(hits)):
        delay = hits[index][0] - hits[index - 1][0]
        if hits[index - 1][1] == 2.0 and 0.4e-6 < delay < 0.6e-6:
            return index - 1, index
    raise MeasureError("the deck has no hit landing after the gate of a 2 pC hit")


def overload_hit(hits):
    """Index of the largest hit, which must lie past full scale."""
    big = max(range(len(hits)), key=lambda i: hits[i][1])
    if hits[big][1] <= 50.0:
        raise MeasureError("the deck has no hit past full scale")
    return big


def pileup(hits, paired, spare):
    """Readings that follow other hits: a 50 pC hit 1.0 us before, a hit arriving after the
    gate, and a hit of ten times full scale 1.0 us before; each against the first 2 pC hit."""
    slope = slope_between(hits, paired, 2.0, 50.0)
    reference = width(paired[first_of(hits, 2.0)])

    def shift(index):
        return abs(width(paired[index]) - reference) / slope

    after_50 = after_big(hits, first_of(hits, 50.0))
    running, late = late_hit(hits)
    big = overload_hit(hits)
    return {
        "dq_pc": shift(after_50),
        "late_dq_pc": shift(running),
        "late_pulses": 0 if paired[late] is None else 1,
        "overload_dq_pc": shift(after_big(hits, big)),
        "overload_width_ns": width(paired[big]) * 1e9,
        "ns_per_pc": slope * 1e9,
    }


def shift_of_2pc(hits, paired, spare):
    """Later 2 pC readings against the first, with the 2 to 10 pC gain."""
    slope = slope_between(hits, paired, 2.0, 10.0)
    return {
        "dq_pc": shift_from_first(hits, paired, 2.0, slope),
        "false_hits": len(spare),
        "ns_per_pc": slope * 1e9,
    }


def calisol(hits, paired, spare):
    """2 pC readings with a CAL step in their gate, and a last one with TEST rising in it.

    The first 2 pC hit is the reference, the last is the TEST edge's, and those between
    carry the CAL steps.
    """
    slope = slope_between(hits, paired, 2.0, 10.0)
    shifts = shifts_from_first(hits, paired, 2.0, slope)
    if len(shifts) < 2:
        raise MeasureError("the deck needs 2 pC hits with a CAL step and with a TEST edge")
    return {
        "dq_pc": max(shift for _, shift in shifts[:-1]),
        "testedge_dq_pc": shifts[-1][1],
        "false_hits": len(spare),
        "ns_per_pc": slope * 1e9,
    }


def startup(hits, paired, spare):
    """The first 2 pC hit after the ramp against the last, with the gain of the settled channel."""
    indices = [i for i, (_, q) in enumerate(hits) if q == 2.0]
    if len(indices) < 2:
        raise MeasureError("the deck needs two 2 pC hits")
    first, last = width(paired[indices[0]]), width(paired[indices[-1]])
    slope = (width(paired[first_of(hits, 10.0)]) - last) / 8.0
    if slope <= 0:
        raise MeasureError("the width does not grow with charge")
    return {
        "first_hit_err_pc": abs(first - last) / slope,
        "false_hits": len(spare),
    }


def settled_error(settled, power_up):
    """The first 2 pC hit after a power-up against the settled channel's 2 pC hit, read through
    the settled channel's 2 to 10 pC gain. Each argument is (hits, paired, spare) of one run;
    false_hits counts the power-up run's pulses of no hit."""
    hits, paired, _ = settled
    reference = width(paired[first_of(hits, 2.0)])
    slope = slope_between(hits, paired, 2.0, 10.0)
    power_hits, power_paired, power_spare = power_up
    first = width(power_paired[first_of(power_hits, 2.0)])
    return {
        "err_pc": abs(first - reference) / slope,
        "dq_pc": (first - reference) / slope,
        "w2_ns": first * 1e9,
        "settled_w2_ns": reference * 1e9,
        "ns_per_pc": slope * 1e9,
        "false_hits": len(power_spare),
    }


RECOVERED_PC = 0.1


def overload(hits, paired, spare):
    """2 pC readings after a hit far past full scale, and when they come back within 0.1 pC.

    The recovery time is interpolated on a log scale of the error between the last probe
    outside 0.1 pC and the first inside, since the error decays with the VMID pin's time
    constant. When the first probe already reads within 0.1 pC, its delay is given.
    """
    slope = slope_between(hits, paired, 2.0, 10.0)
    big = overload_hit(hits)
    probes = [(i, shift) for i, shift in shifts_from_first(hits, paired, 2.0, slope) if i > big]
    if not probes:
        raise MeasureError("the deck has no 2 pC hit after the big one")
    delays = [hits[i][0] - hits[big][0] for i, _ in probes]
    errors = [shift for _, shift in probes]

    recovery = None
    for k, error in enumerate(errors):
        if error <= RECOVERED_PC:
            if k == 0:
                recovery = delays[0]
            else:
                low, high = math.log(errors[k - 1]), math.log(error)
                share = (low - math.log(RECOVERED_PC)) / (low - high)
                recovery = delays[k - 1] + share * (delays[k] - delays[k - 1])
            break
    if recovery is None:
        raise MeasureError("the 2 pC readings do not come back within 0.1 pC in the record")

    return {
        "dq_pc": errors[0],
        "probe_delay_us": delays[0] * 1e6,
        "recovery_us": recovery * 1e6,
        "false_hits": len(spare),
        "ns_per_pc": slope * 1e9,
        "overload_width_ns": width(paired[big]) * 1e9,
    }


def power(hits, paired, spare):
    return {"false_hits": len(spare)}


BENCHES = {
    "func": func,
    "inl": inl,
    "ladder": ladder,
    "pileup": pileup,
    "psrr": shift_of_2pc,
    "calisol": calisol,
    "startup": startup,
    "overload": overload,
    "power": power,
}
