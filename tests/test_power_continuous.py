import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import power  # noqa: E402
import power_continuous  # noqa: E402
import test_power  # noqa: E402
import written  # noqa: E402

VDDD = test_power.VDDD
T = test_power.T
# part p draws 30 + p mW
PARTS_MEAN = 30e-3 + 1e-3 * (power.SINE_PARTS - 1) / 2


def write_continuous(folder, stop=None, p_supply=30e-3):
    """The whole tone in one record, with the same samples as the written parts."""
    rows = power_continuous.whole_rows(test_power.CYCLES)
    full = 2e-9 + T * len(rows) + 1e-9
    t, s = test_power.held(test_power.FIRST, len(rows), stop or full)
    x = test_power.samples(s)
    d = folder / "continuous"
    d.mkdir()
    written.write_named(d / "power.txt", {
        "time": t, "v(clk)": 0 * t, "i(vmp)": test_power.I_MID + x / 2,
        "i(vmn)": test_power.I_MID - x / 2, "p_supply": p_supply + 0 * t,
        "p_vddd": 5e-3 + 0 * t, "p_cells": 2e-3 + 0 * t})
    ts = np.array([0.0] + [float(r["t_edge_ns"]) * 1e-9 for r in rows] + [full])
    written.write_named(d / "selection.txt", {"time": ts, **written.selection(ts, rows, VDDD)})
    return d


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_stitched_and_continuous_agree_on_the_same_samples(tmp_path, at_root):
    test_power.write(tmp_path)
    folder = write_continuous(tmp_path, p_supply=PARTS_MEAN)
    parts = power_continuous.stitched(str(tmp_path), test_power.CYCLES, VDDD)
    whole = power_continuous.continuous(str(folder), test_power.CYCLES, VDDD)
    assert parts["p_top_mw"] == pytest.approx(whole["p_top_mw"], abs=1e-4)
    assert parts["sine_sfdr_db"] == pytest.approx(whole["sine_sfdr_db"], abs=1e-3)
    assert parts["sine_sndr_db"] == pytest.approx(whole["sine_sndr_db"], abs=1e-3)


def test_continuous_power_follows_its_supply(tmp_path, at_root):
    test_power.write(tmp_path)
    folder = write_continuous(tmp_path, p_supply=PARTS_MEAN + 2e-3)
    parts = power_continuous.stitched(str(tmp_path), test_power.CYCLES, VDDD)
    whole = power_continuous.continuous(str(folder), test_power.CYCLES, VDDD)
    assert whole["p_top_mw"] - parts["p_top_mw"] == pytest.approx(2.0, abs=1e-4)


def test_continuous_run_ending_early_fails(tmp_path, at_root, capsys):
    folder = write_continuous(tmp_path, stop=500e-9)
    with pytest.raises(SystemExit):
        power_continuous.continuous(str(folder), test_power.CYCLES, VDDD)
    assert "the continuous transient stops" in capsys.readouterr().err


def test_deck_without_its_transient_line_fails(tmp_path, capsys):
    (tmp_path / "part0").mkdir()
    (tmp_path / "part0" / "power.sp").write_text("* rolid power\n.control\ntran 10p 147n\n.endc\n")
    with pytest.raises(SystemExit):
        power_continuous.continuous_deck(str(tmp_path), str(tmp_path / "continuous"))
    assert "no single" in capsys.readouterr().err


def test_deck_runs_to_the_record_end(tmp_path):
    (tmp_path / "part0").mkdir()
    (tmp_path / "part0" / "power.sp").write_text("* rolid power\n.control\ntran 10p 147n 0 50p\n"
                                                 ".endc\n")
    power_continuous.continuous_deck(str(tmp_path), str(tmp_path / "continuous"))
    text = (tmp_path / "continuous" / "power.sp").read_text()
    stop = 2 + 4 * (power.N + power.PREAMBLE) + 1
    assert f"tran 10p {stop}n 0 50p" in text
