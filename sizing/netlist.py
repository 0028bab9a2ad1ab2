"""Logical lines of a hand-written SPICE netlist."""

from pathlib import Path


def logical_lines(path):
    """Lines of path with comments dropped and '+' continuations joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_lines(path, name):
    """Logical lines inside subckt name of path; an error if it has none."""
    body, inside = [], False
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if not body:
        raise ValueError(f"no subckt {name} in {path}")
    return body
