import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["rolid_unary", "rolid_binary", "rolid_bias", "rolid_driver", "rolid_clkbuf"]

spec = importlib.util.spec_from_file_location("wide_space", ROOT / "layout" / "wide_space.py")
wide_space = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wide_space)


def write(folder, boxes, cell="probe"):
    """A GDS of TopMetal2 boxes (x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    layer = layout.layer(134, 0)
    for box in boxes:
        top.shapes(layer).insert(db.DBox(*box))
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return str(path)


def straps(width, space, run, bar=None):
    """Two straps along x, and a bar at the left end that joins them into one polygon."""
    boxes = [(0, 0, run, width), (0, width + space, run, 2 * width + space)]
    if bar is not None:
        boxes.append((-bar, 0, 0, 2 * width + space))
    return boxes


@pytest.mark.parametrize("bar", [None, 5.0])
def test_wide_straps_too_close_are_found(tmp_path, bar):
    found = wide_space.markers(write(tmp_path, straps(5.6, 2.0, 100.0, bar)), "probe")
    assert len(found) == 1
    x, y, space = found[0]
    assert space == pytest.approx(2.0) and y == pytest.approx(6.6)


@pytest.mark.parametrize("width, space, run", [(4.8, 2.8, 100.0), (5.0, 2.0, 100.0),
                                               (5.6, 2.0, 50.0), (5.6, 5.0, 100.0)])
def test_narrow_short_or_spaced_straps_pass(tmp_path, width, space, run):
    assert wide_space.markers(write(tmp_path, straps(width, space, run, 5.0)), "probe") == []


def test_narrow_line_beside_a_wide_one_is_found(tmp_path):
    gds = write(tmp_path, [(0, 0, 100, 6.0), (0, 9.0, 100, 11.0)])
    assert len(wide_space.markers(gds, "probe")) == 1


def test_missing_cell_or_file_fails(tmp_path):
    gds = write(tmp_path, straps(5.6, 2.0, 100.0))
    with pytest.raises(ValueError):
        wide_space.markers(gds, "other")
    with pytest.raises(RuntimeError):
        wide_space.markers(str(tmp_path / "none.gds"), "probe")


def test_command_exit_status(tmp_path):
    bad = write(tmp_path, straps(5.6, 2.0, 100.0, 5.0), "bad")
    good = write(tmp_path, straps(4.8, 2.8, 100.0, 5.0), "good")
    assert wide_space.main([good]) == 0
    assert wide_space.main([good, bad]) == 1


def draw(folder, leaf, root=ROOT):
    python = os.environ.get("PYTHON_EXE") or "python3"
    gds = folder / f"{leaf}.gds"
    env = dict(os.environ, TMPDIR=str(folder), PYTHONPYCACHEPREFIX=str(folder / "pycache"))
    subprocess.run([python, str(root / "layout" / f"{leaf}.py"), str(gds)], cwd=root, env=env,
                   check=True, capture_output=True)
    return str(gds)


@pytest.mark.parametrize("leaf", LEAVES)
def test_drawn_leaf(tmp_path, leaf):
    assert wide_space.markers(draw(tmp_path, leaf), leaf) == []


def test_planted_wide_straps_are_found(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "unary_wide_tm2_strap.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    found = wide_space.markers(draw(tmp_path, "rolid_unary", copy), "rolid_unary")
    assert [round(space, 3) for x, y, space in found] == [2.0] * 7
