import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ngwave  # noqa: E402
import ramp  # noqa: E402
import written  # noqa: E402

VDDD = 1.2
IU = 4.0e-3 / 255
CYCLES = ngwave.read_cycles(str(ROOT / "tests" / "cases" / "vec_ramp.csv"))
I_MID = 4.27e-3
CODES = [int(r["code"]) for r in CYCLES[1:]]
STOP = float(CYCLES[-1]["t_edge_ns"]) * 1e-9 + 5e-9


def write(folder, errors=None, stop=STOP, swap=False, gap=None):
    """ramp.txt: each cycle's code held from 0.4 ns after its edge to 0.1 ns after the next,
    a 1 mA glitch in between; errors in code steps by code."""
    t = np.arange(0, stop + 1e-13, 50e-12)
    if gap:
        t = t[(t < gap[0]) | (t > gap[1])]
    edges = np.array([float(r["t_edge_ns"]) * 1e-9 for r in CYCLES])
    codes = np.array([int(r["code"]) for r in CYCLES])
    k = np.clip(np.searchsorted(edges, t - 0.1e-9, side="right") - 1, 0, None)
    level = np.array([(c - 127.5 + (errors or {}).get(c, 0.0)) * 2 * IU for c in codes])
    i_d = level[k]
    since = t - edges[k]
    i_d = np.where((since > 0.1e-9) & (since < 0.4e-9), i_d + 1e-3, i_d)
    i_p, i_n = I_MID + i_d / 2, I_MID - i_d / 2
    if swap:
        i_p, i_n = i_n, i_p
    clk = np.where((t % 4e-9) < 2e-9, VDDD, 0.0)
    written.write_named(folder / "ramp.txt", {"time": t, "v(clk)": clk, "i(vmp)": i_p,
                                              "i(vmn)": i_n})
    ts = np.arange(0, STOP + 1e-13, 100e-12)
    written.write_named(folder / "selection.txt",
                        {"time": ts, **written.selection(ts, CYCLES, VDDD, change=-0.75e-9)})


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    return written.runner(ramp.main, capsys)


def fails(capsys, why):
    written.refused(ramp.main, capsys, why, "ramp_err_lsb")


def test_exact_ramp(tmp_path, run):
    write(tmp_path)
    out = run()
    assert written.figure(out, "ramp_err_lsb") == pytest.approx(0.0, abs=1e-4)
    assert written.figure(out, "ramp_min_step") == pytest.approx(1.0, abs=1e-4)
    # 255 I_u
    assert written.figure(out, "ramp_ifs_ma") == pytest.approx(4.0, abs=1e-4)
    saved = np.load(tmp_path / "ramp.npz")
    assert list(saved["codes"]) == [0, 36, 73, 109, 146, 182, 219, 255]


# -0.4 steps at 182 shorten the step from 146 (36 codes); at 73 the step from 36 (37 codes)
@pytest.mark.parametrize("errors, step", [({73: 0.3, 182: -0.4}, (36 - 0.4) / 36),
                                          ({73: -0.4, 182: 0.3}, (37 - 0.4) / 37)])
def test_largest_error_and_smallest_step_in_both_orders(tmp_path, run, errors, step):
    write(tmp_path, errors=errors)
    out = run()
    assert written.figure(out, "ramp_err_lsb") == pytest.approx(0.4, abs=1e-4)
    assert written.figure(out, "ramp_min_step") == pytest.approx(step, abs=1e-4)
    assert written.figure(out, "ramp_ifs_ma") == pytest.approx(4.0, abs=1e-4)


def test_error_is_against_the_line_through_the_end_points(tmp_path, run):
    # the top level 1.7 code steps high tilts the line: code c is left c 1.7 / 256.7 steps
    # below it, the largest at code 219
    write(tmp_path, errors={255: 1.7})
    out = run()
    assert written.figure(out, "ramp_err_lsb") == pytest.approx(219 * 1.7 / 256.7, abs=1e-4)
    assert written.figure(out, "ramp_min_step") == pytest.approx(255 / 256.7, abs=1e-4)
    assert written.figure(out, "ramp_ifs_ma") == pytest.approx(256.7 * IU * 1e3, abs=1e-4)


def test_swapped_outputs_fail(tmp_path, run, capsys):
    write(tmp_path, swap=True)
    fails(capsys, "the outputs or the gates are swapped")


def test_transient_ending_before_the_last_level_fails(tmp_path, run, capsys):
    write(tmp_path, stop=STOP - 7e-9)
    fails(capsys, "before the last level")


def test_no_points_in_a_level_window_fails(tmp_path, run, capsys):
    write(tmp_path, gap=(29.45e-9, 30.05e-9))
    fails(capsys, "no simulated points before 3.000e-08 s")


@pytest.mark.parametrize("name", ["ramp.txt", "selection.txt"])
def test_missing_table_fails(tmp_path, run, capsys, name):
    why = f"{name} was not written"
    write(tmp_path)
    (tmp_path / name).unlink()
    fails(capsys, why)


def test_missing_logic_supply_fails(tmp_path, run, capsys, monkeypatch):
    write(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDDD")
    fails(capsys, "SIGNOFF_VDDD")


def test_wrong_selection_fails(tmp_path, run, capsys):
    write(tmp_path)
    path = tmp_path / "selection.txt"
    w = ngwave.read(str(path))
    w["v(sa12)"] = VDDD - w["v(sa12)"]
    written.write_named(path, w)
    fails(capsys, "sa12")
