#!/usr/bin/env python3
"""Saturation margin VDS - VDSAT of every MOS device of the channel, schematic, five corners."""

import os
import re
import subprocess
import sys
from collections import namedtuple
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
LOGIC_BLOCK = "xlvl"
SWITCH_DROP_V = 0.1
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


Device = namedtuple("Device", "kind drain gate source bulk")


def subcircuits(paths):
    """Ports and instances of every subcircuit, as {subckt: (ports, [(instance, nets, target)])}."""
    table = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                table[current] = (words[2:], [])
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                if len(positional) < 2:
                    raise MarginError(f"{path.name}: garbled instance {words[0]}")
                table[current][1].append((head, positional[:-1], positional[-1]))
    return table


def flatten(table, cell):
    """Every sg13_hv device under cell, as {'xlvl.xen.xg1': Device}, with flat net names."""
    if cell not in table:
        raise MarginError(f"no subckt {cell}")

    def expand(name, prefix, binding):
        ports, instances = table[name]
        for instance, nets, target in instances:
            flat = [binding.get(net, prefix + net) for net in nets]
            if target.startswith("sg13_hv_"):
                if len(flat) != 4:
                    raise MarginError(f"{prefix}{instance}: {len(flat)} nodes on a MOS device")
                yield prefix + instance, Device(target.rsplit("_", 1)[-1], *flat)
            elif target in table:
                inner = table[target][0]
                if len(inner) != len(flat):
                    raise MarginError(f"{prefix}{instance}: {len(flat)} nodes on {target}, "
                                      f"which has {len(inner)} ports")
                yield from expand(target, prefix + instance + ".", dict(zip(inner, flat)))
            elif target not in KIT_PASSIVES:
                raise MarginError(f"{prefix}{instance}: unknown subckt {target}")

    ports = table[cell][0]
    devices = dict(expand(cell, "", {port: port for port in ports}))
    if not devices:
        raise MarginError(f"no MOS devices under {cell}")
    return devices


def hierarchy(cell="sadmpd_core"):
    """Every sg13_hv device under the top level, with its flat nets."""
    paths = sorted(CELLS.glob("sadmpd*.spice"))
    if TOP not in paths:
        raise MarginError(f"{TOP} not found")
    return flatten(subcircuits(paths), cell)


def roles(devices, logic=LOGIC_BLOCK):
    """Split the devices into logic gates, switches and the rest.

    The level shifters and the detector are rail-to-rail gates, so saturation means
    nothing there. A device whose gate is one of their outputs is a switch, judged on
    its drop when it conducts.
    """
    gates = {path for path in devices if path.startswith(logic + ".")}
    outputs = {net for path in gates for net in (devices[path].drain, devices[path].source)
               if "." not in net}
    switches = {path for path, device in devices.items()
                if path not in gates and device.gate in outputs}
    return gates, switches


def stacks(devices, exclude=()):
    """Series stacks with a common gate, as [[device paths, source end first]].

    Segments in series with one gate act as a single long device. A net is inside a
    stack when its only drain and source connections are segments with the same kind,
    gate and bulk and no gate sits on it. Columns that share their inner nets join.
    """
    touching, gated = {}, set()
    for path, device in devices.items():
        gated.add(device.gate)
        for net in (device.drain, device.source):
            touching.setdefault(net, set()).add(path)

    def group(path):
        device = devices[path]
        return device.kind, device.gate, device.bulk

    inner = {net for net, paths in touching.items()
             if len(paths) >= 2 and net not in gated
             and not any(path in exclude for path in paths)
             and len({group(path) for path in paths}) == 1
             and any(devices[path].drain == net for path in paths)
             and any(devices[path].source == net for path in paths)}

    parent = {}

    def find(path):
        while parent.setdefault(path, path) != path:
            path = parent[path]
        return path

    for net in inner:
        first, *rest = sorted(touching[net])
        for path in rest:
            parent[find(path)] = find(first)
    members = {}
    for path in parent:
        members.setdefault(find(path), []).append(path)

    result = []
    for paths in members.values():
        ends = {net for path in paths for net in (devices[path].drain, devices[path].source)
                if net not in inner}
        sources = sorted(path for path in paths if devices[path].source in ends)
        drains = {devices[path].drain for path in paths if devices[path].drain in ends}
        if len(ends) != 2 or len(drains) != 1 or not sources:
            raise MarginError(f"stack {sorted(paths)[0]}: cannot tell its two ends")
        result.append(sorted(paths, key=lambda path: (path not in sources, path)))
    return sorted(result)


def chain(stack, devices):
    """One path of segments from the source end to the drain end of a stack."""
    by_source = {}
    for path in stack:
        by_source.setdefault(devices[path].source, []).append(path)
    path = stack[0]
    walk = [path]
    while devices[path].drain in by_source:
        path = sorted(by_source[devices[path].drain])[0]
        if path in walk:
            raise MarginError(f"stack {stack[0]}: its segments form a loop")
        walk.append(path)
    return walk


def composite(rows, stack, devices):
    """VDS - VDSAT of a stack as one device, with its VDS, VDSAT and current.

    The VDS is the sum along one path from the source end to the drain end. The
    saturation voltage is the largest of the source-end segments, since the gate
    overdrive at the source sets it, and the current is the sum through those segments.
    """
    first = [path for path in stack if devices[path].source == devices[stack[0]].source]
    vds = sum(rows[path][1] for path in chain(stack, devices))
    vdsat = max(rows[path][2] for path in first)
    ids = sum(rows[path][3] for path in first)
    return vds - vdsat, vds, vdsat, ids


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


def judge(rows, devices, gates, switches, series):
    """Saturation rows of the analog devices and stacks, and the rows of the switches."""
    analog = {path: row for path, row in rows.items()
              if path not in gates and path not in switches}
    for stack in series:
        for path in stack:
            del analog[path]
        analog[f"{stack[0]} ({len(stack)} in series)"] = composite(rows, stack, devices)
    return analog, {path: rows[path] for path in switches}


def largest_drop(runs):
    """Largest VDS of each switch while it conducts 10 nA or more, label appended."""
    worst = {}
    for label, rows in runs:
        for path, (_, vds, _, ids) in rows.items():
            drop = vds if ids >= OFF_A else 0.0
            if path not in worst or drop > worst[path][0]:
                worst[path] = (drop, ids, *label)
    return worst


def main():
    kit = kit_folder()
    OUT.mkdir(parents=True, exist_ok=True)
    spiceinit(OUT, kit)
    devices = hierarchy()
    kinds = {path: device.kind for path, device in devices.items()}
    gates, switches = roles(devices)
    series = stacks(devices, exclude=gates | switches)

    analog_runs, switch_runs = [], []
    for corner in CORNERS:
        for iph in PHOTOCURRENTS:
            deck = write_deck(OUT, kit, corner, iph, kinds)
            analog, switch = judge(margins(simulate(OUT, deck), kinds, deck, iph),
                                   devices, gates, switches, series)
            analog_runs.append(((corner, iph), analog))
            switch_runs.append(((corner, iph), switch))
    worst = smallest(analog_runs)
    drops = largest_drop(switch_runs)

    lines = [f"{'device':30s} {'margin mV':>9s} {'VDS V':>7s} {'VDSAT V':>7s} {'ID uA':>9s}  at",
             *(f"{path:30s} {m * 1e3:9.0f} {vds:7.3f} {vdsat:7.3f} {ids * 1e6:9.3f}  "
               f"{corner}, {iph * 1e6:g} uA{'  below 50 mV' if m < FLAG_V else ''}"
               for path, (m, vds, vdsat, ids, corner, iph) in sorted(worst.items(), key=lambda item: item[1][0])),
             "",
             f"{'switch':30s} {'drop mV':>9s} {'ID uA':>9s}  at",
             *(f"{path:30s} {drop * 1e3:9.0f} {ids * 1e6:9.3f}  "
               f"{corner}, {iph * 1e6:g} uA{'  over 100 mV' if drop > SWITCH_DROP_V else ''}"
               for path, (drop, ids, corner, iph) in sorted(drops.items(), key=lambda item: -item[1][0])),
             ""]
    flagged = [path for path, row in worst.items() if row[0] < FLAG_V]
    conducting = [path for path in flagged if worst[path][3] >= OFF_A]
    lossy = [path for path, row in drops.items() if row[0] > SWITCH_DROP_V]
    lines.append(f"{len(worst)} devices and stacks ({len(series)} stacks of "
                 f"{sum(len(stack) for stack in series)} segments), {len(switches)} switches, "
                 f"{len(gates)} logic devices not judged ({', '.join(CORNERS)}; 0.5 and 50 uA; schematic)")
    lines.append(f"below 50 mV at some corner: {', '.join(flagged) or 'none'}")
    lines.append(f"below 50 mV while carrying 10 nA or more: {', '.join(conducting) or 'none'}")
    lines.append(f"switches dropping over 100 mV while on: {', '.join(lossy) or 'none'}")
    text = "\n".join(lines) + "\n"
    (OUT / "margins.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except MarginError as error:
        sys.exit(f"margins.py: {error}")
