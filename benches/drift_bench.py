"""Offset drift over temperature of one sample after its production trim at 27 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.tester import SimulationError, from_signoff  # noqa: E402
from trim import TrimError, trim  # noqa: E402

TRIM_C, COLD_C, HOT_C = 27, -40, 105
# the 27 C operating point must land where the transient settled
AGREE_V = 50e-6


def main():
    tester = from_signoff()
    try:
        tester.power_up()
        result = trim(tester.apply)
        settled = tester.apply(result.code)
        offsets = {temp: tester.operating_point(temp) for temp in (TRIM_C, COLD_C, HOT_C)}
    except (SimulationError, TrimError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        tester.save_log()
    if abs(offsets[TRIM_C] - settled) > AGREE_V:
        print(f"drift bench failed: the 27 C operating point gives {offsets[TRIM_C] * 1e6:.1f} uV "
              f"where the transient settled at {settled * 1e6:.1f} uV", file=sys.stderr)
        return 1
    for temp in (COLD_C, HOT_C):
        print(f"offset at {temp} C: {offsets[temp] * 1e6:.1f} uV")
    print(f"code = {result.code}")
    drift = max(abs(offsets[temp] - offsets[TRIM_C]) for temp in (COLD_C, HOT_C))
    print(f"drift_mv = {drift * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
