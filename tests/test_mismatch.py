import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402
import written  # noqa: E402

I_CELL = 16 * 4.0e-3 / 255
TOTAL = 544 * 4.0e-3 / 255


def deviations(high, low):
    """Per cent deviations of the 32 cells, mean zero: cell 5 at high, cell 20 at low, the
    others sharing the rest."""
    e = np.full(32, -(high + low) / 30)
    e[5], e[20] = high, low
    return e


def write(path, e, rows=32):
    i_p = I_CELL * (1 + e / 100)
    written.write_pairs(path, np.arange(rows), [i_p[:rows], TOTAL - i_p[:rows]])


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return written.runner(mismatch.main, capsys)


def fails(capsys, why):
    written.refused(mismatch.main, capsys, why)


@pytest.mark.parametrize("high, low", [(0.7, -0.5), (0.5, -0.7)])
def test_sigma_mean_and_largest_deviation(tmp_path, run, high, low):
    e = deviations(high, low)
    assert abs(e.mean()) < 1e-12
    write(tmp_path / "mismatch.txt", e)
    out = run()
    assert written.figure(out, "unary_sigma_pct") == pytest.approx(
        math.sqrt(np.sum(e ** 2) / 31), abs=1e-4)
    assert written.figure(out, "unary_mean_ua") == pytest.approx(I_CELL * 1e6, abs=1e-3)
    assert written.figure(out, "unary_maxdev_pct") == pytest.approx(0.7, abs=1e-4)


def test_sigma_known_value(tmp_path, run):
    # 16 cells 0.2 % high, 16 low: sigma (n - 1) = 0.2 sqrt(32 / 31)
    e = np.array([0.2, -0.2] * 16)
    write(tmp_path / "mismatch.txt", e)
    out = run()
    assert written.figure(out, "unary_sigma_pct") == pytest.approx(0.2 * math.sqrt(32 / 31),
                                                                    abs=1e-4)
    assert written.figure(out, "unary_maxdev_pct") == pytest.approx(0.2, abs=1e-4)


def test_missing_table_fails(tmp_path, run, capsys):
    fails(capsys, "cannot read")


@pytest.mark.parametrize("how, why", [("short", "expected 32 finite rows"),
                                     ("nan", "expected 32 finite rows"), ("text", "cannot read"),
                                     ("sweep", "not k = 0..31"),
                                     ("columns", "expected 32 finite rows")])
def test_garbled_table_fails(tmp_path, run, capsys, how, why):
    path = tmp_path / "mismatch.txt"
    write(path, np.zeros(32), rows=31 if how == "short" else 32)
    data = np.loadtxt(path)
    if how == "nan":
        data[7, 1] = np.nan
    elif how == "sweep":
        data[:, 0] = data[:, 2] = np.arange(32) * 2
    elif how == "columns":
        data = data[:, :3]
    np.savetxt(path, data)
    if how == "text":
        path.write_text(path.read_text().replace(" ", " I_p ", 1))
    fails(capsys, why)


def test_a_cell_that_does_not_steer_fails(tmp_path, run, capsys):
    e = np.zeros(32)
    e[9] = -100.0
    write(tmp_path / "mismatch.txt", e)
    fails(capsys, "does not steer")


def test_a_lost_cell_fails(tmp_path, run, capsys):
    path = tmp_path / "mismatch.txt"
    write(path, np.zeros(32))
    data = np.loadtxt(path)
    data[12, 3] -= I_CELL
    np.savetxt(path, data)
    fails(capsys, "lost or doubled")
