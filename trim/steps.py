"""Step error and DNL of the trim DAC from a table of out - ref at every code."""

import math
from dataclasses import dataclass
from numbers import Real

from .procedure import FULL_SCALE

CODES = range(-FULL_SCALE, FULL_SCALE + 1)


class TableError(ValueError):
    """A code table that is incomplete or holds an unusable reading."""


@dataclass
class Steps:
    lsb_v: float
    dnl_lsb: dict
    step_error_lsb: float
    dnl_min_lsb: float
    dnl_max_lsb: float


def _reading(code, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(float(value)):
        raise TableError(f"reading at code {code:+d} is not a finite number: {value!r}")
    return float(value)


def steps(table):
    """Steps of a {code: out - ref in volts} table or of (code, value) pairs.

    The LSB is the mean step from -31 to +31. The DNL of the step from code k to
    k + 1 is its size in LSB less one, keyed by k, and the step error is the
    largest DNL in magnitude.
    """
    pairs = list(table.items()) if hasattr(table, "items") else list(table)
    readings = {}
    for code, value in pairs:
        if code in readings:
            raise TableError(f"code {code:+d} appears twice")
        if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
            raise TableError(f"code {code!r} is outside -31..+31")
        readings[code] = _reading(code, value)
    missing = [code for code in CODES if code not in readings]
    if missing:
        raise TableError(f"no reading at code {missing[0]:+d} ({len(missing)} missing)")

    lsb = (readings[FULL_SCALE] - readings[-FULL_SCALE]) / (2 * FULL_SCALE)
    if lsb <= 0:
        raise TableError(f"the table does not rise with the code (mean step {lsb * 1e6:.3f} uV)")
    dnl = {code: (readings[code + 1] - readings[code]) / lsb - 1 for code in CODES if code < FULL_SCALE}
    low, high = min(dnl.values()), max(dnl.values())
    return Steps(lsb, dnl, max(-low, high), low, high)
