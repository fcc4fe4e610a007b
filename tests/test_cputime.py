# ----------------------------------------------------------------
# test_cputime.py
# Bench CPU totals from process readings
# ----------------------------------------------------------------

import os
from pathlib import Path

from fogtiq.cputime import bench_of, process_times, totals

ROOT = Path("/work/build/signoff")


def test_a_corner_folder_counts_to_its_bench():
    assert bench_of(ROOT / "fogtiq/spec/ramp/tt", ROOT) == "fogtiq ramp"
    assert bench_of(ROOT / "fogtiq_tiq/lvs", ROOT) == "fogtiq_tiq"


def test_the_last_reading_of_each_process_is_summed():
    latest = {(1, 10): (str(ROOT / "fogtiq/spec/ramp/tt"), 60.0),
              (2, 11): (str(ROOT / "fogtiq/spec/ramp/ss_cold"), 30.0),
              (3, 12): (str(ROOT / "fogtiq/spec/th/tt"), 6.0)}
    assert totals(latest, ROOT) == {"fogtiq ramp": 90.0, "fogtiq th": 6.0}


def test_this_process_is_found_under_its_own_folder():
    found = process_times(Path(os.getcwd()))
    assert any(pid == os.getpid() for pid, _ in found)
