"""reg_flow bench: the register through the flow, routed slack and route violations."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
FIGURES = ("setup_slack_ns", "hold_slack_ns")
STAGES = "ihp-sg13g2/sadmpd_reg/base"

# A worst slack this large means the timer found no constrained path.
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    pass


def worst_slack(text):
    """Worst setup and hold slack over the flow's corners, from 6_reg_timing.rpt."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in FIGURES:
            raise ReportError(f"timing report line {number} not understood: {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise ReportError(f"timing report line {number} has no number: {line.strip()!r}") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"timing report line {number}: {words[1]} {words[2]} is no timed path")
        key = (words[0], words[1])
        if key in values:
            raise ReportError(f"timing report gives {words[1]} twice for {words[0]}")
        values[key] = value

    missing = [f"{corner} {figure}" for corner in CORNERS for figure in FIGURES
               if (corner, figure) not in values]
    if missing:
        raise ReportError(f"timing report lacks {', '.join(missing)}")
    return {figure: min(values[(corner, figure)] for corner in CORNERS) for figure in FIGURES}


def route_violations(text):
    """Violations left after detailed routing, from the router's metrics (5_2_route.json)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics not readable: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics are not a table")
    value = metrics.get("detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"route metrics give no violation count (found {value!r})")
    return value


def run_flow(work):
    result = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work), "1"])
    if result.returncode != 0:
        raise ReportError(f"flow failed with exit code {result.returncode} (log in {work}/flow.log)")
    if not (work / "results" / STAGES / "6_final.gds").is_file():
        raise ReportError("flow ended without 6_final.gds")


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path.name} missing: {error}") from None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("reg_flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(folder).resolve() / "flow"

    try:
        run_flow(work)
        slack = worst_slack(read(work / "reports" / STAGES / "6_reg_timing.rpt"))
        violations = route_violations(read(work / "logs" / STAGES / "5_2_route.json"))
    except ReportError as error:
        print(f"reg_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {slack['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slack['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
