import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import clkbuf_delay  # noqa: E402
import written  # noqa: E402

# the bench's rising clk edges (the first is not judged), its clk and ck edges
EDGES = [2e-9, 6e-9, 10e-9]
EDGE = 50e-12
CK_EDGE = 40e-12
STOP = 13e-9


def table(path, delays, widths, vdd=2.25, vddd=1.08, columns=None):
    """clkbuf_tran.txt: clk rising at the bench's edges, ck rising delays[n] after edge n
    (crossing half of vdd there) and falling widths[n] later."""
    clk, ck = [(0.0, 0.0)], [(0.0, 0.0)]
    for te, delay, width in zip(EDGES, delays, widths):
        clk += [(te - EDGE / 2, 0.0), (te + EDGE / 2, vddd),
                (te + 2e-9 - EDGE / 2, vddd), (te + 2e-9 + EDGE / 2, 0.0)]
        tck = te + delay
        ck += [(tck - CK_EDGE / 2, 0.0), (tck + CK_EDGE / 2, vdd),
               (tck + width - CK_EDGE / 2, vdd), (tck + width + CK_EDGE / 2, 0.0)]
    corners = [p[0] for p in clk + ck]
    t = np.unique(np.concatenate([np.arange(0, STOP, 20e-12), corners]))
    data = {"time": t, "v(clk)": np.interp(t, *zip(*clk)), "v(ck)": np.interp(t, *zip(*ck)),
            "v(vdd)": vdd * np.ones_like(t), "v(vddd)": vddd * np.ones_like(t)}
    if columns:
        data = columns(data)
    written.write_named(path, data)


def figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    clkbuf_delay.main()
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_known_delay_and_width(tmp_path, monkeypatch, capsys):
    table(tmp_path / "clkbuf_tran.txt", [300e-12, 420e-12, 380e-12], [800e-12, 650e-12, 700e-12])
    f = figures(tmp_path, monkeypatch, capsys)
    assert f["clk_ck_ps"] == pytest.approx(420.0, abs=0.5)
    assert f["ck_width_ps"] == pytest.approx(650.0, abs=0.5)


@pytest.mark.parametrize("delays, widths", [([0.3e-9, 0.35e-9, 0.40e-9], [0.7e-9, 0.6e-9, 0.8e-9]),
                                            ([0.3e-9, 0.40e-9, 0.35e-9], [0.7e-9, 0.8e-9, 0.6e-9])])
def test_worst_in_both_orders(tmp_path, monkeypatch, capsys, delays, widths):
    table(tmp_path / "clkbuf_tran.txt", delays, widths)
    f = figures(tmp_path, monkeypatch, capsys)
    assert f["clk_ck_ps"] == pytest.approx(400.0, abs=0.5)
    assert f["ck_width_ps"] == pytest.approx(600.0, abs=0.5)


def test_first_edge_not_judged(tmp_path, monkeypatch, capsys):
    table(tmp_path / "clkbuf_tran.txt", [0.9e-9, 0.3e-9, 0.3e-9], [0.3e-9, 0.7e-9, 0.7e-9])
    f = figures(tmp_path, monkeypatch, capsys)
    assert f["clk_ck_ps"] == pytest.approx(300.0, abs=0.5)
    assert f["ck_width_ps"] == pytest.approx(700.0, abs=0.5)


def test_levels_from_the_supplies(tmp_path, monkeypatch, capsys):
    # ck crossing 0.7 V (the half of vddd) 10 ps before its half of vdd must not count
    table(tmp_path / "clkbuf_tran.txt", [0.3e-9] * 3, [0.7e-9] * 3, vdd=2.75, vddd=1.32)
    f = figures(tmp_path, monkeypatch, capsys)
    assert f["clk_ck_ps"] == pytest.approx(300.0, abs=0.5)


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        figures(tmp_path, monkeypatch, capsys)
    assert stop.value.code != 0


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "clkbuf_tran.txt"
    path.write_text("time v(clk) v(ck) v(vdd) v(vddd)\n0 0 0 2.5 1.2\n1e-9 0 x 2.5 1.2\n")
    with pytest.raises(SystemExit) as stop:
        figures(tmp_path, monkeypatch, capsys)
    assert stop.value.code != 0


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    table(tmp_path / "clkbuf_tran.txt", [0.3e-9] * 3, [0.7e-9] * 3,
          columns=lambda d: {k: v for k, v in d.items() if k != "v(vdd)"})
    with pytest.raises(SystemExit) as stop:
        figures(tmp_path, monkeypatch, capsys)
    assert stop.value.code != 0


def test_ck_that_never_rises_fails(tmp_path, monkeypatch, capsys):
    table(tmp_path / "clkbuf_tran.txt", [0.3e-9] * 3, [0.7e-9] * 3,
          columns=lambda d: {**d, "v(ck)": np.zeros_like(d["time"])})
    with pytest.raises(SystemExit) as stop:
        figures(tmp_path, monkeypatch, capsys)
    assert stop.value.code != 0


def test_ck_that_never_falls_fails(tmp_path, monkeypatch, capsys):
    table(tmp_path / "clkbuf_tran.txt", [0.3e-9] * 3, [0.7e-9] * 3,
          columns=lambda d: {**d, "v(ck)": np.where(d["time"] > 2.4e-9, 2.25, 0.0)})
    with pytest.raises(SystemExit) as stop:
        figures(tmp_path, monkeypatch, capsys)
    assert stop.value.code != 0
