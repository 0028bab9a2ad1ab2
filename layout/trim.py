# Draws sadmpd_trim from the SG13_dev PCells: klayout -zz -r layout/trim.py [-rd png=1]
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import GATE_Y, LAYERS, Sheet, cover, finish, gate_bar, gate_height, microns, ring, strap, tie, trunk  # noqa: E402

# Unit array, top row first: bit number, or D for a dummy. Every bit is point-symmetric
# about the centre, so its gate centroid sits there, and the ring of dummies goes round it.
ARRAY = ("43434",
         "34243",
         "4D4D4",
         "21012",
         "4D4D4",
         "34243",
         "43434")
SEGMENTS = 8
SEGMENT_WIDTH = 1.5
SEGMENT_LENGTH = 1.0
CASCODES = {0: (1.0, 1), 1: (2.0, 1), 2: (4.0, 1), 3: (4.0, 2), 4: (4.0, 4)}
CASCODE_LENGTH = 2.0

COLUMN_PITCH = 12.34
ROW_PITCH = 5.8
TRACK_PITCH = 0.6
# the first channel track keeps clear of the strips' contacts
TRACK_OFFSET = 0.7
# LU.a: the array is taller than 40 um, so its rows get an ntap bar each below their tracks
TAP_DEPTH = 3.5


def device(sheet, points, kind, l, finger, ng, x, y, nets, gate, side=1, tracks=None, taps=None, dummy=False):
    """One PCell with its gate bar above (side 1) or below (-1) the active area. Each strip whose
    net has a track runs in Metal1 to it, on the side away from the gate, and gets a via there,
    whose place points collects by (net, track height). A strip whose net is in taps runs in
    Metal1 onto a tap bar at that height instead."""
    name = "pmosHV" if kind == "p" else "nmosHV"
    sheet.place(name, {"w": microns(finger * ng), "l": microns(l), "ng": str(ng)}, x, y)
    pitch = l + 0.38
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    far = y if side > 0 else y + finger

    fingers = gate_bar(sheet, x, y, l, finger, ng, side, dummy)
    if not dummy:
        points.setdefault((gate, gate_height(y, finger, side)), []).append((fingers[0] + fingers[1]) / 2)

    # strips to their tracks
    for strip, net in zip(strips, nets):
        if tracks and net in tracks:
            height = tracks[net]
            sheet.box("Metal1", strip - 0.08, min(far, height), strip + 0.08, max(far, height))
            sheet.via("Metal1", "Metal2", strip, height)
            points.setdefault((net, height), []).append(strip)
        elif taps and net in taps:
            sheet.box("Metal1", strip - 0.08, min(far, taps[net]), strip + 0.08, max(far, taps[net]))


def open_ring(sheet, x0, y0, x1, y1):
    """An ntap ring without its bottom bar, standing on the top bar of the ring below."""
    sheet.place("ntap1", {"w": microns(x1 - x0), "l": "1u"}, x0, y1 - 1)
    sheet.place("ntap1", {"w": "1u", "l": microns(y1 - y0 - 1)}, x0, y0)
    sheet.place("ntap1", {"w": "1u", "l": microns(y1 - y0 - 1)}, x1 - 1, y0)
    frame = db.Region(db.DBox(x0 + 0.08, y0 - 0.5, x1 - 0.08, y1 - 0.08).to_itype(0.001))
    frame -= db.Region(db.DBox(x0 + 0.92, y0 - 0.5, x1 - 0.92, y1 - 0.92).to_itype(0.001))
    sheet.top.shapes(sheet.layout.layer(LAYERS["Metal1"], 0)).insert(frame)
    sheet.box("NWell", x0 - 0.62, y0 - 1.0, x1 + 0.62, y1 + 0.62)


def series(source, drain, ng):
    # a stack: only its end strips connect, the inner ones stay the column's own nodes
    return [source] + [None] * (ng - 1) + [drain]


def alternate(source, drain, ng):
    return [source if i % 2 == 0 else drain for i in range(ng + 1)]


def commit(sheet, points, reach=None):
    """Turns each (net, height) group of via places into one Metal2 segment, stretched to the
    span in reach[net] where given."""
    for (net, height), places in points.items():
        low, high = min(places), max(places)
        if reach and net in reach:
            low, high = min(low, reach[net][0]), max(high, reach[net][1])
        sheet.segment(net, height, low, high)
    points.clear()


# sadmpd_trim

def trim():
    sheet = Sheet("sadmpd_trim")
    points = {}

    # unit array with its ring of dummies, centred on the origin, an ntap bar under each row
    grid = ["D" * (len(ARRAY[0]) + 2)] + [f"D{line}D" for line in ARRAY] + ["D" * (len(ARRAY[0]) + 2)]
    rows, columns = len(grid), len(grid[0])
    unit_width = SEGMENTS * (SEGMENT_LENGTH + 0.38) + 0.3
    left_edge = -(columns - 1) / 2 * COLUMN_PITCH - unit_width / 2
    inner_left = -(columns - 3) / 2 * COLUMN_PITCH - unit_width / 2
    trunk_x = -left_edge + 1.5
    bars = []
    for row_index, line in enumerate(grid):
        row = (rows - 1) / 2 - row_index
        y = row * ROW_PITCH - SEGMENT_WIDTH / 2
        bars.append(y - TAP_DEPTH)
        bits = sorted({int(key) for key in line if key != "D"}, reverse=True)
        tracks = {f"a{bit}": y - TRACK_OFFSET - slot * TRACK_PITCH for slot, bit in enumerate(bits)}
        taps = {"avdd": y - TAP_DEPTH + 0.5}
        for column, key in enumerate(line):
            x = (column - (columns - 1) / 2) * COLUMN_PITCH - unit_width / 2
            if key == "D":
                device(sheet, points, "p", SEGMENT_LENGTH, SEGMENT_WIDTH, SEGMENTS, x, y,
                       series("avdd", "avdd", SEGMENTS), "avdd", taps=taps, dummy=True)
            else:
                device(sheet, points, "p", SEGMENT_LENGTH, SEGMENT_WIDTH, SEGMENTS, x, y,
                       series("avdd", f"a{key}", SEGMENTS), "vbp", tracks=tracks, taps=taps)

    # Every drain track starts at the array's inner left edge, so a bit's wire in each
    # channel is as long as every other bit's there.
    commit(sheet, points, {f"a{bit}": (inner_left, inner_left) for bit in CASCODES})

    # avdd well and ntap ring round the array
    well = (left_edge - 4.0, min(bars), trunk_x + len(CASCODES) * 0.8 + 1.5, max(bars) + ROW_PITCH + 1.0)
    ring(sheet, "n", *well)
    for bar in bars:
        if bar > well[1]:
            sheet.place("ntap1", {"w": microns(well[2] - well[0] - 2.0), "l": "1u"}, well[0] + 1.0, bar)
            sheet.box("Metal1", well[0] + 0.5, bar + 0.08, well[2] - 0.5, bar + 0.92)

    # cascodes above the array, steering NMOS beside them
    # One channel above both rows carries d0 to d4 across, a0 to a4 over the cascodes and the
    # steering's own nets over the NMOS. The steering sits 2.2 um higher than the cascodes, so
    # that its ptap ring keeps 0.62 um off the array's well (NW.f1).
    y_cascode = well[3] + 1.2
    y_steering = y_cascode + 2.2
    channel = max(y_cascode + max(finger for finger, _ in CASCODES.values()), y_steering + 2.0) + TRACK_OFFSET
    drains = {f"d{bit}": channel + bit * TRACK_PITCH for bit in CASCODES}
    upper = channel + len(CASCODES) * TRACK_PITCH
    sources = {**drains, **{f"a{bit}": upper + bit * TRACK_PITCH for bit in CASCODES}}
    steering = {**drains, **{net: upper + slot * TRACK_PITCH for slot, net in enumerate(("s", "iup", "idn", "avss"))}}
    channel_top = upper + (len(CASCODES) - 1) * TRACK_PITCH
    widths = [ng * (CASCODE_LENGTH + 0.38) + 0.3 for _, ng in CASCODES.values()]
    x = trunk_x - 2.0 - sum(widths) - 3.0 * (len(widths) - 1)
    cascodes = (x - 3.0, well[3], well[2], channel_top + 1.5)
    for bit, (finger, ng) in CASCODES.items():
        device(sheet, points, "p", CASCODE_LENGTH, finger, ng, x, y_cascode,
               alternate(f"a{bit}", f"d{bit}", ng), "vbpc", side=-1, tracks=sources)
        x += ng * (CASCODE_LENGTH + 0.38) + 0.3 + 3.0
    open_ring(sheet, *cascodes)

    # steering, each gate on a Metal2 stub to its right
    x = well[0] + 2.5
    gates = []
    for bit in CASCODES:
        for nets, gate in ((["avss", f"d{bit}"], f"mag{bit}_hb"), ([f"d{bit}", "s"], f"mag{bit}_h")):
            device(sheet, points, "n", 0.5, 1.0, 1, x, y_steering, nets, gate, side=-1, tracks=steering)
            gates.append((gate, x + 0.59))
            x += 2.2
    for drain, gate in (("iup", "sgn_hb"), ("idn", "sgn_h")):
        device(sheet, points, "n", 0.5, 2.0, 1, x, y_steering, ["s", drain], gate, side=-1, tracks=steering)
        gates.append((gate, x + 0.59))
        x += 2.2
    nmos = (well[0], y_steering - GATE_Y - 1.6, x + 1.3, cascodes[3])
    ring(sheet, "p", *nmos)
    height = y_steering - GATE_Y
    for net, place in gates:
        points.pop((net, height))
        sheet.box("Metal2", place - 0.15, height - 0.15, place + 1.05, height + 0.15)
        sheet.label("Metal2", net, place + 0.6, height)

    # trunks, supplies and labels
    commit(sheet, points, {"iup": (nmos[0], nmos[0]), "idn": (nmos[0], nmos[0])})
    # a0 to a4 carry labels although they are no ports, because the centroid test tells
    # the bits apart by the drains of their stacks
    for bit in CASCODES:
        low, high = trunk(sheet, f"a{bit}", trunk_x + bit * 0.8)
        sheet.label("Metal3", f"a{bit}", trunk_x + bit * 0.8, (low + high) / 2)
    low, high = trunk(sheet, "vbp", left_edge - 1.5)
    sheet.label("Metal3", "vbp", left_edge - 1.5, (low + high) / 2)
    tie(sheet, "avss", nmos[0] + 0.5)
    for net in ("vbpc", "iup", "idn"):
        y, x0, x1 = sheet.segments[net][0]
        sheet.label("Metal2", net, (x0 + x1) / 2, y)
    for net in [f"d{bit}" for bit in CASCODES] + ["vbpc", "s", "iup", "idn"]:
        strap(sheet, net)
    sheet.label("Metal1", "avdd", 0.0, well[1] + 0.5)
    sheet.label("Metal1", "avss", (nmos[0] + nmos[2]) / 2, nmos[3] - 0.5)
    assert not sheet.segments, sheet.segments
    cover(sheet)
    return sheet


finish((trim,), bool(globals().get("png")))
