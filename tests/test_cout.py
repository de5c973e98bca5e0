import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
UNARY_ON = 8 * 251e-6
BINARY_ON = 8 * 251e-6 / 16


def write(folder, cap_10m, cap_100m, i_on, rows=10):
    f = np.linspace(10e6, 100e6, rows)
    cap = np.interp(f, [10e6, 100e6], [cap_10m, cap_100m])
    ac = np.column_stack([f, np.full(rows, 0.04), 2 * math.pi * f * cap])
    np.savetxt(folder / "cout.txt", ac)
    np.savetxt(folder / "cout_dc.txt", [[0.0, i_on, 0.0, 2 * i_on]])


def post(folder, script):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": ""})


def figures(text):
    return dict((k.strip(), float(v)) for k, v in (line.split("=") for line in text.splitlines()))


@pytest.mark.parametrize("script, i_on", [("unary_cout.py", UNARY_ON),
                                          ("binary_cout.py", BINARY_ON)])
def test_capacitance_at_100_mhz_and_current(tmp_path, script, i_on):
    write(tmp_path, 18.2e-15, 18.0e-15, i_on)
    result = post(tmp_path, script)
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert out["cout_ff"] == pytest.approx(18.0, abs=0.01)
    assert out["cout_10m_ff"] == pytest.approx(18.2, abs=0.01)
    assert out["ion_ma"] == pytest.approx(i_on * 1e3, abs=1e-4)


@pytest.mark.parametrize("script, i_on", [("unary_cout.py", BINARY_ON),
                                          ("binary_cout.py", UNARY_ON),
                                          ("binary_cout.py", 2 * BINARY_ON)])
def test_another_array_current_fails(tmp_path, script, i_on):
    write(tmp_path, 18e-15, 18e-15, i_on)
    result = post(tmp_path, script)
    assert result.returncode != 0 and "outp carries" in result.stderr


def test_capacitance_that_moves_with_frequency_fails(tmp_path):
    write(tmp_path, 36e-15, 18e-15, BINARY_ON)
    assert post(tmp_path, "binary_cout.py").returncode != 0


@pytest.mark.parametrize("garble", ["missing", "text", "rows"])
def test_missing_or_garbled_files_fail(tmp_path, garble):
    write(tmp_path, 18e-15, 18e-15, BINARY_ON, rows=9 if garble == "rows" else 10)
    if garble == "missing":
        (tmp_path / "cout.txt").unlink()
    if garble == "text":
        (tmp_path / "cout_dc.txt").write_text("no numbers here\n")
    result = post(tmp_path, "binary_cout.py")
    assert result.returncode != 0 and "binary_cout.py" in result.stderr
