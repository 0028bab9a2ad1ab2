"""Binary search of the sign-magnitude trim code on out - ref, nearest code kept.

The tester hands in a function that applies a signed code (-31 to +31, positive
raises out) at zero photocurrent and returns out - ref in volts.
"""

import math
from dataclasses import dataclass, field
from numbers import Real

FULL_SCALE = 31
LIMIT_V = 250e-6


class TrimError(Exception):
    """A reading that can't be used; the part gets no code."""


@dataclass
class TrimResult:
    code: int
    residual_v: float
    passed: bool
    reason: str = ""
    readings: dict = field(default_factory=dict)


def _checked(code, value):
    if value is None:
        raise TrimError(f"no reading at code {code:+d}")
    if isinstance(value, bool) or not isinstance(value, Real):
        raise TrimError(f"reading at code {code:+d} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"reading at code {code:+d} is not finite: {value}")
    return value


def trim(read, limit_v=LIMIT_V):
    """Return the TrimResult for one part; raise TrimError on a bad reading."""
    readings = {}

    def reading(code):
        if code not in readings:
            readings[code] = _checked(code, read(code))
        return readings[code]

    start = reading(0)
    if start == 0.0:
        return TrimResult(0, 0.0, True, readings=readings)

    # a positive offset is pulled down by negative codes
    direction = -1 if start > 0 else 1
    crossed = lambda value: (value > 0) != (start > 0) or value == 0.0

    magnitude = 0
    for bit in (16, 8, 4, 2, 1):
        if not crossed(reading(direction * (magnitude | bit))):
            magnitude |= bit

    # the search stops short of zero, so the code past it may be nearer
    candidates = [direction * magnitude]
    if magnitude < FULL_SCALE:
        candidates.append(direction * (magnitude + 1))
    best = min(candidates, key=lambda code: (abs(reading(code)), abs(code)))
    residual = reading(best)

    if magnitude == FULL_SCALE and not crossed(reading(direction * FULL_SCALE)):
        reason = f"offset beyond the trim range: {residual * 1e6:+.1f} uV left at code {best:+d}"
        return TrimResult(best, residual, False, reason, readings)
    if abs(residual) > limit_v:
        reason = f"best residual {residual * 1e6:+.1f} uV at code {best:+d} exceeds {limit_v * 1e6:.0f} uV"
        return TrimResult(best, residual, False, reason, readings)
    return TrimResult(best, residual, True, readings=readings)
