"""Offset drift over temperature of one sample after its production trim at 27 C."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.tester import SimulationError, from_signoff  # noqa: E402
from trim import TrimError, trim  # noqa: E402

TRIM_C, COLD_C, HOT_C, STEPS = 27, -40, 105, 10
# the sweep's 27 C point must land where the transient settled
AGREE_V = 50e-6


def largest_drift(offsets, reference=TRIM_C):
    """Largest |offset - offset at the trim temperature| over a {temperature: V} map."""
    if reference not in offsets or len(offsets) < 2:
        raise ValueError(f"need the {reference} C offset and at least one other temperature")
    values = list(offsets.values())
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise ValueError("offsets must be finite numbers")
    return max(abs(value - offsets[reference]) for value in values)


def main():
    # Sparse 1.3: with KLU the temperature sweep met a singular first step on one seed, at a
    # DAC node that only the 1 TOhm shunt ties down while its switches are off
    tester = from_signoff(solver="sparse")
    try:
        tester.power_up()
        result = trim(tester.apply)
        settled = tester.apply(result.code)
        offsets = tester.temperature_sweep(TRIM_C, COLD_C, (COLD_C - TRIM_C) / STEPS)
        offsets.update(tester.temperature_sweep(TRIM_C, HOT_C, (HOT_C - TRIM_C) / STEPS))
    except (SimulationError, TrimError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        tester.save_log()
    if abs(offsets[TRIM_C] - settled) > AGREE_V:
        print(f"drift bench failed: the sweep gives {offsets[TRIM_C] * 1e6:.1f} uV at 27 C "
              f"where the transient settled at {settled * 1e6:.1f} uV", file=sys.stderr)
        return 1
    for temp in (COLD_C, HOT_C):
        print(f"offset at {temp} C: {offsets[temp] * 1e6:.1f} uV")
    print(f"code = {result.code}")
    drift = largest_drift(offsets)
    print(f"drift_mv = {drift * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
