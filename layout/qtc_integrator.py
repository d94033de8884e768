import os

import pya

OUTPUT = os.environ.get("GDS", "build/gds/qtc_integrator.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("qtc_integrator")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

WIRE = 0.26      # Metal2 and Metal3 stubs
TRACK = 0.3      # channel tracks and spines
PITCH = 0.8
VIA = 0.19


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
    return sorted((box.to_dtype(layout.dbu).moved(x, y) for box in (p.bbox() for p in region.each())),
                  key=lambda box: (box.left, box.bottom))


def via12(x, y):
    """Metal1 up to Metal3 at one point."""
    square("Metal1", x, y, 0.29)
    rect("Metal2", x - WIRE / 2, y - 0.3, x + WIRE / 2, y + 0.3)
    square("Via1", x, y, VIA)
    square("Via2", x, y, VIA)


# Devices
#
# A device is drawn at its place and reports its terminals as (x, y, net, side): the
# terminal is lifted to Metal3 at (x, y) and a Metal3 stub runs up or down from there to
# its net's track in the channel on that side of the row.

class Mos:
    def __init__(self, name, kind, w, l, ng, drain, gate, source, x_gap=1.0):
        self.name, self.kind = name, kind
        self.params = {"w": w, "l": l, "ng": ng}
        self.nets = (drain, gate, source)
        self.x_gap = x_gap
        self.w = float(w.rstrip("u")) / ng

    def sides(self):
        drain, gate, source = self.nets
        return {"up": {drain, source}, "down": {gate}}

    def draw(self, x, y):
        drain, gate, source = self.nets
        cell = pcell(self.kind, self.params, x, y)
        strips = [box for box in shapes_of(cell, "Metal1", x, y)]
        gates = shapes_of(cell, "GatPoly", x, y)
        terminals = []
        for index, strip in enumerate(strips):
            sx = strip.center().x
            sy = max(strip.top - 0.15, y + 0.23)
            via12(sx, sy)
            terminals.append((sx, sy, source if index % 2 == 0 else drain, "up"))

        # gate bar under the diffusion
        left, right = gates[0].left, gates[-1].right
        middle = (left + right) / 2
        left, right = min(left, middle - 0.25), max(right, middle + 0.25)
        for one in gates:
            rect("GatPoly", one.left, y - 0.44, one.right, one.bottom)
        rect("GatPoly", left, y - 0.80, right, y - 0.44)
        rect("Metal1", left, y - 0.80, right, y - 0.44)
        count = max(1, int((right - left - 0.14 + 0.18) / 0.34))
        start = middle - (count - 1) * 0.34 / 2
        for index in range(count):
            square("Cont", start + index * 0.34, y - 0.62, 0.16)
        via12(middle, y - 0.62)
        terminals.append((middle, y - 0.62, gate, "down"))
        self.bbox = cell.bbox().to_dtype(layout.dbu).moved(x, y)
        return terminals


class Rppd:
    def __init__(self, name, w, l, bends, plus, minus, x_gap=2.0):
        self.name, self.kind = name, "rppd"
        self.params = {"w": w, "l": l, "b": bends}
        self.nets = (plus, minus)
        self.x_gap = x_gap
        self.w = 0.0

    def sides(self):
        return {"up": {self.nets[1]}, "down": {self.nets[0]}}

    def draw(self, x, y):
        cell = pcell("rppd", self.params, x, y)
        pads = sorted(shapes_of(cell, "Metal1", x, y), key=lambda box: box.bottom)
        terminals = []
        for pad, net, side in zip(pads, self.nets, ("down", "up")):
            center = pad.center()
            via12(center.x, center.y)
            terminals.append((center.x, center.y, net, side))
        self.bbox = cell.bbox().to_dtype(layout.dbu).moved(x, y)
        return terminals


def tap_ring(kind, box, net):
    """A ring of substrate or well ties, one PCell a side, joined on Metal1."""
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
    for sx, sy, sw, sl in sides:
        rect("Metal1", sx + 0.08, sy + 0.08, sx + sw - 0.08, sy + sl - 0.08)
    rect("Metal1", outer.left + 0.08, outer.bottom + 0.08, outer.left + width - 0.08, outer.top - 0.08)
    rect("Metal1", outer.right - width + 0.08, outer.bottom + 0.08, outer.right - 0.08, outer.top - 0.08)
    if kind == "ptap1":
        frame = pya.Region(outer.enlarged(0.03, 0.03).to_itype(layout.dbu)) - pya.Region(box.enlarged(-0.03, -0.03).to_itype(layout.dbu))
        top.shapes(layer["pSD"]).insert(frame)
    if kind == "ntap1":
        rect("NWell", outer.left - 0.24, outer.bottom - 0.24, outer.right + 0.24, outer.top + 0.24)
    x, y = outer.left + width / 2, outer.top - width / 2
    via12(x, y)
    return [(x, y, net, "up")], outer


# Rows
#
# Each row sits between two routing channels: the gate channel below and the
# source-drain channel above. Tracks run in Metal2, stubs and spines in Metal3.

class Row:
    def __init__(self, name, devices, ring=None, ring_net=None, each_well=None):
        self.name, self.devices = name, devices
        self.ring, self.ring_net, self.each_well = ring, ring_net, each_well


def draw_row(row, x0, y0):
    """Draws the row with its devices' Activ starting at y0; returns terminals and the row's outline."""
    terminals, x = [], x0
    outline = None
    for device in row.devices:
        if row.each_well:
            x += 3.0
        found = device.draw(x + (0.6 if isinstance(device, Cap) else 0.0), y0)
        terminals += found
        extent = device.bbox + pya.DBox(device.bbox.left, y0 - 0.95, device.bbox.right, y0 + max(device.w, 0.6) + 0.4)
        if row.each_well:
            more, ring_box = tap_ring(row.ring, extent.enlarged(1.0, 1.0), row.each_well[device.name])
            terminals += more
            extent = ring_box
            x = ring_box.right + 3.0
        else:
            x = device.bbox.right + device.x_gap
        outline = extent if outline is None else outline + extent
    if row.ring and not row.each_well:
        more, outline = tap_ring(row.ring, outline.enlarged(1.0, 1.0), row.ring_net)
        terminals += more
    return terminals, outline


# Capacitors
#
# MIM units larger than 75 um square break MIM.g, so the large ones are arrays of units
# whose bottom plates merge on Metal5 and whose top plates are strapped on TopMetal1.

class Cap:
    def __init__(self, name, w, l, columns, rows, top_net, bottom_net):
        self.name, self.nets = name, (top_net, bottom_net)
        self.w, self.l, self.columns, self.rows = w, l, columns, rows
        self.x_gap = 4.0

    def sides(self):
        return {"up": set(), "down": set(self.nets)}

    def draw(self, x, y):
        top_net, bottom_net = self.nets
        pitch_x, pitch_y = self.w + 2.0, self.l + 2.0
        for column in range(self.columns):
            for row in range(self.rows):
                pcell("cmim", {"w": f"{self.w}u", "l": f"{self.l}u"}, x + column * pitch_x, y + row * pitch_y)
        for column in range(self.columns - 1):
            for row in range(self.rows):
                ux, uy = x + column * pitch_x, y + row * pitch_y
                rect("TopMetal1", ux + self.w - 1.0, uy + self.l / 2 - 1.0, ux + pitch_x + 1.0, uy + self.l / 2 + 1.0)
        for column in range(self.columns):
            for row in range(self.rows - 1):
                ux, uy = x + column * pitch_x, y + row * pitch_y
                rect("TopMetal1", ux + self.w / 2 - 1.0, uy + self.l - 1.0, ux + self.w / 2 + 1.0, uy + pitch_y + 1.0)
        width = self.columns * pitch_x - 2.0
        rect("Metal5", x - 0.6, y - 0.6, x + width + 0.6, y + self.rows * pitch_y - 1.4)
        terminals = []

        # bottom plate: a Metal5 tab down to Metal3
        bx, by = x + 1.0, y - 2.6
        rect("Metal5", bx - 0.5, y - 0.6, bx + 0.5, by - 0.4)
        self.lift(bx, by)
        terminals.append((bx, by, bottom_net, "down"))

        # top plate: a TopMetal1 tab past the bottom plate, then TopVia1 to Metal5
        tx, ty = x + width - 2.0, y - 2.6
        rect("TopMetal1", tx - 1.0, y + 1.5, tx + 1.0, ty - 0.21 - 0.42)
        square("TopVia1", tx, ty, 0.42)
        square("Metal5", tx, ty, 1.0)
        self.lift(tx, ty)
        terminals.append((tx, ty, top_net, "down"))
        self.bbox = pya.DBox(x - 0.6, ty - 0.9, x + width + 0.6, y + self.rows * pitch_y - 1.4)
        return terminals

    @staticmethod
    def lift(x, y):
        square("Via4", x, y, VIA)
        rect("Metal4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        square("Via3", x, y, VIA)
        rect("Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def nmos_unit(name, drain, gate="nbf"):
    return Mos(name, "nmos", "2u", "4u", 1, drain, gate, "VSS", x_gap=0.6)


# the nbf mirror: sinks, discharge, quiescent take-back and bias, mirrored about the middle
HALF = ["MS1a", "MD1", "MS2a", "MQa", "MS1b", "MD2", "MN0a", "MS2b", "MN1a", "MS1c", "MD3", "MS2c", "MQb"]
OTHER = {"MS1a": "MS1d", "MS1b": "MS1e", "MS1c": "MS1f", "MS2a": "MS2d", "MS2b": "MS2e", "MS2c": "MS2f",
         "MD1": "MD4", "MD2": "MD5", "MD3": "MD6", "MQa": "MQc", "MQb": "MQd", "MN0a": "MN0b", "MN1a": "MN1b"}
UNIT_DRAIN = {"MS1": "c1", "MS2": "c2", "MD": "CINT", "MQ": "vi", "MN0": "IBN", "MN1": "pbias"}


def mirror_unit(name):
    drain = UNIT_DRAIN[name[:3] if name.startswith(("MS", "MN")) else name[:2]]
    return nmos_unit("X" + name, drain, "IBN" if name.startswith("MN0") else "nbf")


mirror = [nmos_unit("dummy_left", "VSS", "VSS")]
mirror += [mirror_unit(name) for name in HALF]
mirror += [mirror_unit(OTHER[name]) for name in reversed(HALF)]
mirror += [nmos_unit("dummy_right", "VSS", "VSS")]

ROWS = [
    Row("mirror", mirror, "ptap1", "VSS"),
    Row("nmos", [
        Mos("XMBD1", "nmos", "4u", "2u", 1, "vbn", "vbn", "vbm"),
        Mos("XMBD2", "nmos", "4u", "2u", 1, "vbm", "vbm", "VSS"),
        Mos("XMG1", "nmos", "8u", "0.5u", 1, "d1", "vbn", "c1"),
        Mos("XMG2", "nmos", "8u", "0.5u", 1, "d2", "vbn", "c2"),
        Mos("XMF2", "nmos", "4u", "1u", 1, "s2", "d2", "VSS"),
        Mos("XMDD", "nmos", "2u", "1u", 1, "dummy", "dummy", "VSS"),
        Mos("XMSW", "nmos", "4u", "0.13u", 1, "IBN", "porb", "nbf"),
        Mos("XMIN", "nmos", "0.5u", "0.5u", 1, "porb", "por", "VSS"),
        Mos("XINVN", "nmos", "0.5u", "0.13u", 1, "armb", "ARM", "VSS"),
        Mos("XSCN", "nmos", "2u", "0.13u", 1, "vi", "armb", "CINT"),
        Mos("XSDN", "nmos", "2u", "0.13u", 1, "vi", "ARM", "dummy"),
    ], "ptap1", "VSS"),
    Row("pbias", [
        Mos("XMP0", "pmos", "16u", "4u", 2, "pbias", "pbias", "VDD"),
        Mos("XMBC", "pmos", "16u", "4u", 2, "vbn", "pbias", "VDD"),
        Mos("XMU1", "pmos", "16u", "4u", 2, "d1", "pbias", "VDD"),
        Mos("XMU2", "pmos", "16u", "4u", 2, "d2", "pbias", "VDD"),
        Mos("XMT2", "pmos", "48u", "4u", 6, "s2", "pbias", "VDD"),
        Mos("XMDB", "pmos", "8u", "4u", 1, "dummy", "pbias", "VDD"),
        Mos("XMPR", "pmos", "0.15u", "40u", 1, "por", "VSS", "VDD"),
        Mos("XMIP", "pmos", "0.5u", "0.5u", 1, "porb", "por", "VDD"),
        Mos("XINVP", "pmos", "1u", "0.13u", 1, "armb", "ARM", "VDD"),
        Mos("XSCP", "pmos", "4u", "0.13u", 1, "vi", "ARM", "CINT"),
        Mos("XSDP", "pmos", "4u", "0.13u", 1, "vi", "armb", "dummy"),
    ], "ntap1", "VDD"),
    # the V/I output mirror, common centroid with dummies
    Row("output", [
        Mos("dummy_output_left", "pmos", "20u", "1u", 2, "VDD", "VDD", "VDD"),
        Mos("XMF1a", "pmos", "20u", "1u", 2, "s1", "d1", "VDD"),
        Mos("XMOa", "pmos", "20u", "1u", 2, "vi", "d1", "VDD"),
        Mos("XMOb", "pmos", "20u", "1u", 2, "vi", "d1", "VDD"),
        Mos("XMF1b", "pmos", "20u", "1u", 2, "s1", "d1", "VDD"),
        Mos("dummy_output_right", "pmos", "20u", "1u", 2, "VDD", "VDD", "VDD"),
    ], "ntap1", "VDD"),
    # follower inputs side by side, each in its own well tied to its source
    Row("input", [
        Mos("XMI1", "pmos", "80u", "1u", 8, "c1", "IN", "s1"),
        Mos("XMI2", "pmos", "80u", "1u", 8, "c2", "VMID", "s2"),
    ], "ntap1", each_well={"XMI1": "s1", "XMI2": "s2"}),
    # reset devices next to Cint
    Row("reset", [
        Mos("XMR", "pmos", "160u", "0.13u", 16, "CINT", "RELEASE", "VSTART"),
    ], "ntap1", "VDD"),
    Row("passives", [
        Rppd("XRG", "2u", "6.4u", 0, "s1", "s2"),
        Rppd("XRF", "0.5u", "108.85u", 34, "IBN", "nbf"),
        Cap("XCNF", 40, 80, 2, 1, "nbf", "VSS"),
        Cap("XCPR", 36, 36, 1, 1, "por", "VSS"),
        Cap("XCF2", 21, 21, 1, 1, "d2", "VSS"),
        Cap("XCF1", 11, 11, 1, 1, "d1", "VDD"),
    ]),
]

CINT = Cap("XCI", 54.33, 54.33, 3, 3, "CINT", "VSS")


PORTS = ["IN", "VMID", "VSTART", "RELEASE", "ARM", "CINT", "IBN", "VDD", "VSS"]


# Placement and channels

def channel(nets, y):
    """Tracks for the nets, bottom up from y; returns {net: track y} and the channel's top."""
    tracks = {net: y + 0.5 + index * PITCH for index, net in enumerate(sorted(nets))}
    return tracks, y + 0.5 + len(nets) * PITCH + 0.2


nets = sorted({net for row in ROWS for device in row.devices for side in device.sides().values() for net in side}
              | set(CINT.nets) | {row.ring_net for row in ROWS if row.ring_net}
              | {net for row in ROWS if row.each_well for net in row.each_well.values()})
spine_x = {net: 0.5 + index * PITCH for index, net in enumerate(PORTS + [net for net in nets if net not in PORTS])}
x0 = max(spine_x.values()) + 6.0

tracks = []     # (net, y, x of each stub)
cursor = 0.0


def stubs(terminals, side, table):
    for x, y, net, where in terminals:
        if where != side:
            continue
        ty = table[net]
        rect("Metal3", x - WIRE / 2, min(y, ty) - 0.15, x + WIRE / 2, max(y, ty) + 0.15)
        square("Via2", x, ty, VIA)
        tracks.append((net, ty, x))


for row in ROWS:
    sides = [device.sides() for device in row.devices]
    down = set().union(*(side["down"] for side in sides))
    up = set().union(*(side["up"] for side in sides)) | ({row.ring_net} if row.ring_net else set())
    up |= set(row.each_well.values()) if row.each_well else set()
    below, cursor = channel(down, cursor)
    terminals, outline = draw_row(row, x0 + 3.0, cursor + 2.95)
    above, cursor = channel(up, outline.top + 0.3)
    stubs(terminals, "down", below)
    stubs(terminals, "up", above)

below, cursor = channel(set(CINT.nets), cursor)
stubs(CINT.draw(x0 + 3.0, cursor + 4.0), "down", below)


# Tracks, spines and port labels

ends = {}
for net, ty, x in tracks:
    low, high = ends.get((net, ty), (x, x))
    ends[net, ty] = (min(low, x), max(high, x))
for (net, ty), (low, high) in ends.items():
    sx = spine_x[net]
    rect("Metal2", sx - 0.15, ty - TRACK / 2, high + 0.15, ty + TRACK / 2)
    square("Via2", sx, ty, VIA)

pin = layout.layer(30, 2)
label = layout.layer(30, 25)
for net, sx in spine_x.items():
    levels = [ty for (name, ty) in ends if name == net]
    if not levels:
        continue
    low, high = min(levels) - 0.15, max(levels) + 0.15
    if net in PORTS:
        high = cursor + 2.0
        top.shapes(pin).insert(pya.DBox(sx - TRACK / 2, high - 1.0, sx + TRACK / 2, high))
        top.shapes(label).insert(pya.DText(net, sx, high - 0.5))
    rect("Metal3", sx - TRACK / 2, low, sx + TRACK / 2, high)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
