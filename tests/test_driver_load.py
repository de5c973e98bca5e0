import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import driver_load  # noqa: E402

FREQS = np.linspace(10e6, 100e6, 10)


def write_run(folder, caps, dc=(0.0, 0.0, 0.0, 0.0)):
    """load.txt and load_dc.txt as wrdata writes them, for outputs of the given capacitances."""
    rows = []
    for f in FREQS:
        row = []
        for c in caps:
            row += [f, 1e-9, 2 * math.pi * f * c]
        rows.append(row)
    np.savetxt(folder / "load.txt", np.array(rows))
    np.savetxt(folder / "load_dc.txt", np.array([[v for i in dc for v in (0.0, i)]]))


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "driver_load.py")], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_known_capacitances(tmp_path):
    write_run(tmp_path, [20e-15, 20.3e-15, 15e-15, 14.9e-15])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["c_gp_high_ff"] == pytest.approx(20.0, abs=1e-3)
    assert got["c_gn_high_ff"] == pytest.approx(20.3, abs=1e-3)
    assert got["c_gp_low_ff"] == pytest.approx(15.0, abs=1e-3)
    assert got["imbalance_ff"] == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("caps, worst", [
    ([20e-15, 20.5e-15, 15e-15, 15.1e-15], 0.5),
    ([20.5e-15, 20e-15, 15.1e-15, 15e-15], 0.5),
    ([20e-15, 20.1e-15, 15e-15, 15.7e-15], 0.7),
    ([20e-15, 20.1e-15, 15.7e-15, 15e-15], 0.7),
])
def test_worst_in_both_orders(tmp_path, caps, worst):
    write_run(tmp_path, caps)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["imbalance_ff"] == pytest.approx(worst, abs=1e-4)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, [20e-15] * 4)
    (tmp_path / "load.txt").unlink()
    assert run(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path, [20e-15] * 4)
    (tmp_path / "load.txt").write_text("1e7 oops 3\n")
    assert run(tmp_path).returncode != 0


def test_output_out_of_state_fails(tmp_path):
    write_run(tmp_path, [20e-15] * 4, dc=(0.0, 2e-3, 0.0, 0.0))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not in its state" in result.stderr


def test_frequency_dependent_capacitance_fails(tmp_path):
    write_run(tmp_path, [20e-15] * 4)
    ac = np.loadtxt(tmp_path / "load.txt")
    ac[0, 2] *= 1.5
    np.savetxt(tmp_path / "load.txt", ac)
    assert run(tmp_path).returncode != 0
