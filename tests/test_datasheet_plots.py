import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet_plots  # noqa: E402
from dacmeas import MeasureError  # noqa: E402

LSB = 1.0 / 1024


def transfer(step_error, at=512):
    volts = [-code * LSB for code in range(1024)]
    for code in range(at, 1024):
        volts[code] -= step_error * LSB
    return volts


def test_largest_dnl_run_in_either_order():
    small, large = transfer(0.1), transfer(-0.3)
    assert datasheet_plots.largest_dnl_run({"tt": small, "ss_hot_sample_10": large}) == "ss_hot_sample_10"
    assert datasheet_plots.largest_dnl_run({"ss_hot_sample_10": large, "tt": small}) == "ss_hot_sample_10"


def test_no_runs_fails():
    with pytest.raises(MeasureError):
        datasheet_plots.largest_dnl_run({})


def test_missing_run_folder_fails(tmp_path):
    assert datasheet_plots.main(["--runs", str(tmp_path), "--out", str(tmp_path / "plots")]) == 1
