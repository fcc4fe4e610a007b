# ----------------------------------------------------------------
# test_plots.py
# Datasheet plots refuse missing records
# ----------------------------------------------------------------

import pytest

from fogtiq.plots import record, startup
from fogtiq.transitions import MeasurementError


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        record(tmp_path, "fogtiq", "ramp", "tt", "ramp_bits.txt")


def test_startup_needs_every_corner(tmp_path):
    folder = tmp_path / "fogtiq" / "spec" / "ldo_startup" / "tt"
    folder.mkdir(parents=True)
    (folder / "ldo_startup_rail.txt").write_text(" 0 0 0 0\n 1e-6 3.3 1e-6 1.2\n")
    with pytest.raises(MeasurementError):
        startup(tmp_path, tmp_path, "test")
