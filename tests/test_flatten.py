# ----------------------------------------------------------------
# test_flatten.py
# Flattened device list and binary raw records
# ----------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from fogtiq.flatten import devices, read_raw, subcircuits, worst_pairs
from fogtiq.transitions import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def write_raw(path, names, values):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def test_devices_take_the_simulator_names():
    library = subcircuits([CASES / "flatten_block.spice"])
    found = devices(library, "top", "xdut", ["a", "y", "vin", "vss"])
    names = {path: (kind, nodes) for path, kind, nodes in found}
    assert len(found) == 5
    assert names["xdut.xone.xm1"] == ("lv", ["xdut.mid", "a", "vin", "vin"])
    assert names["xdut.xtwo.xm2"] == ("lv", ["y", "xdut.mid", "0", "0"])
    assert names["xdut.xm3"] == ("hv", ["y", "a", "vin", "vin"])


def test_a_wrong_port_count_is_refused():
    library = subcircuits([CASES / "flatten_block.spice"])
    with pytest.raises(MeasurementError):
        devices(library, "top", "xdut", ["a", "y", "vin"])


def test_a_raw_file_reads_back(tmp_path):
    values = np.arange(12, dtype=float).reshape(4, 3)
    write_raw(tmp_path / "run.raw", ["time", "v(a)", "xdut.mid"], values)
    names, read = read_raw(tmp_path / "run.raw")
    assert names == ["time", "v(a)", "xdut.mid"]
    assert np.array_equal(read, values)


def test_a_short_raw_file_fails(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(a)"], np.zeros((4, 2)))
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "run.raw").write_bytes(data[:-8])
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "run.raw")


# ---------------------------------------------------------------- worst pair

RECORDS = {"a": np.array([0.0, 1.2, 0.05]), "b": np.array([0.0, -0.1, 0.0]), "c": np.array([3.3, 3.3, 3.4]),
           "0": np.zeros(3)}
FOUND = [("x.m1", "lv", ["a", "b", "0", "0"]), ("x.m2", "hv", ["c", "a", "0", "0"]),
         ("x.m3", "lv", ["a", "0", "0", "0"])]


def test_the_worst_pair_of_each_class_is_found_in_either_order():
    for found in (FOUND, FOUND[::-1]):
        worst = worst_pairs(found, RECORDS.get, ["lv", "hv"])
        assert worst["lv"][0] == pytest.approx(1.3)
        assert worst["lv"][1] == "x.m1 (a, b)"
        assert worst["lv"][2] == 2
        assert worst["hv"][0] == pytest.approx(3.4)
        assert worst["hv"][1] == "x.m2 (c, 0)"


def test_a_class_without_devices_fails():
    with pytest.raises(MeasurementError, match="hv"):
        worst_pairs(FOUND[:1], RECORDS.get, ["lv", "hv"])
    with pytest.raises(MeasurementError):
        worst_pairs([], RECORDS.get, ["lv"])
