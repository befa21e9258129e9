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
