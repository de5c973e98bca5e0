import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ngwave  # noqa: E402
import power  # noqa: E402
import written  # noqa: E402

VDDD = 1.2
T = 4e-9
CYCLES = ngwave.read_cycles(str(ROOT / "tests" / "cases" / "vec_sine.csv"))
SHARE = power.N // power.SINE_PARTS
# a part's first cycle less its share's start
FIRST = power.TONE_PREAMBLE - power.PREAMBLE
I_MID = 4.27e-3
AMPLITUDE = 3.9e-3
OFFSET = 0.5 * power.LSB
SPURS = {25: -40.0, 60: -35.0}


def samples(s):
    """The record's differential output at sample s: the carrier in bin 51, spurs in bins 25
    and 60 (dBc of the samples), half an LSB of offset."""
    x = AMPLITUDE * np.sin(2 * np.pi * power.K * s / power.N) + OFFSET
    for k, dbc in SPURS.items():
        x = x + AMPLITUDE * 10 ** (dbc / 20) * np.sin(2 * np.pi * k * s / power.N)
    return x


def held(first_cycle, cycles, stop):
    """A held waveform from cycle first_cycle on: cycle k's sample (its cycle less the
    vectors' preamble) from 1 ps before its edge, the steps 1 ps long."""
    t, s = [0.0], [first_cycle - power.TONE_PREAMBLE]
    for k in range(cycles):
        edge = 2e-9 + k * T
        t += [edge - 2e-12, edge - 1e-12, edge + 2e-9]
        s += [first_cycle + k - 1 - power.TONE_PREAMBLE] + [first_cycle + k - power.TONE_PREAMBLE] * 2
    t.append(stop)
    s.append(s[-1])
    return np.array(t), np.array(s)


# the decoder's measured clocks start at the vectors' cycle 1 edge (6 ns)
DECODER_END = 6e-9 + power.DECODER_CLOCKS * T


def write(folder, p_supply=30e-3, i_decoder=-1e-3, part_stop=None, decoder_stop=DECODER_END + 4e-9,
          missing=None):
    for part in range(power.SINE_PARTS):
        d = folder / f"part{part}"
        d.mkdir()
        rows = power.part_rows(CYCLES, part)
        full = 2e-9 + T * len(rows) + 1e-9
        t, s = held(FIRST + part * SHARE, len(rows), part_stop or full)
        x = samples(s)
        # the preamble draws 50 mW more, outside the record
        early = np.where(t <= power.PREAMBLE * T, 50e-3, 0.0)
        if part != missing:
            written.write_named(d / "power.txt", {
                "time": t, "v(clk)": 0 * t, "i(vmp)": I_MID + x / 2, "i(vmn)": I_MID - x / 2,
                "p_supply": p_supply + 1e-3 * part + early, "p_vddd": 5e-3 + 0.5e-3 * part + 0 * t,
                "p_cells": 2e-3 + 0 * t})
        ts = np.array([0.0] + [float(r["t_edge_ns"]) * 1e-9 for r in rows] + [full])
        written.write_named(d / "selection.txt", {"time": ts, **written.selection(ts, rows, VDDD)})
    t = np.array([0, 1e-9, 5e-9, 5.5e-9, decoder_stop])
    # reset draws 20 mA before the first measured clock
    i = np.where(t < 5.2e-9, -20e-3, i_decoder)
    written.write_named(folder / "decoder.txt", {"time": t, "v(clk)": 0 * t, "i(vdecoder)": i})
    rows = CYCLES[:power.DECODER_CHECKED]
    ts = np.array([0.0] + [float(r["t_edge_ns"]) * 1e-9 + T for r in rows] + [decoder_stop])
    written.write_named(folder / "decoder_selection.txt",
                        {"time": ts, **written.selection(ts, rows, VDDD, prefix="sel_",
                                                         change=T - 1.7e-9)})


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    return written.runner(power.main, capsys)


def fails(capsys, why):
    written.refused(power.main, capsys, why, "p_mw")


def test_power_figures(tmp_path, run):
    write(tmp_path)
    out = run()
    x = samples(np.arange(power.N))
    p_load = 25.0 * np.mean((I_MID + x / 2) ** 2 + (I_MID - x / 2) ** 2)
    # part p draws 30 + p mW from the supplies and 5 + 0.5 p mW from vddd
    mean_part = (power.SINE_PARTS - 1) / 2
    p_supply = 30e-3 + 1e-3 * mean_part
    assert written.figure(out, "p_supply_mw") == pytest.approx(p_supply * 1e3, abs=1e-4)
    assert written.figure(out, "p_vddd_mw") == pytest.approx(5 + 0.5 * mean_part, abs=1e-4)
    assert written.figure(out, "p_cells_mw") == pytest.approx(2.0, abs=1e-4)
    assert written.figure(out, "p_load_mw") == pytest.approx(p_load * 1e3, abs=2e-4)
    assert written.figure(out, "p_top_mw") == pytest.approx((p_supply - p_load) * 1e3, abs=2e-4)
    # 1 mA from vddd = 1.2 V over the measured clocks, the reset's 20 mA before them
    assert written.figure(out, "p_decoder_mw") == pytest.approx(1.2, abs=1e-4)
    assert written.figure(out, "p_mw") == pytest.approx((p_supply - p_load + 1.2e-3) * 1e3,
                                                        abs=2e-4)


def test_tone_figures(tmp_path, run):
    # the hold weighs bin k of the continuous output by sinc(k / N)
    write(tmp_path)
    out = run()

    def held_db(k):
        return 20 * math.log10(np.sinc(k / power.N))

    carrier = held_db(power.K)
    spur = {k: dbc + held_db(k) - carrier for k, dbc in SPURS.items()}
    # bin 60 lies above the SNDR band (bins 1 to 51) and below fs/2
    assert written.figure(out, "sine_sfdr_db") == pytest.approx(-max(spur.values()), abs=2e-3)
    assert written.figure(out, "sine_sndr_db") == pytest.approx(-spur[25], abs=2e-3)
    assert written.figure(out, "sine_offset_lsb") == pytest.approx(0.5, abs=1e-3)


def test_decoder_current_of_the_wrong_sign_fails(tmp_path, run, capsys):
    write(tmp_path, i_decoder=1e-3)
    fails(capsys, "the decoder's vddd power is -1.2000 mW")


def test_supply_power_of_the_wrong_sign_fails(tmp_path, run, capsys):
    write(tmp_path, p_supply=-30e-3)
    fails(capsys, "a supply power has the wrong sign")


def test_part_ending_before_its_record_fails(tmp_path, run, capsys):
    # the record's end is one period after the part's last edge; the selection goes on to it
    write(tmp_path, part_stop=2e-9 + (SHARE + power.PREAMBLE) * T - 1e-9)
    fails(capsys, "part 0: the transient stops")


def test_decoder_run_ending_early_fails(tmp_path, run, capsys):
    write(tmp_path, decoder_stop=DECODER_END - 3e-9)
    fails(capsys, "the decoder's transient stops")


def test_missing_part_fails(tmp_path, run, capsys):
    write(tmp_path, missing=2)
    fails(capsys, "part2/power.txt was not written")


def test_missing_logic_supply_fails(tmp_path, run, capsys, monkeypatch):
    write(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDDD")
    fails(capsys, "SIGNOFF_VDDD")


@pytest.mark.parametrize("name, why", [("decoder_selection.txt", "sel_a5"),
                                      ("part1/selection.txt", "sa5")])
def test_wrong_selection_fails(tmp_path, run, capsys, name, why):
    write(tmp_path)
    path = tmp_path / name
    w = ngwave.read(str(path))
    column = next(n for n in w if n.endswith("a5)"))
    w[column] = VDDD - w[column]
    written.write_named(path, w)
    fails(capsys, why)
