"""Times of sign-off runs: each check's seconds as signoff reports them, each bench's runs
from the start and end stamps of its run folders, and each planted fault from its folder."""

import json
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


def check_times(report):
    """[(check, status, seconds)] of a report.json, in the report's order."""
    checks = json.loads(Path(report).read_text()).get("checks")
    if not isinstance(checks, dict) or not checks:
        raise ValueError(f"{report} lists no checks")
    rows = []
    for name, check in checks.items():
        if not isinstance(check.get("seconds"), (int, float)):
            raise ValueError(f"{report}: check {name} has no seconds")
        rows.append((name, check.get("status", "?"), float(check["seconds"])))
    return rows


def fault_times(folder):
    """{fault: seconds} from the first to the last file written in each fault's folder."""
    times = {}
    for fault in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
        stamps = [path.stat().st_mtime for path in fault.rglob("*") if path.is_file()]
        if not stamps:
            raise ValueError(f"fault folder {fault} is empty")
        times[fault.name] = max(stamps) - min(stamps)
    return times


def report_text(report):
    """The time table of one configuration's run."""
    report = Path(report)
    if not report.is_file():
        raise ValueError(f"no sign-off report at {report}")
    checks = check_times(report)
    lines = [f"== {report.parent.name}: {sum(seconds for _, _, seconds in checks):.1f} s in checks"]
    lines += [f"{'check':<10} {'status':<7} {'s':>9}"]
    lines += [f"{name:<10} {status:<7} {seconds:>9.1f}" for name, status, seconds in checks]
    if (report.parent / "spec").is_dir():
        lines += ["", table(bench_times(report.parent / "spec"))]
    ran_faults = any(name == "faults" and status not in ("n/a",) for name, status, _ in checks)
    if ran_faults:
        if not (report.parent / "faults").is_dir():
            raise ValueError(f"{report.parent} ran faults but holds no faults folder")
        faults = fault_times(report.parent / "faults")
        lines += ["", f"{'fault':<28} {'s':>9}"]
        lines += [f"{name:<28} {seconds:>9.1f}" for name, seconds in faults.items()]
    return "\n".join(lines)


def main(argv):
    reports = argv[1:] or ["build/signoff/sadmpd/report.json"]
    texts = []
    for report in reports:
        try:
            texts.append(report_text(report))
        except ValueError as error:
            print(error, file=sys.stderr)
            return 1
    text = "\n\n".join(texts)
    print(text)
    Path(reports[0]).parent.parent.joinpath("ci-time.txt").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
