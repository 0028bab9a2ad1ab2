"""Every bench that the crossings call for, at the seven crossings, into doc/records/."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from records.runs import ROOT, figures, log_text, runs, signoff_sim, stop_message, title, values, write  # noqa: E402

CONFIG = "records/crossings.toml"
CROSSINGS = ["ss_cold_high", "ff_hot_low", "ff_cold_low", "ss_hot_fast_passives", "ff_cold_slow_passives", "sf", "fs"]
# offset and trim with their seed counts; the rest at nominal
GROUPS = [("offset", ["offset"], 40), ("trim", ["trim"], 4),
          ("nominal", ["range", "idle", "startup", "dc", "ac", "stb", "settle", "rangestep", "noise", "psrr", "serial"], 0)]
OUT = "build/records/crossings"
RECORD = "doc/records/crossings.csv"
ROWS = "doc/records/crossings_rows.csv"


def corner_of(folder_name):
    names = [name for name in CROSSINGS if folder_name == name or folder_name.startswith(name + "_")]
    return max(names, key=len) if names else ""


def main():
    jobs = sys.argv[1] if len(sys.argv) > 1 else "3"
    groups = sys.argv[2].split(",") if len(sys.argv) > 2 else [name for name, _, _ in GROUPS]
    commands = [f"signoff sim {CONFIG} {' '.join(benches)} --corner {','.join(CROSSINGS)} --samples {samples} -j {jobs}"
                for name, benches, samples in GROUPS if name in groups]
    first_line = title("records/crossings.py", ["; ".join(commands)], ",".join(CROSSINGS), CONFIG)
    figure_rows, row_rows = [], []
    for name, benches, samples in GROUPS:
        if name not in groups:
            continue
        out = f"{OUT}/{name}"
        arguments = [CONFIG, *benches, "--corner", ",".join(CROSSINGS), "--samples", str(samples), "-j", jobs]
        command, code, lines = signoff_sim(arguments, out)
        for bench in benches:
            if not (ROOT / out / "spec" / bench).is_dir():
                figure_rows.append([bench, "", "", "", "", "", " ".join(command), f"no run folder (signoff exit {code})"])
                continue
            for corner, sample, folder in runs(out, bench):
                text = log_text(folder)
                run = str(folder.relative_to(ROOT))
                stop = stop_message(text)
                found = figures(text)
                if stop or not found:
                    figure_rows.append([bench, corner_of(folder.name) or corner, sample or "", folder.name, "", "",
                                        run, stop or "no figure in the log"])
                    continue
                for figure, value in found.items():
                    figure_rows.append([bench, corner_of(folder.name) or corner, sample or "", folder.name,
                                        figure, value, run, ""])
        for value in values(out):
            row_rows.append([name, value["row"], value["where"], value["value"], value["unit"], value["netlist"], ""])
        for line in lines:
            if line.startswith("row "):
                row_rows.append([name, line.split(",")[0].removeprefix("row "), "", "", "", "", line.strip()])

    write(RECORD, first_line, ["bench", "corner", "sample", "run_name", "figure", "value", "run", "stop"], figure_rows)
    write(ROWS, first_line, ["group", "row", "where", "value", "unit", "netlist", "signoff_says"], row_rows)
    stops = [row for row in figure_rows if row[7]]
    for row in stops:
        print(f"stop: {row[0]} {row[3]}: {row[7]}")
    print(f"figures {len(figure_rows) - len(stops)}, stopped runs {len(stops)}")
    return 1 if stops else 0


if __name__ == "__main__":
    sys.exit(main())
