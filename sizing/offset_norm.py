#!/usr/bin/env python3
"""Offset of one run over the sigma that size.py predicts at its corner."""

import hashlib
import json
import math
import os
import re
import sys
from pathlib import Path

PREDICTION = Path("build") / "sizing" / "prediction.json"
FIGURE = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$")


class NormError(Exception):
    pass


def read_offset(log_text):
    values = [match.group(1) for line in log_text.splitlines() if (match := FIGURE.match(line))]
    if len(values) != 1:
        raise NormError(f"expected one offset_mv line in the log, found {len(values)}")
    try:
        offset = float(values[0])
    except ValueError:
        raise NormError(f"offset_mv is not a number: {values[0]!r}") from None
    if not math.isfinite(offset):
        raise NormError("offset_mv is not finite")
    return offset


def drawn_ota(cells_text):
    """True where a run's cells hold sadmpd_ota as extracted from its layout, False where they
    hold its schematic (whose input pair is the instance xm1). Anything else fails."""
    body = re.search(r"^\.subckt\s+sadmpd_ota\s.*?^\.ends", cells_text, re.M | re.S | re.I)
    if not body:
        raise NormError("the run's cells hold no sadmpd_ota")
    extracted = bool(re.search(r"^\*\s*sadmpd_ota, extracted\b", cells_text, re.M))
    schematic = bool(re.search(r"^xm1\s", body.group(0), re.M | re.I))
    if extracted == schematic:
        raise NormError("the run's sadmpd_ota is neither plainly extracted nor the schematic")
    return extracted


def read_sigma(prediction_text, corner, drawn=False):
    """The predicted sigma for the netlist that ran: one instance a device on the schematic, one
    instance a finger where the OTA is extracted from its layout."""
    key = "sigma_mv_drawn" if drawn else "sigma_mv"
    try:
        sigma = float(json.loads(prediction_text)[key][corner])
    except (ValueError, KeyError, TypeError):
        raise NormError(f"no predicted sigma ({key}) for corner {corner!r}") from None
    if not math.isfinite(sigma) or sigma <= 0:
        raise NormError(f"predicted sigma at {corner} is not a positive number")
    return sigma


def check_netlist(prediction_text, root=Path(".")):
    """The prediction must come from the netlist as it is now."""
    try:
        record = json.loads(prediction_text)
        path, digest = root / record["netlist"], record["netlist_sha256"]
    except (ValueError, KeyError, TypeError):
        raise NormError("prediction names no netlist and digest (run make size)") from None
    if not path.is_file():
        raise NormError(f"{path} not found")
    if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
        raise NormError(f"prediction is older than {path} (run make size)")


def normalised(log_text, prediction_text, corner, drawn=False):
    return read_offset(log_text) / read_sigma(prediction_text, corner, drawn)


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if not corner or not folder:
        raise NormError("SIGNOFF_CORNER and SIGNOFF_DIR must be set")
    log, cells, prediction = Path(folder) / "run.log", Path(folder) / "cells.spice", PREDICTION
    for path in (log, cells, prediction):
        if not path.is_file():
            raise NormError(f"{path} not found" + (" (run make size)" if path == prediction else ""))
    check_netlist(prediction.read_text())
    drawn = drawn_ota(cells.read_text(errors="replace"))
    print(f"offset_norm = {normalised(log.read_text(), prediction.read_text(), corner, drawn):.6g}")


if __name__ == "__main__":
    try:
        main()
    except NormError as error:
        sys.exit(f"offset_norm.py: {error}")
