import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "datasheet_plots.py")


def test_unwrap_removes_the_jump_either_way():
    assert datasheet_plots.unwrap([-170.0, 175.0, 160.0]) == [-170.0, -185.0, -200.0]
    assert datasheet_plots.unwrap([170.0, -175.0]) == [170.0, 185.0]


def test_missing_records_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(MeasureError):
        datasheet_plots.led_current(str(tmp_path / "spec"), "test")
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none"), str(tmp_path), "test"],
                          capture_output=True, text=True)
    assert done.returncode != 0


def values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r}\n" for r in rows))
    return str(path)


def test_sample_trips_known_answer(tmp_path):
    path = values(tmp_path, ["trip_mismatch,slow sample 2,127.5,C,schematic",
                             "trim_trip_mismatch,slow sample 1,130.0,C,schematic",
                             "trip_mismatch,slow sample 1,132.5,C,schematic",
                             "sink_typical,typical range_hi=0 temp=27,0.27,%,schematic",
                             "trim_trip_mismatch,slow sample 2,129.5,C,schematic"])
    assert datasheet_plots.sample_trips(path) == {1: (132.5, 130.0), 2: (127.5, 129.5)}


def test_sample_trips_unpaired_sample_fails(tmp_path):
    path = values(tmp_path, ["trip_mismatch,slow sample 1,132.5,C,schematic",
                             "trip_mismatch,slow sample 2,127.5,C,schematic",
                             "trim_trip_mismatch,slow sample 1,130.0,C,schematic"])
    with pytest.raises(MeasureError):
        datasheet_plots.sample_trips(path)


def test_sample_trips_garbled_value_fails(tmp_path):
    path = values(tmp_path, ["trip_mismatch,slow sample 1,13x,C,schematic",
                             "trim_trip_mismatch,slow sample 1,130.0,C,schematic"])
    with pytest.raises(MeasureError):
        datasheet_plots.sample_trips(path)
    with pytest.raises(MeasureError):
        datasheet_plots.sample_trips(str(tmp_path / "none.csv"))


def test_run_folder_takes_the_one_run_of_a_range(tmp_path):
    for run in ("fast_range_hi_1_temp_27", "fast_range_hi_0_temp_27", "typical_range_hi_1.0"):
        (tmp_path / "pin_step" / run).mkdir(parents=True)
    assert datasheet_plots.run_folder(str(tmp_path), "pin_step", "fast", 1) == "fast_range_hi_1_temp_27"
    assert datasheet_plots.run_folder(str(tmp_path), "pin_step", "typical", 1) == "typical_range_hi_1.0"
    with pytest.raises(MeasureError):
        datasheet_plots.run_folder(str(tmp_path), "pin_step", "slow", 1)
    (tmp_path / "pin_step" / "fast_range_hi_1_temp_150").mkdir()
    with pytest.raises(MeasureError):
        datasheet_plots.run_folder(str(tmp_path), "pin_step", "fast", 1)


def test_unknown_plot_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "spec"), str(tmp_path), "test", "nothing"],
                          capture_output=True, text=True)
    assert done.returncode != 0
