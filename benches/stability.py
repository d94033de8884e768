"""Stability bench: the loop gain of every loop of the channel, on the cells that signoff supplies."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import loops, probes, spice  # noqa: E402
from measure.pulses import MeasureError  # noqa: E402

SWEEP = "ac dec 20 1 3g"
CHANNEL = os.path.join(ROOT, "circuits", "qtc_channel.spice")
PINS = os.path.join(ROOT, "benches", "include", "pins.inc")

# The filter output sits 93 mV above VMID at the peak of a 50 pC hit at typical. The LNA
# turns current drawn from IN into that level at 125 ohm, so the whole chain is held there.
FULL_SCALE_AMPS = 0.093 / 125

# break points
LNA = probes.Break("qtc_lna", "OUT", "qtc_lna_amp", "OUT", "driver")
FILTER = probes.Break("qtc_lpf", "OUT", "qtc_lpf_amp", "OUT", "driver")
FOLLOWER_IN = probes.Break("qtc_integrator", "d1", "sg13_lv_pmos", "g", "load", beside="s1")
FOLLOWER_VMID = probes.Break("qtc_integrator", "d2", "sg13_lv_nmos", "g", "load", beside="s2")
RESET = probes.Break("qtc_integrator", "CINT", "sg13_lv_nmos", "g", "load", beside="rq")
VMID = probes.Break("qtc_vref", "rsense", "qtc_vref_ota", "INM", "load")

# loop: break, channel state, current drawn from Cint
LOOPS = {
    "lna": (LNA, "idle", 0),
    "lpf": (FILTER, "idle", 0),
    "vi1": (FOLLOWER_IN, "idle", 0),
    "vi2": (FOLLOWER_VMID, "idle", 0),
    "vi1_fs": (FOLLOWER_IN, "full", 0),
    "vi2_fs": (FOLLOWER_VMID, "full", 0),
    "reset": (RESET, "idle", 0),
    "vmid": (VMID, "idle", 0),
}

# The slew boost carries the excess of the reset amplifier's output over its idle current,
# from about 75 uA. A load on Cint holds it on at each of these currents, as on the way back
# from a hit.
SINK_STEP = 50e-6
for step in range(2, 6):
    LOOPS[f"reset_{round(step * SINK_STEP * 1e6)}ua"] = (RESET, "idle", step * SINK_STEP)

# Local loops whose gain must stay below 0 dB at every frequency: the reset amplifier's
# cross-coupled loads, at 5/8 of the diodes. The Sallen-Key path closes through the filter
# buffer's loop, and the width comparator's hysteresis is meant to latch.
LOCAL = {
    "reset_xc": (probes.Break("qtc_integrator", "rp", "sg13_lv_pmos", "g", "load", beside="rq"), "idle", 0),
}

# Every copy has its own pins, so that no probe reaches another copy through them.
PORTS = """
VSUP_{s} vsup_{s} 0 {{vdd}}
RSUP_{s} vsup_{s} vsupr_{s} 1
LSUP_{s} vsupr_{s} vdd_{s} 1n
XPINS_{s} vmid_{s} vth_{s} iref_{s} bench_pins
CPMT_{s} pmt_{s} 0 5p
LPMT_{s} pmt_{s} in_{s} 1n
VCAL_{s} cal_{s} 0 0
VOUT_{s} outd_{s} 0 0
VARM_{s} arm_{s} 0 0
VCALEN_{s} calen_{s} 0 0
COUT_{s} out_{s} 0 50f
XDUT_{s} vdd_{s} 0 in_{s} vmid_{s} vth_{s} cal_{s} iref_{s} out_{s} disc_{s} below_{s}
+ outd_{s} rel_{s} arm_{s} calen_{s}{extra} {model}
"""

# reset amplifier on Cint, as between hits
IDLE = """
VREL_{s} rel_{s} 0 0
ISINK_{s} cint_{s} 0 dc {sink!r}
"""

# Released, as while a hit is integrated. Cint is held at its resting level, which at the
# loop's crossover it nearly is anyway. Left floating, Cint's own pole near 10 kHz and
# the opened follower's drain form a mode of the opened loop that the closed one lacks.
FULL = """
VREL_{s} rel_{s} 0 {{vdd}}
IFS_{s} pmt_{s} 0 dc {amps!r}
VHOLD_{s} cint_{s} 0 {cint!r}
"""

PROBE = """
VPROBE_{s} drive_{s} load_{s} dc 0 ac 0
IPROBE_{s} 0 drive_{s} dc 0 ac 0
"""


def copy_lines(s, model, state, probe, cint=0.0, sink=0.0):
    """A copy's pins, state and probe. Its channel has Cint as a port, after the probe's."""
    extra = (f" drive_{s} load_{s}" if probe else "") + f" cint_{s}"
    text = PORTS.format(s=s, extra=extra, model=model)
    text += (FULL if state == "full" else IDLE).format(s=s, amps=FULL_SCALE_AMPS, cint=cint, sink=sink)
    return text + (PROBE.format(s=s) if probe else "")


def netlists():
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    known = probes.subcircuits(netlist)
    channel = probes.subcircuits(open(CHANNEL).read())
    if set(known) & set(channel):
        raise MeasureError(f"{CHANNEL} defines a cell that signoff supplies")
    pins = [line for line in open(PINS).read().split("\n") if line.strip()]
    return known | channel, [".subckt bench_pins vmid_pin vth_pin iref_pin", *pins, ".ends bench_pins"]


def rest_deck(known, pins, sinks):
    """The channel at rest, unprobed, and then with each load on Cint. These operating
    points start the copies' own, which Newton does not find from nothing."""
    channel = known["qtc_channel"]
    text = "\n".join([f".subckt qtc_channel_rest {' '.join(channel.ports)} CINT", *channel.lines, ".ends"])
    return "\n".join([*spice.head("ibaqt stability: the channel at rest"), text, *pins, copy_lines("rest", "qtc_channel_rest", "idle", False),
                      ".control", f"dc ISINK_rest 0 {max(sinks)!r} {SINK_STEP!r}", "set filetype=ascii",
                      "write rest.raw", ".endc", ".end"]) + "\n"


def nodesets(rest, s):
    """The resting channel's node voltages as .nodeset lines for the copy s."""
    lines = []
    for node, volts in rest.items():
        if "#" in node or "sweep" in node:
            continue
        if node.startswith("xdut_rest."):
            node = f"xdut_{s}." + node[len("xdut_rest."):]
        elif node.startswith("xpins_rest."):
            node = f"xpins_{s}." + node[len("xpins_rest."):]
        elif node.endswith("_rest"):
            node = node[:-len("rest")] + s
        else:
            raise MeasureError(f"the resting channel has a node {node} of no copy")
        lines.append(f".nodeset v({node})={volts!r}")
    return lines


def copies():
    return LOOPS | LOCAL


def loop_deck(known, pins, rest):
    # Newton takes up to some 100 steps from the resting point in the LNA's copy, and
    # several hundred for all copies at once with the default solver, but some 30 with KLU.
    parts = [".option itl1=500 klu keepopinfo"]
    for s, (broken, state, sink) in copies().items():
        cell = f"{broken.cell}_{s}"
        start = rest[round(sink / SINK_STEP)]
        net = probes.net_in_parent(known, "qtc_channel", broken.cell, broken.net)
        opened = start["cint_rest" if net == "cint" else "xdut_rest." + net]
        parts += [probes.probed(known, broken, cell),
                  probes.wrapped(known, "qtc_channel", broken.cell, cell, f"qtc_channel_{s}", ["CINT"]),
                  copy_lines(s, f"qtc_channel_{s}", state, True, rest[0]["cint_rest"], sink),
                  *nodesets(start, s), f".nodeset v(drive_{s})={opened!r} v(load_{s})={opened!r}"]
    control = [
        ".control",
        "save " + " ".join(f"v(drive_{s}) v(load_{s}) i(vprobe_{s}) v(cint_{s}) v(xdut_{s}.vstart)"
                           f" v(xdut_{s}.lpf_out) v(vmid_{s})" for s in copies()),
        "set filetype=ascii",
        *[f"alter @vprobe_{s}[acmag]=1" for s in copies()],
        SWEEP,
        "write voltage.raw",
        "setplot op1",
        "write op.raw",
        *[f"alter @vprobe_{s}[acmag]=0" for s in copies()],
        *[f"alter @iprobe_{s}[acmag]=1" for s in copies()],
        SWEEP,
        "write current.raw",
        ".endc",
        ".end",
    ]
    return "\n".join([*spice.head("ibaqt stability: one channel a loop, each opened by a double-injection probe"),
                      *pins, *parts, *control]) + "\n"


def margins(folder):
    """Phase margins of LOOPS and gain margins of LOCAL."""
    frequency, voltages = loops.read_ac(os.path.join(folder, "voltage.raw"),
                                        [f"v({side}_{s})" for s in copies() for side in ("drive", "load")])
    again, currents = loops.read_ac(os.path.join(folder, "current.raw"), [f"i(vprobe_{s})" for s in copies()])
    if len(frequency) != len(again) or max(abs(frequency / again - 1)) > 1e-9:
        raise MeasureError("the two injection runs have other frequencies")
    phases, gains = {}, {}
    for s in copies():
        ratio = loops.return_ratio(voltages[f"v(drive_{s})"], voltages[f"v(load_{s})"], currents[f"i(vprobe_{s})"])
        try:
            if s in LOCAL:
                gains[s] = loops.gain_margin(frequency, ratio)
            else:
                phases[s] = loops.margin(frequency, ratio)
        except MeasureError as error:
            raise MeasureError(f"loop {s}: {error}")
    return phases, gains


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        known, pins = netlists()
        sinks = sorted({sink for _, _, sink in LOOPS.values()})
        spice.simulate(folder, "rest", rest_deck(known, pins, sinks))
        rest = loops.read_points(os.path.join(folder, "rest.raw"))
        if len(rest) != round(max(sinks) / SINK_STEP) + 1:
            raise MeasureError(f"the resting channel has {len(rest)} operating points")
        spice.simulate(folder, "loops", loop_deck(known, pins, rest))
        point = loops.read_op(os.path.join(folder, "op.raw"))
        results, local = margins(folder)
        lines = loops.figure_lines(results)
    except MeasureError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    # each copy's state: the filter output against VMID at full scale, Cint against VSTART
    # under a load, and every loop's gain at 1 Hz
    for s, (_, state, sink) in LOOPS.items():
        if state == "full":
            print(f"{s}_in_mv = {1000 * (point[f'xdut_{s}.lpf_out'] - point[f'vmid_{s}']):.2f}")
        if sink:
            print(f"{s}_cint_mv = {1000 * (point[f'cint_{s}'] - point[f'xdut_{s}.vstart']):.2f}")
        print(f"{s}_dc_db = {results[s][2]:.1f}")
    for s, (decibels, peak) in local.items():
        print(f"{s}_gm_db = {decibels:.2f}")
    print("\n".join(lines))
    print(f"cpu_s = {spice.children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
