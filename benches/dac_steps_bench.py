"""Offset at every trim code of one mismatch sample, stepped from -31 to +31 in one power-up."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.tester import SimulationError, from_signoff  # noqa: E402
from trim.steps import CODES, TableError, steps  # noqa: E402


def main():
    tester = from_signoff()
    table = {}
    try:
        tester.power_up()
        for code in CODES:
            table[code] = tester.apply(code)
        result = steps(table)
    except (SimulationError, TableError) as error:
        print(f"dac step bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        tester.save_log()

    lines = ["code,out_minus_ref_v"] + [f"{code},{table[code]!r}" for code in CODES]
    (tester.folder / "codes.csv").write_text("\n".join(lines) + "\n")
    worst = max(result.dnl_lsb, key=lambda code: abs(result.dnl_lsb[code]))
    print(f"lsb_uv = {result.lsb_v * 1e6:.3f}")
    print(f"step_error_lsb = {result.step_error_lsb:.5f}")
    print(f"worst_step_from = {worst}")
    print(f"dnl_min_lsb = {result.dnl_min_lsb:.5f}")
    print(f"dnl_max_lsb = {result.dnl_max_lsb:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
