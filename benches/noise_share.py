#!/usr/bin/env python3
"""Integrated output noise of the amplifier, Rf and the reference's source resistor, from one noise run."""

import math
import os
import re
import sys
from pathlib import Path

SOURCES = "noise_sources.txt"
LINE = re.compile(r"^onoise_total(?:_(\S.*?))?\s*=\s*(\S+)\s*$")
TOTAL = ""

# Extracted blocks renumber their devices, so only the undrawn feedback block's rppd
# instances and the fixture's reference resistor are found by name.
FEEDBACK = re.compile(r"^n\.xdut\.xfb\.(?:\S+\.)?nr1$")
REFERENCE = "rref"
TOLERANCE = 0.01


class ShareError(Exception):
    pass


def read_totals(text):
    """Integrated output noise in V rms of every name in ngspice's noise summary."""
    totals = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name = match.group(1) or TOTAL
        try:
            value = float(match.group(2))
        except ValueError:
            raise ShareError(f"{name or 'onoise_total'} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value) or value < 0:
            raise ShareError(f"{name or 'onoise_total'} is {value}")
        totals.setdefault(name, []).append(value)
    if TOTAL not in totals:
        raise ShareError("no onoise_total in the noise summary")
    return totals


def devices(totals):
    """Each device's own total: a name that does not extend another name by '_suffix'.
    ngspice prints a device's generators as DEVICE_suffix after the device itself."""
    names = set(totals) - {TOTAL}
    found = {}
    for name in names:
        cuts = [index for index, character in enumerate(name) if character == "_"]
        if any(name[:index] in names for index in cuts):
            continue
        if len(totals[name]) != 1:
            raise ShareError(f"device {name} is listed {len(totals[name])} times")
        found[name] = totals[name][0]
    return found


def shares(text):
    """amp, rf and ref in uV rms. Everything that is neither Rf nor the reference's resistor
    is the amplifier's, bias and DAC included."""
    totals = read_totals(text)
    if len(totals[TOTAL]) != 1:
        raise ShareError("onoise_total is listed more than once")
    total = totals[TOTAL][0]
    found = devices(totals)

    feedback = [name for name in found if FEEDBACK.match(name)]
    if not feedback:
        raise ShareError("no rppd of the feedback block (n.xdut.xfb...nr1) in the noise summary")
    if REFERENCE not in found:
        raise ShareError(f"no {REFERENCE} in the noise summary")

    power = {"rf": sum(found[name] ** 2 for name in feedback), "ref": found[REFERENCE] ** 2}
    power["amp"] = sum(value ** 2 for value in found.values()) - power["rf"] - power["ref"]
    summed = math.sqrt(sum(power.values()))
    if abs(summed - total) > TOLERANCE * total:
        raise ShareError(f"the devices add up to {summed * 1e6:.3f} uV rms, onoise_total is {total * 1e6:.3f}")
    return {key: 1e6 * math.sqrt(max(value, 0.0)) for key, value in power.items()}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ShareError("SIGNOFF_DIR must be set")
    path = Path(folder) / SOURCES
    if not path.is_file():
        raise ShareError(f"{path} not found")
    result = shares(path.read_text(errors="replace"))
    for key in ("amp", "rf", "ref"):
        print(f"{key}_uv_rms = {result[key]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ShareError as error:
        sys.exit(f"noise_share.py: {error}")
