# Draws sadmpd_fb from the SG13_dev PCells: klayout -zz -r layout/fb.py [-rd png=1]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import TRACK, Sheet, cover, finish, mos, ring, row, tie, trunk  # noqa: E402

# resistor row, left to right: a dummy, Rf1 and Rf0 segments, a dummy. Rf0 sits at places 4
# and 17 of the 22, symmetric about the centre and close to the spread at which both networks
# see the same mean square distance from it, so a linear or a bowed sheet gradient moves both alike.
ORDER = "D1111011111111111101111D"
PITCH = 2.0
UNIT = {"w": "1u", "l": "38.65u", "b": "0"}
LENGTH = 38.65
HEAD = 0.28


def pair(sheet, bottom, top, x, y):
    """Two vias side by side, 0.7 um wide."""
    sheet.place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 1}, x, y)


def stub(sheet, x, y0, heights):
    """A Metal1 riser 0.7 um wide from a resistor head, with a pair of vias onto each Metal2 track."""
    sheet.box("Metal1", x - 0.35, y0, x + 0.35, min(heights) - 0.105)
    for y in heights:
        pair(sheet, "Metal1", "Metal2", x, y)


def join(sheet, x0, x1, y):
    """Metal1 across two neighbouring heads, which merges their pads."""
    sheet.box("Metal1", x0 - 0.48, y - 0.15, x1 + 0.48, y + 0.15)


def hop(sheet, x0, x1, y):
    """Metal2 over the head between two heads of one string."""
    sheet.via("Metal1", "Metal2", x0, y)
    sheet.via("Metal1", "Metal2", x1, y)
    sheet.box("Metal2", x0, y - TRACK / 2, x1, y + TRACK / 2)


def landing(sheet, x, y):
    """A TopMetal1 strap down onto a Metal3 trunk."""
    sheet.via("Metal3", "TopMetal1", x, y)
    sheet.box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def fb():
    sheet = Sheet("sadmpd_fb")

    # capacitors, top plates on f0 and f1, bottom plates joined on pd
    sheet.place("cmim", {"w": "57u", "l": "57u"}, 0.0, 0.0)
    x_cf1 = 62.0
    sheet.place("cmim", {"w": "31.6u", "l": "31.6u"}, x_cf1, 0.0)
    sheet.box("Metal5", 57.0, 2.0, x_cf1, 6.0)

    # resistor row in its ptap ring
    x_ring = 99.0
    right = x_ring + 52.0
    base = 5.6
    bottom, top = base - HEAD, base + LENGTH + HEAD
    ring(sheet, "p", x_ring, 0.0, right, 48.5)
    heads = []
    for place in range(len(ORDER)):
        x = x_ring + 2.5 + place * PITCH
        sheet.place("rppd", UNIT, x, base)
        heads.append(x + 0.5)

    # dummies onto the ring at both heads
    for x, edge in ((heads[0], x_ring + 0.5), (heads[-1], right - 0.5)):
        for y in (bottom, top):
            sheet.box("Metal1", min(x, edge) - 0.48, y - 0.15, max(x, edge) + 0.48, y + 0.15)

    # Rf1 as a serpentine from pd (place 0, bottom) to f1 (place 21, bottom), hopping the
    # Rf0 segments on Metal2
    places = heads[1:-1]
    rf1 = [index for index, kind in enumerate(ORDER[1:-1]) if kind == "1"]
    for step, (first, second) in enumerate(zip(rf1, rf1[1:])):
        y = top if step % 2 == 0 else bottom
        if second - first == 1:
            join(sheet, places[first], places[second], y)
        else:
            hop(sheet, places[first], places[second], y)

    # Rf0, pd at place 4 and f0 at place 17, linked over the top on a wide track
    y_link = top + 1.3
    stub(sheet, places[4], top, [y_link])
    stub(sheet, places[17], top, [y_link])
    sheet.box("Metal2", places[4], y_link - 0.5, places[17], y_link + 0.5)

    # pd from both strings to the capacitors' bottom plates. The port sits at Rf0's head,
    # which takes the wire's drop out of the low range.
    y_pd = 4.0
    stub(sheet, places[0], bottom, [y_pd])
    stub(sheet, places[4], bottom, [y_pd])
    x_pd = x_ring - 2.5
    sheet.box("Metal2", x_pd, y_pd - 0.5, places[4] + 0.35, y_pd + 0.5)
    sheet.stack("Metal2", "Metal5", x_pd, y_pd)
    sheet.box("Metal5", x_cf1 + 31.0, y_pd - 1.0, x_pd + 0.5, y_pd + 1.0)
    sheet.label("Metal2", "pd", places[4], y_pd)

    # Force and sense leave each network's head on tracks of their own, so that no switch
    # current flows between out and the network.
    tracks = {"f0": 4.2, "s0": 3.4, "f1": 2.6, "s1": 1.8}
    ends = {"f0": places[17], "f1": places[21]}
    stub(sheet, ends["f0"], bottom, [tracks["f0"], tracks["s0"]])
    stub(sheet, ends["f1"], bottom, [tracks["f1"], tracks["s1"]])
    for net, y in tracks.items():
        sheet.segment(net, y, ends["f" + net[1]], right)

    # avss between the resistor ring and the switches' ptap ring
    x_switch = right + 8.0
    sheet.box("Metal1", right - 0.5, 8.0, x_switch + 0.5, 9.0)

    # NMOS halves of all four gates, gain_h gates above and gain_hb below
    x_row = x_switch + 3.0
    row(sheet, 3.5, [mos("n", 0.45, 10.0, 2, "oa", "f0", "gain_hb", -1),
                     mos("n", 0.45, 10.0, 2, "oa", "f1", "gain_h", 1),
                     mos("n", 0.45, 4.0, 1, "out", "s0", "gain_hb", -1),
                     mos("n", 0.45, 4.0, 1, "out", "s1", "gain_h", 1)],
        {"oa": 0.35, "out": 0.95, "f0": 1.55, "f1": 2.15, "s0": 2.75, "s1": 3.35}, x=x_row)
    width = 18.0
    ring(sheet, "p", x_switch, 0.0, x_switch + width, 17.0)

    # PMOS force switches in a well on oa, sense switches in a well on out
    wells = (("oa", "f", 20.0, 6, 60.0), ("out", "s", 40.5, 1, 10.0))
    spans = {}
    for net, kind, y_well, fingers, total in wells:
        units = [mos("p", 0.45, total / fingers, fingers, net, kind + "0", "gain_h", 1),
                 mos("p", 0.45, total / fingers, fingers, net, kind + "1", "gain_hb", -1)]
        spans[net] = row(sheet, y_well + 3.5, units, {net: 2.0, kind + "0": 5.0, kind + "1": 8.0}, x=x_row)
        ring(sheet, "n", x_switch, y_well, x_switch + width, y_well + 17.0)
        sheet.via("Metal1", "Metal2", x_switch + width - 0.5, y_well + 5.5)

    # switch nets onto trunks: network nodes towards the row, the rest on the far side
    x_f0, x_f1 = right + 2.0, right + 4.0
    y_f0, y_f1 = 51.5, 21.5
    joints = {net: [y for y, x0, x1 in sheet.segments[net]] for net in ("f0", "f1")}
    reach = {net: trunk(sheet, net, x)
             for net, x in (("f0", x_f0), ("s0", x_f0 + 1.0), ("f1", x_f1), ("s1", x_f1 + 1.0))}
    x_out = x_switch + width + 2.5

    # The force path is part of the switch's resistance, so it is drawn wide, with a second
    # via at each joint on the side its track comes from.
    for net, x in (("f0", x_f0), ("f1", x_f1)):
        low, high = reach[net]
        sheet.box("Metal3", x - 0.55, low - 0.15, x + 0.55, high + 0.15)
        for y in joints[net]:
            sheet.via("Metal2", "Metal3", x - 0.45 if y == tracks[net] else x + 0.45, y)
        sheet.box("Metal2", ends[net], tracks[net] - 0.3, x, tracks[net] + 0.3)
    sheet.box("Metal3", x_f0 - 0.55, reach["f0"][1], x_f0 + 0.55, y_f0 + 0.2)
    y_force = 20.0 + 3.5
    sheet.box("Metal2", x_row, y_force + 1.6, x_out, y_force + 2.4)
    for y, x in ((y_force + 5.0, x_f0), (y_force + 8.0, x_f1)):
        sheet.box("Metal2", x, y - 0.4, x_row + spans["oa"], y + 0.4)
    for slot, net in enumerate(("oa", "out", "gain_h", "gain_hb")):
        low, high = trunk(sheet, net, x_out + slot)
        sheet.label("Metal3", net, x_out + slot, (low + high) / 2)

    # capacitor top plates over to their trunks on TopMetal1, Cf0's above Cf1
    sheet.box("TopMetal1", 50.0, y_f0 - 1.5, x_f0 + 0.8, y_f0 + 1.5)
    landing(sheet, x_f0, y_f0)
    sheet.box("TopMetal1", x_cf1 + 28.0, y_f1 - 1.5, x_f1 + 0.8, y_f1 + 1.5)
    landing(sheet, x_f1, y_f1)

    # input clamp above Cf1: the NMOS in a ptap ring strapped to the resistor ring's, the PMOS
    # in an avdd well
    y_clamp = 33.0
    x_nmos = 81.0
    row(sheet, y_clamp + 3.0, [mos("n", 0.45, 10.0, 6, "pd", "clamp", "ref", 1)], {"pd": 2.0, "clamp": 6.0},
        x=x_nmos + 3.0)
    ring(sheet, "p", x_nmos, y_clamp, x_ring - 3.5, y_clamp + 16.0)
    sheet.box("Metal1", x_ring - 4.0, y_clamp + 7.0, x_ring + 0.5, y_clamp + 8.0)
    x_pmos = 71.0
    row(sheet, y_clamp + 7.0, [mos("p", 0.45, 4.0, 1, "avdd", "clamp", "en_hb", 1)], {"avdd": 1.0, "clamp": 3.0},
        x=x_pmos + 2.5)
    ring(sheet, "n", x_pmos, y_clamp + 4.0, x_nmos - 3.0, y_clamp + 16.0)
    tie(sheet, "avdd", x_pmos + 0.5)

    # pd down to the capacitor plates' stack, the other clamp nets on pins
    low, high = trunk(sheet, "pd", x_pd)
    sheet.box("Metal3", x_pd - TRACK / 2, y_pd - 0.2, x_pd + TRACK / 2, low)
    for net, x in (("en_hb", x_pmos - 2.0), ("clamp", x_nmos - 1.5), ("ref", x_nmos - 0.7)):
        low, high = trunk(sheet, net, x)
        sheet.box("Metal3", x - TRACK / 2, low - 1.0, x + TRACK / 2, high + 1.0)
        sheet.label("Metal3", net, x, (low + high) / 2)

    # supplies
    sheet.label("Metal1", "avss", x_switch + width / 2, 0.5)
    sheet.label("Metal1", "avdd", x_pmos + 4.0, y_clamp + 15.5)
    assert not sheet.segments, sheet.segments
    cover(sheet)
    return sheet


finish((fb,), bool(globals().get("png")))
