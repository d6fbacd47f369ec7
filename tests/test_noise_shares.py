import math
from pathlib import Path

import pytest

from ifmeas import MeasureError, noise_shares, read_noise_totals

CASES = Path(__file__).parent / "cases"


def test_shares_of_a_known_file():
    # stage1 9e-10 and stage2 4e-10 + 12e-10 of 25e-10 V^2
    total, parts = read_noise_totals(CASES / "noise_totals.txt")
    assert total == 5e-5
    assert len(parts) == 3
    shares = noise_shares(total, parts)
    assert shares["xstage1"] == pytest.approx(0.36)
    assert shares["xstage2"] == pytest.approx(0.64)


def test_larger_share_follows_the_device_in_either_order():
    high = {"n.xdut.xstage1.xm.nsg13_lv_nmos": 4e-5, "n.xdut.xstage2.xm.nsg13_lv_nmos": 3e-5}
    low = {"n.xdut.xstage1.xm.nsg13_lv_nmos": 3e-5, "n.xdut.xstage2.xm.nsg13_lv_nmos": 4e-5}
    assert noise_shares(5e-5, high)["xstage1"] == pytest.approx(0.64)
    assert noise_shares(5e-5, low)["xstage1"] == pytest.approx(0.36)


def test_shares_are_of_power_not_of_voltage():
    parts = {"n.xdut.xstage1.xm.nsg13_lv_nmos": 3e-5, "n.xdut.xstage2.xm.nsg13_lv_nmos": 1e-5}
    shares = noise_shares(math.sqrt(10) * 1e-5, parts)
    assert shares["xstage1"] == pytest.approx(0.9)


def test_devices_that_do_not_add_up_fail():
    parts = {"n.xdut.xstage1.xm.nsg13_lv_nmos": 3e-5}
    with pytest.raises(MeasureError):
        noise_shares(5e-5, parts)


def test_device_above_the_grouping_depth_fails():
    with pytest.raises(MeasureError):
        noise_shares(1e-5, {"n.xm": 1e-5})


def test_missing_total_fails(tmp_path):
    path = tmp_path / "shares.txt"
    path.write_text("inoise_total_n.xdut.xstage1.xm.nsg13_lv_nmos = 1e-5\n")
    with pytest.raises(MeasureError):
        read_noise_totals(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "shares.txt"
    path.write_text("inoise_total = 1e-5\ninoise_total_n.xdut.xstage1.xm.nsg13_lv_nmos = 1e-5x\n")
    with pytest.raises(MeasureError):
        read_noise_totals(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_noise_totals(tmp_path / "absent.txt")
