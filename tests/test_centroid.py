"""Gate centroids of the drawn input pair, told apart by what their poly connects to."""
from pathlib import Path

import klayout.db as db
import pytest

from tests.cases.make_centroid_cases import write_pair

ROOT = Path(__file__).resolve().parent.parent
OTA = ROOT / "build" / "gds" / "sadmpd_ota.gds"

# layers from gate poly up to TopMetal1, in the order they connect
STACK = [(5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0)]
ACTIV = (1, 0)
LABEL = 25
# 10 nm, two database units of the kit's 5 nm grid
TOLERANCE_UM = 0.01


def connectivity(path):
    """The flattened layout with the stack from gate poly up, connected and labelled, ready for
    more layers before its netlist is extracted."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = [l2n.make_layer(layout.layer(*pair), f"layer{pair[0]}") for pair in STACK]
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(layers[-1])
    for index, (number, _) in enumerate(STACK):
        if number in (8, 10, 30, 50, 67, 126):
            texts = l2n.make_text_layer(layout.layer(number, LABEL), f"label{number}")
            l2n.connect(layers[index], texts)
    return layout, top, l2n, layers


def pair_gates(path, ports=("inp", "inn")):
    """{port: (gate area um2, centroid x um, centroid y um)} for the gates whose poly reaches the
    label of each port through contacts, vias and metal."""
    layout, top, l2n, layers = connectivity(path)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    activ = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
    found = {}
    for port in ports:
        net = circuit.net_by_name(port)
        assert net is not None, f"no net carries the label {port} in {path}"
        gates = l2n.shapes_of_net(net, layers[0], True) & activ
        found[port] = centroid(gates, layout.dbu)
    return found


def centroid(region, dbu):
    """Area and area-weighted centroid of a region, by the shoelace sums of its merged polygons."""
    area = moment_x = moment_y = 0.0
    for polygon in region.each_merged():
        contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(i)) for i in range(polygon.holes())]
        for points in contours:
            for first, second in zip(points, points[1:] + points[:1]):
                cross = (first.x * second.y - second.x * first.y) * dbu * dbu
                area += cross / 2
                moment_x += (first.x + second.x) * dbu * cross / 6
                moment_y += (first.y + second.y) * dbu * cross / 6
    # hulls run clockwise in KLayout, holes the other way, so the signed sums divide out
    assert area != 0, "found no gates"
    return abs(area), moment_x / area, moment_y / area


def test_input_pair_common_centroid():
    assert OTA.exists(), f"{OTA.relative_to(ROOT)} is missing; run make layout"
    halves = pair_gates(OTA)
    (area_p, xp, yp), (area_n, xn, yn) = halves["inp"], halves["inn"]
    # xm1 and xm2: w = 260 um, l = 0.8 um each
    assert area_p == pytest.approx(208.0, rel=1e-6) and area_n == pytest.approx(208.0, rel=1e-6), \
        f"gate areas of the input pair are {area_p:.3f} and {area_n:.3f} um2, not 208"
    distance = ((xp - xn) ** 2 + (yp - yn) ** 2) ** 0.5
    assert distance <= TOLERANCE_UM, \
        f"centroids of the input pair differ by {distance:.3f} um: inp at ({xp:.3f}, {yp:.3f}), inn at ({xn:.3f}, {yn:.3f})"


# measuring function on small layouts

def test_common_centroid_case(tmp_path):
    halves = pair_gates(write_pair(tmp_path / "abba.gds", ["DBAABD", "DABBAD"]))
    # A and B both at slots 1 to 4 of a 4 um pitch, gates 1 um long: x = 10.5, rows at y 1 and 11
    for port in ("inp", "inn"):
        assert halves[port] == pytest.approx((8.0, 10.5, 6.0), abs=1e-9)


def test_aabb_case(tmp_path):
    halves = pair_gates(write_pair(tmp_path / "aabb.gds", ["AABB", "AABB"]))
    assert halves["inp"] == pytest.approx((8.0, 2.5, 6.0), abs=1e-9)
    assert halves["inn"] == pytest.approx((8.0, 10.5, 6.0), abs=1e-9)


def test_area_weighting(tmp_path):
    # B gates twice as wide: 4 um2 each, centred 2 um above their row
    halves = pair_gates(write_pair(tmp_path / "wide.gds", ["AB"], scale=2.0))
    assert halves["inp"] == pytest.approx((2.0, 0.5, 1.0), abs=1e-9)
    assert halves["inn"] == pytest.approx((4.0, 4.5, 2.0), abs=1e-9)


def test_open_label_fails(tmp_path):
    path = write_pair(tmp_path / "abba.gds", ["ABBA"])
    with pytest.raises(AssertionError, match="no net carries the label vbp"):
        pair_gates(path, ports=("inp", "vbp"))


def test_no_gates_fails():
    with pytest.raises(AssertionError, match="found no gates"):
        centroid(db.Region(), 0.001)
