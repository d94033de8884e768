import math
import os

import pya

SCHEMATIC = os.environ.get("SCHEMATIC", "circuits/qtc_integrator.spice")
OUTPUT = os.environ.get("GDS", "build/gds/qtc_integrator.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("qtc_integrator")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.pin": (30, 2), "Metal3.label": (30, 25),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

WIRE = 0.26      # Metal2 and Metal3 stubs
TRACK = 0.3      # channel tracks and spines
PITCH = 0.8
VIA = 0.19
MIM_SIDE = 75.0  # MIM.g: 5625 um2 a device
STRIPE = 110.0   # longest rppd stripe


def um(value):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


def read_schematic(path):
    ports, devices = [], {}
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            # A repeated name is drawn as a second device, so that LVS still sees the circuit.
            name = words[0]
            while name in devices:
                print(f"warning: {words[0]} appears twice in {path}")
                name += "_again"
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            devices[name] = (nets[-1], nets[:-1], params)
    return ports, devices


PORTS, SCHEMATIC_DEVICES = read_schematic(SCHEMATIC)


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes_of(cell, name, x, y):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in region.each()),
                  key=lambda box: (box.left, box.bottom))


def lift(x, y):
    """Metal1 up to Metal3 at one point."""
    square("Metal1", x, y, 0.29)
    rect("Metal2", x - WIRE / 2, y - 0.3, x + WIRE / 2, y + 0.3)
    square("Via1", x, y, VIA)
    square("Via2", x, y, VIA)


# Devices
#
# A device is drawn at its place and reports its terminals as (x, y, net, side). Each
# terminal is lifted to Metal3 there, and a Metal3 stub runs up or down from it to the
# net's track in the channel on that side of the row.

class Mos:
    def __init__(self, name, model=None, nets=None, params=None):
        if model is None:
            model, nets, params = SCHEMATIC_DEVICES[name]
        self.name, self.kind = name, "pmos" if "pmos" in model else "nmos"
        self.drain, self.gate, self.source, self.bulk = nets
        self.ng = int(params.get("ng", 1))
        self.params = {"w": params["w"], "l": params["l"], "ng": self.ng}
        self.height = um(params["w"]) / self.ng
        self.x_gap = 1.0

    @classmethod
    def dummy(cls, name, kind, w, l, ng, net):
        return cls(name, f"sg13_lv_{kind}", [net] * 4, {"w": w, "l": l, "ng": ng})

    def sides(self):
        return {"up": {self.drain, self.source}, "down": {self.gate}}

    def draw(self, x, y):
        cell = pcell(self.kind, self.params, x, y)
        terminals = []
        for index, strip in enumerate(shapes_of(cell, "Metal1", x, y)):
            sx, sy = strip.center().x, max(strip.top - 0.15, y + 0.23)
            lift(sx, sy)
            terminals.append((sx, sy, self.source if index % 2 == 0 else self.drain, "up"))

        # gate bar under the diffusion
        gates = shapes_of(cell, "GatPoly", x, y)
        middle = (gates[0].left + gates[-1].right) / 2
        left, right = min(gates[0].left, middle - 0.25), max(gates[-1].right, middle + 0.25)
        for one in gates:
            rect("GatPoly", one.left, y - 0.44, one.right, one.bottom)
        rect("GatPoly", left, y - 0.80, right, y - 0.44)
        rect("Metal1", left, y - 0.80, right, y - 0.44)
        count = max(1, int((right - left + 0.04) / 0.34))
        for index in range(count):
            square("Cont", middle + (index - (count - 1) / 2) * 0.34, y - 0.62, 0.16)
        lift(middle, y - 0.62)
        terminals.append((middle, y - 0.62, self.gate, "down"))
        self.bbox = cell.bbox().to_dtype(layout.dbu).moved(x, y)
        return terminals


class Rppd:
    def __init__(self, name):
        _, nets, params = SCHEMATIC_DEVICES[name]
        self.name, (self.plus, self.minus) = name, nets[:2]
        width, length, space = um(params["w"]), um(params["l"]), 0.18

        # Folded in an odd number of stripes, so the ends lie at the bottom and the top.
        # Each bend counts 2 w + ps more than the stripes, as the extractor sees it.
        stripes = max(1, math.ceil(length / STRIPE))
        stripes += 1 - stripes % 2
        bends = stripes - 1
        stripe = round((length - bends * (2 * width + space)) / stripes, 2)
        self.params = {"w": params["w"], "l": f"{stripe}u", "b": bends}
        self.height, self.x_gap = 0.0, 2.0

    def sides(self):
        return {"up": {self.minus}, "down": {self.plus}}

    def draw(self, x, y):
        cell = pcell("rppd", self.params, x, y)
        pads = sorted(shapes_of(cell, "Metal1", x, y), key=lambda box: box.bottom)
        terminals = []
        for pad, net, side in zip(pads, (self.plus, self.minus), ("down", "up")):
            center = pad.center()
            lift(center.x, center.y)
            terminals.append((center.x, center.y, net, side))
        self.bbox = cell.bbox().to_dtype(layout.dbu).moved(x, y)
        return terminals


class Cap:
    """A MIM, or an array of equal MIM units once it is larger than MIM.g allows.

    Units are 2 um apart, since the PCell's TopMetal1 plate reaches past a large MIM and
    closer plates break TM1.b. Bottom plates share one Metal5 sheet, top plates are
    strapped on TopMetal1.
    """

    def __init__(self, name):
        _, nets, params = SCHEMATIC_DEVICES[name]
        self.name, (self.top_net, self.bottom_net) = name, nets[:2]
        width, length = um(params["w"]), um(params["l"])
        self.columns, self.rows = math.ceil(width / MIM_SIDE), math.ceil(length / MIM_SIDE)
        self.w, self.l = round(width / self.columns, 2), round(length / self.rows, 2)
        self.height, self.x_gap = 0.0, 4.0

    def sides(self):
        return {"up": set(), "down": {self.top_net, self.bottom_net}}

    def draw(self, x, y):
        bx, by = x + 0.5, y - 2.6
        x += 2.1
        pitch_x, pitch_y = self.w + 2.0, self.l + 2.0
        width, height = self.columns * pitch_x - 2.0, self.rows * pitch_y - 2.0
        for column in range(self.columns):
            for row in range(self.rows):
                pcell("cmim", {"w": f"{self.w}u", "l": f"{self.l}u"}, x + column * pitch_x, y + row * pitch_y)
        rect("Metal5", x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)
        for column in range(self.columns):
            for row in range(self.rows):
                ux, uy = x + column * pitch_x, y + row * pitch_y
                if column + 1 < self.columns:
                    rect("TopMetal1", ux + self.w - 1.0, uy + self.l / 2 - 1.0, ux + pitch_x + 1.0, uy + self.l / 2 + 1.0)
                if row + 1 < self.rows:
                    rect("TopMetal1", ux + self.w / 2 - 1.0, uy + self.l - 1.0, ux + self.w / 2 + 1.0, uy + pitch_y + 1.0)

        # bottom plate: a Metal5 tab off its left side, down to Metal3
        rect("Metal5", bx - 0.5, by - 0.4, x - 0.5, y + 1.0)
        self.stack(bx, by)

        # top plate: a TopMetal1 tab past the bottom plate, then TopVia1 down to Metal5
        # A plate narrower than the tab is covered whole, or the two leave a sliver (TM1.a).
        tx, ty = x + min(width / 2, self.w / 2), y - 2.6
        rect("TopMetal1", tx - 1.0, y + (self.l if self.w < 4.0 else 1.5), tx + 1.0, ty - 0.21 - 0.42)
        square("TopVia1", tx, ty, 0.42)
        square("Metal5", tx, ty, 1.0)
        self.stack(tx, ty)
        self.bbox = pya.DBox(bx - 0.5, ty - 0.9, x + width + 0.6, y + height + 0.6)
        return [(bx, by, self.bottom_net, "down"), (tx, ty, self.top_net, "down")]

    @staticmethod
    def stack(x, y):
        square("Via4", x, y, VIA)
        rect("Metal4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        square("Via3", x, y, VIA)
        rect("Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def tap_ring(kind, box, net):
    """A ring of substrate or well ties around box, one PCell a side, joined on Metal1."""
    width = 1.0
    outer = box.enlarged(width, width)
    sides = [
        (outer.left, outer.bottom, outer.width(), width),
        (outer.left, outer.top - width, outer.width(), width),
        (outer.left, box.bottom + 0.3, width, box.height() - 0.6),
        (box.right, box.bottom + 0.3, width, box.height() - 0.6),
    ]
    for sx, sy, sw, sl in sides:
        pcell(kind, {"w": f"{sw:.3f}u", "l": f"{sl:.3f}u"}, sx, sy)
    rect("Metal1", outer.left + 0.08, outer.bottom + 0.08, outer.right - 0.08, outer.bottom + width - 0.08)
    rect("Metal1", outer.left + 0.08, outer.top - width + 0.08, outer.right - 0.08, outer.top - 0.08)
    rect("Metal1", outer.left + 0.08, outer.bottom + 0.08, outer.left + width - 0.08, outer.top - 0.08)
    rect("Metal1", outer.right - width + 0.08, outer.bottom + 0.08, outer.right - 0.08, outer.top - 0.08)

    # The side PCells leave gaps at the corners, whose pSD notches break pSD.b.
    if kind == "ptap1":
        frame = pya.Region(outer.enlarged(0.03, 0.03).to_itype(layout.dbu))
        frame -= pya.Region(box.enlarged(-0.03, -0.03).to_itype(layout.dbu))
        top.shapes(layer["pSD"]).insert(frame)
    else:
        rect("NWell", outer.left - 0.24, outer.bottom - 0.24, outer.right + 0.24, outer.top + 0.24)
    x, y = outer.left + width / 2, outer.top - width / 2
    lift(x, y)
    return [(x, y, net, "up")], outer


# Rows
#
# Each row sits between two routing channels, the gate channel below and the
# source-drain channel above. Tracks run in Metal2, stubs and spines in Metal3.

class Row:
    def __init__(self, devices, ring=None, own_wells=False):
        self.devices, self.ring, self.own_wells = devices, ring, own_wells
        self.ring_net = None
        if ring and devices and not own_wells:
            bulks = {device.bulk for device in devices}
            assert len(bulks) == 1, f"one ring, one bulk: {bulks}"
            self.ring_net = bulks.pop()

    def nets(self, side):
        found = set().union(*(device.sides()[side] for device in self.devices))
        if side == "up" and self.ring:
            found |= {device.bulk for device in self.devices} if self.own_wells else {self.ring_net}
        return found

    def draw(self, x, y):
        """Draws the devices with their diffusion from y up; returns terminals and outline."""
        terminals, outline = [], None
        for device in self.devices:
            x += 3.0 if self.own_wells else 0.0
            terminals += device.draw(x, y)
            extent = device.bbox + pya.DBox(device.bbox.left, y - 0.95, device.bbox.right, y + max(device.height, 0.6) + 0.4)
            if self.own_wells:
                more, extent = tap_ring(self.ring, extent.enlarged(1.0, 1.0), device.bulk)
                terminals += more
                x = extent.right + 3.0
            else:
                x = device.bbox.right + device.x_gap
            outline = extent if outline is None else outline + extent
        if self.ring and not self.own_wells:
            more, outline = tap_ring(self.ring, outline.enlarged(1.0, 1.0), self.ring_net)
            terminals += more
        return terminals, outline


def nmos_row(*names):
    return Row([Mos(name) for name in names], "ptap1")


def pmos_row(*names):
    return Row([Mos(name) for name in names], "ntap1")


# The nbf mirror (sinks, discharge, quiescent take-back, bias) in one row, mirrored
# about its middle, with a dummy at each end.
HALF = ["XMS1a", "XMD1", "XMS2a", "XMQa", "XMS1b", "XMD2", "XMS2b", "XMN0a", "XMS1c", "XMQb", "XMS2c", "XMN1a",
        "XMS1d", "XMD3", "XMS2d", "XMS1e", "XMS2e", "XMS1k", "XMS2k", "XMS1l", "XMS2l"]
OTHER = ["XMS1f", "XMD4", "XMS2f", "XMQc", "XMS1g", "XMD5", "XMS2g", "XMN0b", "XMS1h", "XMQd", "XMS2h", "XMN1b",
         "XMS1i", "XMD6", "XMS2i", "XMS1j", "XMS2j", "XMS1m", "XMS2m", "XMS1n", "XMS2n"]
mirror = [Mos(name) for name in HALF + OTHER[::-1]]
for unit in mirror:
    unit.x_gap = 0.6
ends = [Mos.dummy(name, "nmos", "2u", "4u", 1, "VSS") for name in ("mirror_left", "mirror_right")]
for unit in ends:
    unit.x_gap = 0.6

NMOS = ["XMBD", "XMG1", "XMG2", "XMF2", "XMSW", "XMIN", "XINVN", "XSIN", "XSSH", "XMDT", "XMZA", "XMZB", "XMVN"]
PMOS = ["XMP0", "XMBC", "XMU1a", "XMU1b", "XMU1c", "XMU2a", "XMU2b", "XMU2c", "XMT2", "XMIP", "XINVP", "XMDP", "XMDU",
        "XMTA", "XMTB", "XMVP"]
OUTPUT_MIRROR = ["XMF1a", "XMF1b", "XMOa", "XMOb", "XMF1c", "XMF1d"]
INPUTS = ["XMI1", "XMI2"]
PASSIVES = ["XRG", "XRBD", "XRF", "XCNF", "XCF2", "XCF1"]

# The reset devices, and any other the lists leave out, take two rows under Cint in the
# schematic's order, which keeps its pairs side by side. Their MIMs join the passives.
LISTED = set(HALF + OTHER + NMOS + PMOS + OUTPUT_MIRROR + INPUTS + PASSIVES + ["XCI"])
REST = [name for name in SCHEMATIC_DEVICES if name not in LISTED]


def of_kind(names, model):
    return [name for name in names if model in SCHEMATIC_DEVICES[name][0]]


def passive(name):
    return Rppd(name) if "rppd" in SCHEMATIC_DEVICES[name][0] else Cap(name)


ROWS = [
    Row([ends[0]] + mirror + [ends[1]], "ptap1"),
    nmos_row(*NMOS),
    pmos_row(*PMOS),

    # V/I output mirror, common centroid with dummies
    Row([Mos.dummy("output_left", "pmos", "20u", "1u", 2, "VDD")] + [Mos(name) for name in OUTPUT_MIRROR]
        + [Mos.dummy("output_right", "pmos", "20u", "1u", 2, "VDD")], "ntap1"),

    # follower inputs side by side, each in its own well tied to its source
    Row([Mos(name) for name in INPUTS], "ntap1", own_wells=True),

    nmos_row(*of_kind(REST, "nmos")),
    pmos_row(*of_kind(REST, "pmos")),
    Row([passive(name) for name in PASSIVES + of_kind(REST, "rppd") + of_kind(REST, "cmim")]),
]
ROWS = [row for row in ROWS if row.devices]
CINT = Cap("XCI")

placed = {device.name for row in ROWS for device in row.devices} | {CINT.name}
missing = sorted(set(SCHEMATIC_DEVICES) - placed)
assert not missing, f"not placed: {missing}"


# Placement and channels

channels = []   # (tracks, VSS shield levels)


def channel(nets, y):
    """Tracks for the nets from y up: {net: track y}, and the channel's top.

    The follower nodes' tracks get a VSS track on each side.
    """
    order = sorted(net for net in nets if net not in SHIELDED)
    for net in SHIELDED:
        if net in nets:
            order += [None, net]
    if order and order[-1] in SHIELDED:
        order.append(None)
    levels = [y + 0.5 + index * PITCH for index in range(len(order))]
    tracks = {net: level for net, level in zip(order, levels) if net}
    channels.append((tracks, [level for net, level in zip(order, levels) if net is None]))
    return tracks, y + 0.7 + len(order) * PITCH


nets = set(CINT.sides()["down"]).union(*(row.nets(side) for row in ROWS for side in ("up", "down")))
# Spines run some 300 um side by side. CINT's lies between the supplies', away from
# RELEASE and ARM, which swing rail to rail, and VSS spines part IN from VMID and the
# follower nodes from each other. IBN is shielded too: between VSTART and RELEASE it took
# 21 fF from each of them and from CINT, and the bias filter passed that into the discharge.
ORDER = ["IN", "VSS", "VMID", "VDD", "CINT", "VSS", "VSTART", "VSS", "RELEASE", "ARM"]
SHIELDED = ["vin", "s1", "c1", "d1", "d2", "c2", "s2", "nbf", "IBN"]
spines = ORDER + [name for net in SHIELDED for name in ("VSS", net)] + ["VSS"]
spines += sorted(nets - set(spines))
spine_x = {}
for index, net in enumerate(spines):
    spine_x.setdefault(net, []).append(0.5 + index * PITCH)
x0 = len(spines) * PITCH + 9.0

tracks = []     # (net, track y, stub x)


def stubs(terminals, side, table):
    for x, y, net, where in terminals:
        if where == side:
            ty = table[net]
            rect("Metal3", x - WIRE / 2, min(y, ty) - 0.15, x + WIRE / 2, max(y, ty) + 0.15)
            square("Via2", x, ty, VIA)
            tracks.append((net, ty, x))


# Cint lies over the transistor rows, which use nothing above Metal3 there, and its
# bottom plate on VSS shields them. Rows with other MIMs go above it.
below, cursor = channel(CINT.sides()["down"], 0.0)
stubs(CINT.draw(x0 - 2.1, cursor + 4.0), "down", below)
cursor += 1.9

for row in ROWS:
    if any(isinstance(device, Cap) for device in row.devices):
        cursor = max(cursor, CINT.bbox.top + 1.0)
    below, cursor = channel(row.nets("down"), cursor)
    terminals, outline = row.draw(x0, cursor + 2.95)
    above, cursor = channel(row.nets("up"), outline.top + 0.3)
    stubs(terminals, "down", below)
    stubs(terminals, "up", above)


# Tracks, spines and port labels

reach = {}
for net, ty, x in tracks:
    reach[net, ty] = max(reach.get((net, ty), x), x)
for table, shields in channels:
    for level in shields:
        reach["VSS", level] = max(reach[net, ty] for net, ty in table.items())
for (net, ty), right in reach.items():
    rect("Metal2", spine_x[net][0] - TRACK / 2, ty - TRACK / 2, right + 0.15, ty + TRACK / 2)
    for sx in spine_x[net]:
        square("Via2", sx, ty, VIA)

for net, places in spine_x.items():
    levels = [ty for name, ty in reach if name == net]
    low, high = min(levels) - 0.15, max(max(levels) + 0.15, min(levels) + 0.6)
    if net in PORTS:
        high = cursor + 2.0
        rect("Metal3.pin", places[0] - TRACK / 2, high - 1.0, places[0] + TRACK / 2, high)
        top.shapes(layer["Metal3.label"]).insert(pya.DText(net, places[0], high - 0.5))
    for sx in places:
        rect("Metal3", sx - TRACK / 2, low, sx + TRACK / 2, high)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
