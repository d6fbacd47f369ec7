from pathlib import Path

import pytest

from ifmeas.files import MeasureError
from scripts import datasheet


def test_worst_of_a_min_row_in_both_orders():
    row = {"name": "gain", "min": 34}
    assert datasheet.worst_figure(row, [("tt", 40.9), ("slow_cold", 38.8)]) == ("38.8", "slow_cold")
    assert datasheet.worst_figure(row, [("slow_cold", 38.8), ("tt", 40.9)]) == ("38.8", "slow_cold")


def test_worst_of_a_max_row_in_both_orders():
    row = {"name": "startup", "max": 20}
    assert datasheet.worst_figure(row, [("tt", 12.2), ("slow_cold", 13.7)]) == ("13.7", "slow_cold")
    assert datasheet.worst_figure(row, [("slow_cold", 13.7), ("tt", 12.2)]) == ("13.7", "slow_cold")


def test_a_row_with_both_limits_gives_its_range():
    row = {"name": "offset", "min": -50, "max": 50}
    assert datasheet.worst_figure(row, [("tt", 10.1), ("tt", -11.0)]) == ("-11 to 10.1", "tt")


def test_status_follows_the_limit_and_the_stretch_mark():
    assert datasheet._met({"max": 10, "stretch": True}, [("tt", 12.2)]) == "missed (stretch)"
    assert datasheet._met({"min": 3}, [("tt", 7.7), ("fast_hot", 2.9)]) == "missed"
    assert datasheet._met({"min": 3}, []) == "not run"


def test_row_table_reads_included_limits(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "chip.limits.toml").write_text(
        '[[spec]]\nname = "gain"\nfigure = "ac.gain_min_db"\nmin = 34\nunit = "dB"\n')
    config = tmp_path / "signoff" / "chip.toml"
    config.write_text('include = "signoff/chip.limits.toml"\n'
                      '[[spec]]\nname = "model_gain"\nfigure = "model.gain_err_db"\nmax = 1\nunit = "dB"\n')
    run = tmp_path / "run" / "chip"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                             "gain,tt,40.9,dB,schematic\ngain,fast_hot,40.0,dB,schematic\n"
                                             "model_gain,tt,0.2,dB,schematic\n")
    table = datasheet.row_table([config], [run])
    assert "   * - gain\n     - min 34\n     - dB\n     - 40\n     - fast_hot" in table
    assert "     - model\n" in table


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,forty,dB,schematic\n")
    with pytest.raises(MeasureError):
        datasheet.read_values_csv(path)


def test_missing_offset_samples_fail(tmp_path):
    (tmp_path / "offset" / "tt_sample_1").mkdir(parents=True)
    (tmp_path / "offset" / "tt_sample_1" / "post.log").write_text("offset_mv = 1.5\n")
    with pytest.raises(MeasureError):
        datasheet.offsets(tmp_path)
