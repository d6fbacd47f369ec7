import os

import pytest

from scripts.bench_times import bench_times


def write_run(folder, start, end):
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    log = folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_cpu_sums_runs_and_wall_spans_them(tmp_path):
    write_run(tmp_path / "startup" / "tt", 1000, 1100)
    write_run(tmp_path / "startup" / "slow_cold", 1010, 1250)
    write_run(tmp_path / "ac" / "tt", 2000, 2005)
    times = bench_times(tmp_path)
    assert times["startup"] == (2, pytest.approx(340), pytest.approx(250))
    assert times["ac"] == (1, pytest.approx(5), pytest.approx(5))


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit):
        bench_times(tmp_path)
