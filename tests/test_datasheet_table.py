import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_table  # noqa: E402

ENTRY = ("LED current", "10 mA", "sink", "*_range_hi_1_temp_27", "i_ma", "mA", "test run")


def runs(tmp_path, values):
    for corner, value in values.items():
        folder = tmp_path / "sink" / f"{corner}_range_hi_1_temp_27"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"i_ma = {value}\nerr_pct = 0.4\n")
    return str(tmp_path)


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("slow, fast", [(9.9, 10.1), (10.1, 9.9)])
def test_least_typical_greatest_in_either_order(tmp_path, slow, fast):
    line = datasheet_table.row([runs(tmp_path, {"typical": 10.0, "slow": slow, "fast": fast})], ENTRY)
    assert cells(line)[2:5] == ["9.9", "10", "10.1"]


def test_missing_figure_fails(tmp_path):
    spec = runs(tmp_path, {"typical": 10.0, "slow": 9.9})
    (tmp_path / "sink" / "slow_range_hi_1_temp_27" / "post.log").write_text("err_pct = 0.4\n")
    with pytest.raises(SystemExit):
        datasheet_table.row([spec], ENTRY)


def test_no_run_folder_fails(tmp_path):
    (tmp_path / "sink").mkdir()
    with pytest.raises(SystemExit):
        datasheet_table.row([str(tmp_path)], ENTRY)


def test_meas_lines_are_read(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text("dropout_v           =  1.717525e-01\ntdet = 2.2e-05 targ= 2.2e-05\n")
    assert datasheet_table.figures(str(folder)) == {"dropout_v": 0.1717525}


def test_samples_have_no_typical(tmp_path):
    entry = ("LED current", "samples", "sink", "typical_range_hi_1_temp_27_sample_*", "i_ma", "mA", "test")
    for k, value in ((1, 9.9), (2, 10.1)):
        folder = tmp_path / "sink" / f"typical_range_hi_1_temp_27_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"i_ma = {value}\n")
    assert cells(datasheet_table.row([str(tmp_path)], entry))[2:5] == ["9.9", "-", "10.1"]
