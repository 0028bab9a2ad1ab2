"""Production trim of one mismatch sample, printed as offset_uv and code, and the same code read in the high range."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.tester import SimulationError, from_signoff  # noqa: E402
from trim import TrimError, trim  # noqa: E402


def main():
    tester = from_signoff()
    try:
        start = tester.power_up()
        result = trim(tester.apply)
        residual = tester.apply(result.code)
        high = tester.select_range(1)
    except (SimulationError, TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        tester.save_log()
    print(f"untrimmed_uv = {start * 1e6:.3f}")
    print(f"code = {result.code}")
    print(f"offset_uv = {abs(residual) * 1e6:.3f}")
    print(f"high_offset_uv = {abs(high) * 1e6:.3f}")
    if not result.passed:
        print(f"trim failed: {result.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
