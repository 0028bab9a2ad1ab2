#!/usr/bin/env python3
"""Writes the small GDS layouts that tests/test_rules.py measures (default folder build/rule_cases)."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

# the layer numbers that the measurement itself reads
from layout.rules import ACTIV, CONT, NWELL, PSD  # noqa: E402
from layout.rules import METALS as METAL  # noqa: E402

GATPOLY = (5, 0)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("case")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top, contacts=True):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
        if contacts:
            x = (left + right) / 2
            y = bottom + 0.3
            while y + 0.16 < top - 0.2:
                self.box(CONT, x - 0.08, y, x + 0.08, y + 0.16)
                y += 0.5

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def write(self, path):
        self.layout.write(str(path))


# LU.b
# The tie is a contacted P+ strip at x 0 to 1 um, 40 um tall, so an N+ box beside
# it is farthest from the tie at its far edge.

def latchup(*boxes, contacts=True):
    case = Case()
    case.tie(0, -20, 1, 20, contacts)
    for box in boxes:
        case.nplus(*box)
    return case


def latchup_well_tie():
    # A contacted P+ box inside an N-well is a PMOS source, not a substrate tie.
    case = latchup((20, -1, 22, 1))
    case.box(NWELL, 23, -5, 30, 5)
    case.tie(24, -1, 26, 1)
    return case


def latchup_nplus_in_well():
    # N+ in an N-well is a well tap and is not judged.
    case = latchup((18, -1, 20, 1), (40, -1, 42, 1))
    case.box(NWELL, 39, -3, 43, 3)
    return case


# wide-metal spacing
# A wide line on the left at x 0 and a neighbour to its right at the given space,
# both from y 0 to the run.

def spacing(layer, width, neighbour_width, space, run, neighbour_run=None):
    case = Case()
    case.box(METAL[layer], 0, 0, width, run)
    left = width + space
    case.box(METAL[layer], left, 0, left + neighbour_width, neighbour_run or run)
    return case


def spacing_two_sides(first_space, second_space):
    # Metal1 wide line with a narrow neighbour on each side, drawn right one first
    case = Case()
    case.box(METAL["Metal1"], 0.5 + first_space, 0, 0.7 + first_space, 5)
    case.box(METAL["Metal1"], 0, 0, 0.5, 5)
    case.box(METAL["Metal1"], -second_space - 0.2, 0, -second_space, 5)
    return case


def spacing_hairpin(space):
    # Metal1 wide line that turns back as a narrow line in the same polygon
    case = Case()
    case.box(METAL["Metal1"], 0, 0, 0.5, 5)
    case.box(METAL["Metal1"], 0, 5, 0.7 + space, 5.3)
    case.box(METAL["Metal1"], 0.5 + space, 0, 0.7 + space, 5.3)
    return case


def two_tops():
    case = spacing("Metal1", 0.5, 0.2, 0.23, 5)
    other = case.layout.create_cell("other")
    other.shapes(case.layout.layer(*METAL["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    return case


def no_layers():
    case = Case()
    case.box(GATPOLY, 0, 0, 1, 1)
    return case


CASES = {
    "lu_b_19": lambda: latchup((18, -1, 20, 1)),
    "lu_b_21": lambda: latchup((20, -1, 22, 1)),
    "lu_b_partly_out": lambda: latchup((10, -1, 25, 1)),
    "lu_b_worst_first": lambda: latchup((17, -1, 19, 1), (10, 5, 12, 7)),
    "lu_b_worst_last": lambda: latchup((10, 5, 12, 7), (17, -1, 19, 1)),
    "lu_b_no_contact": lambda: latchup((18, -1, 20, 1), contacts=False),
    "lu_b_well_tie": latchup_well_tie,
    "lu_b_nplus_in_well": latchup_nplus_in_well,
    "m1_e_023": lambda: spacing("Metal1", 0.5, 0.2, 0.23, 5),
    "m1_e_021": lambda: spacing("Metal1", 0.5, 0.2, 0.21, 5),
    "m1_e_width_030": lambda: spacing("Metal1", 0.3, 0.2, 0.19, 5),
    "m1_e_short_run": lambda: spacing("Metal1", 0.5, 0.2, 0.21, 5, neighbour_run=0.9),
    "m1_narrow": lambda: spacing("Metal1", 0.2, 0.2, 0.18, 5),
    "m1_e_worst_first": lambda: spacing_two_sides(0.21, 0.30),
    "m1_e_worst_last": lambda: spacing_two_sides(0.30, 0.21),
    "m1_e_hairpin": lambda: spacing_hairpin(0.21),
    **{f"m{n}_e_025": (lambda n=n: spacing(f"Metal{n}", 0.5, 0.2, 0.25, 5)) for n in range(2, 6)},
    **{f"m{n}_e_023": (lambda n=n: spacing(f"Metal{n}", 0.5, 0.2, 0.23, 5)) for n in range(2, 6)},
    "m2_e_width_039": lambda: spacing("Metal2", 0.39, 0.2, 0.21, 5),
    "m1_f_061": lambda: spacing("Metal1", 12, 0.5, 0.61, 20),
    "m1_f_059": lambda: spacing("Metal1", 12, 0.5, 0.59, 20),
    "m3_f_061": lambda: spacing("Metal3", 12, 0.5, 0.61, 20),
    "m3_f_059": lambda: spacing("Metal3", 12, 0.5, 0.59, 20),
    "m1_f_short_run": lambda: spacing("Metal1", 12, 0.5, 0.3, 20, neighbour_run=9),
    "tm2_br_51": lambda: spacing("TopMetal2", 6, 2, 5.1, 60),
    "tm2_br_49": lambda: spacing("TopMetal2", 6, 2, 4.9, 60),
    "tm2_narrow": lambda: spacing("TopMetal2", 4, 2, 2.5, 60),
    "tm2_br_short_run": lambda: spacing("TopMetal2", 6, 2, 4.9, 60, neighbour_run=45),
    "two_tops": two_tops,
    "no_layers": no_layers,
}


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, build in CASES.items():
        paths[name] = folder / f"{name}.gds"
        build().write(paths[name])
    return paths


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/rule_cases"
    for path in write_cases(target).values():
        print(path)
