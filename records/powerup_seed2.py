"""Power-up and trim of every seed of draw 2 at tt, ss_cold and ff_hot, into doc/records/."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from records.runs import figures, log_text, runs, signoff_sim, stop_message, title, write  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 24
OUT = "build/records/powerup_seed2"
RECORD = "doc/records/powerup_seed2.csv"


def main():
    jobs = sys.argv[1] if len(sys.argv) > 1 else "3"
    arguments = ["signoff/sadmpd.toml", "trim", "--corner", ",".join(CORNERS), "--samples", str(SAMPLES),
                 "--seed", "2", "-j", jobs]
    first_line = title("records/powerup_seed2.py", ["signoff", "sim", *arguments], ",".join(CORNERS), "signoff/sadmpd.toml")
    signoff_sim(arguments, OUT)

    rows = []
    for corner, sample, folder in runs(OUT, "trim"):
        text = log_text(folder)
        found = figures(text)
        stop = stop_message(text)
        if not stop and "offset_uv" not in found:
            stop = "no offset_uv in the log"
        rows.append([corner, sample, int(found["code"]) if "code" in found else "",
                     found.get("untrimmed_uv", ""), found.get("offset_uv", ""), stop])

    write(RECORD, first_line, ["corner", "sample", "code", "untrimmed_uv", "offset_uv", "stop"], rows)

    # summary
    missing = len(CORNERS) * SAMPLES - len(rows)
    stops = sum(1 for row in rows if row[5])
    for corner in CORNERS:
        offsets = [row[4] for row in rows if row[0] == corner and row[4] != ""]
        worst = f"{max(offsets):.1f} uV" if offsets else "none"
        print(f"{corner}: {len(offsets)} seeds trimmed, worst offset_uv {worst}")
    print(f"runs {len(rows)}, stops {stops}, missing runs {missing}")
    return 1 if stops or missing else 0


if __name__ == "__main__":
    sys.exit(main())
