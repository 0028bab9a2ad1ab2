# Draws sadmpd_ota and sadmpd_out from the SG13_dev PCells: klayout -zz -r layout/core.py [-rd png=1]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import TRACK, Sheet, cover, dummy, finish, mos, ring, row, strap, tie, trunk  # noqa: E402

# input pair, top row first: A is xm1 (inp), B is xm2 (inn). Both rows cross-coupled, so each
# half has its gate centroid on the pair's centre along both axes.
PAIR = ("ABBA", "BAAB")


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


finish((ota, out), bool(globals().get("png")))
