"""The channel model's settings from its block benches, and its runs in Icarus."""

import math
import os
import re
import subprocess

from .pulses import MeasureError, finite, pair, width

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("model/qtc_model_tb.sv", "model/qtc_channel_model.sv", "logic/qtc_seq.sv")
TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.I | re.M)
EDGE = re.compile(r"^(rise|fall|end) (-?\d+\.\d+)$")
FINISH = re.compile(r"\$finish called at")

# levels of Cint at which the V/I block bench holds it for the discharge and for Gm
IDIS_AT_V = 0.45
GM_AT_V = 0.6

# the LNA block bench reads its gain at these frequencies (sig_1m, sig_50m)
LOW_MHZ = 1.0
HIGH_MHZ = 50.0


def need(figures, block, name):
    if name not in figures:
        raise MeasureError(f"the {block} block bench printed no {name}")
    return finite(f"{block}.{name}", figures[name])


def settings(measured, vdd):
    """The model's plusargs from the block figures of one corner."""
    for block in ("lna", "lpf", "disc", "vi", "integrator"):
        if block not in measured:
            raise MeasureError(f"no figures of the {block} block bench")
    lna, lpf, disc, vi, integrator = (measured[block] for block in ("lna", "lpf", "disc", "vi", "integrator"))

    gain = -need(lna, "lna", "lna_gain")
    if gain <= 0:
        raise MeasureError(f"the LNA's gain is {-gain:g}, not inverting")

    # one pole from the gain's fall between the two frequencies
    fall = need(lna, "lna", "sig_1m") / need(lna, "lna", "sig_50m")
    if not 1 < fall < HIGH_MHZ / LOW_MHZ:
        raise MeasureError(f"the LNA's gain falls by {fall:g} from 1 to 50 MHz, which no one pole gives")
    pole = math.sqrt((HIGH_MHZ ** 2 - (fall * LOW_MHZ) ** 2) / (fall ** 2 - 1))

    values = {
        "vdd": vdd,
        "rin_ohm": need(lna, "lna", "lna_rin_ohm"),
        "lna_gain": gain,
        "lna_pole_mhz": pole,
        "lna_base_mv": need(lna, "lna", "lna_base_mv"),
        "lpf_fc_mhz": need(lpf, "lpf", "lpf_fc_mhz"),
        "lpf_q": need(lpf, "lpf", "lpf_q"),
        "lpf_gain": need(lpf, "lpf", "lpf_gain_dc"),
        "lpf_offset_mv": need(lpf, "lpf", "lpf_offset_mv"),
        "disc_offset_mv": need(disc, "disc", "offset_mv"),
        "disc_delay_ns": need(disc, "disc", "disc_prop_ns"),
    }
    for name in ("gm_ms", "gm2_ms_per_v", "gm_cint_per_v", "vi_max_ua", "vi_min_ua", "cint_pf", "idis_ua",
                 "idis_slope_us"):
        values[name] = need(vi, "vi", name)
    values["idis_at_v"] = IDIS_AT_V
    values["gm_at_v"] = GM_AT_V
    for name in ("vstart_v", "vref_v", "reset_tau_ns", "wcomp_delay_ns"):
        values[name] = need(integrator, "integrator", name)
    values["pedestal_fc"] = pedestal_fc(values, need(integrator, "integrator", "ramp_ns"))
    for name in ("rin_ohm", "lna_pole_mhz", "lpf_fc_mhz", "lpf_q", "gm_ms", "cint_pf", "idis_ua", "reset_tau_ns",
                 "wcomp_delay_ns", "disc_delay_ns", "vi_max_ua"):
        if values[name] <= 0:
            raise MeasureError(f"{name} is {values[name]:g}, not positive")
    if values["vstart_v"] <= values["vref_v"]:
        raise MeasureError("VSTART is not above VREF")
    return values


def pedestal_fc(values, ramp_ns):
    """The reset's charge at the release, in fC, that brings Cint from VSTART to VREF in the
    block bench's ramp. The discharge grows with Cint's level, so the ramp is an exponential
    towards the level at which the discharge would vanish."""
    cint = values["cint_pf"] * 1e-12
    slope = values["idis_slope_us"] * 1e-6
    at_ref = values["idis_ua"] * 1e-6 + slope * (values["vref_v"] - values["idis_at_v"])
    if slope > 0:
        floor = values["vref_v"] - at_ref / slope
        start = floor + (values["vref_v"] - floor) * math.exp(ramp_ns * 1e-9 * slope / cint)
    else:
        start = values["vref_v"] + at_ref * ramp_ns * 1e-9 / cint
    return (start - values["vstart_v"]) * cint * 1e15


def record_end(deck_path):
    """Stop time of a deck's transient, in ns."""
    from .pulses import spice_number
    match = TRAN.search(open(deck_path).read())
    if not match:
        raise MeasureError(f"{deck_path} has no tran line")
    return spice_number(match.group(1)) * 1e9


def edges(text):
    """OUT's (rise, fall) pulses in ns from the record bench's output, and its end."""
    pulses, rise, end = [], None, None
    for line in text.split("\n"):
        line = line.strip()
        if not line or FINISH.search(line):
            continue
        match = EDGE.match(line)
        if not match:
            raise MeasureError(f"the model printed {line!r}")
        kind, when = match.group(1), float(match.group(2))
        if kind == "end":
            end = when
        elif kind == "rise":
            if rise is not None:
                raise MeasureError(f"OUT rose twice, at {rise} and {when} ns")
            rise = when
        elif rise is not None:
            pulses.append((rise, when))
            rise = None
    if end is None:
        raise MeasureError("the model's record did not reach its end")
    if rise is not None:
        pulses.append((rise, None))
    return pulses


def compiled(folder, name):
    """The record bench built from the sources in folder, so that what runs is what is checked in."""
    image = os.path.abspath(os.path.join(folder, name + ".vvp"))
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "qtc_model_tb", "-o", image,
                           *[os.path.join(ROOT, source) for source in SOURCES]], capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise MeasureError(f"iverilog failed on the model (exit {done.returncode}): {done.stderr.strip()[:200]}")
    return image


def run_text(folder, name, values, events, end_ns, image=None):
    """What the record bench prints for (start_ns, q_pc) hits run on the model."""
    path = os.path.abspath(os.path.join(folder, name + ".events"))
    with open(path, "w") as out:
        for start, charge in events:
            out.write(f"hit {start:.4f} {charge:.6g}\n")
        out.write(f"end {end_ns:.4f} 0\n")
    image = image or compiled(folder, name)
    command = ["vvp", "-n", image, f"+events={path}", *[f"+{key}={value!r}" for key, value in values.items()]]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    open(os.path.join(folder, name + ".log"), "w").write(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise MeasureError(f"the model failed on {name} (exit {done.returncode}): {done.stderr.strip()[:200]}")
    return done.stdout


def run(folder, name, values, events, end_ns, image=None):
    """Widths in ns of each (start_ns, q_pc) hit of a record run on the model."""
    found = edges(run_text(folder, name, values, events, end_ns, image))
    paired, spare = pair(sorted(events), found, window=60.0)
    if spare:
        raise MeasureError(f"the model's {name} record has {len(spare)} OUT pulses of no hit")
    return {hit: width(pulse) for hit, pulse in zip(sorted(events), paired)}
