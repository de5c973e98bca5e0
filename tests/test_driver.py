import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import driver  # noqa: E402
import written  # noqa: E402

# the bench's period, rising clk edges and xda's data; xdb takes the complement
TPER = 4e-9
EDGES = 2e-9 + TPER * np.arange(8)
DATA_A = [0, 1, 1, 0, 0, 1, 0, 1]
CHANGES = [n for n in range(1, 8) if DATA_A[n] != DATA_A[n - 1]]
ICELL = 250e-6
# the three runs at tt: the corner's supplies, vdd high, vddd low
SUPPLIES = [(2.5, 1.2), (2.75, 1.2), (2.5, 1.08)]
# clk and data edges, ck edges, switch-gate ramps, glitch half width
EDGE = 50e-12
CK_EDGE = 40e-12
RAMP = 100e-12
BUMP = 20e-12
# ck falls through 10 % of vdd this long after its half-way point
CK_LOW = 0.4 * CK_EDGE
STOP = 34e-9


def flip(gp, gn, vdd, to, tx, cross):
    """Corner points of gp and gn taking bit to, the gates crossing at cross volts at tx."""
    f = cross / vdd
    rising, falling = (gp, gn) if to else (gn, gp)
    rising += [(tx - f * RAMP, 0.0), (tx + (1 - f) * RAMP, vdd)]
    falling += [(tx - (1 - f) * RAMP, vdd), (tx + f * RAMP, 0.0)]


def gates(bits, vdd, clk_ck, up, down, cross, miss, runt):
    """gp and gn of one driver: each new bit crosses up or down seconds after ck as gp rises
    or falls; an edge in miss is not taken, one in runt crosses and falls back 1 ns on."""
    state = bits[0]
    gp, gn = [(0.0, vdd * state)], [(0.0, vdd * (1 - state))]
    for n in range(1, 8):
        if bits[n] == state or n in miss:
            continue
        te = EDGES[n]
        flip(gp, gn, vdd, bits[n], te + clk_ck + (up if bits[n] else down), cross)
        if n in runt:
            flip(gp, gn, vdd, state, te + 1e-9, vdd / 2)
        else:
            state = bits[n]
    return gp, gn


def transient(path, vdd, vddd, clk_ck=120e-12, up=150e-12, down=190e-12, cross=1.6,
              late_b=0.0, cross_b=None, width=0.6e-9, first=0.15e-9, later=0.615e-9, bumps=(),
              miss_a=(), miss_b=(), runt_a=(), runt_b=(), stop=STOP,
              currents=(-120e-6, -50e-6, -400e-6, -300e-6)):
    """driver_tranN.txt: clk at the bench's edges, ck width seconds long clk_ck after each,
    the first data change first seconds after its falling clk and every later one later,
    xdb's gates crossing late_b later and at cross_b, bumps (gate, time, volts) added to the
    gates, constant supply currents."""
    clk = [(0.0, 0.0)]
    for te in EDGES:
        for t_mid, v in ((te, vddd), (te + TPER / 2, 0.0)):
            clk += [(t_mid - EDGE / 2, vddd - v), (t_mid + EDGE / 2, v)]
    ck = [(0.0, 0.0)]
    for te in EDGES:
        tck = te + clk_ck
        ck += [(tck - CK_EDGE / 2, 0.0), (tck + CK_EDGE / 2, vdd),
               (tck + width - CK_EDGE / 2, vdd), (tck + width + CK_EDGE / 2, 0.0)]
    da = [(0.0, 0.0)]
    for i, n in enumerate(CHANGES):
        tc = n * TPER + (first if i == 0 else later)
        da += [(tc - EDGE / 2, vddd * DATA_A[n - 1]), (tc + EDGE / 2, vddd * DATA_A[n])]
    bits_b = [1 - b for b in DATA_A]
    gpa, gna = gates(DATA_A, vdd, clk_ck, up, down, cross, miss_a, runt_a)
    gpb, gnb = gates(bits_b, vdd, clk_ck, up + late_b, down + late_b,
                     cross if cross_b is None else cross_b, miss_b, runt_b)
    shapes = {"v(clk)": clk, "v(ck)": ck, "v(da)": da,
              "v(gpa)": gpa, "v(gna)": gna, "v(gpb)": gpb, "v(gnb)": gnb}

    # every corner point on the time grid, so that the table is exact between points
    corners = [p[0] for s in shapes.values() for p in s]
    corners += [tb + d for _, tb, _ in bumps for d in (-BUMP, 0.0, BUMP)]
    t = np.unique(np.concatenate([np.arange(0, stop + 1e-13, 20e-12), corners]))
    t = t[t <= stop + 1e-13]
    columns = {"time": t}
    for name, points in shapes.items():
        times, values = zip(*points)
        columns[name] = np.interp(t, times, values)
    for gate, tb, volts in bumps:
        columns[gate] = columns[gate] + volts * np.clip(1 - np.abs(t - tb) / BUMP, 0, None)
    ones = np.ones_like(t)
    for name, amps in zip(("i(vdd_dut)", "i(vddd_dut)", "i(vdd_cb)", "i(vddd_cb)"), currents):
        columns[name] = amps * ones
    for name, volts in (("v(vdd_dut)", vdd), ("v(vddd_dut)", vddd), ("v(vdd_cb)", vdd),
                        ("v(vddd_cb)", vddd)):
        columns[name] = volts * ones
    written.write_named(path, columns)


def operating_point(path, vdd=2.5, vddd=1.2, icell=ICELL, off=None):
    """driver_op.txt: the latch states at their rails, eight cells on each 25 ohm load; the op
    plot's scale is its first saved vector, named without v()."""
    drop = 8 * icell * 25
    values = {"vdd_dut": vdd, "v(vdd_dut)": vdd, "v(vddd_dut)": vddd,
              "v(gpa)": 0.0, "v(gna)": vdd, "v(gpb)": vdd, "v(gnb)": 0.0,
              "v(gpl)": 0.0, "v(gnl)": vdd, "v(ck)": 0.0,
              "v(outp)": vdd - drop, "v(outn)": vdd - drop, "v(sr)": 1.1,
              "v(xda.sb)": vdd, "v(xda.rb)": vdd, "v(xdb.sb)": vdd, "v(xdb.rb)": vdd}
    values.update(off or {})
    written.write_named(path, {name: [v] for name, v in values.items()})


def turn_on(path, level, icell=ICELL, gain=1.0):
    """driver_tonN.txt: the 2 mV sweep over 0.2 V around level, where the test switch passes
    1 % of icell, rising 100 mV a decade; i(vdt) is negative, the source delivering it."""
    lo = 2e-3 * math.floor((level - 0.1) / 2e-3)
    vg = lo + 2e-3 * np.arange(101)
    i_dt = -gain * 0.01 * icell * 10 ** ((vg - level) / 0.1)
    written.write_named(path, {"v-sweep": vg, "i(vdt)": i_dt})


def bench(folder, runs=({}, {}, {}), op=None):
    """The seven tables of one bench run; each run's dict may give ton, the turn-on level."""
    operating_point(folder / "driver_op.txt", **(op or {}))
    for i, (vdd, vddd) in enumerate(SUPPLIES):
        given = dict(runs[i])
        turn_on(folder / f"driver_ton{i}.txt", given.pop("ton", 0.75))
        transient(folder / f"driver_tran{i}.txt", vdd, vddd, **given)


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return written.runner(driver.main, capsys)


def fails(capsys, why):
    written.refused(driver.main, capsys, why)


def test_one_bench_gives_its_delays_crossing_and_timing(tmp_path, run):
    # gp rising crosses 150 ps after ck, gp falling 190 ps, xdb's 10 ps later and at 1.5 V:
    # xda and xdb flip opposite ways, 50 ps apart as xda rises and 30 ps as it falls
    given = dict(late_b=10e-12, cross_b=1.5)
    # runs 1 and 2 draw other currents: the powers are run 0's
    bench(tmp_path, runs=(given, dict(given, currents=(-1e-3,) * 4),
                          dict(given, currents=(-2e-3,) * 4)))
    out = run()
    assert written.figure(out, "clk_ck_ps") == pytest.approx(120.0, abs=0.06)
    assert written.figure(out, "ck_cross_ps") == pytest.approx(200.0, abs=0.06)
    assert written.figure(out, "delay_ps") == pytest.approx(320.0, abs=0.06)
    assert written.figure(out, "rise_fall_skew_ps") == pytest.approx(50.0, abs=0.06)
    assert written.figure(out, "cross_v") == pytest.approx(1.5, abs=1e-4)
    assert written.figure(out, "ton_v") == pytest.approx(0.75, abs=2e-4)
    assert written.figure(out, "cross_margin_v") == pytest.approx(0.75, abs=2e-4)
    assert written.figure(out, "flip_ok") == 1
    assert written.figure(out, "hold_glitch_v") == pytest.approx(0.0, abs=1e-4)
    assert written.figure(out, "pending_glitch_v") == pytest.approx(0.0, abs=1e-4)
    assert written.figure(out, "ck_width_ps") == pytest.approx(600.0, abs=0.06)
    # the first change at 4.15 ns against edge 0's ck falling through 10 % of vdd
    hold = 4.15e-9 - (2e-9 + 120e-12 + 600e-12 + CK_LOW)
    assert written.figure(out, "ck_hold_ps") == pytest.approx(hold * 1e12, abs=0.06)
    assert written.figure(out, "data_early_ns") == pytest.approx(0.15, abs=1e-4)
    assert written.figure(out, "data_late_ns") == pytest.approx(0.615, abs=1e-4)
    assert written.figure(out, "op_clean") == 1
    assert written.figure(out, "p_driver_uw") == pytest.approx((2.5 * 120 + 1.2 * 50) / 2,
                                                               abs=0.06)
    assert written.figure(out, "p_clkbuf_uw") == pytest.approx(2.5 * 400 + 1.2 * 300, abs=0.06)


@pytest.mark.parametrize("ratio", [1.0, 2.0, 0.5])
def test_turn_on_level_is_where_the_switch_passes_1_percent_of_the_cell(tmp_path, run, ratio):
    # the op's loads carry ratio times the sweep's cell current: 100 mV a decade further on
    bench(tmp_path, op=dict(icell=ratio * ICELL))
    out = run()
    want = 0.75 + 0.1 * math.log10(ratio)
    assert written.figure(out, "ton_v") == pytest.approx(want, abs=2e-4)
    assert written.figure(out, "cross_margin_v") == pytest.approx(1.6 - want, abs=2e-4)


@pytest.mark.parametrize("worst", [0, 2])
def test_each_figure_is_the_worst_of_the_three_runs(tmp_path, run, worst):
    # the run with the least margin has neither the lowest crossing nor the highest turn-on
    # alone: min(cross_v) - max(ton_v) would read 0.10 V
    best = dict(clk_ck=105e-12, down=170e-12, cross=0.90, ton=0.60, first=0.16e-9,
                later=0.60e-9, bumps=(("v(gna)", 3e-9, -0.015), ("v(gnb)", 25.3e-9, -0.02)))
    middle = dict(clk_ck=125e-12, down=190e-12, cross=0.95, ton=0.70, first=0.15e-9,
                  later=0.80e-9, bumps=(("v(gna)", 3e-9, -0.03), ("v(gnb)", 25.3e-9, -0.04)))
    bad = dict(clk_ck=140e-12, down=215e-12, cross=1.00, ton=0.80, first=0.12e-9,
               later=0.95e-9, bumps=(("v(gna)", 3e-9, -0.045), ("v(gnb)", 25.3e-9, -0.06)))
    bench(tmp_path, runs=(bad, middle, best) if worst == 0 else (best, middle, bad))
    out = run()
    assert written.figure(out, "clk_ck_ps") == pytest.approx(140.0, abs=0.06)
    assert written.figure(out, "ck_cross_ps") == pytest.approx(215.0, abs=0.06)
    assert written.figure(out, "delay_ps") == pytest.approx(355.0, abs=0.06)
    assert written.figure(out, "rise_fall_skew_ps") == pytest.approx(65.0, abs=0.06)
    assert written.figure(out, "cross_v") == pytest.approx(1.00, abs=1e-4)
    assert written.figure(out, "ton_v") == pytest.approx(0.80, abs=2e-4)
    assert written.figure(out, "cross_margin_v") == pytest.approx(0.20, abs=2e-4)
    assert written.figure(out, "hold_glitch_v") == pytest.approx(0.045, abs=1e-4)
    assert written.figure(out, "pending_glitch_v") == pytest.approx(0.06, abs=1e-4)
    hold = 4.12e-9 - (2e-9 + 140e-12 + 600e-12 + CK_LOW)
    assert written.figure(out, "ck_hold_ps") == pytest.approx(hold * 1e12, abs=0.06)
    assert written.figure(out, "data_early_ns") == pytest.approx(0.12, abs=1e-4)
    assert written.figure(out, "data_late_ns") == pytest.approx(0.95, abs=1e-4)
    assert written.figure(out, "flip_ok") == 1


def test_a_crossing_on_a_sample_is_found(tmp_path, run):
    # clk_ck 110 ps puts both crossings, 260 and 300 ps after clk, on the 20 ps grid
    given = dict(clk_ck=110e-12)
    bench(tmp_path, runs=(given, given, given))
    tr = np.loadtxt(tmp_path / "driver_tran0.txt", skiprows=1)
    # gp equal to gn in the table: xda's rising at 6.26 ns, xdb's falling at 6.30 ns
    for tx, gp in ((6.26e-9, 4), (6.30e-9, 6)):
        row = tr[np.argmin(np.abs(tr[:, 0] - tx))]
        assert row[0] == pytest.approx(tx, abs=1e-16)
        assert row[gp] == row[gp + 1]
    out = run()
    assert written.figure(out, "flip_ok") == 1
    assert written.figure(out, "ck_cross_ps") == pytest.approx(190.0, abs=0.06)
    assert written.figure(out, "delay_ps") == pytest.approx(300.0, abs=0.06)
    assert written.figure(out, "rise_fall_skew_ps") == pytest.approx(40.0, abs=0.06)
    assert written.figure(out, "cross_v") == pytest.approx(1.6, abs=1e-4)


@pytest.mark.parametrize("fault, ck_cross", [
    # xdb keeps its old state at edge 5 and so never crosses at edges 5 and 6
    (dict(miss_b=(5,)), 4000.0),
    # xda crosses at edge 7 and falls back before it has settled
    (dict(runt_a=(7,)), 190.0)])
def test_a_driver_that_does_not_take_its_data_clears_flip_ok(tmp_path, run, fault, ck_cross):
    bench(tmp_path, runs=({}, fault, {}))
    out = run()
    assert written.figure(out, "flip_ok") == 0
    assert written.figure(out, "ck_cross_ps") == pytest.approx(ck_cross, abs=0.06)


@pytest.mark.parametrize("where, bump", [
    # period 0: xda's gn holds vdd
    (0, ("v(gna)", 3e-9, -0.030)),
    # period 2, right after xda's flip to 1 at edge 1: its gp holds the new level
    (1, ("v(gpa)", 11e-9, -0.025)),
    # period 4, after xdb's flip back to 1 at edge 3
    (2, ("v(gpb)", 19e-9, -0.035)),
    # period 2: xdb's off gate
    (2, ("v(gpb)", 10.5e-9, 0.020))])
def test_hold_glitch_is_the_gate_movement_in_a_period_without_new_data(tmp_path, run, where,
                                                                      bump):
    runs = [{}, {}, {}]
    runs[where] = dict(bumps=(bump,))
    bench(tmp_path, runs=runs)
    out = run()
    assert written.figure(out, "hold_glitch_v") == pytest.approx(abs(bump[2]), abs=1e-4)
    assert written.figure(out, "pending_glitch_v") == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("where, bump", [
    # change at 24.615 ns, edge 6 at 26 ns: xdb still holds 0, its gn at vdd
    (0, ("v(gnb)", 25.3e-9, -0.040)),
    # change at 28.615 ns, edge 7 at 30 ns: xda still holds 0, its gp at 0
    (2, ("v(gpa)", 29.3e-9, 0.050))])
def test_pending_glitch_is_the_gate_movement_from_a_data_change_to_its_edge(tmp_path, run,
                                                                           where, bump):
    runs = [{}, {}, {}]
    runs[where] = dict(bumps=(bump,))
    bench(tmp_path, runs=runs)
    out = run()
    assert written.figure(out, "pending_glitch_v") == pytest.approx(abs(bump[2]), abs=1e-4)
    assert written.figure(out, "hold_glitch_v") == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("width, first, later, want_ps", [
    # edge 0's pulse against the early first change
    (1.0e-9, 0.15e-9, 0.615e-9, 4150 - 3120 - 16),
    (1.9e-9, 0.15e-9, 0.615e-9, 4150 - 4020 - 16),
    # a later change comes first after its falling clk: its pulse is the nearest
    (1.9e-9, 0.9e-9, 0.2e-9, 200 - 20 - 16),
    # the pulse is still high at the data change: minus one period
    (2.2e-9, 0.15e-9, 0.615e-9, -4000)])
def test_ck_hold_is_the_pulse_end_against_the_earliest_data_change(tmp_path, run, width, first,
                                                                  later, want_ps):
    given = dict(width=width, first=first, later=later)
    bench(tmp_path, runs=(given, given, given))
    out = run()
    assert written.figure(out, "ck_hold_ps") == pytest.approx(want_ps, abs=0.06)
    assert written.figure(out, "ck_width_ps") == pytest.approx(width * 1e12, abs=0.06)


@pytest.mark.parametrize("runs, op, why", [
    (({}, {}, {}), dict(off={"v(xdb.rb)": 2.45}), "operating point: v(xdb.rb) is 2.4500 V"),
    (({}, {}, dict(bumps=(("v(gpb)", 1.9e-9, -0.05),))), None,
     "driver_tran2.txt at 1.90 ns: gate at 2.4500 V")])
def test_a_latch_off_its_rail_at_the_start_clears_op_clean(tmp_path, run, runs, op, why):
    bench(tmp_path, runs=runs, op=op)
    out = run()
    assert written.figure(out, "op_clean") == 0
    assert why in out


@pytest.mark.parametrize("name", ["driver_op.txt", "driver_ton1.txt", "driver_tran2.txt"])
def test_missing_table_fails(tmp_path, run, capsys, name):
    bench(tmp_path)
    (tmp_path / name).unlink()
    fails(capsys, f"missing {tmp_path / name}")


def drop_column(path, name):
    lines = path.read_text().splitlines()
    k = lines[0].split().index(name)
    path.write_text("\n".join(" ".join(w for i, w in enumerate(line.split()) if i != k)
                              for line in lines) + "\n")


@pytest.mark.parametrize("name, column", [("driver_op.txt", "v(outn)"),
                                          ("driver_ton2.txt", "v-sweep"),
                                          ("driver_tran1.txt", "v(ck)"),
                                          ("driver_tran0.txt", "v(gnb)")])
def test_missing_column_fails(tmp_path, run, capsys, name, column):
    bench(tmp_path)
    drop_column(tmp_path / name, column)
    fails(capsys, f"has no column {column}")


def garble(path, how):
    lines = path.read_text().splitlines()
    words = lines[300].split()
    if how == "text":
        words[4] = "x"
    elif how == "nan":
        words[4] = "nan"
    elif how == "short":
        words = words[:-1]
    elif how == "name":
        lines[0] += " v(extra)"
    lines[300] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how, why", [("text", "unparsed numbers"),
                                      ("nan", "non-finite numbers"),
                                      ("short", "unparsed numbers"),
                                      ("name", "17 names but 16 columns")])
def test_garbled_transient_fails(tmp_path, run, capsys, how, why):
    bench(tmp_path)
    garble(tmp_path / "driver_tran0.txt", how)
    fails(capsys, why)


@pytest.mark.parametrize("name", ["driver_op.txt", "driver_ton0.txt", "driver_tran1.txt"])
@pytest.mark.parametrize("keep", ["names", "nothing"])
def test_empty_table_fails(tmp_path, run, capsys, name, keep):
    bench(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().splitlines()[0] + "\n" if keep == "names" else "")
    fails(capsys, f"no data in {path}")


@pytest.mark.parametrize("level, gain", [
    # 10 % of the target at the sweep's top
    (0.75, 1e-3),
    # above the target from the sweep's first point
    (0.75, 1e3)])
def test_turn_on_sweep_that_never_crosses_1_percent_fails(tmp_path, run, capsys, level, gain):
    bench(tmp_path)
    turn_on(tmp_path / "driver_ton1.txt", level, gain=gain)
    fails(capsys, "turn-on sweep never reaches 1 % of the cell current")


@pytest.mark.parametrize("stop, why", [
    # edge 7 at 30 ns needs 2 ns to settle
    (31.5e-9, "driver_tran2.txt: transient ends at"),
    # the power window runs from 25.5 to 33.5 ns
    (33e-9, "transient too short for the power window"),
    (29e-9, "driver_tran2.txt: 7 rising clk edges, expected 8")])
def test_transient_that_stops_early_fails(tmp_path, run, capsys, stop, why):
    bench(tmp_path, runs=({}, {}, dict(stop=stop)))
    fails(capsys, why)


def test_missing_run_folder_fails(tmp_path, run, capsys, monkeypatch):
    bench(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR")
    fails(capsys, "SIGNOFF_DIR is not set")
