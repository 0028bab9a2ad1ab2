import os

import pytest

from benches.ci_time import bench_times, run_seconds, table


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
