#!/usr/bin/env python3
"""Copies an extracted netlist without its shorted dummies: python3 layout/without_dummies.py IN OUT"""
import sys
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def shorted(line):
    """A transistor whose drain, gate, source and bulk are one net."""
    words = line.split()
    return len(words) > 5 and words[0][0] in "Xx" and words[5] in MOS and len(set(words[1:5])) == 1


def strip(text):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not read here")
    kept = [line for line in lines if not shorted(line)]
    dropped = len(lines) - len(kept)
    if not any(line.lower().startswith(".subckt") for line in kept) or dropped == 0:
        raise ValueError("no subcircuit, or no shorted dummy to drop")
    head = f"* {dropped} shorted dummies left out by layout/without_dummies.py"
    return "\n".join([kept[0], head] + kept[1:]) + "\n", dropped


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    text, dropped = strip(source.read_text())
    target.write_text(text)
    print(f"wrote {target} without {dropped} shorted dummies")


if __name__ == "__main__":
    main()
