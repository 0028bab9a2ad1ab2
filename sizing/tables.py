#!/usr/bin/env python3
"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, swept from the kit models."""

import csv
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sizing"

PROCESSES = ["tt", "ss", "ff"]
TEMPS = [-40, 27, 105]
DEVICES = ["nmos", "pmos"]
LENGTHS_UM = [0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.3, 1.6, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0]
VDS = [0.2, 0.4, 0.7, 1.0, 1.5]
VGS_START, VGS_STOP, VGS_STEP = 0.1, 1.8, 0.01

# Test device: two 5 um fingers with a shared drain, so junction capacitance per
# width holds for any even finger count.
WIDTH_UM = 10.0
FINGERS = 2

# Second device longer by DL_UM, for the drain current's sensitivity to length.
DL_UM = 0.01
DL_VDS = 0.7

PARAMS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cjd", "vth", "vdss"]
COLUMNS = ["l_um", "vds", "vgs", "id_w", "gm_id", "gds_id", "cgg_w", "cgd_w", "cjd_w", "vth", "vdsat", "dlnid_dl"]


def model_lib():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    lib = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    if not lib.is_file():
        raise SystemExit(f"kit model file not found: {lib}")
    return lib


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa", f"osdi '{osdi / 'psp103.osdi'}'"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def device_name(index_l, index_vds):
    return f"x{index_l}_{index_vds}"


def probe(name, kind, param):
    return f"@n.{name}.nsg13_hv_{kind}[{param}]"


def write_deck(folder, kind, process, temp):
    sign = 1 if kind == "nmos" else -1
    lines = [f"* gm/ID sweep, sg13_hv_{kind}, {process}, {temp} C",
             f".lib {model_lib()} mos_{process}",
             f".temp {temp}",
             "vg g 0 0"]
    for j, vds in enumerate(VDS):
        lines.append(f"vd{j} d{j} 0 {sign * vds}")
    saves = []

    # main grid
    for i, length in enumerate(LENGTHS_UM):
        for j in range(len(VDS)):
            name = device_name(i, j)
            lines.append(f"{name} d{j} g 0 0 sg13_hv_{kind} w={WIDTH_UM}u l={length}u ng={FINGERS}")
            saves += [probe(name, kind, p) for p in PARAMS]

    # length sensitivity
    j_dl = VDS.index(DL_VDS)
    for i, length in enumerate(LENGTHS_UM):
        name = f"xdl{i}"
        lines.append(f"{name} d{j_dl} g 0 0 sg13_hv_{kind} w={WIDTH_UM}u l={length + DL_UM:.4f}u ng={FINGERS}")
        saves.append(probe(name, kind, "ids"))

    data = folder / f"gmid_{kind}_{process}_{temp}.dat"
    lines += [".save " + " ".join(saves),
              f".dc vg {sign * VGS_START} {sign * VGS_STOP} {sign * VGS_STEP}",
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              f"wrdata {data.name} " + " ".join(saves),
              ".endc",
              ".end"]
    deck = folder / f"gmid_{kind}_{process}_{temp}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, data


def read_wrdata(path):
    text = path.read_text().split("\n")
    header = text[0].split()
    rows = [[float(x) for x in line.split()] for line in text[1:] if line.strip()]
    if not rows or any(len(r) != len(header) for r in rows):
        raise ValueError(f"{path}: garbled sweep output")
    return {name: [r[k] for r in rows] for k, name in enumerate(header)}


def tabulate(kind, columns):
    width = WIDTH_UM * 1e-6
    j_dl = VDS.index(DL_VDS)
    table = []
    for i, length in enumerate(LENGTHS_UM):
        longer = [abs(x) for x in columns[probe(f"xdl{i}", kind, "ids")]]
        for j, vds in enumerate(VDS):
            name = device_name(i, j)
            value = {p: columns[probe(name, kind, p)] for p in PARAMS}
            base = [abs(x) for x in columns[probe(device_name(i, j_dl), kind, "ids")]]
            for k in range(len(value["ids"])):
                current = abs(value["ids"][k])
                if current <= 0:
                    continue
                table.append([
                    length, vds, VGS_START + k * VGS_STEP,
                    current / width,
                    value["gm"][k] / current,
                    value["gds"][k] / current,
                    (value["cgg"][k] + value["cgsol"][k] + value["cgdol"][k]) / width,
                    value["cgdol"][k] / width,
                    value["cjd"][k] / width,
                    abs(value["vth"][k]),
                    abs(value["vdss"][k]),
                    (longer[k] / base[k] - 1) / (DL_UM * 1e-6) if base[k] > 0 else 0.0,
                ])
    return table


def build(folder=OUT):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    for process in PROCESSES:
        for temp in TEMPS:
            for kind in DEVICES:
                deck, data = write_deck(folder, kind, process, temp)
                if data.exists():
                    data.unlink()
                run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                     capture_output=True, text=True)
                (folder / (deck.stem + ".log")).write_text(run.stdout + run.stderr)
                if run.returncode != 0 or not data.exists():
                    raise SystemExit(f"ngspice failed on {deck}, see {deck.stem}.log")
                table = tabulate(kind, read_wrdata(data))
                with open(folder / f"gmid_{kind}_{process}_{temp}.csv", "w", newline="") as handle:
                    writer = csv.writer(handle)
                    writer.writerow(COLUMNS)
                    for row in table:
                        writer.writerow([f"{x:.6g}" for x in row])
                print(f"gmid_{kind}_{process}_{temp}.csv: {len(table)} rows")


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else OUT)
