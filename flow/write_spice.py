"""Writes the register's transistor netlist from the flow's gate netlist."""

import argparse
import os
import re
import sys
from pathlib import Path

TOP = "sadmpd_reg"
PORTS = ["rstb", "csb", "sclk", "sdi", "sdo", "gain", "trim5", "trim4", "trim3", "trim2",
         "trim1", "trim0", "gain_out", "trim5_out", "trim4_out", "trim3_out", "trim2_out",
         "trim1_out", "trim0_out"]
SUPPLIES = ["VDD", "VSS"]

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_SPICE = KIT / "spice/sg13g2_stdcell.spice"
KIT_LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class NetlistError(Exception):
    pass


# gate netlist

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBdDhH][0-9a-fA-FxXzZ_]+|\d+|[().,;:\[\]=]")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise NetlistError(f"unexpected text in gate netlist: {gap.strip()[:40]!r}")
        position = match.end()
        word = match.group()
        yield word[1:] if word.startswith("\\") else word
    if text[position:].strip():
        raise NetlistError(f"unexpected text in gate netlist: {text[position:].strip()[:40]!r}")


class Reader:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else None

    def take(self, expected=None):
        word = self.peek()
        if word is None:
            raise NetlistError("gate netlist ends early")
        if expected is not None and word != expected:
            raise NetlistError(f"expected {expected!r} in gate netlist, found {word!r}")
        self.index += 1
        return word

    def net(self):
        name = self.take()
        if re.fullmatch(r"\d+'.*", name):
            raise NetlistError(f"constant {name} in gate netlist (no tie cell)")
        if self.peek() == "[":
            self.take("[")
            bit = self.take()
            self.take("]")
            name = f"{name}[{bit}]"
        return name


def read_gate_netlist(text):
    """Returns the top module's ports and its instances as (cell, name, {pin: net})."""
    reader = Reader(text)
    module = None
    ports = {}
    instances = []
    while reader.peek() is not None:
        word = reader.take()
        if word == "module":
            name = reader.take()
            if module is not None:
                raise NetlistError(f"second module {name} in gate netlist")
            module = name
            while reader.take() != ";":
                pass
        elif word == "endmodule":
            continue
        elif word in ("input", "output", "inout", "wire"):
            if reader.peek() == "[":
                raise NetlistError(f"bus declaration in gate netlist near {word}")
            while True:
                name = reader.take()
                if word != "wire":
                    ports[name] = word
                separator = reader.take()
                if separator == ";":
                    break
                if separator != ",":
                    raise NetlistError(f"unexpected {separator!r} in declaration")
        elif word == "assign":
            raise NetlistError("assign statement in gate netlist")
        else:
            cell = word
            name = reader.take()
            reader.take("(")
            pins = {}
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.take()
                reader.take("(")
                pins[pin] = None if reader.peek() == ")" else reader.net()
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append((cell, name, pins))
    if module != TOP:
        raise NetlistError(f"gate netlist holds module {module}, not {TOP}")
    return ports, instances


# kit views

def read_subcircuits(text):
    """Returns {cell: (pins, lines)} of every .subckt in a SPICE file."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [line])
        elif current is not None:
            cells[current][1].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return cells


def read_directions(text):
    """Returns {cell: {pin: direction}} from a Liberty file."""
    directions = {}
    cell = None
    pin = None
    for line in text.splitlines():
        match = re.match(r"\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)", line)
        if match:
            cell = match.group(1)
            directions[cell] = {}
            continue
        match = re.match(r"\s*pin\s*\(\s*\"?([\w]+)\"?\s*\)", line)
        if match:
            pin = match.group(1)
            continue
        match = re.match(r"\s*direction\s*:\s*\"?(\w+)\"?\s*;", line)
        if match and cell and pin:
            directions[cell][pin] = match.group(1)
            pin = None
    return directions


# routed wiring

def read_wire_caps(text):
    """{net: total capacitance in farads} from the flow's SPEF, one lumped value a net."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    scales = {"PF": 1e-12, "FF": 1e-15}
    if not unit or unit.group(2).upper() not in scales:
        raise NetlistError("SPEF has no capacitance unit in pF or fF")
    scale = float(unit.group(1)) * scales[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.M))
    caps = {}
    for reference, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(reference, reference).replace("\\", "")
        try:
            farads = float(value) * scale
        except ValueError:
            raise NetlistError(f"SPEF net {name} has capacitance {value!r}") from None
        if farads < 0:
            raise NetlistError(f"SPEF net {name} has negative capacitance")
        caps[name] = farads
    if not caps:
        raise NetlistError("SPEF holds no net")
    return caps


# SPICE

def spice_name(name, taken):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    candidate = base
    count = 1
    while candidate in taken:
        candidate = f"{base}_{count}"
        count += 1
    taken.add(candidate)
    return candidate


def write_spice(ports, instances, subcircuits, directions, source, caps=None):
    if set(ports) != set(PORTS):
        raise NetlistError(f"gate netlist ports differ: {sorted(set(ports) ^ set(PORTS))}")

    nodes = {port: port for port in PORTS}
    taken = set(PORTS) | set(SUPPLIES)
    names = set()
    used = []
    body = []
    devices = 0
    connected = set()

    for cell, name, pins in instances:
        if cell not in subcircuits:
            raise NetlistError(f"cell {cell} has no subcircuit in the kit's SPICE")
        order, lines = subcircuits[cell]
        known = set(order) - set(SUPPLIES)
        extra = set(pins) - known
        if extra:
            raise NetlistError(f"{name} ({cell}) has pins {sorted(extra)} that the kit's subcircuit lacks")
        if not set(SUPPLIES) <= set(order):
            raise NetlistError(f"{cell} has no VDD and VSS pins in the kit's SPICE")

        connections = []
        for pin in order:
            if pin in SUPPLIES:
                connections.append(pin)
                continue
            net = pins.get(pin)
            if net is None:
                if directions.get(cell, {}).get(pin) != "output":
                    raise NetlistError(f"{name} ({cell}) leaves input {pin} open")
                connections.append(spice_name(f"open_{name}_{pin}", taken))
                continue
            if net not in nodes:
                nodes[net] = spice_name(net, taken)
            connected.add(net)
            connections.append(nodes[net])

        body.append(f"x{spice_name(name, names)} {' '.join(connections)} {cell}")
        if cell not in used:
            used.append(cell)
        devices += sum(1 for line in lines if line[:1].upper() in "XMRC" and not line.startswith("*"))

    # each routed net's wiring, lumped to VSS
    wires = []
    for net, farads in (caps or {}).items():
        if net in SUPPLIES:
            continue
        if net not in nodes:
            raise NetlistError(f"SPEF net {net} is not in the gate netlist")
        wires.append(f"cw_{nodes[net]} {nodes[net]} VSS {farads * 1e15:.4g}f")
    unwired = sorted(connected - set(caps)) if caps is not None else []
    if unwired:
        raise NetlistError(f"SPEF lacks nets of the gate netlist: {unwired[:5]}")
    body += wires

    header = [
        f"* {TOP} on the kit's standard cells, written from {source}"
        + (", with the routed wiring of each net from the flow's SPEF" if caps is not None else ""),
        f".subckt {TOP} {' '.join(PORTS + SUPPLIES)}",
    ]
    # The cells' subcircuits travel with the netlist, which sign-off includes as it is after
    # a header that loads the MOS models only.
    library = ["", f"* standard cells, from {KIT_SPICE.name}"]
    for cell in sorted(used):
        library.extend(subcircuits[cell][1])
    text = "\n".join(header + body + [f".ends {TOP}"] + library) + "\n"
    return text, len(instances), devices


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gates")
    parser.add_argument("out")
    parser.add_argument("--spef", help="the routed netlist's SPEF; each net gets its wiring capacitance")
    parser.add_argument("--spice", default=str(KIT_SPICE))
    parser.add_argument("--liberty", default=str(KIT_LIBERTY))
    args = parser.parse_args(argv)

    try:
        ports, instances = read_gate_netlist(Path(args.gates).read_text())
        subcircuits = read_subcircuits(Path(args.spice).read_text())
        directions = read_directions(Path(args.liberty).read_text())
        caps = read_wire_caps(Path(args.spef).read_text()) if args.spef else None
        text, cells, devices = write_spice(ports, instances, subcircuits, directions,
                                           Path(args.gates).name, caps)
    except (OSError, NetlistError) as error:
        print(f"write_spice: {error}", file=sys.stderr)
        return 1

    # written beside the target and renamed, so a run reading the old file never sees half of it
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)
    print(f"{out}: {cells} cells, {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
