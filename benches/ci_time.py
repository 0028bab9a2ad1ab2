"""Bench times of a sign-off run, from the start and end stamps of each run folder."""

import sys
from collections import defaultdict
from pathlib import Path

STARTS = ("run.sp", "header.spice")
ENDS = ("run.log", "command.log")


def run_seconds(folder):
    """Wall time of one run: its deck or header written, to its log's last write."""
    start = next((folder / name for name in STARTS if (folder / name).is_file()), None)
    end = next((folder / name for name in ENDS if (folder / name).is_file()), None)
    if start is None or end is None:
        raise ValueError(f"{folder} has no start or end stamp")
    return max(0.0, end.stat().st_mtime - start.stat().st_mtime)


def bench_times(spec):
    """{bench: [seconds of each run]} under a run's spec folder."""
    times = defaultdict(list)
    for folder in sorted(path for path in Path(spec).glob("*/*") if path.is_dir()):
        times[folder.parent.name].append(run_seconds(folder))
    if not times:
        raise ValueError(f"no bench runs under {spec}")
    return dict(times)


def table(times):
    lines = [f"{'bench':<10} {'runs':>5} {'total s':>9} {'longest s':>10}"]
    for bench, seconds in sorted(times.items(), key=lambda item: -sum(item[1])):
        lines.append(f"{bench:<10} {len(seconds):>5} {sum(seconds):>9.1f} {max(seconds):>10.1f}")
    lines.append(f"{'all':<10} {sum(map(len, times.values())):>5} {sum(map(sum, times.values())):>9.1f}")
    return "\n".join(lines)


def main(argv):
    report = Path(argv[1] if len(argv) > 1 else "build/signoff/sadmpd/report.json")
    if not report.is_file():
        print(f"no sign-off report at {report}", file=sys.stderr)
        return 1
    text = table(bench_times(report.parent / "spec"))
    print(text)
    (report.parent / "ci-time.txt").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
