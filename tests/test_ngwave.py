import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ngwave  # noqa: E402
import written  # noqa: E402


def test_read_gives_columns_by_lower_case_name(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    written.write_named(tmp_path / "w.txt", {"time": t, "V(Out)": 2 * t, "i(vmp)": -t})
    w = ngwave.read(str(tmp_path / "w.txt"))
    assert sorted(w) == ["i(vmp)", "time", "v(out)"]
    assert np.allclose(w["v(out)"], 2 * t)
    assert np.allclose(w["i(vmp)"], -t)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("how", ["missing", "text", "nan", "inf", "one_row", "short_row",
                                 "names", "empty"])
def test_read_refuses_a_missing_or_garbled_table(tmp_path, how):
    path = tmp_path / "w.txt"
    t = np.linspace(0, 1e-9, 11)
    written.write_named(path, {"time": t, "v(a)": t})
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
    elif how in ("text", "nan", "inf"):
        value = {"text": "1.0V", "nan": "nan", "inf": "inf"}[how]
        lines[5] = lines[5].split()[0] + " " + value
        path.write_text("\n".join(lines) + "\n")
    elif how == "one_row":
        path.write_text("\n".join(lines[:2]) + "\n")
    elif how == "short_row":
        lines[5] = lines[5].split()[0]
        path.write_text("\n".join(lines) + "\n")
    elif how == "names":
        path.write_text("\n".join(["time v(a) v(b)"] + lines[1:]) + "\n")
    elif how == "empty":
        path.write_text("")
    with pytest.raises(SystemExit) as stop:
        ngwave.read(str(path))
    assert stop.value.code != 0


def test_crossing_both_directions_and_after_a_time():
    # a 1 V triangle of period 2 ns: 0.3 V up at 0.3 ns and 2.3 ns, down at 1.7 ns
    t = np.linspace(0, 4e-9, 401)
    y = np.interp(t, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 1, 0, 1, 0])
    assert ngwave.crossing(t, y, 0.3, 0.0) == pytest.approx(0.3e-9, abs=1e-15)
    assert ngwave.crossing(t, y, 0.3, 0.5e-9) == pytest.approx(2.3e-9, abs=1e-15)
    assert ngwave.crossing(t, y, 0.3, 0.0, rising=False) == pytest.approx(1.7e-9, abs=1e-15)


def test_crossing_that_never_comes_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(SystemExit):
        ngwave.crossing(t, t * 1e9, 2.0, 0.0)
    with pytest.raises(SystemExit):
        ngwave.crossing(t, t * 1e9, 0.5, 0.0, rising=False)


def test_run_folder_must_be_set(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ngwave.run_dir() == str(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "none"))
    with pytest.raises(SystemExit):
        ngwave.run_dir()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit):
        ngwave.run_dir()


def test_cycles_by_name_and_missing_file(tmp_path):
    rows = ngwave.read_cycles(str(ROOT / "tests" / "cases" / "cosim_step.csv"))
    assert [int(r["code"]) for r in rows] == [0, 255, 255, 0, 0]
    assert [float(r["t_edge_ns"]) for r in rows] == [2, 6, 10, 14, 18]
    with pytest.raises(SystemExit):
        ngwave.read_cycles(str(tmp_path / "none.csv"))
