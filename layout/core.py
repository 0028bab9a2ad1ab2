# Draws sadmpd_ota and sadmpd_out from the SG13_dev PCells: klayout -zz -r layout/core.py [-rd png=1]
import os

import klayout.db as db

LIBRARY = "SG13_dev"
LAYERS = {"GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "NWell": 31, "Metal4": 50, "ThickGateOx": 44,
          "Metal5": 67, "TopMetal1": 126}
LABEL = 25
TRACK = 0.3
GATE_Y = 0.39
# input pair, top row first: A is xm1 (inp), B is xm2 (inn). Both rows cross-coupled, so each
# half has its gate centroid on the pair's centre along both axes.
PAIR = ("ABBA", "BAAB")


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
        """A via stack through Metal3 and Metal4, whose one-via pads are below the minimum area."""
        self.via(bottom, top, x, y)
        for layer in ("Metal3", "Metal4"):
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
        fingers = (left + 0.34, left + 0.34 + (unit.ng - 1) * unit.pitch + unit.l)
        top = unit.side > 0
        base = y + unit.finger if top else y
        sign = 1 if top else -1
        # the gate bar keeps 0.1 um off the Activ edge and its contacts more than 0.14 um
        sheet.box("GatPoly", fingers[0], base + sign * 0.1, fingers[1], base + sign * 0.6)
        for finger in range(unit.ng):
            sheet.via("GatPoly", "Metal1", left + 0.34 + finger * unit.pitch + unit.l / 2, base + sign * GATE_Y)
        if unit.dummy:
            sheet.box("Metal1", strips[0] - 0.08, base + sign * 0.25, strips[-1] + 0.08, base + sign * 0.53)
            for strip in strips:
                sheet.box("Metal1", strip - 0.08, base - sign * 0.2, strip + 0.08, base + sign * 0.3)
        else:
            sheet.box("Metal1", fingers[0], base + sign * 0.25, fingers[1], base + sign * 0.53)
            middle = (fingers[0] + fingers[1]) / 2
            sheet.via("Metal1", "Metal2", middle, base + sign * GATE_Y)
            gates.setdefault((unit.gate, base + sign * GATE_Y), []).extend(fingers)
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


# sadmpd_ota

def ota():
    sheet = Sheet("sadmpd_ota")

    # NMOS mirrors and cascodes, ptap ring
    def mirror(drain, gate, side, flip=False):
        return mos("n", 2.0, 5.0, 1, "avss", drain, gate, side, flip)

    xm4, xm6, xm3, xm5 = ("iup", "iup", 1), ("n6", "iup", 1), ("idn", "idn", -1), ("n5", "idn", -1)
    end = dummy("n", 2.0, 5.0, "avss")
    y_mirror = 4.0
    half = row(sheet, y_mirror, [end, mirror(*xm4), mirror(*xm6), mirror(*xm3), mirror(*xm5), mirror(*xm6, True),
                                 mirror(*xm4, True), mirror(*xm5, True), mirror(*xm3, True), end],
               {"n6": 0.6, "iup": 1.5, "avss": 2.5, "idn": 3.5, "n5": 4.4}) / 2

    # xm6c and xm5c
    y_cascode = y_mirror + 5.0 + 3.0
    xm6c = [mos("n", 0.5, 5.0, 1, "n6", "o1", "vbnc", 1, flip) for flip in (False, True)]
    xm5c = [mos("n", 0.5, 5.0, 1, "n5", "p1", "vbnc", 1, flip) for flip in (False, True)]
    row(sheet, y_cascode, [xm6c[0], xm5c[0], xm5c[1], xm6c[1]],
        {"n6": 0.6, "p1": 1.8, "o1": 3.2, "n5": 4.4})
    edge = half + 2.5
    ring(sheet, "p", -edge, 0.0, edge, y_cascode + 5.0 + 2.5)

    # input pair in its own well on cs, top row first
    finger = 16.25
    units = {"A": mos("p", 0.8, finger, 4, "cs", "iup", "inp", 1), "B": mos("p", 0.8, finger, 4, "cs", "idn", "inn", -1)}
    end = dummy("p", 0.8, finger, "cs")
    y_well = y_cascode + 5.0 + 6.0
    y_pair = y_well + 3.0
    tracks = {"idn": finger / 2 - 3.0, "cs": finger / 2, "iup": finger / 2 + 3.0}
    for index, pattern in enumerate(reversed(PAIR)):
        row(sheet, y_pair + index * (finger + 3.0), [end] + [units[key] for key in pattern] + [end], tracks)
    y_top = y_pair + 2 * finger + 3.0 + 3.0
    ring(sheet, "n", -edge, y_well, edge, y_top)

    # PMOS mirror, PMOS cascodes, tail, avdd well
    y_avdd = y_top + 4.0
    finger = 10.0
    y_cascode = y_avdd + 3.0
    cascode = {"A": mos("p", 0.5, finger, 2, "n7", "p1", "vbpc", 1), "B": mos("p", 0.5, finger, 2, "n8", "o1", "vbpc", 1)}
    row(sheet, y_cascode, [cascode[key] for key in "ABBA"], {"n7": 2.0, "p1": 4.0, "o1": 6.0, "n8": 8.0})
    y_mirror = y_cascode + finger + 3.0
    load = {"A": mos("p", 1.3, finger, 1, "avdd", "n7", "p1", -1), "B": mos("p", 1.3, finger, 1, "avdd", "n8", "p1", -1)}
    end = dummy("p", 1.3, finger, "avdd")
    row(sheet, y_mirror, [end] + [load[key] for key in "ABBA"] + [end], {"n7": 3.0, "avdd": 5.0, "n8": 7.0})
    y_tail = y_mirror + finger + 3.0
    finger = 8.0
    row(sheet, y_tail, [mos("p", 1.0, finger, 6, "avdd", "tc", "vbp", 1),
                        mos("p", 0.5, finger, 6, "tc", "cs", "vbpc", -1)], {"avdd": 2.0, "tc": 4.0, "cs": 6.0}, gap=1.5)
    y_end = y_tail + finger + 3.0
    ring(sheet, "n", -edge, y_avdd, edge, y_end)

    # supplies onto their rings, local nets, trunks
    tie(sheet, "avss", -edge + 0.5)
    tie(sheet, "avdd", -edge + 0.5)
    strap(sheet, "tc")
    column = edge + 1.5
    sheet.segment("cs", y_well + 0.5, -edge + 0.5, -edge + 0.5)
    sheet.via("Metal1", "Metal2", -edge + 0.5, y_well + 0.5)
    for net, side, slot in (("iup", -1, 0), ("idn", 1, 0), ("n6", -1, 1), ("n5", 1, 1), ("p1", -1, 2),
                            ("o1", 1, 2), ("n7", -1, 3), ("n8", 1, 3), ("inp", -1, 4), ("inn", 1, 4),
                            ("cs", -1, 5), ("vbpc", 1, 5)):
        low, high = trunk(sheet, net, side * (column + slot))
        if net not in ("cs", "n5", "n6", "n7", "n8"):
            sheet.label("Metal3", net, side * (column + slot), (low + high) / 2)
    for net in ("vbp", "vbnc"):
        y, x0, x1 = sheet.segments[net][0]
        strap(sheet, net)
        sheet.label("Metal2", net, (x0 + x1) / 2, y)
    sheet.label("Metal1", "avss", 0.0, 0.5)
    sheet.label("Metal1", "avdd", 0.0, y_end - 0.5)
    assert not sheet.segments, sheet.segments
    cover(sheet)
    return sheet


# sadmpd_out

def out():
    sheet = Sheet("sadmpd_out")

    # sink and power-down NMOS, ptap ring
    row(sheet, 3.5, [mos("n", 2.0, 10.0, 4, "avss", "oa", "vbn", 1),
                     mos("n", 0.5, 4.0, 1, "avss", "oa", "en_hb", -1)], {"avss": 1.0, "oa": 2.5}, gap=2.0, x=3.5)
    ring(sheet, "p", 0.0, 0.0, 24.0, 17.0)

    # output PMOS and o1 pull-up, avdd well
    y_well = 21.0
    row(sheet, y_well + 3.5, [mos("p", 0.5, 10.0, 8, "avdd", "oa", "o1", 1),
                              mos("p", 0.5, 2.0, 1, "avdd", "o1", "en_h", -1)],
        {"avdd": 0.6, "o1": 1.4, "oa": 5.0}, gap=2.0, x=3.5)
    ring(sheet, "n", 0.0, y_well, 24.0, y_well + 17.0)
    tie(sheet, "avss", 0.5)
    tie(sheet, "avdd", 0.5)

    # Miller capacitor, o1 on the top plate; nulling resistor up its right side
    x_cap, y_cap = 2.0, y_well + 22.0
    sheet.place("cmim", {"w": "60u", "l": "60u"}, x_cap, y_cap)
    x_res = x_cap + 66.0
    y_res = y_cap - 3.0
    sheet.place("rppd", {"w": "2u", "l": "30u", "b": "0"}, x_res, y_res)

    # nz: bottom plate out to the right, down to the resistor's top head
    head = y_res + 30.28
    sheet.box("Metal5", x_cap + 60.0, head - 1.0, x_cap + 63.0, head + 1.0)
    sheet.stack("Metal2", "Metal5", x_cap + 62.5, head)
    sheet.box("Metal2", x_cap + 62.5, head - TRACK / 2, x_res + 1.0, head + TRACK / 2)
    sheet.via("Metal1", "Metal2", x_res + 1.0, head)

    # o1: top plate out to the left, down to Metal2
    sheet.box("TopMetal1", x_cap - 6.0, y_cap + 28.0, x_cap + 1.0, y_cap + 32.0)
    sheet.stack("Metal2", "TopMetal1", x_cap - 5.0, y_cap + 30.0)
    sheet.segment("o1", y_cap + 30.0, x_cap - 5.0, x_cap - 5.0)

    # oa: resistor's lower head
    sheet.via("Metal1", "Metal2", x_res + 1.0, y_res - 0.28)
    sheet.segment("oa", y_res - 0.28, x_res + 1.0, x_res + 1.0)
    trunk(sheet, "o1", -2.0)
    low, high = trunk(sheet, "oa", 26.0)
    sheet.label("Metal3", "oa", 26.0, (low + high) / 2)
    sheet.label("Metal3", "o1", -2.0, y_well + 5.0)
    for net in ("vbn", "en_h", "en_hb"):
        y, x0, x1 = sheet.segments[net][0]
        strap(sheet, net)
        sheet.label("Metal2", net, (x0 + x1) / 2, y)
    sheet.label("Metal1", "avss", 12.0, 0.5)
    sheet.label("Metal1", "avdd", 12.0, y_well + 16.5)
    assert not sheet.segments, sheet.segments
    cover(sheet)
    return sheet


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


for build in (ota, out):
    sheet = build()
    path = f"build/gds/{sheet.top.name}.gds"
    sheet.save(path)
    print(f"wrote {path}")
    if globals().get("png"):
        os.makedirs("doc/img", exist_ok=True)
        picture(path, f"doc/img/layout_{sheet.top.name}.png")
