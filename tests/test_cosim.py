import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import tridemrz as tdz

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import ngwave  # noqa: E402

import cosim_sets  # noqa: E402

MADE = sorted(["cosim_ramp.inc", "cosim_ramp.mem", "cosim_sine.mem", "cosim_step.csv",
               "cosim_step.inc", "cosim_step.mem", "cosim_step_ref.inc"]
              + [f"cosim_sine_{part}.inc" for part in range(cosim_sets.SINE_PARTS)])


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    out = tmp_path_factory.mktemp("cases")
    subprocess.run([sys.executable, "benches/cosim_sets.py", str(out)], cwd=ROOT, check=True,
                   capture_output=True, timeout=120)
    return out


def codes(path):
    lines = [ln.strip() for ln in path.read_text().splitlines()]
    return [int(ln, 16) for ln in lines if ln and not ln.startswith("//")]


def test_regeneration_is_byte_equal(fresh):
    assert sorted(p.name for p in fresh.iterdir()) == MADE
    assert sorted(p.name for p in CASES.glob("cosim_*")) == MADE
    for name in MADE:
        assert (fresh / name).read_bytes() == (CASES / name).read_bytes(), name


def test_sine_and_ramp_codes_are_the_vectors(fresh):
    for name in ("sine", "ramp"):
        rows = ngwave.read_cycles(str(CASES / f"vec_{name}.csv"))
        want = [int(r["code"]) for r in rows]
        assert codes(fresh / f"cosim_{name}.mem") == want + [want[-1]] * 4


def test_step_set_is_what_the_decoder_makes():
    rows = ngwave.read_cycles(str(CASES / "cosim_step.csv"))
    made = tdz.schedule([0, 255, 0])
    got = [(int(r["sel_a"]), int(r["sel_b"])) for r in rows]
    assert got[0] == (made[0].sel_a, made[0].sel_b)
    assert got[1] == got[2] == (made[1].sel_a, made[1].sel_b)
    assert got[3] == got[4] == (made[2].sel_a, made[2].sel_b)
    assert codes(CASES / "cosim_step.mem")[:3] == [0, 255, 0]


def selection_file(path, rows, vddd, flip=None, level=None):
    t = np.arange(0, 4e-9 * len(rows) + 4e-9, 0.5e-9)
    names, columns = ["time"], [t]
    for sub in ("a", "b"):
        for bit in range(21):
            v = np.zeros_like(t)
            for r in rows:
                start = float(r["t_edge_ns"]) * 1e-9 - 1.75e-9
                on = (int(r[f"sel_{sub}"]) >> bit) & 1
                v[t >= start] = vddd * on
            if flip == (sub, bit):
                v = vddd - v
            if level is not None and (sub, bit) == level:
                v[:] = vddd / 2
            names.append(f"v(s{sub}{bit})")
            columns.append(v)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.column_stack(columns))


def test_selection_check_passes_the_vectors(tmp_path, capsys):
    rows = ngwave.read_cycles(str(CASES / "vec_ramp.csv"))
    selection_file(tmp_path / "sel.txt", rows, 1.2)
    ngwave.check_selection(str(tmp_path / "sel.txt"), rows, 1.2)
    assert f"{len(rows)} cycles of 42 bits equal the vectors" in capsys.readouterr().out


@pytest.mark.parametrize("flip, level", [(("a", 0), None), (("b", 20), None), (None, ("a", 7))])
def test_selection_check_fails_a_wrong_or_undecided_bit(tmp_path, flip, level):
    rows = ngwave.read_cycles(str(CASES / "vec_ramp.csv"))
    selection_file(tmp_path / "sel.txt", rows, 1.2, flip=flip, level=level)
    with pytest.raises(SystemExit):
        ngwave.check_selection(str(tmp_path / "sel.txt"), rows, 1.2)


def test_selection_check_fails_a_short_or_missing_file(tmp_path):
    rows = ngwave.read_cycles(str(CASES / "vec_ramp.csv"))
    selection_file(tmp_path / "sel.txt", rows[:5], 1.2)
    with pytest.raises(SystemExit):
        ngwave.check_selection(str(tmp_path / "sel.txt"), rows, 1.2)
    with pytest.raises(SystemExit):
        ngwave.check_selection(str(tmp_path / "none.txt"), rows, 1.2)


def netlist(tmp_path, cells):
    design = {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "y": {"direction": "output", "bits": [3, 4]}},
        "netnames": {"a": {"bits": [2]}, "y": {"bits": [3, 4]}, "mid": {"bits": [5]}},
        "cells": cells}}}
    (tmp_path / "d.json").write_text(json.dumps(design))
    (tmp_path / "kit.spice").write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
                                        ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    return subprocess.run([sys.executable, "benches/decoder_netlist.py", str(tmp_path / "d.json"),
                           str(tmp_path / "kit.spice"), "top", str(tmp_path / "out.spice")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_netlist_follows_the_kit_pin_order(tmp_path):
    run = netlist(tmp_path, {
        "u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [5]}},
        "u2": {"type": "sg13g2_buf_1", "connections": {"X": [3], "A": [5]}},
        "u3": {"type": "sg13g2_buf_1", "connections": {"A": [2], "X": [4]}}})
    assert run.returncode == 0, run.stderr
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert lines[1] == ".subckt top a y0 y1 VDD VSS"
    assert lines[2:5] == ["x1 mid a VDD VSS sg13g2_inv_1", "x2 y0 mid VDD VSS sg13g2_buf_1",
                          "x3 y1 a VDD VSS sg13g2_buf_1"]


def test_netlist_fails_an_unknown_cell_or_open_pin(tmp_path):
    assert netlist(tmp_path, {"u1": {"type": "sg13g2_nand2_1",
                                     "connections": {"A": [2], "Y": [3]}}}).returncode != 0
    assert netlist(tmp_path, {"u1": {"type": "sg13g2_inv_1",
                                     "connections": {"A": [2]}}}).returncode != 0


def test_sine_parts_start_where_the_decoder_is():
    rows = ngwave.read_cycles(str(CASES / "vec_sine.csv"))
    share = 128 // cosim_sets.SINE_PARTS
    for part in range(cosim_sets.SINE_PARTS):
        first = cosim_sets.TONE_PREAMBLE - cosim_sets.PREAMBLE + part * share
        text = (CASES / f"cosim_sine_{part}.inc").read_text()
        sel_a = int(rows[first]["sel_a"])
        for bit in range(21):
            on = (sel_a >> bit) & 1
            want = f"v(xdut.gap{bit})={'{vdd}' if on else '0'}"
            assert want in text, (part, bit)
