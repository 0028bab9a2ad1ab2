"""Gate centroids of the drawn DAC's bits, each told apart by the drain net of its stacks."""
from pathlib import Path

import klayout.db as db
import pytest

from tests.cases.make_dac_cases import write_array
from tests.test_centroid import ACTIV, STACK, centroid, connectivity

ROOT = Path(__file__).resolve().parent.parent
DAC = ROOT / "build" / "gds" / "sadmpd_trim.gds"
BITS = 5
CONT = (6, 0)
# a unit column: eight 1.5 um by 1 um gates
UNIT_GATE_UM2 = 12.0
# Shapes sit on the kit's 5 nm grid. A point-symmetric placement puts each centroid exactly on
# the centre, so two grid steps leave room only for rounding.
GRID_UM = 0.005
TOLERANCE_UM = 2 * GRID_UM


def bit_gates(path, bits=range(BITS)):
    """{bit: (gate area um2, centroid x um, centroid y um)} of the gates on vbp whose active area
    drains into a{bit}, and under "array" the same for every unit and dummy (gates on vbp or avdd)."""
    layout, top, l2n, layers = connectivity(path)

    # source and drain diffusion, joined to the stack's first metal through its contacts
    activ = l2n.make_layer(layout.layer(*ACTIV), "activ")
    diffusion = activ - layers[0]
    l2n.register(diffusion, "diffusion")
    l2n.connect(diffusion)
    l2n.connect(diffusion, layers[STACK.index(CONT)])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)

    def net(name):
        found = circuit.net_by_name(name)
        assert found is not None, f"no net carries the label {name} in {path}"
        return found

    areas = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV))).merged()
    units = l2n.shapes_of_net(net("vbp"), layers[0], True) & areas
    dummies = l2n.shapes_of_net(net("avdd"), layers[0], True) & areas
    found = {"array": centroid(units + dummies, layout.dbu)}
    for bit in bits:
        drains = l2n.shapes_of_net(net(f"a{bit}"), diffusion, True)
        found[bit] = centroid(units & areas.interacting(drains), layout.dbu)
    return found


def check_bits(path, bits=range(BITS), unit_area=UNIT_GATE_UM2):
    gates = bit_gates(path, bits)
    _, xc, yc = gates["array"]
    for bit in bits:
        area = gates[bit][0]
        assert area == pytest.approx(unit_area * 2 ** bit, rel=1e-6), \
            f"bit {bit} has {area:.3f} um2 of gate, not {unit_area * 2 ** bit:g}"
    for bit in bits:
        _, x, y = gates[bit]
        distance = ((x - xc) ** 2 + (y - yc) ** 2) ** 0.5
        assert distance <= TOLERANCE_UM, \
            f"bit {bit} is {distance:.3f} um off the array's centre: ({x:.3f}, {y:.3f}) against ({xc:.3f}, {yc:.3f})"


def test_dac_bits_common_centroid():
    assert DAC.exists(), f"{DAC.relative_to(ROOT)} is missing; run make layout"
    check_bits(DAC)


# measuring function on small layouts, bits 0 to 2 in a ring of dummies

SYMMETRIC = ["DDDDD", "D212D", "DD0DD", "D212D", "DDDDD"]
# one bit-1 unit moved from the top row to the middle one
OFF_CENTRE = ["DDDDD", "D212D", "DD01D", "D2D2D", "DDDDD"]


def test_symmetric_case(tmp_path):
    path = write_array(tmp_path / "symmetric.gds", SYMMETRIC)
    gates = bit_gates(path, range(3))
    # unit gates of 2 um2, centred 2 um right of each slot's left edge and 0.5 um up its row
    assert gates["array"] == pytest.approx((50.0, 18.0, 20.5), abs=1e-9)
    assert gates[0] == pytest.approx((2.0, 18.0, 20.5), abs=1e-9)
    assert gates[2] == pytest.approx((8.0, 18.0, 20.5), abs=1e-9)
    check_bits(path, range(3), unit_area=2.0)


def test_off_centre_case_fails(tmp_path):
    path = write_array(tmp_path / "off_centre.gds", OFF_CENTRE)
    with pytest.raises(AssertionError, match="bit 1 is 6.403 um off the array's centre"):
        check_bits(path, range(3), unit_area=2.0)


def test_missing_label_fails(tmp_path):
    path = write_array(tmp_path / "symmetric.gds", SYMMETRIC)
    with pytest.raises(AssertionError, match="no net carries the label a3"):
        bit_gates(path, range(4))
