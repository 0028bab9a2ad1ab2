# Draws sadmpd_ota and sadmpd_out from the SG13_dev PCells: klayout -zz -r layout/core.py [-rd png=1]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet, cover, dummy, finish, mos, ring, row, strap, tie, trunk  # noqa: E402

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
    xm6c = [mos("n", 0.5, 5.0, 1, "n6", "o1", "vbncf", 1, flip) for flip in (False, True)]
    xm5c = [mos("n", 0.5, 5.0, 1, "n5", "p1", "vbncf", 1, flip) for flip in (False, True)]
    row(sheet, y_cascode, [xm6c[0], xm5c[0], xm5c[1], xm6c[1]],
        {"n6": 0.6, "p1": 1.8, "o1": 3.2, "n5": 4.4})
    edge = half + 2.5
    ring(sheet, "p", -edge, 0.0, edge, y_cascode + 5.0 + 2.5)

    # cascode gate filter below, its rppd string in a ptap ring joined to the NMOS ring
    length, head = 38.65, 0.28
    y_top = -2.2
    base = y_top - length - head
    y_bottom = base - head
    ring(sheet, "p", -edge, base - 2.0, edge, -0.5)
    for x in (-edge, edge - 1.0):
        sheet.box("Metal1", x + 0.08, -1.0, x + 0.92, 0.5)
    heads = [-9.0 + 2.0 * index for index in range(10)]
    for x in heads:
        sheet.place("rppd", {"w": "1u", "l": f"{length}u", "b": "0"}, x - 0.5, base)

    # string from vbnc at the first top head to vbncf at the last, heads merged on Metal1
    for index, (first, second) in enumerate(zip(heads, heads[1:])):
        y = y_bottom if index % 2 == 0 else y_top
        sheet.box("Metal1", first - 0.48, y - 0.15, second + 0.48, y + 0.15)
    sheet.via("Metal1", "Metal2", heads[0], y_top)
    sheet.box("Metal2", heads[0] - 0.5, y_top - 0.5, heads[0] + 0.5, y_top + 0.5)
    sheet.label("Metal2", "vbnc", heads[0], y_top)
    x_vbncf = heads[-1] + 1.0
    sheet.via("Metal1", "Metal2", heads[-1], y_top)
    sheet.segment("vbncf", y_top, heads[-1], x_vbncf)

    # Cf sits over the string and costs no area. Its avss plate only adds to the filter's
    # capacitance to ground.
    x_cap, y_cap = -18.25, base - 1.27
    sheet.place("cmim", {"w": "36.5u", "l": "36.5u"}, x_cap, y_cap)

    # bottom plate onto the ring's lower bar, top plate up to the vbncf trunk
    for x in (-14.0, 14.0):
        sheet.stack("Metal1", "Metal5", x, base - 1.5)
    sheet.box("TopMetal1", x_vbncf - 1.5, y_cap + 35.0, x_vbncf + 1.5, y_top + 1.0)
    sheet.via("Metal3", "TopMetal1", x_vbncf, y_top)
    sheet.box("Metal4", x_vbncf - 0.2, y_top - 0.2, x_vbncf + 0.2, y_top + 0.2)
    trunk(sheet, "vbncf", x_vbncf)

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
        if net not in ("cs", "n5", "n7", "n8"):
            sheet.label("Metal3", net, side * (column + slot), (low + high) / 2)
    y, x0, x1 = sheet.segments["vbp"][0]
    strap(sheet, "vbp")
    sheet.label("Metal2", "vbp", (x0 + x1) / 2, y)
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

    # Miller capacitor, comp on the top plate, oa on the bottom plate
    x_cap, y_cap = 2.0, y_well + 22.0
    sheet.place("cmim", {"w": "60u", "l": "60u"}, x_cap, y_cap)

    # oa: bottom plate down below the capacitor, over to the trunk
    sheet.box("Metal5", x_cap + 54.0, y_cap - 3.5, x_cap + 58.0, y_cap + 1.0)
    sheet.stack("Metal2", "Metal5", x_cap + 56.0, y_cap - 2.5)
    sheet.segment("oa", y_cap - 2.5, x_cap + 56.0, x_cap + 56.0)

    # comp: top plate out to the left, down to a Metal2 pin
    sheet.box("TopMetal1", x_cap - 6.0, y_cap + 28.0, x_cap + 1.0, y_cap + 32.0)
    sheet.stack("Metal2", "TopMetal1", x_cap - 5.0, y_cap + 30.0)
    sheet.box("Metal2", x_cap - 5.5, y_cap + 29.5, x_cap - 4.5, y_cap + 30.5)
    sheet.label("Metal2", "comp", x_cap - 5.0, y_cap + 30.0)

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
