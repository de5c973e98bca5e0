import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import ngwave  # noqa: E402
import power  # noqa: E402
from model import spectrum  # noqa: E402

T = 4e-9
CYCLES = ngwave.read_cycles(str(ROOT / "tests" / "cases" / "vec_sine.csv"))


def output(t):
    """The record's codes as levels, each reached from the one before with a 50 ps settling
    from its own edge."""
    n = np.clip(np.floor((t - 2e-9) / T), 0, len(CYCLES) - 1).astype(int)
    codes = np.array([int(r["code"]) for r in CYCLES], dtype=float)
    before = codes[np.maximum(n - 1, 0)]
    settled = 1 - np.exp(-np.clip(t - 2e-9 - n * T, 0, None) / 50e-12)
    return 1e-5 * (before + (codes[n] - before) * settled)


def selection_columns(t, rows):
    columns = {}
    for sub in ("a", "b"):
        for bit in range(21):
            v = np.zeros_like(t)
            for r in rows:
                on = (int(r[f"sel_{sub}"]) >> bit) & 1
                v[t >= float(r["t_edge_ns"]) * 1e-9 - 1.7e-9] = 1.2 * on
            columns[f"v(s{sub}{bit})"] = v
    return columns


def write(path, columns):
    names = list(columns)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.column_stack([columns[n] for n in names]))


FIRST = power.TONE_PREAMBLE - power.PREAMBLE


def make_parts(folder, slip=0):
    share = power.N // power.SINE_PARTS
    for part in range(power.SINE_PARTS):
        rows = power.part_rows(CYCLES, part)
        t = np.arange(0, 2e-9 + T * len(rows) + 1e-9, 5e-12)
        i_d = output(t + (FIRST + part * share + slip) * T)
        d = folder / f"part{part}"
        d.mkdir()
        write(d / "power.txt", {"time": t, "v(clk)": 0 * t, "i(vmp)": i_d, "i(vmn)": 0 * t,
                                "p_supply": 0 * t, "p_vddd": 0 * t, "p_cells": 0 * t})
        t = np.linspace(0, t[-1], 2000)
        write(d / "selection.txt", {"time": t, **selection_columns(t, rows)})


def test_parts_take_their_rows_from_their_first_cycle():
    share = power.N // power.SINE_PARTS
    for part in range(power.SINE_PARTS):
        rows = power.part_rows(CYCLES, part)
        assert len(rows) == share + power.PREAMBLE
        assert rows[0]["n"] == CYCLES[FIRST + part * share]["n"]
        assert float(rows[0]["t_edge_ns"]) == 2.0
        assert float(rows[power.PREAMBLE]["t_edge_ns"]) == 2.0 + 4 * power.PREAMBLE


def stitched_error(folder):
    held = []
    for part in range(power.SINE_PARTS):
        w, t0, t1 = power.read_part(str(folder), CYCLES, part, 1.2)
        held.append(spectrum.resample(w["time"], w["i(vmp)"], t0, power.N // power.SINE_PARTS,
                                      power.M, T))
    t = np.arange(0, 2e-9 + T * len(CYCLES) + 1e-9, 5e-12)
    t0 = float(CYCLES[power.TONE_PREAMBLE]["t_edge_ns"]) * 1e-9
    whole = spectrum.resample(t, output(t), t0, power.N, power.M, T)
    return np.max(np.abs(np.concatenate(held) - whole)) / np.max(np.abs(whole))


def test_parts_end_to_end_equal_the_whole_record(tmp_path):
    make_parts(tmp_path)
    assert stitched_error(tmp_path) < 1e-4


def test_a_part_one_cycle_late_shows(tmp_path):
    make_parts(tmp_path, slip=1)
    assert stitched_error(tmp_path) > 0.1
