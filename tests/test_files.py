from pathlib import Path

import numpy as np
import pytest

from ifmeas import MeasureError, read_values, read_wrdata

CASES = Path(__file__).parent / "cases"


# NGSPICE OUTPUT

def test_real_ac_file():
    data = read_wrdata(CASES / "ac_rc.dat", ["frequency", "gain_db"])
    assert list(data) == ["frequency", "gain_db", "vdb(out)", "vm(out)"]
    assert data["frequency"].size == 14
    assert data["frequency"][0] == pytest.approx(10e6)
    assert data["frequency"][-1] == pytest.approx(200e6, rel=0.01)
    np.testing.assert_array_equal(data["gain_db"], data["vdb(out)"])
    np.testing.assert_allclose(10 ** (data["gain_db"] / 20), data["vm(out)"], rtol=1e-6)
    assert data["gain_db"][0] == pytest.approx(40, abs=0.05)


def test_complex_columns_refused():
    with pytest.raises(MeasureError, match="repeated"):
        read_wrdata(CASES / "ac_complex.dat")


def test_short_row_case_refused():
    with pytest.raises(MeasureError, match=":6:"):
        read_wrdata(CASES / "ac_short_row.dat")


# WRITTEN FILES

def write(tmp_path, text, name="data.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_minimal_file(tmp_path):
    path = write(tmp_path, " time v(a) \n 0 1.5 \n 1e-9 -2.5e-3 \n\n")
    data = read_wrdata(path, ["time", "v(a)"])
    np.testing.assert_array_equal(data["time"], [0, 1e-9])
    np.testing.assert_array_equal(data["v(a)"], [1.5, -2.5e-3])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("time v(a)\n", "no data rows"),
    ("time\n0\n", "header"),
    ("0 1\n1 2\n", "vector names"),
    ("time v(a)\n0 1\n1\n", "fields"),
    ("time v(a)\n0 1\n1 2 3\n", "fields"),
    ("time v(a)\n0 1\n1 abc\n", "not a number"),
    ("time v(a)\n0 1\n1 nan\n", "not a finite"),
    ("time v(a)\n0 1\n\n1 2\n", "fields"),
])
def test_garbled_file_refused(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path, text))


def test_missing_file_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.dat")


def test_absent_vector_refused(tmp_path):
    path = write(tmp_path, "time v(a)\n0 1\n1 2\n")
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        read_wrdata(path, ["time", "v(b)"])


# NAMED VALUES

def test_values_file(tmp_path):
    path = write(tmp_path, "lead = 5e-09\n\nrelease = 1E-08\n", "timing.txt")
    assert read_values(path, ("release", "lead")) == {"release": 1e-8, "lead": 5e-9}


@pytest.mark.parametrize("text", [
    "release = 1e-08\n",
    "lead = 5e-09\n",
    "release = 1e-08\nlead = 5e-09\nlead = 6e-09\n",
    "release = 1e-08\nlead = x\n",
    "release 1e-08\nlead = 5e-09\n",
    "release = 1e-08\nlead = 5e-09\ncm = 0.6\n",
])
def test_garbled_values_refused(tmp_path, text):
    with pytest.raises(MeasureError):
        read_values(write(tmp_path, text, "timing.txt"), ("release", "lead"))


def test_missing_values_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_values(tmp_path / "timing.txt", ("release", "lead"))
