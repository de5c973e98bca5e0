import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import static  # noqa: E402
import written  # noqa: E402

IU = 4.0e-3 / 255
VDD = 2.5
CODES = np.arange(0, 255.01, 0.25)


def margins(on_p, src=0.30, cas=0.35, p=0.40, n=0.45, ref=0.50, tail=0.60, xsrc=0.70):
    """Headroom columns, at their minimum on even codes and 10 mV above it on odd ones; the
    switch that does not conduct reads -0.4 V."""
    rise = 0.01 * (np.floor(CODES + 1e-6) % 2)
    return {"tail": tail + rise, "xsrc": xsrc + rise, "vsat_s": src + rise,
            "vsat_c": cas + rise, "vsat_p": np.where(on_p, p + rise, -0.4),
            "vsat_n": np.where(on_p, -0.4, n + rise), "vsat_cr": ref + 0.02 + rise,
            "vsat_sr": ref + rise}


def table(path, holder, iu=IU, errors=None, offset=0.0, icore=0.3e-3, **headroom):
    """The sweep of the static deck: P = code + 8 units of the holding sub-DAC and half of the
    other's 272 on outp, errors (LSB at whole codes) and the offset (LSB) moved from outn to
    outp, the changing gates linear between whole codes."""
    whole = np.arange(256)
    error = np.zeros(256)
    for code, lsb in (errors or {}).items():
        error[code] = lsb
    shift = np.interp(CODES, whole, error + offset) * iu
    i_p = (CODES + 8 + 136) * iu + shift
    i_n = 544 * iu - i_p
    if holder == "A":
        on_p = (np.floor(CODES + 8 + 1e-6).astype(int) >> 3) & 1 == 1
    else:
        on_p = np.zeros(CODES.size, dtype=bool)
    m = margins(on_p, **headroom)
    columns = [i_p, i_n, np.full(CODES.size, icore), VDD * on_p, m["tail"], m["xsrc"],
               m["vsat_s"], m["vsat_c"], m["vsat_p"], m["vsat_n"], m["vsat_cr"], m["vsat_sr"]]
    written.write_pairs(path, CODES, columns)


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return written.runner(static.main, capsys)


def fails(capsys, why):
    written.refused(static.main, capsys, why)


def test_ideal_sweeps_give_their_full_scale_offset_and_gain(tmp_path, run):
    table(tmp_path / "static_a.txt", "A", offset=0.25, icore=0.3e-3)
    table(tmp_path / "static_b.txt", "B", iu=IU * 1.001, offset=-0.15, icore=0.9e-3)
    out = run()
    ifs = [v for n, v in written.figures(out) if n == "ifs_ma"]
    # I_FS = 255 I_u, A's first
    assert ifs == pytest.approx([4.0, 4.004], abs=2e-5)
    assert written.figure(out, "inl_lsb") == pytest.approx(0.0, abs=1e-4)
    assert written.figure(out, "dnl_lsb") == pytest.approx(0.0, abs=1e-4)
    assert written.figure(out, "offset_lsb") == pytest.approx(0.25, abs=1e-4)
    assert written.figure(out, "offset_b_lsb") == pytest.approx(-0.15, abs=1e-4)
    # A less B over their mean
    assert written.figure(out, "ab_gain_pct") == pytest.approx(-0.1 / 1.0005, abs=1e-4)
    # A at code 128: 544 I_u, iref and A's core current
    i_vdd = 544 * IU + 125.5e-6 + 0.3e-3
    assert written.figure(out, "i_vdd_ma") == pytest.approx(i_vdd * 1e3, abs=1e-4)
    i_p, i_n = 272.25 * IU, 271.75 * IU
    p_core = VDD * i_vdd - 25 * (i_p ** 2 + i_n ** 2)
    assert written.figure(out, "p_core_mw") == pytest.approx(p_core * 1e3, abs=1e-4)


@pytest.mark.parametrize("order", ["a_worse_inl", "b_worse_inl"])
def test_inl_and_dnl_are_the_worst_of_a_and_b(tmp_path, run, order):
    # one table: inl 0.45, dnl 0.45; the other: inl 0.3, dnl 0.6
    bow = {60: 0.45, 61: 0.45}
    kink = {200: -0.3, 201: 0.3}
    first, second = (bow, kink) if order == "a_worse_inl" else (kink, bow)
    table(tmp_path / "static_a.txt", "A", errors=first)
    table(tmp_path / "static_b.txt", "B", errors=second)
    out = run()
    assert written.figure(out, "inl_lsb") == pytest.approx(0.45, abs=1e-4)
    assert written.figure(out, "dnl_lsb") == pytest.approx(0.6, abs=1e-4)


@pytest.mark.parametrize("lower", ["a", "b"])
def test_margins_are_the_lowest_of_a_and_b(tmp_path, run, lower):
    low = dict(src=0.20, cas=0.25, n=0.28, ref=0.31, tail=0.52, xsrc=0.61)
    high = dict(src=0.30, cas=0.35, n=0.45, ref=0.50, tail=0.60, xsrc=0.70)
    table(tmp_path / "static_a.txt", "A", **(low if lower == "a" else high))
    table(tmp_path / "static_b.txt", "B", **(high if lower == "a" else low))
    out = run()
    assert written.figure(out, "margin_src_mv") == pytest.approx(200.0)
    assert written.figure(out, "margin_cas_mv") == pytest.approx(250.0)
    assert written.figure(out, "margin_ref_mv") == pytest.approx(310.0)
    assert written.figure(out, "tail_min_v") == pytest.approx(0.52)
    assert written.figure(out, "xsrc_min_v") == pytest.approx(0.61)


@pytest.mark.parametrize("p, n, want", [(0.22, 0.45, 220.0), (0.40, 0.27, 270.0)])
def test_switch_margin_reads_the_conducting_switch(tmp_path, run, p, n, want):
    # A holds: b4's p switch conducts where P[3] is set, the n switch elsewhere; B holds: A's
    # b4 rests on the n switch. The switch that is off reads -0.4 V and must not count.
    table(tmp_path / "static_a.txt", "A", p=p, n=n)
    table(tmp_path / "static_b.txt", "B", n=0.45)
    assert written.figure(run(), "margin_sw_mv") == pytest.approx(want)


def garble(path, how):
    data = np.loadtxt(path)
    if how == "column":
        np.savetxt(path, data[:, :23])
    elif how == "code":
        np.savetxt(path, data[np.abs(data[:, 0] - 77) > 1e-6])
    elif how == "nan":
        data[500, 3] = np.nan
        np.savetxt(path, data)
    elif how == "text":
        lines = path.read_text().splitlines()
        lines[10] = lines[10].replace(" ", " x ", 1)
        path.write_text("\n".join(lines) + "\n")
    elif how == "empty":
        path.write_text("")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("how, why", [("column", "expected 24 columns"),
                                     ("code", "not 0..255"), ("nan", "non-finite"),
                                     ("text", "cannot read"), ("empty", "expected 24 columns")])
def test_garbled_table_fails(tmp_path, run, capsys, how, why):
    table(tmp_path / "static_a.txt", "A")
    table(tmp_path / "static_b.txt", "B")
    garble(tmp_path / "static_b.txt", how)
    fails(capsys, why)


def test_missing_table_fails(tmp_path, run, capsys, monkeypatch):
    table(tmp_path / "static_a.txt", "A")
    fails(capsys, "cannot read")


def test_missing_supply_fails(tmp_path, run, capsys, monkeypatch):
    table(tmp_path / "static_a.txt", "A")
    table(tmp_path / "static_b.txt", "B")
    monkeypatch.delenv("SIGNOFF_VDD")
    fails(capsys, "SIGNOFF_VDD")


def test_lost_cell_fails(tmp_path, run, capsys, monkeypatch):
    # a unary cell of A that steers nowhere from code 100 up
    table(tmp_path / "static_a.txt", "A")
    table(tmp_path / "static_b.txt", "B")
    path = tmp_path / "static_a.txt"
    data = np.loadtxt(path)
    data[data[:, 0] >= 100, 1] -= 16 * IU
    np.savetxt(path, data)
    fails(capsys, "lost or doubled")


def test_swapped_outputs_fail(tmp_path, run, capsys, monkeypatch):
    table(tmp_path / "static_a.txt", "A")
    table(tmp_path / "static_b.txt", "B")
    path = tmp_path / "static_b.txt"
    data = np.loadtxt(path)
    data[:, [1, 3]] = data[:, [3, 1]]
    np.savetxt(path, data)
    fails(capsys, "-256 and +254")
