import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NS = 1e-9


def run(*args, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "ifmeas", *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values[name] = float(number)
    return values


def refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
    return True


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


# AC

def test_ac_real_case():
    result = figures(run("ac", "--dir", CASES, "--file", "ac_rc.dat", "--vector", "gain_db"))
    expected = 40 - 10 * math.log10(1 + (2 * math.pi * 74e6 * 1e3 * 1e-12) ** 2)
    assert list(result) == ["gain_min_db"]
    assert result["gain_min_db"] == pytest.approx(expected, abs=0.03)


def test_ac_garbled_case_refused():
    assert refused(run("ac", "--dir", CASES, "--file", "ac_short_row.dat", "--vector", "gain_db"))
    assert refused(run("ac", "--dir", CASES, "--file", "ac_complex.dat", "--vector", "v(out)"))
    assert refused(run("ac", "--dir", CASES, "--file", "ac_rc.dat", "--vector", "gain"))
    assert refused(run("ac", "--dir", CASES, "--file", "absent.dat", "--vector", "gain_db"))


def test_directory_from_environment():
    result = figures(run("ac", "--file", "ac_rc.dat", "--vector", "gain_db", signoff_dir=CASES))
    assert result["gain_min_db"] == pytest.approx(39.15, abs=0.03)
    assert refused(run("ac", "--file", "ac_rc.dat", "--vector", "gain_db"))


# NOISE

def test_noise(tmp_path):
    freq = np.logspace(6, 9, 31)
    write_wrdata(tmp_path / "noise.dat", {"frequency": freq, "vn": np.full(freq.size, 4.1e-9)})
    result = figures(run("noise", "--dir", tmp_path, "--file", "noise.dat", "--vector", "vn"))
    assert result == {"vn_in_nv": pytest.approx(4.1, rel=1e-6)}


def test_noise_not_spanning_refused(tmp_path):
    freq = np.logspace(6, 7.8, 19)
    write_wrdata(tmp_path / "noise.dat", {"frequency": freq, "vn": np.full(freq.size, 4.1e-9)})
    assert refused(run("noise", "--dir", tmp_path, "--file", "noise.dat", "--vector", "vn"))


# START-UP

MHZ = ("26", "50", "74")


def write_burst(folder, strip, t, start, envelopes, cm):
    """Runs of one strip, a tone burst at each frequency from start with the given envelope."""
    common = 0.6 + 0.2 * np.exp(-t / (4 * NS))
    for mhz, amplitude in zip(MHZ, envelopes):
        angle = 2 * math.pi * int(mhz) * 1e6 * (t - start)
        tone = np.where(t >= start, amplitude, 0.0)
        write_wrdata(folder / f"{strip}_{mhz}_sine.dat",
                     {"time": t, "vdiff": common + tone * np.sin(angle), "vcm": cm})
        write_wrdata(folder / f"{strip}_{mhz}_cosine.dat",
                     {"time": t, "vdiff": common + tone * np.cos(angle), "vcm": cm})
    write_wrdata(folder / f"{strip}_none.dat", {"time": t, "vdiff": common, "vcm": cm})


def write_startup(folder, taus, release=10 * NS, lead=5 * NS):
    """Woken strip enabled at 0, its envelope at each frequency rising as 1 - exp(-t / tau) from the release."""
    awake_time = np.linspace(0, 100 * NS, 10001)
    write_burst(folder, "awake", awake_time, lead, [0.05] * 3, np.full(awake_time.size, 0.6))
    t = np.linspace(0, 80 * NS, 8001)
    growth = [1 - np.exp(-np.maximum(t - release, 0) / tau) for tau in taus]
    write_burst(folder, "woken", t, release, [0.05 * rise for rise in growth], 0.6 + 0.15 * np.exp(-t / NS))
    (folder / "timing.txt").write_text(f"release = {release:g}\nlead = {lead:g}\n")


def startup_args(folder, end):
    return ("startup", "--dir", folder, "--timing", "timing.txt", "--mhz", ",".join(MHZ), "--vector", "vdiff",
            "--cm-vector", "vcm", "--enable", "0", "--end", end, "--name", "startup")


def within_1db(tau):
    """Start-up of a 1 - exp(-t / tau) rise from a release at 10 ns."""
    return 10 + tau / NS * math.log(1 / (1 - 10 ** (-1 / 20)))


@pytest.mark.parametrize("taus", [(1 * NS, 3 * NS, 2 * NS), (3 * NS, 2 * NS, 1 * NS)])
def test_startup_worst_of_three_tones(tmp_path, taus):
    write_startup(tmp_path, taus)
    result = run(*startup_args(tmp_path, 80e-9))
    expected = {f"startup_{mhz}_ns": pytest.approx(within_1db(tau), abs=0.02) for mhz, tau in zip(MHZ, taus)}
    expected["startup_ns"] = pytest.approx(within_1db(3 * NS), abs=0.02)
    assert figures(result) == expected
    assert result.stdout.splitlines()[-1].startswith("startup_ns = 16.6")


def test_startup_release_from_timing_file(tmp_path):
    write_startup(tmp_path, (1 * NS, 1 * NS, 1 * NS), release=13 * NS)
    assert figures(run(*startup_args(tmp_path, 80e-9)))["startup_ns"] == pytest.approx(
        within_1db(1 * NS) + 3, abs=0.02)


def test_startup_missed_window_reads_100(tmp_path):
    write_startup(tmp_path, (1 * NS, 40 * NS, 2 * NS))
    assert figures(run(*startup_args(tmp_path, 80e-9))) == {
        "startup_26_ns": pytest.approx(within_1db(1 * NS), abs=0.02), "startup_50_ns": 100,
        "startup_74_ns": pytest.approx(within_1db(2 * NS), abs=0.02), "startup_ns": 100}


@pytest.mark.parametrize("name, text", [
    ("timing.txt", "release = 1e-08\n"),
    ("timing.txt", "release = 1e-08\nlead = 5e-09\ncm = 0.6\n"),
    ("woken_50_cosine.dat", "time vdiff\n0 0.6\n1e-9\n"),
    ("awake_none.dat", "time vcm\n0 0.6\n1e-7 0.6\n"),
])
def test_startup_garbled_file_refused(tmp_path, name, text):
    write_startup(tmp_path, (1 * NS, 2 * NS, 3 * NS))
    (tmp_path / name).write_text(text)
    assert refused(run(*startup_args(tmp_path, 80e-9)))


@pytest.mark.parametrize("name", ["timing.txt", "woken_none.dat", "awake_74_cosine.dat", "woken_26_sine.dat"])
def test_startup_missing_file_refused(tmp_path, name):
    write_startup(tmp_path, (1 * NS, 2 * NS, 3 * NS))
    (tmp_path / name).unlink()
    assert refused(run(*startup_args(tmp_path, 80e-9)))


def test_startup_end_beyond_data_refused(tmp_path):
    write_startup(tmp_path, (1 * NS, 2 * NS, 3 * NS))
    assert refused(run(*startup_args(tmp_path, 90e-9)))


@pytest.mark.parametrize("mhz", ["26,50,x", "26,26", "26,-50"])
def test_startup_bad_tone_list_refused(tmp_path, mhz):
    write_startup(tmp_path, (1 * NS, 2 * NS, 3 * NS))
    args = list(startup_args(tmp_path, 80e-9))
    args[args.index("--mhz") + 1] = mhz
    assert refused(run(*args))


# OFFSET AND CURRENT

def test_offset(tmp_path):
    t = np.linspace(0, 400 * NS, 4001)
    vdiff = np.where(t < 20 * NS, 0.3, -3.1e-3)
    write_wrdata(tmp_path / "tran.dat", {"time": t, "vdiff": vdiff})
    result = figures(run("offset", "--dir", tmp_path, "--file", "tran.dat", "--vector", "vdiff",
                         "--from", "20e-9", "--to", "95e-9"))
    assert result == {"offset_mv": pytest.approx(-3.1, rel=1e-6)}


def test_current(tmp_path):
    t = np.array([0, 100, 100.001, 1000, 1100]) * NS
    write_wrdata(tmp_path / "tran.dat", {"time": t, "idd": [1.9e-3, 1.9e-3, 0, 0, 1.9e-3]})
    result = figures(run("current", "--dir", tmp_path, "--file", "tran.dat", "--vector", "idd",
                         "--from", "0", "--to", "1e-6"))
    assert result == {"idd_ua": pytest.approx(190, rel=1e-4)}


@pytest.mark.parametrize("window", [("95e-9", "20e-9"), ("20e-9", "2e-6"), ("20e-9", "nan"), ("x", "1e-6")])
def test_bad_window_refused(tmp_path, window):
    t = np.linspace(0, 400 * NS, 401)
    write_wrdata(tmp_path / "tran.dat", {"time": t, "vdiff": np.zeros(t.size)})
    assert refused(run("offset", "--dir", tmp_path, "--file", "tran.dat", "--vector", "vdiff",
                       "--from", window[0], "--to", window[1]))


# PPM

def write_ppm(folder, levels):
    t = np.linspace(0, 4000 * NS, 4001)
    write_wrdata(folder / "tran.dat", {"time": t, "vdet": np.asarray(levels)[np.minimum(t // 1e-6, 3).astype(int)]})


PPM_HOLDS = "0.5e-6,1.5e-6,2.5e-6,3.5e-6"


def ppm_args(folder, symbols):
    return ("ppm", "--dir", folder, "--file", "tran.dat", "--vector", "vdet", "--holds", PPM_HOLDS,
            "--symbols", symbols, "--names", "delta_26_mv,delta_74_mv")


def test_ppm(tmp_path):
    write_ppm(tmp_path, [5.4e-3, 1.0e-3, 0.6e-3, 4.6e-3])
    result = run(*ppm_args(tmp_path, "0,1"))
    assert figures(result) == {"delta_26_mv": pytest.approx(4.4), "delta_74_mv": pytest.approx(4.0),
                               "errors": 0, "empty_mv": pytest.approx(1.0)}
    assert result.stdout.splitlines()[-1] == "empty_mv = 1"


def test_ppm_errors_counted(tmp_path):
    write_ppm(tmp_path, [5.4e-3, 1.0e-3, 0.6e-3, 4.6e-3])
    assert figures(run(*ppm_args(tmp_path, "1,1"))) == {"delta_26_mv": pytest.approx(-4.4),
                                                         "delta_74_mv": pytest.approx(4.0), "errors": 1,
                                                         "empty_mv": pytest.approx(5.4)}


@pytest.mark.parametrize("symbols", ["0", "0,2", "0,1,0", "a,b"])
def test_ppm_bad_symbols_refused(tmp_path, symbols):
    write_ppm(tmp_path, [5.4e-3, 1.0e-3, 0.6e-3, 4.6e-3])
    assert refused(run(*ppm_args(tmp_path, symbols)))


def write_ppm_with_enable(folder, levels, first_enable):
    t = np.linspace(0, 4000 * NS, 40001)
    slot = np.minimum(t // 1e-6, 3).astype(int)
    phase = t - slot * 1e-6 - first_enable
    enable = np.where((phase >= 0) & (phase < 100 * NS), 1.2, 0.0)
    write_wrdata(folder / "tran.dat", {"time": t, "vdet": np.asarray(levels)[slot], "enable": enable})


def test_ppm_holds_from_enable_edges(tmp_path):
    write_ppm_with_enable(tmp_path, [5.4e-3, 1.0e-3, 0.6e-3, 4.6e-3], 65 * NS)
    result = run("ppm", "--dir", tmp_path, "--slots", "1,2,3,4", "--hold", "500e-9", "--first-enable", "65e-9",
                 "--symbols", "0,1", "--names", "delta_26_mv,delta_74_mv")
    assert figures(result) == {"delta_26_mv": pytest.approx(4.4), "delta_74_mv": pytest.approx(4.0),
                               "errors": 0, "empty_mv": pytest.approx(1.0)}


def test_ppm_moved_enable_refused(tmp_path):
    write_ppm_with_enable(tmp_path, [5.4e-3, 1.0e-3, 0.6e-3, 4.6e-3], 75 * NS)
    assert refused(run("ppm", "--dir", tmp_path, "--slots", "1,2,3,4", "--hold", "500e-9",
                       "--first-enable", "65e-9", "--symbols", "0,1", "--names", "delta_26_mv,delta_74_mv"))
    assert refused(run("ppm", "--dir", tmp_path, "--slots", "1,2,3,4", "--symbols", "0,1",
                       "--names", "delta_26_mv,delta_74_mv"))
