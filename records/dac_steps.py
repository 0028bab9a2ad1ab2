"""DAC steps of 20 seeds at 27 C on tt, ss_cold and ff_hot, into doc/records/."""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from records.runs import figures, log_text, runs, signoff_sim, stop_message, title, write  # noqa: E402
from trim.steps import CODES  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 20
OUT = "build/records/dac_steps"
RECORD = "doc/records/dac_steps.csv"
SUMMARY = "doc/records/dac_steps_summary.csv"
FIGURES = ["lsb_uv", "step_error_lsb", "worst_step_from", "dnl_min_lsb", "dnl_max_lsb"]


def code_column(code):
    return f"{'m' if code < 0 else 'p'}{abs(code):02d}_uv"


def table(folder):
    path = folder / "codes.csv"
    if not path.is_file():
        return {}
    with path.open() as handle:
        return {int(row["code"]): float(row["out_minus_ref_v"]) for row in csv.DictReader(handle)}


def main():
    jobs = sys.argv[1] if len(sys.argv) > 1 else "3"
    arguments = ["records/dac_steps.toml", "dac_steps", "-j", jobs]
    first_line = title("records/dac_steps.py", ["signoff", "sim", *arguments], ",".join(CORNERS) + " at 27 C", "records/dac_steps.toml")
    command, _, _ = signoff_sim(arguments, OUT)

    rows = []
    for corner, sample, folder in runs(OUT, "dac_steps"):
        text = log_text(folder)
        found, offsets = figures(text), table(folder)
        stop = stop_message(text)
        if not stop and "step_error_lsb" not in found:
            stop = "no step_error_lsb in the log"
        rows.append([corner, sample] + [found.get(name, "") for name in FIGURES] + [stop]
                    + [f"{offsets[code] * 1e6:.3f}" if code in offsets else "" for code in CODES])
    write(RECORD, first_line, ["corner", "sample", *FIGURES, "stop"] + [code_column(code) for code in CODES], rows)

    # summary by corner
    summary = []
    for corner in CORNERS:
        done = [row for row in rows if row[0] == corner and row[3] != ""]
        stops = sum(1 for row in rows if row[0] == corner and row[7])
        if not done:
            summary.append([corner, 0, stops, "", "", "", "", "", ""])
            continue
        worst = max(done, key=lambda row: row[3])
        lsb = sum(row[2] for row in done) / len(done)
        summary.append([corner, len(done), stops, f"{lsb:.1f}", f"{worst[3]:.4f}", worst[1], int(worst[4]),
                        f"{min(row[5] for row in done):.4f}", f"{max(row[6] for row in done):.4f}"])
        print(f"{corner}: {len(done)} seeds, largest step error {worst[3]:.4f} LSB (sample {worst[1]}, "
              f"step from {int(worst[4]):+d}), DNL {min(row[5] for row in done):+.4f} to "
              f"{max(row[6] for row in done):+.4f} LSB, mean LSB {lsb:.1f} uV")
    write(SUMMARY, first_line, ["corner", "seeds", "stops", "lsb_uv", "step_error_lsb", "sample", "worst_step_from",
                                "dnl_min_lsb", "dnl_max_lsb"], summary)
    stops = sum(1 for row in rows if row[7])
    missing = len(CORNERS) * SAMPLES - len(rows)
    print(f"runs {len(rows)}, stops {stops}, missing runs {missing}")
    return 1 if stops or missing else 0


if __name__ == "__main__":
    sys.exit(main())
