# Draws sadmpd_lvl from the SG13_dev PCells: klayout -zz -r layout/lvl.py [-rd png=1]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import TRACK, Sheet, cover, finish, mos, ring, row, tie, trunk  # noqa: E402

# bits west to east, the detector's replica in the middle: name, input, outputs
BITS = (("en", "en", "en_h", "en_hb"), ("gain", "gain", "gain_h", "gain_hb"), ("s5", "trim5", "sgn_h", "sgn_hb"),
        ("s4", "trim4", "mag4_h", "mag4_hb"), ("replica", None, None, None), ("s3", "trim3", "mag3_h", "mag3_hb"),
        ("s2", "trim2", "mag2_h", "mag2_hb"), ("s1", "trim1", "mag1_h", "mag1_hb"), ("s0", "trim0", "mag0_h", "mag0_hb"))
REPLICA = [bit[0] for bit in BITS].index("replica")
PITCH = 16.5
LEFT = 2.5

# rows, bottom up: dvdd inputs, dvdd-side pull-downs, avdd-side NMOS, avdd-side PMOS
Y_INPUT = 2.4
Y_RECEIVER = 10.5
Y_NMOS = 12.8
Y_PMOS = 24.4

# track heights above each row, by role; tracks above a short unit are reached by stubs
INPUT = {"dvdd": 0.25, "ab": 0.77}
RECEIVER = {"avss_in": 0.25, "ab": 0.77}
NMOS = {"avss": 0.3, "x": 0.85, "xb": 1.4, "g": 1.95, "gm": 2.5, "y": 3.05, "yb": 3.6,
        "ok": 0.85, "okb": 1.4, "okl": 1.95, "dvdd": 2.5}
PMOS = {"avdd": 0.25, "x": 0.8, "xb": 1.35, "g": 1.9, "y": 2.45, "yb": 3.0,
        "okb": 0.8, "okl": 1.35, "on1": 1.9, "ok": 2.45}
BUS = {"ok": Y_NMOS + 4.3, "okb": Y_NMOS + 4.85, "rxb": Y_NMOS + 5.4}


def place(sheet, y, unit, x, plan):
    """One unit at x on its row's tracks. A strip whose track lies beyond the Activ gets a
    Metal1 stub on the side away from the gate."""
    tracks = {net: plan[net.split(":")[-1]] for net in unit.nets}
    row(sheet, y, [unit], tracks, x=x)
    for index, net in enumerate(unit.nets):
        strip = x + 0.15 + index * unit.pitch
        height = tracks[net]
        if height > unit.finger - 0.1:
            assert unit.side < 0
            sheet.box("Metal1", strip - 0.08, y + unit.finger - 0.2, strip + 0.08, y + height + 0.15)
        elif height < 0.1:
            assert unit.side > 0
            sheet.box("Metal1", strip - 0.08, y + height - 0.15, strip + 0.08, y + 0.2)

    # a short gate's Metal2 piece is below the minimum area on its own
    if unit.l < 1.0:
        middle = x + 0.34 + unit.l / 2
        height = y + unit.finger + 0.39 if unit.side > 0 else y - 0.39
        sheet.box("Metal2", middle - 0.3, height - TRACK / 2, middle + 0.3, height + TRACK / 2)


def bridge(sheet, net):
    """Joins the Metal2 pieces of a net that lie on one track."""
    pieces = sheet.segments.pop(net)
    y = pieces[0][0]
    assert all(piece[0] == y for piece in pieces)
    sheet.box("Metal2", min(piece[1] for piece in pieces), y - TRACK / 2, max(piece[2] for piece in pieces),
              y + TRACK / 2)


def column(sheet, x, name, port, high, low):
    """One level-shifter bit, or the replica, with x at its west edge."""
    def n(role):
        return f"{name}:{role}"

    replica = port is None
    a = n("a")

    # pin receiver on dvdd and its pull-down on the input strap
    place(sheet, Y_INPUT, mos("p", 0.45, 1.0, 1, "dvdd", n("ab"), a, 1), x + 1.5, INPUT)
    place(sheet, Y_RECEIVER, mos("n", 0.45, 1.0, 1, "avss_in", n("ab"), a, -1), x + 1.5, RECEIVER)

    # latch: the replica has the reset in the place of the set device, and a 1 um pull-down
    if replica:
        place(sheet, Y_NMOS, mos("n", 0.45, 1.0, 1, "avss", n("x"), n("okb"), -1), x + 1.5, NMOS)
        place(sheet, Y_NMOS, mos("n", 0.45, 1.0, 1, "avss", n("xb"), n("ab"), -1), x + 4.0, NMOS)
    else:
        place(sheet, Y_NMOS, mos("n", 0.45, 4.0, 1, "avss", n("x"), a, -1), x + 1.5, NMOS)
        place(sheet, Y_NMOS, mos("n", 0.45, 4.0, 1, "avss", n("xb"), n("ab"), -1), x + 4.0, NMOS)
    place(sheet, Y_PMOS, mos("p", 2.0, 0.5, 1, "avdd", n("xb"), n("x"), -1), x, PMOS)
    place(sheet, Y_PMOS, mos("p", 2.0, 0.5, 1, "avdd", n("x"), n("xb"), -1), x + 3.68, PMOS)

    # output gate: each PMOS above the NMOS that shares its gate
    if not replica:
        for offset, pmos, nmos in ((7.36, ("p", 0.45, 1.0, 1, "avdd", n("g"), n("xb"), -1),
                                    ("n", 0.45, 1.0, 1, n("gm"), n("g"), n("xb"), -1)),
                                   (9.49, ("p", 0.45, 1.0, 1, "avdd", n("g"), n("ok"), -1),
                                    ("n", 0.45, 1.0, 1, "avss", n("gm"), n("ok"), -1)),
                                   (11.62, ("p", 0.45, 2.0, 1, "avdd", n("y"), n("g"), -1),
                                    ("n", 0.45, 1.0, 1, "avss", n("y"), n("g"), -1)),
                                   (13.75, ("p", 0.45, 2.0, 1, "avdd", n("yb"), n("y"), -1),
                                    ("n", 0.45, 1.0, 1, "avss", n("yb"), n("y"), -1))):
            place(sheet, Y_PMOS, mos(*pmos), x + offset, PMOS)
            place(sheet, Y_NMOS, mos(*nmos), x + offset, NMOS)

    # the replica's input sits on the input strap; its reset and latch side go to the detector
    if replica:
        sheet.segment(a, Y_RECEIVER + RECEIVER["avss_in"], x + 2.065, x + 2.065)
        sheet.segment(n("okb"), BUS["okb"], x + 2.065, x + 2.065)
        sheet.segment(n("xb"), BUS["rxb"], x + 7.925, x + 7.925)
        nets = (("x", 1.34), ("a", 2.065), ("okb", 2.065), ("ab", 4.565), ("xb", 7.925))
    else:
        sheet.segment(n("ok"), BUS["ok"], x + 10.055, x + 10.055)
        bridge(sheet, n("gm"))
        nets = (("x", 1.34), ("a", 2.065), ("ab", 4.565), ("xb", 7.925), ("ok", 10.055), ("g", 12.185),
                ("y", 14.315), ("yb", 15.4))
    for role, offset in nets:
        bottom, top = trunk(sheet, n(role), x + offset)
        # a trunk on one track is a lone via pad, below the Metal3 minimum area
        if top - bottom < 1.0:
            sheet.box("Metal3", x + offset - 0.15, bottom - 0.5, x + offset + 0.15, top + 0.5)
        if not replica and role in ("a", "y", "yb"):
            sheet.label("Metal3", {"a": port, "y": high, "yb": low}[role], x + offset, (bottom + top) / 2)


def lvl():
    sheet = Sheet("sadmpd_lvl")

    # bits and replica in one row
    for index, (name, port, high, low) in enumerate(BITS):
        column(sheet, LEFT + index * PITCH, name, port, high, low)
    x_bits = LEFT + len(BITS) * PITCH
    ring(sheet, "n", 0.0, 0.0, x_bits, Y_INPUT + 3.6)

    # detector latch and the ok gate beside the row
    x = x_bits + 0.5
    place(sheet, Y_PMOS, mos("p", 4.0, 0.3, 1, "avdd", "okb", "okl", -1), x, PMOS)
    place(sheet, Y_PMOS, mos("p", 8.0, 0.3, 1, "avdd", "okl", "okb", -1), x + 5.68, PMOS)
    place(sheet, Y_PMOS, mos("p", 0.45, 2.0, 1, "avdd", "on1", "okb", -1), x + 15.36, PMOS)
    place(sheet, Y_PMOS, mos("p", 0.45, 2.0, 1, "on1", "ok", "rxb", -1), x + 17.49, PMOS)
    place(sheet, Y_NMOS, mos("n", 0.45, 4.0, 1, "avss", "okb", "det:dvdd", -1), x + 2.5, NMOS)
    place(sheet, Y_NMOS, mos("n", 0.45, 1.0, 1, "avss", "ok", "okb", -1), x + 15.36, NMOS)
    place(sheet, Y_NMOS, mos("n", 0.45, 1.0, 1, "avss", "ok", "rxb", -1), x + 17.49, NMOS)
    place(sheet, Y_NMOS, mos("n", 0.45, 4.0, 1, "det:dvdd", "okl", "t1", -1), x + 19.62, NMOS)
    x_end = x + 22.25
    ring(sheet, "p", 0.0, Y_RECEIVER - 2.5, x_end, Y_NMOS + 7.2)
    ring(sheet, "n", 0.0, Y_PMOS - 2.4, x_end, Y_PMOS + 5.1)

    # avdd/3 divider: three wells stacked east of the detector, each on its own source
    x_well = x_end + 4.0
    x_unit = x_well + 2.5
    taps = {"t1": x_unit + 5.0, "t2": x_unit + 7.0}
    for index, (source, drain, y_ring) in enumerate((("t1", "avss", 8.0), ("t2", "t1", 16.8), ("avdd", "t2", 25.6))):
        y = y_ring + 2.7
        key = f"dv{index}"
        tracks = {"s": -0.6, "d": -1.2, drain: -1.2}
        if drain == "avss":
            place(sheet, y, mos("p", 40.0, 0.3, 1, f"{key}:s", f"{key}:d", f"{key}:g", 1), x_unit, tracks)
            tie(sheet, f"{key}:g", x_end - 0.5)
            tie(sheet, f"{key}:d", x_end - 0.5)
        else:
            place(sheet, y, mos("p", 40.0, 0.3, 1, f"{key}:s", drain, drain, 1), x_unit, tracks)
        ring(sheet, "n", x_well, y_ring, x_unit + 40.68 + 2.5, y_ring + 5.6)
        if source == "avdd":
            # the top well's source runs west onto the main avdd ring and takes its own ring on the way
            sheet.via("Metal1", "Metal2", x_well + 0.5, y - 0.6)
            tie(sheet, f"{key}:s", x_end - 0.5)
        else:
            tie(sheet, f"{key}:s", x_well + 0.5)
            sheet.segment(source, y - 0.6, taps[source], taps[source])

    # detector nets
    sheet.segment("ok", BUS["ok"], x + 19.0, x + 19.0)
    sheet.segment("okb", BUS["okb"], x + 15.925, x + 15.925)
    sheet.segment("rxb", BUS["rxb"], x + 18.055, x + 18.055)
    sheet.segment("det:dvdd", Y_INPUT + INPUT["dvdd"], x + 3.065, x + 3.065)
    sheet.segment("dvdd", Y_INPUT + INPUT["dvdd"], x + 3.065, x + 3.065)
    bridge(sheet, "on1")
    for net, position in (("okl", x + 2.34), ("det:dvdd", x + 3.065), ("okb", x + 15.925), ("rxb", x + 18.055),
                          ("ok", x + 19.0), ("t1", taps["t1"]), ("t2", taps["t2"])):
        trunk(sheet, net, position)

    # buses between the bits, the replica and the detector
    for net, y in BUS.items():
        ends = {"ok": (LEFT + 10.055, x + 19.0), "okb": (LEFT + REPLICA * PITCH + 2.065, x + 15.925),
                "rxb": (LEFT + REPLICA * PITCH + 7.925, x + 18.055)}[net]
        sheet.box("Metal2", ends[0], y - TRACK / 2, ends[1], y + TRACK / 2)

    # supplies; the input strap joins avss only at the west end of the ptap ring
    for net in ("avss", "avdd", "dvdd", "avss_in"):
        tie(sheet, net, 0.5)
    sheet.label("Metal2", "avss", LEFT, Y_RECEIVER + RECEIVER["avss_in"])
    sheet.label("Metal1", "avss", x_end / 2, Y_RECEIVER - 2.0)
    sheet.label("Metal1", "avdd", x_end / 2, Y_PMOS + 4.5)
    sheet.label("Metal1", "dvdd", x_bits / 2, 0.5)
    assert not sheet.segments, sheet.segments
    cover(sheet)
    return sheet


finish((lvl,), bool(globals().get("png")))
