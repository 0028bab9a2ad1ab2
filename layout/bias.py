# Draws sadmpd_bias from the SG13_dev PCells: klayout -zz -r layout/bias.py [-rd png=1]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet, cover, dummy, finish, mos, ring, row, tie, trunk  # noqa: E402

WIDTH = 34.0
LEFT = 2.5


def lift(sheet, y, units, tracks, x, gap=1.0):
    """Metal1 stubs from the strips of units shorter than their tracks up to those tracks, for a
    row placed by row() at x. Such units keep their gates below."""
    for unit in units:
        for index, net in enumerate(unit.nets):
            if tracks.get(net, 0.0) > unit.finger - 0.1:
                assert unit.side < 0
                strip = x + 0.15 + index * unit.pitch
                sheet.box("Metal1", strip - 0.08, y + unit.finger - 0.2, strip + 0.08, y + tracks[net] + 0.15)
        x += unit.width + gap


def bias():
    sheet = Sheet("sadmpd_bias")

    # NMOS mirror: xmr interdigitated with xmn1 and xmn2 in 2 um fingers, dummies at the ends
    def copy(drain, flip=False):
        return mos("n", 2.0, 2.0, 1, "avss", drain, "vbn", 1, flip)

    end = dummy("n", 2.0, 2.0, "avss")
    y_mirror = 2.5
    width = row(sheet, y_mirror, [end, copy("n1"), copy("vbn"), copy("n2"), copy("vbn", True), copy("n1", True), end,
                                  mos("n", 0.5, 1.0, 1, "avss", "vbn", "en_hb", -1)],
                {"vbn": 0.25, "avss": 0.77, "n1": 1.29, "n2": 1.81}, x=LEFT)
    row(sheet, y_mirror, [mos("n", 0.5, 1.0, 1, "avss", "vbnc", "en_hb", -1, True)], {"vbnc": 0.25, "avss": 0.77},
        x=LEFT + width + 1.5)

    # NMOS cascodes and the vbnc diode, gates below so the tall units keep four tracks
    y_cascode = y_mirror + 2.0 + 2.5
    row(sheet, y_cascode, [mos("n", 2.0, 4.0, 1, "n1", "vbp", "ibias", -1),
                           mos("n", 2.0, 4.0, 1, "vbn", "ibias", "ibias", -1),
                           mos("n", 2.0, 2.0, 1, "n2", "vbpc", "ibias", -1),
                           mos("n", 10.0, 1.2, 1, "avss", "vbnc", "vbnc", -1)],
        {"avss": 0.25, "vbnc": 0.77, "n2": 1.29, "vbpc": 1.81, "n1": 2.33, "vbp": 2.85, "vbn": 3.37, "ibias": 3.89},
        x=LEFT)
    y_ring = y_cascode + 4.0 + 2.5
    ring(sheet, "p", 0.0, 0.0, WIDTH, y_ring)

    # PMOS in one row: the cascode between dummies, the vbpc diode and the switches, then the
    # mirror with xmp3 between the halves of xmpb; the short units' gates sit below
    y_well = y_ring + 3.0
    y_row = y_well + 2.5
    finger = 8.0
    diode = mos("p", 1.0, finger, 1, "avdd", "pc1", "vbp", 1)
    units = [dummy("p", 0.5, finger, "avdd"), mos("p", 0.5, finger, 2, "pc1", "vbp", "vbpc", 1),
             dummy("p", 0.5, finger, "avdd"), mos("p", 1.4, 2.0, 1, "avdd", "vbpc", "vbpc", -1),
             mos("p", 0.5, 1.0, 1, "avdd", "vbpc", "en_h", -1), mos("p", 0.5, 1.0, 1, "avdd", "vbp", "en_h", -1),
             dummy("p", 1.0, finger, "avdd"), diode, mos("p", 1.0, finger, 1, "avdd", "vbnc", "vbp", 1), diode,
             dummy("p", 1.0, finger, "avdd"), mos("p", 0.5, 1.0, 1, "avdd", "pc1", "en_h", -1)]
    tracks = {"avdd": 0.25, "vbpc": 0.8, "pc1": 1.6, "vbp": 3.0, "vbnc": 4.5}
    row(sheet, y_row, units, tracks, x=LEFT)
    lift(sheet, y_row, units, tracks, LEFT)
    y_top = y_row + finger + 2.5
    ring(sheet, "n", 0.0, y_well, WIDTH, y_top)

    # supplies onto their rings, then trunks outside the rings
    tie(sheet, "avss", 0.5)
    tie(sheet, "avdd", 0.5)
    for net, side, slot in (("ibias", -1, 0), ("vbn", -1, 1), ("n1", -1, 2), ("vbpc", -1, 3), ("pc1", -1, 4),
                            ("n2", 1, 0), ("vbnc", 1, 1), ("en_hb", 1, 2), ("vbp", 1, 3), ("en_h", 1, 4)):
        x = -1.5 - slot if side < 0 else WIDTH + 1.5 + slot
        low, high = trunk(sheet, net, x)
        # a trunk on one track is a lone via pad, below the Metal3 minimum area
        if high - low < 1.0:
            sheet.box("Metal3", x - 0.15, low - 0.5, x + 0.15, high + 0.5)
        if net not in ("n1", "n2", "pc1"):
            sheet.label("Metal3", net, x, (low + high) / 2)
    sheet.label("Metal1", "avss", WIDTH / 2, 0.5)
    sheet.label("Metal1", "avdd", WIDTH / 2, y_top - 0.5)
    assert not sheet.segments, sheet.segments
    cover(sheet)
    return sheet


finish((bias,), bool(globals().get("png")))
