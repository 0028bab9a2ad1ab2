"""Shared drawing for the layout scripts: a sheet with boxes, vias and labels, PCell devices in
rows joined to Metal2 tracks, tap rings, trunks and straps. Each block's script imports it."""
import os

import klayout.db as db

LIBRARY = "SG13_dev"
LAYERS = {"GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "NWell": 31, "Metal4": 50, "ThickGateOx": 44,
          "Metal5": 67, "TopMetal1": 126}
LABEL = 25
TRACK = 0.3
GATE_Y = 0.39


def microns(value):
    return f"{round(value, 3):g}u"


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.segments = {}

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(LAYERS[layer], 0)
        self.top.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def place(self, name, params, x, y):
        cell = self.layout.create_cell(name, LIBRARY, params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def via(self, bottom, top, x, y):
        self.place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)

    def stack(self, bottom, top, x, y):
        """A via stack through Metal3 and Metal4 (and Metal2 from Metal1), whose one-via pads
        are below the minimum area."""
        self.via(bottom, top, x, y)
        for layer in ("Metal2", "Metal3", "Metal4") if bottom == "Metal1" else ("Metal3", "Metal4"):
            self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(LAYERS[layer], LABEL)).insert(db.DText(text, x, y))

    def segment(self, net, y, x0, x1):
        self.segments.setdefault(net, []).append((y, min(x0, x1), max(x0, x1)))

    def save(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


# devices

class Unit:
    """One PCell transistor; nets holds the net of each source/drain strip, left to right, and
    side puts its gate contacts above (1) or below (-1) the active area."""

    def __init__(self, kind, l, finger, ng, nets, gate, side=1, dummy=False):
        self.kind, self.l, self.finger, self.ng = kind, l, finger, ng
        self.nets, self.gate, self.side, self.dummy = nets, gate, side, dummy
        # the HV PCells put a 0.16 um Metal1 strip 0.07 um in from each Activ edge, and the
        # first gate 0.34 um in, on a pitch of l + 0.38 um
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3


def mos(kind, l, finger, ng, source, drain, gate, side=1, flip=False):
    nets = [source if i % 2 == 0 else drain for i in range(ng + 1)]
    return Unit(kind, l, finger, ng, nets[::-1] if flip else nets, gate, side)


def dummy(kind, l, finger, net):
    return Unit(kind, l, finger, 1, [net, net], net, 1, dummy=True)


def gate_height(y, finger, side):
    return (y + finger + GATE_Y) if side > 0 else (y - GATE_Y)


def gate_bar(sheet, x, y, l, finger, ng, side, dummy):
    """The gate bar of a PCell transistor at (x, y), above (side 1) or below (-1) its active
    area, with a Metal1 bar and a Metal2 via in its middle, or for a dummy Metal1 that ties
    the gates to every strip. Returns the x span of the fingers."""
    pitch = l + 0.38
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    fingers = (x + 0.34, x + 0.34 + (ng - 1) * pitch + l)
    sign = 1 if side > 0 else -1
    base = y + finger if side > 0 else y
    # the gate bar keeps 0.1 um off the Activ edge and its contacts more than 0.14 um
    sheet.box("GatPoly", fingers[0], base + sign * 0.1, fingers[1], base + sign * 0.6)
    for index in range(ng):
        sheet.via("GatPoly", "Metal1", x + 0.34 + index * pitch + l / 2, base + sign * GATE_Y)
    if dummy:
        sheet.box("Metal1", strips[0] - 0.08, base + sign * 0.25, strips[-1] + 0.08, base + sign * 0.53)
        for strip in strips:
            sheet.box("Metal1", strip - 0.08, base - sign * 0.2, strip + 0.08, base + sign * 0.3)
    else:
        sheet.box("Metal1", fingers[0], base + sign * 0.25, fingers[1], base + sign * 0.53)
        sheet.via("Metal1", "Metal2", (fingers[0] + fingers[1]) / 2, base + sign * GATE_Y)
    return fingers


def row(sheet, y, units, tracks, gap=1.0, x=None):
    """Places units side by side, centred on x = 0 unless x is given, and joins each strip to its
    net's Metal2 track (tracks: net -> height above the row's base)."""
    width = sum(unit.width for unit in units) + gap * (len(units) - 1)
    left = -width / 2 if x is None else x
    gates = {}
    for unit in units:
        kind = "pmosHV" if unit.kind == "p" else "nmosHV"
        sheet.place(kind, {"w": microns(unit.finger * unit.ng), "l": microns(unit.l), "ng": str(unit.ng)},
                    left, y)
        strips = [left + 0.15 + i * unit.pitch for i in range(unit.ng + 1)]
        for strip, net in zip(strips, unit.nets):
            if net in tracks:
                sheet.via("Metal1", "Metal2", strip, y + tracks[net])
        fingers = gate_bar(sheet, left, y, unit.l, unit.finger, unit.ng, unit.side, unit.dummy)
        if not unit.dummy:
            gates.setdefault((unit.gate, gate_height(y, unit.finger, unit.side)), []).extend(fingers)
        left += unit.width + gap
    for net, height in tracks.items():
        sheet.segment(net, y + height, -width / 2 if x is None else x, left - gap)
    for (net, height), places in gates.items():
        sheet.segment(net, height, min(places), max(places))
    return width


def ring(sheet, kind, x0, y0, x1, y1):
    """A tap ring 1 um wide, drawn as four PCell bars with its Metal1 closed at the corners."""
    cell = "ntap1" if kind == "n" else "ptap1"
    sheet.place(cell, {"w": microns(x1 - x0), "l": "1u"}, x0, y0)
    sheet.place(cell, {"w": microns(x1 - x0), "l": "1u"}, x0, y1 - 1)
    sheet.place(cell, {"w": "1u", "l": microns(y1 - y0 - 2)}, x0, y0 + 1)
    sheet.place(cell, {"w": "1u", "l": microns(y1 - y0 - 2)}, x1 - 1, y0 + 1)
    frame = db.Region(db.DBox(x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08).to_itype(0.001))
    frame -= db.Region(db.DBox(x0 + 0.92, y0 + 0.92, x1 - 0.92, y1 - 0.92).to_itype(0.001))
    sheet.top.shapes(sheet.layout.layer(LAYERS["Metal1"], 0)).insert(frame)
    if kind == "n":
        sheet.box("NWell", x0 - 0.62, y0 - 0.62, x1 + 0.62, y1 + 0.62)


def tie(sheet, net, x):
    """Runs every Metal2 segment of net to x, with a via onto the tap ring's Metal1 there."""
    for y, x0, x1 in sheet.segments.pop(net):
        sheet.box("Metal2", min(x0, x), y - TRACK / 2, max(x1, x), y + TRACK / 2)
        sheet.via("Metal1", "Metal2", x, y)


def trunk(sheet, net, x):
    """Runs every Metal2 segment of net to a Metal3 trunk at x."""
    heights = []
    for y, x0, x1 in sheet.segments.pop(net):
        sheet.box("Metal2", min(x0, x), y - TRACK / 2, max(x1, x), y + TRACK / 2)
        sheet.via("Metal2", "Metal3", x, y)
        heights.append(y)
    sheet.box("Metal3", x - TRACK / 2, min(heights) - 0.15, x + TRACK / 2, max(heights) + 0.15)
    return min(heights), max(heights)


def strap(sheet, net):
    """Draws net's Metal2 segments as they are, for a net that stays inside one row."""
    for y, x0, x1 in sheet.segments.pop(net):
        sheet.box("Metal2", x0, y - TRACK / 2, x1, y + TRACK / 2)


def cover(sheet):
    box = sheet.top.dbbox()
    sheet.box("ThickGateOx", box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5)


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, False)
    technology = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(technology):
        view.load_layer_props(technology)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 640)



def finish(builders, png=False):
    """Builds each sheet, writes build/gds/CELL.gds and, with png, doc/img/layout_CELL.png."""
    for build in builders:
        sheet = build()
        path = f"build/gds/{sheet.top.name}.gds"
        sheet.save(path)
        print(f"wrote {path}")
        if png:
            os.makedirs("doc/img", exist_ok=True)
            picture(path, f"doc/img/layout_{sheet.top.name}.png")
