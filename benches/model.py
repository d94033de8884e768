"""Model bench: block parameters at this corner, then the channel model against transistors."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import model, records, spice  # noqa: E402
from measure.pulses import MeasureError, width  # noqa: E402
from measure.readout import conversions, log_figures  # noqa: E402

BLOCKS = {
    "lna": "benches/blocks/lna_block.sp",
    "lpf": "benches/blocks/lpf_block.sp",
    "disc": "benches/blocks/disc_block.sp",
    "vi": "benches/model/vi.sp",
    "integrator": "benches/model/integrator.sp",
}
CHANNEL = "benches/model/channel.sp"
COMPARED_PC = (2.0, 50.0)


def blocks(folder):
    figures = {}
    for name, path in BLOCKS.items():
        figures[name] = log_figures(spice.simulate(folder, name, spice.deck(path, folder)))
    return figures


def transistor_widths(folder, vdd):
    """Each hit's width in ns on the transistor channel, and the run's CPU seconds."""
    before = spice.children_cpu()
    spice.simulate(folder, "channel", spice.deck(CHANNEL, folder))
    seconds = spice.children_cpu() - before
    hits, paired, spare = conversions(folder, vdd, "channel.sp")
    if spare:
        raise MeasureError(f"the transistor channel has {len(spare)} OUT pulses of no hit")
    return {(start * 1e9, charge): width(pulse) * 1e9 for (start, charge), pulse in zip(hits, paired)}, seconds


def compared(transistor, widths):
    """(charge, transistor width, model width) of each charge that the row compares."""
    pairs = []
    for charge in COMPARED_PC:
        hits = [hit for hit in transistor if hit[1] == charge]
        if len(hits) != 1:
            raise MeasureError(f"the record has {len(hits)} hits of {charge:g} pC, not one")
        pairs.append((charge, transistor[hits[0]], widths[hits[0]]))
    return pairs


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        measured = blocks(folder)
        settings = model.settings(measured, vdd)
        transistor, transistor_s = transistor_widths(folder, vdd)

        events = sorted(transistor)
        end_ns = model.record_end(os.path.join(folder, "channel.sp"))
        # the model's time is the least of three runs, as the machine runs other benches beside it
        image = model.compiled(folder, "record")
        times = []
        for _ in range(3):
            before = spice.children_cpu()
            widths = model.run(folder, "record", settings, events, end_ns, image)
            times.append(spice.children_cpu() - before)
        model_s = min(times)
        pairs = compared(transistor, widths)

        # the model's own transfer curve, 0.5 to 50 pC
        pedestal, gain, inl = records.transfer(folder, settings)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for charge, on_transistors, on_model in pairs:
        print(f"tran_w{charge:g}_ns = {on_transistors:.3f}")
        print(f"model_w{charge:g}_ns = {on_model:.3f}")
    for name, value in settings.items():
        print(f"{name} = {value:.6g}")
    print(f"model_pedestal_ns = {pedestal:.3f}")
    print(f"model_gain_ns_per_pc = {gain:.4f}")
    print(f"model_inl_pct = {inl:.3f}")
    print(f"tran_cpu_s = {transistor_s:.1f}")
    print(f"model_cpu_s = {model_s:.4f}")
    print(f"speedup = {transistor_s / model_s:.0f}")
    print(f"width_err_pct = {max(100 * abs(m - t) / t for _, t, m in pairs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
