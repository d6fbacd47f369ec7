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


def test_cpu_printed_by_the_command_replaces_its_span(tmp_path):
    folder = tmp_path / "model" / "tt"
    write_run(folder, 3000, 3120)
    (folder / "run.log").write_text("model_gain_db = 43.05\ncommand_s = 120\ncpu_s = 610.5\n")
    os.utime(folder / "run.log", (3120, 3120))
    write_run(tmp_path / "model" / "ss", 3000, 3100)
    assert bench_times(tmp_path)["model"] == (2, pytest.approx(710.5), pytest.approx(120))


@pytest.mark.parametrize("line", ["cpu_s = ", "cpu_s = 12 s", "cpu_s = nan", "cpu_s = -3", "cpu_s = 1\ncpu_s = 2"])
def test_unreadable_cpu_line_fails(tmp_path, line):
    folder = tmp_path / "model" / "tt"
    write_run(folder, 3000, 3120)
    (folder / "run.log").write_text(f"command_s = 120\n{line}\n")
    with pytest.raises(SystemExit):
        bench_times(tmp_path)
