import json
import os

import pytest

from benches.ci_time import bench_times, check_times, fault_times, main, report_text, run_seconds, table


def stamp(folder, start, end, command=False):
    folder.mkdir(parents=True)
    first, last = ("header.spice", "command.log") if command else ("run.sp", "run.log")
    (folder / first).write_text("")
    (folder / last).write_text("")
    os.utime(folder / first, (start, start))
    os.utime(folder / last, (end, end))


def test_times_per_bench(tmp_path):
    stamp(tmp_path / "dc" / "tt", 100, 103)
    stamp(tmp_path / "trim" / "tt_sample_1", 100, 111, command=True)
    stamp(tmp_path / "trim" / "tt_sample_2", 200, 209, command=True)
    times = bench_times(tmp_path)
    assert times == {"dc": [3.0], "trim": [11.0, 9.0]}
    rows = table(times).splitlines()
    assert rows[1].split() == ["trim", "2", "20.0", "11.0"]
    assert rows[-1].split() == ["all", "3", "23.0"]


def test_run_without_log_fails(tmp_path):
    (tmp_path / "dc" / "tt").mkdir(parents=True)
    (tmp_path / "dc" / "tt" / "run.sp").write_text("")
    with pytest.raises(ValueError):
        run_seconds(tmp_path / "dc" / "tt")


def test_empty_run_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times(tmp_path)


def report(folder, checks):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"checks": checks}))
    return folder / "report.json"


def test_checks_and_faults_of_an_analog_configuration(tmp_path):
    path = report(tmp_path / "sadmpd_ota", {"drc": {"status": "pass", "seconds": 8.0},
                                             "faults": {"status": "pass", "seconds": 6.0}})
    fault = tmp_path / "sadmpd_ota" / "faults" / "pair_aabb"
    fault.mkdir(parents=True)
    for name, stamp_s in (("patch.log", 100), ("command.log", 104.5)):
        (fault / name).write_text("")
        os.utime(fault / name, (stamp_s, stamp_s))
    assert check_times(path) == [("drc", "pass", 8.0), ("faults", "pass", 6.0)]
    assert fault_times(tmp_path / "sadmpd_ota" / "faults") == {"pair_aabb": 4.5}
    text = report_text(path)
    assert "== sadmpd_ota: 14.0 s in checks" in text
    assert text.splitlines()[-1].split() == ["pair_aabb", "4.5"]


def test_check_without_seconds_fails(tmp_path):
    path = report(tmp_path / "x", {"drc": {"status": "pass"}})
    with pytest.raises(ValueError):
        check_times(path)


def test_faults_run_without_folder_fail(tmp_path):
    path = report(tmp_path / "x", {"faults": {"status": "pass", "seconds": 1.0}})
    with pytest.raises(ValueError):
        report_text(path)


def test_missing_report_fails(tmp_path):
    assert main(["ci_time.py", str(tmp_path / "none" / "report.json")]) == 1
