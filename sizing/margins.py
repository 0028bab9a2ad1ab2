#!/usr/bin/env python3
"""Saturation margin VDS - VDSAT of every MOS device of the channel, schematic, five corners."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.netlist import logical_lines  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "margins"
CELLS = ROOT / "cells"
TOP = CELLS / "sadmpd.spice"
CHANNEL = ROOT / "benches" / "channel.inc"

# name: process, passives, vdd, vddd, temperature
CORNERS = {
    "tt": ("tt", "typ", 3.3, 1.2, 27),
    "ss_cold": ("ss", "wcs", 3.0, 1.08, -40),
    "ss_hot": ("ss", "wcs", 3.0, 1.08, 105),
    "ff_cold": ("ff", "bcs", 3.6, 1.32, -40),
    "ff_hot": ("ff", "bcs", 3.6, 1.32, 105),
}
PHOTOCURRENTS = [0.5e-6, 50e-6]
# rppd spread and temperature, and room for the untrimmed offset
TRANSIMPEDANCE = (17.5e3, 22.5e3)
OFFSET_V = 0.02
FLAG_V = 0.05
OFF_A = 10e-9
KIT_PASSIVES = {"rppd", "cap_cmim"}
TIMEOUT_S = 300

VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class MarginError(Exception):
    pass


def kit_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MarginError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOShv.lib").is_file():
        raise MarginError(f"kit models not found under {folder}")
    return folder


def spiceinit(folder, kit):
    osdi = sorted((kit / "osdi").glob("*.osdi"))
    if not osdi:
        raise MarginError(f"no compiled models in {kit / 'osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi '{path}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def subcircuits(paths):
    """Instances of every subcircuit, as {subckt: [(instance, subckt or model)]}."""
    table = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                table[current] = []
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                if len(positional) < 2:
                    raise MarginError(f"{path.name}: garbled instance {words[0]}")
                table[current].append((head, positional[-1]))
    return table


def hierarchy(cell="sadmpd"):
    """Instance path and kind of every sg13_hv device under the top level, as 'xlvl.xen.xg1'."""
    paths = sorted(CELLS.glob("sadmpd*.spice"))
    if TOP not in paths:
        raise MarginError(f"{TOP} not found")
    table = subcircuits(paths)
    if cell not in table:
        raise MarginError(f"no subckt {cell} in {CELLS}")

    def expand(name, prefix):
        for instance, target in table[name]:
            if target.startswith("sg13_hv_"):
                yield prefix + instance, target.rsplit("_", 1)[-1]
            elif target in table:
                yield from expand(target, prefix + instance + ".")
            elif target not in KIT_PASSIVES:
                raise MarginError(f"{prefix}{instance}: unknown subckt {target}")

    devices = dict(expand(cell, ""))
    if not devices:
        raise MarginError(f"no MOS devices under {cell}")
    return devices


def probe(path, kind, value):
    return f"@n.xdut.{path}.nsg13_hv_{kind}[{value}]"


def write_deck(folder, kit, corner, iph, devices):
    process, passives, vdd, vddd, temp = CORNERS[corner]
    models = kit / "models"
    leaves = sorted(CELLS.glob("sadmpd_*.spice"))
    lines = [f"* sadmpd margins at {corner}, photocurrent {iph * 1e6:g} uA",
             f".lib {models / 'cornerMOShv.lib'} mos_{process}",
             f".lib {models / 'cornerRES.lib'} res_{passives}",
             f".lib {models / 'cornerCAP.lib'} cap_{passives}",
             f".temp {temp}",
             *[f".include {path}" for path in leaves],
             f".include {TOP}",
             f".include {CHANNEL}",
             f".param vdd={vdd} vddd={vddd} iph={iph} code=0 en_v=1",
             "",
             "* same start as the offset testbench, for the same rppd convergence hazard",
             ".option rshunt=1e12",
             ".nodeset v(pd)=1.2 v(out)={1.2+20e3*iph} v(ref)=1.2 v(xdut.vbp)={vdd-1} v(xdut.o1)={vdd-1}",
             "",
             ".control",
             "op",
             "print v(out) v(ref)"]
    for path, kind in devices.items():
        lines.append("print " + " ".join(probe(path, kind, value) for value in ("vds", "vdss", "ids")))
    lines += [".endc", ".end"]
    deck = folder / f"margins_{corner}_{iph * 1e6:g}u.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_values(text, deck):
    if "Transient op" in text:
        raise MarginError(f"{deck.name}: the operating point needed the transient fallback")
    for line in text.splitlines():
        if re.match(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|no such vector", line):
            raise MarginError(f"{deck.name}: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MarginError(f"{deck.name}: unparsed line {line.strip()!r}") from None
    return values


def simulate(folder, deck):
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                             text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise MarginError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise MarginError(f"{deck.name}: no result within {TIMEOUT_S} s") from None
    (folder / (deck.stem + ".log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MarginError(f"{deck.name}: ngspice exited with {run.returncode}, see {deck.stem}.log")
    return read_values(run.stdout, deck)


def margins(values, devices, deck, iph):
    """VDS - VDSAT of each device, in volts, after checking that the loop holds out."""
    try:
        out, ref = values["v(out)"], values["v(ref)"]
    except KeyError:
        raise MarginError(f"{deck.name}: no v(out) or v(ref) in the log") from None
    low, high = (r * iph for r in TRANSIMPEDANCE)
    if not low - OFFSET_V <= out - ref <= high + OFFSET_V:
        raise MarginError(f"{deck.name}: out - ref is {out - ref:.3f} V, the loop is not regulating")
    result = {}
    for path, kind in devices.items():
        try:
            vds, vdsat, ids = (values[probe(path, kind, value).lower()] for value in ("vds", "vdss", "ids"))
        except KeyError:
            raise MarginError(f"{deck.name}: no operating point for {path}") from None
        result[path] = (abs(vds) - abs(vdsat), abs(vds), abs(vdsat), abs(ids))
    return result


def smallest(runs):
    """Row of the smallest margin of each device over [(label, {device: row})], label appended."""
    worst = {}
    for label, rows in runs:
        for path, row in rows.items():
            if path not in worst or row[0] < worst[path][0]:
                worst[path] = (*row, *label)
    return worst


def main():
    kit = kit_folder()
    OUT.mkdir(parents=True, exist_ok=True)
    spiceinit(OUT, kit)
    devices = hierarchy()

    runs = []
    for corner in CORNERS:
        for iph in PHOTOCURRENTS:
            deck = write_deck(OUT, kit, corner, iph, devices)
            runs.append(((corner, iph), margins(simulate(OUT, deck), devices, deck, iph)))
    worst = smallest(runs)

    lines = [f"{'device':22s} {'margin mV':>9s} {'VDS V':>7s} {'VDSAT V':>7s} {'ID uA':>9s}  at",
             *(f"{path:22s} {m * 1e3:9.0f} {vds:7.3f} {vdsat:7.3f} {ids * 1e6:9.3f}  "
               f"{corner}, {iph * 1e6:g} uA{'  below 50 mV' if m < FLAG_V else ''}"
               for path, (m, vds, vdsat, ids, corner, iph) in sorted(worst.items(), key=lambda item: item[1][0]))]
    flagged = [path for path, row in worst.items() if row[0] < FLAG_V]
    conducting = [path for path in flagged if worst[path][3] >= OFF_A]
    lines.append(f"{len(worst)} devices, {len(flagged)} below 50 mV at some corner "
                 f"({', '.join(CORNERS)}; 0.5 and 50 uA; schematic)")
    lines.append(f"below 50 mV while carrying 10 nA or more: {', '.join(conducting) or 'none'}")
    text = "\n".join(lines) + "\n"
    (OUT / "margins.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except MarginError as error:
        sys.exit(f"margins.py: {error}")
