"""Every row of the channel on the schematic, for the README's schematic column, into doc/records/.

The CI run simulates the six analog blocks from their extracted layouts. This run takes
the same configuration with --schematic, so that the two columns differ only in the netlists.
"""

import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from records.runs import ROOT, signoff_sim, title, values, write  # noqa: E402

CONFIG = "signoff/sadmpd.toml"
OUT = "build/records/schematic"
RECORD = "doc/records/schematic_rows.csv"


def benches():
    return [bench["name"] for bench in tomllib.loads((ROOT / CONFIG).read_text())["bench"]]


def main():
    jobs = sys.argv[1] if len(sys.argv) > 1 else "3"
    arguments = [CONFIG, *benches(), "--schematic", "-j", jobs]
    first_line = title("records/schematic.py", ["signoff", "sim", *arguments], "each row's own", CONFIG,
                       schematic=True)
    command, code, lines = signoff_sim(arguments, OUT)
    rows = [[value["row"], value["where"], value["value"], value["unit"], value["netlist"]] for value in values(OUT)]
    says = [line.strip() for line in lines if line.startswith("row ")]
    write(RECORD, first_line, ["row", "where", "value", "unit", "netlist"], rows)
    for line in says:
        print(line)
    unmeasured = [line for line in says if "not measured" in line]
    # signoff labels channel figures "schematic" either way, so the run folders' cells decide
    extracted = sorted(str(path.relative_to(ROOT)) for path in (ROOT / OUT / "spec").glob("*/*/cells.spice")
                       if re.search(r"^\*\s*sadmpd_\w+, extracted\b", path.read_text(errors="replace"), re.M))
    if not rows or unmeasured or extracted:
        print(f"rows {len(rows)}, not measured {len(unmeasured)}, not on the schematic {len(extracted)} "
              f"(signoff exit {code})")
        return 1
    print(f"rows {len(rows)} on the schematic (signoff exit {code})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
