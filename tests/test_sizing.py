import csv
import math
from pathlib import Path

import pytest

from sizing.margins import (Device, MarginError, composite, flatten, margins, read_values, roles,
                            smallest, stacks, subcircuits)
from sizing.size import (SIGMA_L, SIGMA_W, SizingError, Table, check_roles, geometry_variance, load_tables,
                         lowest, mirror_variance, offset_split, read_netlist)

CASES = Path(__file__).parent / "cases"

# kit constants, one device: delvto (V um) and factuo (um)
NMOS = (7e-3, 0.5e-2)
PMOS = (4.5e-3, 0.4e-2)


def write_flat_table(path, gm_id=10.0):
    """A table whose gm/ID is the same everywhere, so offsets can be worked by hand."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(Table.COLUMNS)
        for length in (0.45, 1.0, 2.0, 4.0):
            for vds in (0.4, 1.0):
                for step in range(20):
                    writer.writerow([length, vds, 0.1 + 0.05 * step, 1e-4 * 10 ** (0.4 * step),
                                     gm_id, 0.1, 1e-9, 1e-10, 1e-10, 0.5, 0.1, 0.0])


@pytest.fixture
def flat_tables(tmp_path):
    for kind in ("nmos", "pmos"):
        write_flat_table(tmp_path / f"gmid_{kind}_tt_27.csv")
    return load_tables("tt", 27, tmp_path)


# mirror copy error

def test_mirror_term_at_unity_ratio():
    # (1 + 1)((7.3 * 7e-3)^2 + 5e-3^2) / 20 = 2 * 2.63621e-3 / 20
    assert mirror_variance(7.3, 20.0, *NMOS, k=1) == pytest.approx(2.63621e-4, rel=1e-4)


def test_mirror_term_at_ratio_two():
    # (1 + 1/2) * 2.63621e-3 / 20
    assert mirror_variance(7.3, 20.0, *NMOS, k=2) == pytest.approx(1.977157e-4, rel=1e-4)


@pytest.mark.parametrize("k", [1, 2])
def test_two_mirrors_exceed_equation_6_by_k_times_k_plus_1(k):
    # Equation 6 of "Design Method for an Ultra Low Power, Low Offset, Symmetric OTA"
    # with per-device constants gives 2 / (K^2 W L) (A_beta^2 + (g A_VT)^2) for both
    # mirrors, relative to the pair's branch current.
    both = 2 * mirror_variance(7.3, 20.0, *NMOS, k=k)
    equation_6 = 2 / (k ** 2 * 20.0) * ((7.3 * NMOS[0]) ** 2 + NMOS[1] ** 2)
    assert both / equation_6 == pytest.approx(k * (k + 1), rel=1e-9)


def test_offset_split_known_answer(flat_tables):
    # gm/ID 10 everywhere, K = 1, pair 100 um2, NMOS mirrors 20 um2, PMOS mirror 20 um2
    devices = read_netlist(CASES / "sizing_ota.spice")
    split, g1, _point = offset_split(devices, flat_tables)
    assert g1 == pytest.approx(10.0)
    assert split["pair"] * 1e3 == pytest.approx(0.63891, rel=1e-3)
    assert split["nmos"] * 1e3 == pytest.approx(3.13847, rel=1e-3)
    assert split["pmos"] * 1e3 == pytest.approx(1.42864, rel=1e-3)
    assert split["rest"] * 1e3 == pytest.approx(0.06378, rel=1e-2)
    assert split["total"] * 1e3 == pytest.approx(3.50760, rel=1e-3)


def test_offset_split_is_not_equation_6(flat_tables):
    devices = read_netlist(CASES / "sizing_ota.spice")
    nmos = offset_split(devices, flat_tables)[0]["nmos"]
    equation_6 = 1 / 10.0 * math.sqrt(2 / 20.0) * math.hypot(NMOS[1], 10.0 * NMOS[0])
    assert nmos / equation_6 == pytest.approx(math.sqrt(2), rel=1e-3)


def test_geometry_of_one_instance():
    class Wide:
        w = 260e-6
    point = {"dlnid_dl": -2.0e6}
    assert geometry_variance(Wide, point) == pytest.approx((2.0e6 * SIGMA_L) ** 2 + (SIGMA_W / 260e-6) ** 2)


def test_geometry_of_sixteen_fingers_by_hand():
    # 16 fingers of 16.25 um, each with its own l and w draw: the l term falls by 16, and the
    # w term of a 16.25 um finger, (3e-9 / 16.25e-6)^2, averaged over 16 draws, is 16 times
    # the whole device's (3e-9 / 260e-6)^2.
    class Wide:
        w = 260e-6
    point = {"dlnid_dl": -2.0e6}
    fingers = geometry_variance(Wide, point, 16)
    by_hand = (2.0e6 * 3e-9) ** 2 / 16 + (3e-9 / 16.25e-6) ** 2 / 16
    assert fingers == pytest.approx(by_hand, rel=1e-9)


def test_drawn_prediction_changes_only_the_rest(flat_tables):
    devices = read_netlist(CASES / "sizing_ota.spice")
    written = offset_split(devices, flat_tables)[0]
    drawn = offset_split(devices, flat_tables, drawn=True)[0]
    for part in ("pair", "nmos", "pmos"):
        assert drawn[part] == pytest.approx(written[part], rel=1e-12)
    # The flat tables have no l sensitivity, so only the w term remains, and each device's
    # grows by its finger count when it is drawn one instance a finger.
    names = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8")
    ratio = math.sqrt(sum(devices[n].ng * (SIGMA_W / devices[n].w) ** 2 for n in names)
                      / sum((SIGMA_W / devices[n].w) ** 2 for n in names))
    assert drawn["rest"] / written["rest"] == pytest.approx(ratio, rel=1e-9)


# netlist reader

def test_reader_on_case():
    devices = read_netlist(CASES / "sizing_ota.spice")
    assert len(devices) == 14
    check_roles(devices)
    pair = devices["xm1"]
    assert (pair.kind, pair.drain, pair.gate, pair.source, pair.bulk) == ("pmos", "iup", "inp", "cs", "cs")
    assert pair.w == pytest.approx(100e-6)
    assert pair.l == pytest.approx(1e-6)
    assert pair.ng == 10
    assert pair.area_um2 == pytest.approx(100.0)
    assert devices["xm8"].l == pytest.approx(1e-6)
    assert devices["xm4"].kind == "nmos"


def test_reader_missing_file(tmp_path):
    with pytest.raises(SizingError):
        read_netlist(tmp_path / "absent.spice")


@pytest.mark.parametrize("change", [
    ("w=100u l=1u ng=10\nxm2", "w=100u l=1u ng=10 m=2\nxm2"),
    ("w=100u l=1u ng=10\nxm2", "l=1u ng=10\nxm2"),
    ("w=100u l=1u ng=10\nxm2", "w=1x0u l=1u ng=10\nxm2"),
    ("w=100u l=1u ng=10\nxm2", "w=100u l=1u ng=10 junk\nxm2"),
])
def test_reader_rejects_garbled_device(tmp_path, change):
    text = (CASES / "sizing_ota.spice").read_text()
    assert change[0] in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(*change, 1))
    with pytest.raises(SizingError):
        read_netlist(path)


def test_roles_catch_a_swapped_gate():
    devices = read_netlist(CASES / "sizing_ota.spice")
    devices["xm1"].gate, devices["xm2"].gate = "inn", "inp"
    with pytest.raises(SizingError):
        check_roles(devices)


# tables

def test_missing_table(tmp_path):
    with pytest.raises(SizingError):
        Table(tmp_path / "gmid_nmos_tt_27.csv")


def test_garbled_table():
    with pytest.raises(SizingError):
        Table(CASES / "sizing_table_garbled.csv")


def test_truncated_table(tmp_path):
    path = tmp_path / "gmid_nmos_tt_27.csv"
    write_flat_table(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5]) + "\n")
    with pytest.raises(SizingError):
        Table(path)


# worst corner

@pytest.mark.parametrize("values", [
    {"tt": 8.6, "ff_cold": 7.1, "ss_hot": 9.0},
    {"ss_hot": 9.0, "ff_cold": 7.1, "tt": 8.6},
])
def test_lowest_in_both_orders(values):
    assert lowest(values) == (7.1, "ff_cold")


def test_lowest_of_nothing():
    with pytest.raises(SizingError):
        lowest({})


# saturation margins

DEVICES = {"xota.xm1": "pmos", "xota.xm4": "nmos"}


def margin_log(out="2.200", xm1_vds="-0.9"):
    return "\n".join([f"v(out) = {out}", "v(ref) = 1.200",
                      f"@n.xdut.xota.xm1.nsg13_hv_pmos[vds] = {xm1_vds}",
                      "@n.xdut.xota.xm1.nsg13_hv_pmos[vdss] = -0.12",
                      "@n.xdut.xota.xm1.nsg13_hv_pmos[ids] = -1.5e-05",
                      "@n.xdut.xota.xm4.nsg13_hv_nmos[vds] = 0.84",
                      "@n.xdut.xota.xm4.nsg13_hv_nmos[vdss] = 0.23",
                      "@n.xdut.xota.xm4.nsg13_hv_nmos[ids] = 1.5e-05"])


def test_margin_known_answer():
    rows = margins(read_values(margin_log(), Path("case.sp")), DEVICES, Path("case.sp"), 50e-6)
    assert rows["xota.xm1"][0] == pytest.approx(0.78)
    assert rows["xota.xm4"][0] == pytest.approx(0.61)


def test_margin_fallback_fails():
    with pytest.raises(MarginError):
        read_values(margin_log() + "\nNote: Transient op started\n", Path("case.sp"))


def test_margin_garbled_value_fails():
    with pytest.raises(MarginError):
        read_values(margin_log(xm1_vds="-0.9.1"), Path("case.sp"))


def test_margin_missing_device_fails():
    values = read_values(margin_log(), Path("case.sp"))
    with pytest.raises(MarginError):
        margins(values, {**DEVICES, "xota.xm7": "pmos"}, Path("case.sp"), 50e-6)


def test_margin_needs_a_regulating_loop():
    values = read_values(margin_log(out="0.001"), Path("case.sp"))
    with pytest.raises(MarginError):
        margins(values, DEVICES, Path("case.sp"), 50e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_in_both_orders(order):
    runs = [(("tt", 5e-7), {"xota.xm1": (0.30, 1.0, 0.1, 1e-5)}),
            (("ss_cold", 5e-5), {"xota.xm1": (0.10, 0.2, 0.1, 1e-5)}),
            (("ff_hot", 5e-7), {"xota.xm1": (0.20, 0.3, 0.1, 1e-5)})][::order]
    assert smallest(runs)["xota.xm1"] == (0.10, 0.2, 0.1, 1e-5, "ss_cold", 5e-5)


# series stacks and switches

def dac_column(order=1):
    """Two columns of three PMOS segments sharing inner nets, a cascode, a switch and a gate."""
    devices = {
        "xtrim.xu_0_0": Device("pmos", "xtrim.n1", "vbp", "avdd", "avdd"),
        "xtrim.xu_0_1": Device("pmos", "xtrim.n2", "vbp", "xtrim.n1", "avdd"),
        "xtrim.xu_0_2": Device("pmos", "xtrim.a", "vbp", "xtrim.n2", "avdd"),
        "xtrim.xu_1_0": Device("pmos", "xtrim.n1", "vbp", "avdd", "avdd"),
        "xtrim.xu_1_1": Device("pmos", "xtrim.n2", "vbp", "xtrim.n1", "avdd"),
        "xtrim.xu_1_2": Device("pmos", "xtrim.a", "vbp", "xtrim.n2", "avdd"),
        "xtrim.xc": Device("pmos", "xtrim.d", "vbpc", "xtrim.a", "avdd"),
        "xtrim.xoff": Device("nmos", "avss", "mag_hb", "xtrim.d", "avss"),
        "xlvl.xinv": Device("nmos", "mag_hb", "mag_h", "avss", "avss"),
    }
    return dict(list(devices.items())[::order])


@pytest.mark.parametrize("order", [1, -1])
def test_stack_found_in_either_order(order):
    devices = dac_column(order)
    gates, switches = roles(devices)
    assert gates == {"xlvl.xinv"} and switches == {"xtrim.xoff"}
    series = stacks(devices, exclude=gates | switches)
    assert len(series) == 1 and len(series[0]) == 6
    assert series[0][0] in ("xtrim.xu_0_0", "xtrim.xu_1_0")


def test_composite_margin_known_answer():
    devices = dac_column()
    series = stacks(devices)
    rows = {path: (0.0, 0.05, 0.12, 1e-7) for path in series[0]}
    rows["xtrim.xu_0_0"] = (0.0, 0.05, 0.15, 1e-7)
    # VDS over three segments, VDSAT of the worse source-end segment, current of both columns
    assert composite(rows, series[0], devices) == pytest.approx((0.0, 0.15, 0.15, 2e-7))
    rows["xtrim.xu_0_2"] = (0.0, 0.10, 0.12, 1e-7)
    rows["xtrim.xu_1_2"] = (0.0, 0.10, 0.12, 1e-7)
    assert composite(rows, series[0], devices)[0] == pytest.approx(0.05)


def test_stack_with_a_tapped_inner_net_splits():
    devices = dac_column()
    devices["xota.xprobe"] = Device("nmos", "xtrim.n1", "vbn", "avss", "avss")
    series = stacks(devices, exclude={"xlvl.xinv", "xtrim.xoff"})
    assert sorted(len(stack) for stack in series) == [4]


def test_flatten_binds_ports_and_prefixes_inner_nets(tmp_path):
    netlist = tmp_path / "case.spice"
    netlist.write_text(".subckt leaf a b s\nx1 a b n s sg13_hv_nmos w=1u l=1u\n.ends leaf\n"
                       ".subckt top p avss\nxl p q avss leaf\n.ends top\n")
    devices = flatten(subcircuits([netlist]), "top")
    assert devices == {"xl.x1": Device("nmos", "p", "q", "xl.n", "avss")}


def test_flatten_rejects_wrong_node_count(tmp_path):
    netlist = tmp_path / "case.spice"
    netlist.write_text(".subckt leaf a b\nx1 a b n avss sg13_hv_nmos w=1u l=1u\n.ends leaf\n"
                       ".subckt top p avss\nxl p leaf\n.ends top\n")
    with pytest.raises(MarginError):
        flatten(subcircuits([netlist]), "top")
