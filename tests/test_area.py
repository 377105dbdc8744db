# ----------------------------------------------------------------------------
# test_area.py: LEF area against the locked area bounds
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from boxa.area import AreaError, check, lef_area

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "tests" / "cases" / "area" / "limits.toml"


def write_lef(folder, cell, width):
    path = folder / f"{cell}.lef"
    path.write_text(f"MACRO {cell}\n  CLASS CORE ;\n  SIZE {width:.3f} BY 2.720 ;\nEND {cell}\n")
    return path


# Drawn cells against the locked bounds

def test_drawn_cells_meet_their_bound():
    cells = sorted(path.name for path in (ROOT / "cells").iterdir() if path.is_dir())
    rows = check(cells, ROOT / "lef", ROOT / "signoff" / "boxa.limits.toml")
    assert rows
    assert all(passed for _, _, _, passed in rows), rows


# Limits

def test_at_the_bound_passes(tmp_path):
    write_lef(tmp_path, "cell_one", 0.92)
    assert check(["cell_one"], tmp_path, LIMITS) == [("cell_one", 2.5024, 2.5024, True)]


def test_one_grid_step_past_the_bound_fails(tmp_path):
    write_lef(tmp_path, "cell_one", 0.925)
    [(_, area, _, passed)] = check(["cell_one"], tmp_path, LIMITS)
    assert area > 2.5024 and not passed


def test_each_cell_takes_its_own_bound(tmp_path):
    write_lef(tmp_path, "cell_one", 1.38)
    write_lef(tmp_path, "cell_two", 1.38)
    rows = {cell: passed for cell, _, _, passed in check(["cell_one", "cell_two"], tmp_path, LIMITS)}
    assert rows == {"cell_one": False, "cell_two": True}
    rows = {cell: passed for cell, _, _, passed in check(["cell_two", "cell_one"], tmp_path, LIMITS)}
    assert rows == {"cell_one": False, "cell_two": True}


# Bad inputs

def test_missing_lef_fails(tmp_path):
    with pytest.raises(AreaError, match="no LEF"):
        check(["cell_one"], tmp_path, LIMITS)


def test_lef_without_size_fails(tmp_path):
    (tmp_path / "cell_one.lef").write_text("MACRO cell_one\n  CLASS CORE ;\nEND cell_one\n")
    with pytest.raises(AreaError, match="one SIZE"):
        lef_area(tmp_path / "cell_one.lef")


def test_cell_without_bound_fails(tmp_path):
    write_lef(tmp_path, "cell_three", 0.46)
    with pytest.raises(AreaError, match="no area bound"):
        check(["cell_three"], tmp_path, LIMITS)
