import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ngwave  # noqa: E402
import step  # noqa: E402
import written  # noqa: E402

VDDD = 1.2
CYCLES = ngwave.read_cycles(str(ROOT / "tests" / "cases" / "cosim_step.csv"))
HIGH, LOW = 3.98e-3, -4.02e-3
LSB = (HIGH - LOW) / 255
I_MID = 4.27e-3


def clock(t, late=0.0):
    """clk of the step bench: rising at 2, 6, 10 ... ns, falling 2 ns later, 50 ps edges."""
    points_t, points_v = [0.0], [0.0]
    for k in range(6):
        for t_mid, v in ((2e-9 + 4e-9 * k, VDDD), (4e-9 + 4e-9 * k, 0.0)):
            points_t += [t_mid + late - 25e-12, t_mid + late + 25e-12]
            points_v += [VDDD - v, v]
    return np.interp(t, points_t, points_v)


def response(t, start, tau, before, after):
    x = np.clip(t - start, 0, None)
    return np.where(t < start, before, after + (before - after) * np.exp(-x / tau))


def write(folder, rise=(0.2e-9, 0.15e-9), fall=(0.25e-9, 0.1e-9), rise_at=6e-9, ripple=0.0,
          stop=20e-9, swap=False, coarse=False):
    """step.txt: I_d from the code-0 level to the code-255 level after the clk edge at
    rise_at with (delay, tau), back after the edge at 14 ns; the reference cores at the two
    levels; clock_root 35 ps before clk."""
    t = np.unique(np.concatenate([np.arange(0, stop + 1e-13, 10e-12),
                                  np.arange(6.2e-9, 7.5e-9, 1e-12),
                                  np.arange(14.2e-9, 15.5e-9, 1e-12)]))
    if coarse:
        t = np.arange(0, stop + 1e-13, 50e-12)
    t = t[t <= stop + 1e-13]
    i_d = response(t, rise_at + rise[0], rise[1], LOW, HIGH)
    i_d = np.where(t < 14e-9 + fall[0], i_d, response(t, 14e-9 + fall[0], fall[1], HIGH, LOW))
    i_p, i_n = I_MID + i_d / 2, I_MID - i_d / 2
    if swap:
        i_p, i_n = i_n, i_p
    ones = np.ones_like(t)
    written.write_named(folder / "step.txt", {
        "time": t, "v(clk)": clock(t), "v(clock_root)": clock(t, -35e-12),
        "i(vmp)": i_p, "i(vmn)": i_n,
        "i(vr1p)": (I_MID + HIGH / 2) * ones + ripple * np.sin(1e9 * t),
        "i(vr1n)": (I_MID - HIGH / 2) * ones,
        "i(vr3p)": (I_MID + LOW / 2) * ones, "i(vr3n)": (I_MID - LOW / 2) * ones})
    ts = np.arange(0, 20e-9 + 1e-13, 100e-12)
    written.write_named(folder / "selection.txt",
                        {"time": ts, **written.selection(ts, CYCLES, VDDD, change=-0.75e-9)})


def settle_ns(delay, tau):
    """The last time outside half an LSB of a 255 LSB exponential step."""
    return (delay + tau * math.log(255 / 0.5)) * 1e9


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    return written.runner(step.main, capsys)


def fails(capsys, why):
    written.refused(step.main, capsys, why, "settle_ns")


@pytest.mark.parametrize("rise, fall", [((0.2e-9, 0.15e-9), (0.25e-9, 0.1e-9)),
                                        ((0.2e-9, 0.1e-9), (0.25e-9, 0.15e-9))])
def test_settling_of_both_edges_and_the_worst(tmp_path, run, rise, fall):
    write(tmp_path, rise=rise, fall=fall)
    out = run()
    want_rise, want_fall = settle_ns(*rise), settle_ns(*fall)
    assert written.figure(out, "settle_rise_ns") == pytest.approx(want_rise, abs=2e-3)
    assert written.figure(out, "settle_fall_ns") == pytest.approx(want_fall, abs=2e-3)
    assert written.figure(out, "settle_ns") == pytest.approx(max(want_rise, want_fall), abs=2e-3)
    assert written.figure(out, "lsb_ua") == pytest.approx(LSB * 1e6, abs=1e-4)
    assert written.figure(out, "clk_cell_ps") == pytest.approx(35.0, abs=0.1)
    # sa0 steps between samples at 5.2 and 5.3 ns: its crossing half way
    assert written.figure(out, "sel_after_clk_ns") == pytest.approx(1.25, abs=1e-4)


def test_settling_on_a_coarse_time_step_is_taken_at_the_band_edge(tmp_path, run):
    # 50 ps between points: the first point back inside lies up to 50 ps late, the linear
    # band crossing within 5 ps of the exponential's
    write(tmp_path, coarse=True)
    out = run()
    assert written.figure(out, "settle_rise_ns") == pytest.approx(settle_ns(0.2e-9, 0.15e-9),
                                                                  abs=5e-3)
    assert written.figure(out, "settle_fall_ns") == pytest.approx(settle_ns(0.25e-9, 0.1e-9),
                                                                  abs=5e-3)


def test_a_step_not_settled_by_the_next_change_reads_1000_ns_more(tmp_path, run):
    # 255 exp(-7.8 / 2) = 5.2 LSB still out at 14 ns
    write(tmp_path, rise=(0.2e-9, 2e-9))
    out = run()
    assert "step rise: not settled within 8.00 ns" in out
    assert written.figure(out, "settle_rise_ns") == pytest.approx(1008.0)
    assert written.figure(out, "settle_ns") == pytest.approx(1008.0)


def test_swapped_outputs_never_settle(tmp_path, run):
    write(tmp_path, swap=True)
    assert written.figure(run(), "settle_ns") > 1000


def test_a_step_taken_a_cycle_early_fails(tmp_path, run, capsys):
    write(tmp_path, rise_at=2e-9)
    fails(capsys, "step rise: I_d never left the final band")


def test_moving_reference_fails(tmp_path, run, capsys):
    write(tmp_path, ripple=2e-9)
    fails(capsys, "reference core 1 is not static")


@pytest.mark.parametrize("name", ["step.txt", "selection.txt"])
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
    w["v(sb3)"] = VDDD - w["v(sb3)"]
    written.write_named(path, w)
    fails(capsys, "differs from the vectors in 5 bits")


def test_waveform_ending_before_the_last_edge_fails(tmp_path, run, capsys):
    # the fall settles by 14.9 ns; a table that stops at 15 ns shows nothing after it
    write(tmp_path, stop=15e-9)
    fails(capsys, "before the last cycle's edge")


def test_garbled_waveform_fails(tmp_path, run, capsys):
    write(tmp_path)
    path = tmp_path / "step.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    fails(capsys, "unparsable data")
