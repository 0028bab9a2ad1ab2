#!/usr/bin/env python3
"""gm/ID sizing of sadmpd_ota and the untrimmed offset it predicts for the netlist as written.

The method follows "Design Method for an Ultra Low Power, Low Offset, Symmetric OTA"
(section II) with K = 1. The kit's mismatch constants are per device, so each mirror
uses the derived copy error (1 + 1/K)(g^2 A_VT^2 + A_beta^2) / (W L) in place of the
paper's equation 6. The prediction adds the kit's per-device length and width spread.
"""

import csv
import hashlib
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.netlist import logical_lines  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "sizing"
OTA = ROOT / "cells" / "sadmpd_ota.spice"
OUTPUT_STAGE = ROOT / "cells" / "sadmpd_out.spice"

# kit mismatch, one device: delvto (V um), factuo (um), and the absolute w and l spread (m)
PELGROM = {"nmos": (7e-3, 0.5e-2), "pmos": (4.5e-3, 0.4e-2)}
SIGMA_W = 3e-9
SIGMA_L = 3e-9

# cap_cmim, pF/um2 and pF/um
CMIM_AREA = 1.5e-3
CMIM_PERIMETER = 40e-6
MILLER_CORNER = {"tt": 1.0, "ss": 1.1, "ff": 0.9}

TAIL = 30e-6
GM1_TARGET = 300e-6
ALPHA = 7.0

# Fixed load on the mirror nodes: the top level's routed-net estimate on iup and idn
# plus the DAC's steering switch, and a short local wire on p1.
EXTRA_IUP = 25e-15
EXTRA_P1 = 10e-15

CORNERS = {
    "tt": ("tt", 3.3, 27),
    "ss_cold": ("ss", 3.0, -40),
    "ss_hot": ("ss", 3.0, 105),
    "ff_cold": ("ff", 3.6, -40),
    "ff_hot": ("ff", 3.6, 105),
}

# bias point of each role: drain-source voltage used for the table lookup
VDS_PAIR = 1.0
VDS_NMIRROR = 0.7
VDS_PMIRROR = 0.4
VDS_CASCODE = 1.5

ROLES = {
    "xmt": ("pmos", None), "xmtc": ("pmos", None),
    "xm1": ("pmos", "inp"), "xm2": ("pmos", "inn"),
    "xm3": ("nmos", "idn"), "xm4": ("nmos", "iup"),
    "xm5": ("nmos", "idn"), "xm6": ("nmos", "iup"),
    "xm5c": ("nmos", "vbncf"), "xm6c": ("nmos", "vbncf"),
    "xm7": ("pmos", "p1"), "xm8": ("pmos", "p1"),
    "xm7c": ("pmos", "vbpc"), "xm8c": ("pmos", "vbpc"),
}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SizingError(Exception):
    pass


# netlist

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise SizingError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int

    @property
    def area_um2(self):
        return self.w * self.l * 1e12


def read_netlist(path, subckt="sadmpd_ota"):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"netlist not found: {path}")
    devices, inside = {}, False
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        model = next((w for w in words[1:] if w.startswith("sg13_hv_")), None)
        if model is None:
            continue
        index = words.index(model)
        if index != 5:
            raise SizingError(f"{words[0]}: expected four nodes before {model}")
        params = {}
        for item in words[index + 1:]:
            if "=" not in item:
                raise SizingError(f"{words[0]}: garbled parameter {item!r}")
            key, value = item.split("=", 1)
            params[key.lower()] = value
        if params.get("m", "1") not in ("1", "1.0"):
            raise SizingError(f"{words[0]}: m= shares one mismatch draw; repeat the instance")
        try:
            w, l = spice_number(params["w"]), spice_number(params["l"])
            ng = int(spice_number(params.get("ng", "1")))
        except KeyError as missing:
            raise SizingError(f"{words[0]}: no {missing} given") from None
        if not (0 < w < 1e-2 and 0 < l < 1e-3 and ng >= 1):
            raise SizingError(f"{words[0]}: size out of range")
        devices[words[0].lower()] = Device(words[0].lower(), model.split("_")[-1], *words[1:5], w, l, ng)
    if not devices:
        raise SizingError(f"no sg13_hv devices in subckt {subckt} of {path}")
    return devices


def check_roles(devices):
    missing = [name for name in ROLES if name not in devices]
    if missing:
        raise SizingError("netlist lacks " + ", ".join(missing))
    for name, (kind, gate) in ROLES.items():
        device = devices[name]
        if device.kind != kind:
            raise SizingError(f"{name} should be {kind}")
        if gate and device.gate != gate:
            raise SizingError(f"{name} gate should be {gate}, not {device.gate}")
    for diode in ("xm3", "xm4"):
        if devices[diode].drain != devices[diode].gate:
            raise SizingError(f"{diode} should be diode connected")
    for diode, copy in (("xm4", "xm6"), ("xm3", "xm5"), ("xm7", "xm8")):
        if not math.isclose(devices[diode].l, devices[copy].l):
            raise SizingError(f"{diode} and {copy} need equal lengths")


def miller_capacitance(path=OUTPUT_STAGE):
    """Cc from the output stage's cap_cmim."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"output stage not found: {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "cap_cmim" in words:
            params = dict(item.split("=", 1) for item in words if "=" in item)
            try:
                w, l = spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6
            except KeyError as missing:
                raise SizingError(f"{words[0]}: no {missing} given") from None
            return (CMIM_AREA * w * l + CMIM_PERIMETER * 2 * (w + l)) * 1e-12, path.name
    raise SizingError(f"no cap_cmim in {path}")


# tables

class Table:
    COLUMNS = ["l_um", "vds", "vgs", "id_w", "gm_id", "gds_id", "cgg_w", "cgd_w", "cjd_w", "vth", "vdsat", "dlnid_dl"]

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise SizingError(f"table not found: {path} (run make tables)")
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != self.COLUMNS:
                raise SizingError(f"{path}: unexpected header {header}")
            try:
                rows = np.array([[float(x) for x in row] for row in reader])
            except ValueError as error:
                raise SizingError(f"{path}: garbled row ({error})") from None
        if rows.ndim != 2 or rows.shape[0] < 10 or rows.shape[1] != len(self.COLUMNS) or not np.all(np.isfinite(rows)):
            raise SizingError(f"{path}: garbled table")
        self.path = path
        self.lengths = sorted(set(rows[:, 0]))
        self.vds = sorted(set(rows[:, 1]))
        self.curves = {}
        for length in self.lengths:
            for vds in self.vds:
                part = rows[(rows[:, 0] == length) & (rows[:, 1] == vds)]
                part = part[np.argsort(part[:, 2])]
                if len(part) < 10 or np.any(np.diff(part[:, 3]) <= 0):
                    raise SizingError(f"{path}: curve at L {length} VDS {vds} is not monotonic")
                self.curves[length, vds] = {name: part[:, k] for k, name in enumerate(self.COLUMNS)}

    def _point(self, length, vds, id_w):
        curve = self.curves[length, vds]
        x = np.log(curve["id_w"])
        if not x[0] <= math.log(id_w) <= x[-1]:
            raise SizingError(f"{self.path.name}: ID/W {id_w:.3g} A/m outside the sweep at L {length} um")
        return {name: float(np.interp(math.log(id_w), x, curve[name])) for name in self.COLUMNS[2:]}

    def at(self, length_um, vds, id_w):
        """Bias point of a device of length length_um carrying id_w, interpolated at equal ID L / W."""
        if not self.lengths[0] <= length_um <= self.lengths[-1]:
            raise SizingError(f"L {length_um} um outside the tables")
        vds = min(max(vds, self.vds[0]), self.vds[-1])
        upper_l = next(x for x in self.lengths if x >= length_um)
        lower_l = max(x for x in self.lengths if x <= length_um)
        upper_v = next(x for x in self.vds if x >= vds)
        lower_v = max(x for x in self.vds if x <= vds)

        def blend(a, b, weight):
            return {k: a[k] + (b[k] - a[k]) * weight for k in a}

        def at_length(grid_l):
            scaled = id_w * length_um / grid_l
            low, high = self._point(grid_l, lower_v, scaled), self._point(grid_l, upper_v, scaled)
            point = blend(low, high, 0 if upper_v == lower_v else (vds - lower_v) / (upper_v - lower_v))
            # per-area and per-length forms interpolate smoothly in L
            point["cgg_a"] = point["cgg_w"] / grid_l
            point["dl_l"] = point["dlnid_dl"] * grid_l
            return point

        low, high = at_length(lower_l), at_length(upper_l)
        weight = 0 if upper_l == lower_l else math.log(length_um / lower_l) / math.log(upper_l / lower_l)
        point = blend(low, high, weight)
        point["cgg_w"] = point["cgg_a"] * length_um
        point["dlnid_dl"] = point["dl_l"] / length_um
        return point

    def id_w_at_gmid(self, length_um, vds, gm_id):
        curve = self.curves[length_um, min(self.vds, key=lambda v: abs(v - vds))]
        peak = int(np.argmax(curve["gm_id"]))
        falling_g, falling_i = curve["gm_id"][peak:], curve["id_w"][peak:]
        if not falling_g[-1] <= gm_id <= falling_g[0]:
            return None
        return float(np.exp(np.interp(-gm_id, -falling_g, np.log(falling_i))))


def load_tables(process, temp, folder=TABLES):
    return {kind: Table(Path(folder) / f"gmid_{kind}_{process}_{temp}.csv") for kind in ("nmos", "pmos")}


# offset

def pelgrom_variance(gm_id, area_um2, avt, abeta):
    """Variance of one device's drain current, relative, at fixed gate voltage."""
    return ((gm_id * avt) ** 2 + abeta ** 2) / area_um2


def mirror_variance(gm_id, area_um2, avt, abeta, k=1.0):
    """Relative copy error of a mirror whose diode has area_um2 and whose copy is k times wider."""
    return (1 + 1 / k) * pelgrom_variance(gm_id, area_um2, avt, abeta)


def geometry_variance(device, point, instances=1):
    """Relative current variance from the kit's absolute w and l spread of one device.

    The kit draws one w and one l spread for each device instance, whatever its size. A
    device that is drawn as `instances` separate fingers of w / instances (as the layout
    draws the OTA, and as its extracted netlist lists it) averages that many independent
    draws: the l term falls by the count, and the w term, larger on each narrower finger,
    grows by it.
    """
    return (point["dlnid_dl"] * SIGMA_L) ** 2 / instances + instances * (SIGMA_W / device.w) ** 2


def bias_points(devices, tables, tail=TAIL):
    branch = tail / 2
    plan = {"xm1": VDS_PAIR, "xm2": VDS_PAIR, "xm3": VDS_NMIRROR, "xm4": VDS_NMIRROR,
            "xm5": VDS_NMIRROR, "xm6": VDS_NMIRROR, "xm7": VDS_PMIRROR, "xm8": VDS_PMIRROR,
            "xm5c": VDS_CASCODE, "xm6c": VDS_CASCODE, "xm7c": VDS_PMIRROR, "xm8c": VDS_PMIRROR}
    return {name: tables[devices[name].kind].at(devices[name].l * 1e6, vds, branch / devices[name].w)
            for name, vds in plan.items()}


def offset_split(devices, tables, tail=TAIL, drawn=False):
    """Input-referred sigma (V) of the pair, the NMOS mirrors, the PMOS mirror and the rest.

    drawn: each device is one instance a finger, as in the netlist extracted from the layout;
    otherwise one instance a device, as in the schematic.
    """
    point = bias_points(devices, tables, tail)
    g1 = 0.5 * (point["xm1"]["gm_id"] + point["xm2"]["gm_id"])
    avt_n, abeta_n = PELGROM["nmos"]
    avt_p, abeta_p = PELGROM["pmos"]

    pair = sum(pelgrom_variance(point[n]["gm_id"], devices[n].area_um2, avt_p, abeta_p) for n in ("xm1", "xm2"))
    nmos = 0.0
    for diode, copy in (("xm4", "xm6"), ("xm3", "xm5")):
        k = devices[copy].w / devices[diode].w
        nmos += mirror_variance(point[diode]["gm_id"], devices[diode].area_um2, avt_n, abeta_n, k)
    k = devices["xm8"].w / devices["xm7"].w
    pmos = mirror_variance(point["xm7"]["gm_id"], devices["xm7"].area_um2, avt_p, abeta_p, k)
    rest = sum(geometry_variance(devices[n], point[n], devices[n].ng if drawn else 1)
               for n in ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8"))

    split = {name: math.sqrt(value) / g1 for name, value in
             (("pair", pair), ("nmos", nmos), ("pmos", pmos), ("rest", rest))}
    split["total"] = math.sqrt(sum(v ** 2 for v in split.values()))
    return split, g1, point


def pole_multiples(devices, tables, miller, tail=TAIL):
    """Each mirror's pole over the unity-gain frequency gm1 / Cc."""
    point = bias_points(devices, tables, tail)
    branch = tail / 2
    d = devices

    def gate(name):
        return point[name]["cgg_w"] * d[name].w

    def drain(name):
        return (point[name]["cjd_w"] + point[name]["cgd_w"]) * d[name].w

    gm1 = point["xm1"]["gm_id"] * branch
    unity = gm1 / (2 * math.pi * miller)
    c_iup = gate("xm4") + gate("xm6") + drain("xm4") - point["xm4"]["cgd_w"] * d["xm4"].w + drain("xm1") + EXTRA_IUP
    c_p1 = gate("xm7") + gate("xm8") + drain("xm7c") + drain("xm5c") + EXTRA_P1
    f_nmos = point["xm4"]["gm_id"] * branch / (2 * math.pi * c_iup)
    f_pmos = point["xm7"]["gm_id"] * branch / (2 * math.pi * c_p1)
    return {"unity_hz": unity, "gm1": gm1, "c_iup": c_iup, "c_p1": c_p1,
            "nmos": f_nmos / unity, "pmos": f_pmos / unity}


def predict(devices, folder=TABLES, drawn=False):
    result = {}
    for corner, (process, _vdd, temp) in CORNERS.items():
        split, _g1, _point = offset_split(devices, load_tables(process, temp, folder), drawn=drawn)
        result[corner] = split["total"]
    return result


# method

def corner_tables(folder=TABLES):
    return {corner: load_tables(process, temp, folder) for corner, (process, _vdd, temp) in CORNERS.items()}


def lowest(by_corner):
    """Smallest value of a {corner: value} map, as (value, corner)."""
    if not by_corner:
        raise SizingError("no corners to compare")
    corner = min(by_corner, key=by_corner.get)
    return by_corner[corner], corner


def lowest_poles(devices, tables, miller):
    poles = {corner: pole_multiples(devices, table, miller * MILLER_CORNER[CORNERS[corner][0]])
             for corner, table in tables.items()}
    return {kind: lowest({corner: value[kind] for corner, value in poles.items()}) for kind in ("nmos", "pmos")}


def resized(devices, names, w, l):
    copy = {name: Device(**vars(device)) for name, device in devices.items()}
    fingers = math.ceil(w / 10e-6 - 1e-9)
    for name in names:
        copy[name].w, copy[name].l, copy[name].ng = w, l, fingers
    return copy


def explore(devices, tables, miller, tail=TAIL):
    """Steps 1 to 5 of the method around the netlist's tail and cascodes: the pair at the gm1
    target, then the NMOS mirrors and the PMOS mirror at the least offset whose poles stay
    ALPHA times above unity gain at every corner. Widths are rounded to 10 nm."""
    branch = tail / 2
    g1 = GM1_TARGET / branch
    tt = tables["tt"]

    def width(kind, length, vds, gm_id):
        id_w = tt[kind].id_w_at_gmid(length, vds, gm_id)
        return None if id_w is None else round(branch / id_w * 1e8) / 1e8

    def score(candidate):
        split = offset_split(candidate, tt, tail)[0]
        return split, lowest_poles(candidate, tables, miller)

    # steps 1 to 4: pair at g1, NMOS mirrors
    best = None
    for l1 in (0.6, 0.7, 0.8, 0.9, 1.0, 1.3):
        w1 = width("pmos", l1, VDS_PAIR, g1)
        if w1 is None:
            continue
        for l3 in (1.3, 1.6, 2.0, 2.5, 3.0):
            for g3 in np.arange(6, 12.5, 0.5):
                w3 = width("nmos", l3, VDS_NMIRROR, g3)
                if w3 is None or not 1e-6 <= w3 <= 100e-6:
                    continue
                candidate = resized(devices, ("xm1", "xm2"), w1, l1 * 1e-6)
                candidate = resized(candidate, ("xm3", "xm4", "xm5", "xm6"), w3, l3 * 1e-6)
                split, poles = score(candidate)
                if poles["nmos"][0] < ALPHA:
                    continue
                value = split["total"]
                if best is None or value < best[0]:
                    best = (value, candidate)
    if best is None:
        return None

    # step 5: PMOS mirror, VDSAT held to 0.22 V under the shared vbpc
    chosen = None
    for l7 in (1.0, 1.3, 1.6, 2.0):
        for g7 in np.arange(6, 10.5, 0.5):
            w7 = width("pmos", l7, VDS_PMIRROR, g7)
            if w7 is None or not 1e-6 <= w7 <= 100e-6:
                continue
            candidate = resized(best[1], ("xm7", "xm8"), w7, l7 * 1e-6)
            if bias_points(candidate, tt, tail)["xm7"]["vdsat"] > 0.22:
                continue
            split, poles = score(candidate)
            if poles["pmos"][0] < ALPHA:
                continue
            if chosen is None or split["total"] < chosen[0]["total"]:
                chosen = (split, poles, candidate)
    return chosen


def report(devices, netlist, miller, source, folder=TABLES):
    tt = load_tables("tt", 27, folder)
    split, g1, point = offset_split(devices, tt)
    poles = pole_multiples(devices, tt, miller)

    tables = corner_tables(folder)
    chosen = explore(devices, tables, miller)
    print("method (tt, 27 C, K = 1, alpha >= %.0f at every corner, Cc %.2f pF from %s)"
          % (ALPHA, miller * 1e12, source))
    if chosen:
        method_split, method_poles, candidate = chosen
        method_point = bias_points(candidate, tt)
        for label, name in (("pair", "xm1"), ("NMOS mirror", "xm4"), ("PMOS mirror", "xm7")):
            d = candidate[name]
            print(f"  {label:12s} W {d.w * 1e6:6.2f} um  L {d.l * 1e6:4.2f} um"
                  f"  gm/ID {method_point[name]['gm_id']:5.1f}")
        print("  offset sigma, mV: pair %.2f  NMOS mirrors %.2f  PMOS mirror %.2f  rest %.2f  total %.2f"
              % tuple(method_split[k] * 1e3 for k in ("pair", "nmos", "pmos", "rest", "total")))
        print("  lowest pole multiple: NMOS mirror %.1f (%s), PMOS mirror %.1f (%s)"
              % (*method_poles["nmos"], *method_poles["pmos"]))
    else:
        print("  no design point meets alpha")

    print(f"netlist {netlist} (tt, 27 C)")
    for name in ("xm1", "xm4", "xm7"):
        d = devices[name]
        print(f"  {name:5s} W {d.w * 1e6:6.1f} um  L {d.l * 1e6:5.2f} um  gm/ID {point[name]['gm_id']:5.1f}"
              f"  VGS {point[name]['vgs']:.3f} V  Vdsat {point[name]['vdsat']:.3f} V")
    print("  offset sigma, mV: pair %.2f  NMOS mirrors %.2f  PMOS mirror %.2f  rest %.2f  total %.2f"
          % tuple(split[k] * 1e3 for k in ("pair", "nmos", "pmos", "rest", "total")))
    print(f"  gm1 {poles['gm1'] * 1e6:.0f} uS, unity gain {poles['unity_hz'] / 1e6:.2f} MHz")
    print(f"  pole multiple: NMOS mirror {poles['nmos']:.1f} ({poles['c_iup'] * 1e15:.0f} fF on iup), "
          f"PMOS mirror {poles['pmos']:.1f} ({poles['c_p1'] * 1e15:.0f} fF on p1)")

    # The DAC's unit current is set from gm1 at 27 C, and its range at -40 C
    # shrinks by the pair's gm/ID ratio, so both are printed for each process.
    for process in ("tt", "ss", "ff"):
        warm = offset_split(devices, load_tables(process, 27, folder))[1]
        cold = offset_split(devices, load_tables(process, -40, folder))[1]
        print(f"  {process}: gm1 at 27 C {warm * TAIL / 2 * 1e6:.0f} uS, "
              f"pair gm/ID(27 C) / gm/ID(-40 C) = {warm:.2f} / {cold:.2f} = {warm / cold:.3f}")

    worst = lowest_poles(devices, tables, miller)
    print("  lowest pole multiple over the corners: NMOS mirror %.1f (%s), PMOS mirror %.1f (%s)"
          % (*worst["nmos"], *worst["pmos"]))


def main(argv):
    netlist = Path(argv[1]) if len(argv) > 1 else OTA
    devices = read_netlist(netlist)
    check_roles(devices)
    miller, source = miller_capacitance()
    report(devices, netlist, miller, source)

    prediction = predict(devices)
    drawn = predict(devices, drawn=True)
    print("predicted untrimmed sigma, mV: " + "  ".join(f"{k} {v * 1e3:.2f}" for k, v in prediction.items()))
    print("  drawn, one instance a finger: " + "  ".join(f"{k} {v * 1e3:.2f}" for k, v in drawn.items()))
    TABLES.mkdir(parents=True, exist_ok=True)
    (TABLES / "prediction.json").write_text(json.dumps(
        {"netlist": str(netlist.resolve().relative_to(ROOT)) if netlist.resolve().is_relative_to(ROOT) else str(netlist),
         "netlist_sha256": hashlib.sha256(netlist.read_bytes()).hexdigest(),
         "sigma_mv": {k: round(v * 1e3, 4) for k, v in prediction.items()},
         "sigma_mv_drawn": {k: round(v * 1e3, 4) for k, v in drawn.items()}}, indent=2) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SizingError as error:
        sys.exit(f"size.py: {error}")
