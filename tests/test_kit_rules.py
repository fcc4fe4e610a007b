# ----------------------------------------------------------------
# test_kit_rules.py
# Latch-up reach and wide-line spacing figures
# ----------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"

ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


def write_gds(path, shapes, cell="fogtiq_tiq"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    values = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    return {name: float(value) for name, value in values.items()}, lines


# ---------------------------------------------------------------- LU.b
STRIP = (ACTIV, (0, 0, 30, 1))


@pytest.mark.parametrize("shapes, distance, violations", [
    ([(ACTIV, (-1, 0, 0, 1)), (PSD, (-1.2, -0.2, 0, 1.2))],                     30.0, 1),
    ([(PSD, (14.5, -0.2, 15.5, 1.2))],                                         14.5, 0),
    ([(PSD, (-0.2, -0.2, 1, 1.2)), (PSD, (29, -0.2, 30.2, 1.2))],             14.0, 0),
])
def test_tie_distance(tmp_path, shapes, distance, violations):
    values, _ = figures(write_gds(tmp_path / "tie.gds", [STRIP, *shapes]))
    assert values["lu_b_distance_um"] == pytest.approx(distance, abs=0.01)
    assert values["violations"] == violations


def test_tie_inside_nwell_is_no_tie(tmp_path):
    shapes = [STRIP, (PSD, (14.5, -0.2, 15.5, 1.2)), (NWELL, (14, -1, 16, 2))]
    values, lines = figures(write_gds(tmp_path / "tie.gds", shapes))
    assert "lu_b_distance_um" not in values
    assert "# lu_b: no substrate tie outside NWell" in lines
    assert values["violations"] == 2


# ---------------------------------------------------------------- wide-line spacing
def pair(left, right, space, length=2.0, layer=METAL1):
    return [(layer, (0, 0, left, length)), (layer, (left + space, 0, left + space + right, length))]


@pytest.mark.parametrize("left, right, space, violations", [
    (0.5, 0.5, 0.20, 1),
    (0.5, 0.5, 0.25, 0),
    (0.5, 0.2, 0.20, 1),
    (0.2, 0.5, 0.20, 1),
])
def test_metal1_wide_space(tmp_path, left, right, space, violations):
    values, _ = figures(write_gds(tmp_path / "m1.gds", pair(left, right, space)))
    assert values["m1_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert values["m1_wide_space_rule_um"] == 0.22
    assert values["violations"] == violations


def test_narrow_lines_and_short_runs_are_not_wide_cases(tmp_path):
    values, lines = figures(write_gds(tmp_path / "narrow.gds", pair(0.2, 0.2, 0.20)))
    assert "m1_wide_space_um" not in values
    assert "# m1_wide: no line wider than 0.3 um" in lines
    assert values["violations"] == 0

    values, _ = figures(write_gds(tmp_path / "short.gds", pair(0.5, 0.5, 0.20, length=0.9)))
    assert "m1_wide_space_um" not in values
    assert values["violations"] == 0


def test_metal2_ten_micron_space(tmp_path):
    values, _ = figures(write_gds(tmp_path / "m2.gds", pair(11, 11, 0.5, length=12, layer=METAL2)))
    assert values["m2_wide_space_um"] == pytest.approx(0.5, abs=1e-6)
    assert values["m2_wide10_space_um"] == pytest.approx(0.5, abs=1e-6)
    assert values["m2_wide10_space_rule_um"] == 0.6
    assert values["violations"] == 1


# ---------------------------------------------------------------- bad inputs
def test_bad_inputs_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    blank = write_gds(tmp_path / "blank.gds", [])
    other = write_gds(tmp_path / "other.gds", pair(0.5, 0.5, 0.2), cell="fogtiq_saff")
    for path in (tmp_path / "none.gds", garbled, empty, blank, other):
        result = run(path)
        assert result.returncode != 0, path
        assert " = " not in result.stdout and "kit_rules:" in result.stderr
