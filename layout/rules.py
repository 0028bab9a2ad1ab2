#!/usr/bin/env python3
"""Our own measurement of LU.b and the wide-metal spacing rules on an SG13G2 GDS."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# SG13G2 drawing layers (layer, datatype), from the kit's layer table
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_DISTANCE_UM = 20.0

# A polygon inscribed in the circle, so a point counted as covered is truly within reach.
DISK_VERTICES = 512


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


SPACING_RULES = (
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    *(SpacingRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *(SpacingRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)),
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)

CHECKS = ("latchup", "spacing")


class RuleError(Exception):
    """The measurement could not run."""


@dataclass
class Result:
    rule: str
    figure: str
    bound: str
    value_um: float | None = None
    violations: list[str] = field(default_factory=list)
    note: str = ""

    @property
    def passed(self):
        return not self.violations


# layout access

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable as a layout ({error})") from error

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) == 1:
        return layout, tops[0]
    named = [cell for cell in tops if cell.name == path.stem]
    if len(named) == 1:
        return layout, named[0]
    raise RuleError(f"{path}: {len(tops)} top cells and none named {path.stem}, give --cell")


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value, layout):
    return value * layout.dbu


def dbu(value_um, layout):
    return int(round(value_um / layout.dbu))


def place(box, layout):
    return (f"({um(box.left, layout):.3f}, {um(box.bottom, layout):.3f}) to "
            f"({um(box.right, layout):.3f}, {um(box.top, layout):.3f}) um")


# LU.b

def disk(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
        for k in range(DISK_VERTICES)
    ])


def reach(ties, radius):
    # Sweeping the disk along each tie edge is far faster than the region's own
    # Minkowski sum on a ring, and gives the same area.
    circle = disk(radius)
    swept = db.Region([circle.minkowski_sum(edge, False) for edge in ties.edges().each()])
    return (swept + ties).merged()


def farthest(area, ties, tolerance):
    """Largest distance from any point of area to the nearest tie, in dbu."""
    box = area.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    while high - low > tolerance:
        middle = (low + high) // 2
        if (area - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError("LU.b: no Activ shapes")

    well = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    psd = shapes(layout, cell, PSD)
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK) - well).merged()
    if nplus.is_empty():
        raise RuleError("LU.b: no N+ Activ outside an N-well")

    # P+ Activ without a contact ties nothing
    ties = ((activ & psd) - well).merged().interacting(shapes(layout, cell, CONT))

    result = Result("LU.b", "lu_b_um", f"at most {LATCHUP_DISTANCE_UM:g} um")
    if ties.is_empty():
        result.violations.append(f"no contacted substrate tie for N+ Activ at {place(nplus.bbox(), layout)}")
        result.note = "no substrate tie"
        return result

    tolerance = max(1, dbu(0.002, layout))
    result.value_um = um(farthest(nplus, ties, tolerance), layout)

    outside = (nplus - reach(ties, dbu(LATCHUP_DISTANCE_UM, layout))).merged()
    for polygon in outside.each():
        piece = nplus.interacting(db.Region(polygon))
        distance = um(farthest(piece, ties, tolerance), layout)
        result.violations.append(
            f"N+ Activ at {place(polygon.bbox(), layout)} lies up to {distance:.3f} um "
            f"from a substrate tie (limit {LATCHUP_DISTANCE_UM:g} um)")
    return result


# wide-metal spacing

def wide_pairs(metal, rule, layout):
    """Edge pairs closer than twice the rule's space beside a wide line over a long run."""
    half = dbu(rule.width_um, layout) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None

    search = 2 * dbu(rule.space_um, layout)
    run = dbu(rule.run_um, layout) + 1
    pairs = list(metal.separation_check(wide, search, False, db.Region.Euclidian,
                                        None, run, None).each())

    # The two-layer check misses some notches inside one polygon, so the metal's own
    # space pairs are added where one edge runs along a wide line for the whole run.
    wide_edges = wide.edges()
    for pair in metal.space_check(search, False, db.Region.Euclidian, None, run, None).each():
        if any((db.Edges([edge]) & wide_edges).length() >= run for edge in (pair.first, pair.second)):
            pairs.append(pair)
    return pairs


def check_spacing(layout, cell):
    metals = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        raise RuleError("wide-metal spacing: no shapes on Metal1 to Metal5 or TopMetal2")

    results = []
    for rule in SPACING_RULES:
        figure = rule.name.lower().replace(".", "_") + "_space_um"
        result = Result(rule.name, figure, f"at least {rule.space_um:g} um")
        results.append(result)
        metal = metals[rule.layer]
        if metal.is_empty():
            result.note = f"no {rule.layer}"
            continue
        pairs = wide_pairs(metal, rule, layout)
        if pairs is None:
            result.note = f"no {rule.layer} line wider than {rule.width_um:g} um"
            continue
        if not pairs:
            result.note = (f"no space under {2 * rule.space_um:g} um beside a line wider than "
                           f"{rule.width_um:g} um over a run above {rule.run_um:g} um")
            continue

        result.value_um = um(min(pair.distance() for pair in pairs), layout)
        limit = dbu(rule.space_um, layout)
        close = [pair for pair in pairs if pair.distance() < limit]
        markers = db.Region([pair.polygon(0) for pair in close]).merged()
        for marker in markers.each():
            box = marker.bbox()
            space = min(pair.distance() for pair in close if box.touches(pair.bbox()))
            result.violations.append(
                f"{rule.layer} space {um(space, layout):.3f} um at {place(box, layout)} beside a line "
                f"wider than {rule.width_um:g} um (limit {rule.space_um:g} um)")
    return results


# report

def measure(path, checks=CHECKS, cell_name=None):
    """Results of the chosen checks, or RuleError when any of them can't run."""
    layout, cell = load(path, cell_name)
    results = []
    if "latchup" in checks:
        results.append(check_latchup(layout, cell))
    if "spacing" in checks:
        results.extend(check_spacing(layout, cell))
    return cell.name, results


def report(path, checks, cell_name):
    try:
        name, results = measure(path, checks, cell_name)
    except RuleError as error:
        print(f"{path}: cannot run: {error}")
        return False

    print(f"{path}: cell {name}")
    for result in results:
        if result.value_um is not None:
            print(f"{result.figure} = {result.value_um:.3f}  ({result.rule}, {result.bound})")
        else:
            print(f"{result.figure}: none ({result.note})")
        for violation in result.violations:
            print(f"  {result.rule} violation: {violation}")

    failed = [result.rule for result in results if not result.passed]
    print(f"{path}: {'FAIL ' + ', '.join(failed) if failed else 'PASS'}")
    return not failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--check", action="append", choices=CHECKS,
                        help="run only this check (repeatable, default all)")
    parser.add_argument("--cell", help="cell to measure (default the top cell)")
    arguments = parser.parse_args(argv)

    checks = tuple(arguments.check or CHECKS)
    verdicts = [report(path, checks, arguments.cell) for path in arguments.gds]
    return 0 if all(verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
