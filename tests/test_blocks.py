import math
from pathlib import Path

import numpy as np
import pytest

from model import blocks, tridemrz

ROOT = Path(__file__).resolve().parents[1]
AGREE = str(ROOT / "tests" / "cases" / "vec_agree.csv")
IU = 4.0e-3 / 255
TOTAL = 544 * IU
VDD = 2.5
VDDD = 1.2
G_UNIT = 2.0e-9
C_UNIT = 0.1e-15
C_PAD = 0.6e-12


@pytest.fixture
def env(tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(blocks, "run_ngspice", lambda deck, name, d, timeout: ran.append(name))
    yield {"HEADER": "header.spice", "NETLIST": "netlist.spice", "DIR": str(tmp_path),
           "VDD": VDD, "VDDD": VDDD, "SEED": "7", "TEMP": 27.0}
    assert ran


def cell_currents():
    """Cell j (21 x sub-DAC + bit) at its weight, A's 0.1 % low and B's 0.2 % high, each bit
    apart by 0.01 %."""
    weights = np.array(tridemrz.WEIGHTS, dtype=float)
    a = weights * IU * (0.999 + 1e-4 * np.arange(21))
    b = weights * IU * (1.002 + 1e-4 * np.arange(21))
    return np.concatenate([a, b])


def admittance(f, full):
    """outp's admittance: the load, the pads and, with every cell on outp, 544 units more
    conductance and capacitance; at 100 MHz the cells' conductance reads three times that."""
    y = 1 / 25.0 + 2j * math.pi * f * C_PAD
    if full:
        y += 544 * (G_UNIT * (3 if f > 1e6 else 1) + 2j * math.pi * f * C_UNIT)
    return y


def write_static(folder, agree=False, lost=False, swap_extremes=False, f_low=1e3, ac_rows=3,
                 zt=25.0, f_noise=10e6, drop_row=False, nan=False):
    states = blocks.cell_states() + blocks.extreme_states() + blocks.midscale_state()
    if agree:
        states += blocks.agree_states(AGREE)
    x = blocks.positions(states)
    i_p = np.full(x[-1] + 1, 0.5 * TOTAL)
    cells = cell_currents()
    i_p[x[:42]] = cells
    if agree:
        i_p[x[45:]] = agree_levels() / 2 + 0.5 * TOTAL
    i_n = TOTAL - i_p
    if lost:
        i_n[x[30]] -= IU
    if nan:
        i_p[x[3]] = np.nan
    v_p = VDD - 25 * i_p
    levels = np.column_stack([np.arange(x[-1] + 1), i_p, i_n, v_p, VDD - 25 * i_n])
    if drop_row:
        levels = levels[np.arange(len(levels)) != 10]
    np.savetxt(folder / "static_levels.txt", levels)
    for side, full in (("p", True), ("n", False)):
        if swap_extremes:
            full = not full
        rows = []
        for f in (f_low, 1e6, 100e6)[:ac_rows]:
            v = -1 / admittance(f, full)
            rows.append([f, v.real, v.imag])
        np.savetxt(folder / f"static_y{side}.txt", np.array(rows))
    np.savetxt(folder / "static_noise.txt", [[f_noise, 5e-10]])
    np.savetxt(folder / "static_zt.txt", [[10e6, zt / 2, -1.0, -zt / 2, -1.0]])


def agree_levels():
    return np.linspace(-3.9e-3, 3.9e-3, tridemrz.AGREE_LEN)


def test_static_parameters(tmp_path, env):
    write_static(tmp_path)
    params, agree = blocks.static_run(env)
    assert agree is None
    cells = cell_currents()
    # A's cells in the first row, B's in the second
    assert np.allclose(params["i_cell"], cells.reshape(2, 21), rtol=1e-9, atol=0)
    assert np.allclose(params["v_cell"], (VDD - 25 * cells).reshape(2, 21), rtol=1e-9)
    # the extra admittance of every cell on outp, per I_u, conductance at 1 kHz and
    # capacitance at 100 MHz
    assert params["g_unit"] == pytest.approx(G_UNIT, rel=1e-6)
    assert params["c_unit"] == pytest.approx(C_UNIT, rel=1e-6)
    # 5e-10 V/rtHz over 25 ohm
    assert params["noise_density"] == pytest.approx(20e-12, rel=1e-9)
    assert params["vdd"] == VDD
    assert params["seed"] == "7"


def test_agreement_levels_are_the_differential_current_of_each_state(tmp_path, env):
    write_static(tmp_path, agree=True)
    params, agree = blocks.static_run(env, AGREE)
    assert np.allclose(agree, agree_levels(), rtol=1e-9, atol=1e-15)
    assert np.allclose(params["i_cell"], cell_currents().reshape(2, 21), rtol=1e-9)


def test_swapped_extremes_fail(tmp_path, env):
    # every cell on outn read as the full state: the cells would lower outp's conductance
    write_static(tmp_path, swap_extremes=True)
    with pytest.raises(blocks.BlockRunError, match="conductance"):
        blocks.static_run(env)


@pytest.mark.parametrize("garble, why", [
    ({"lost": True}, "lost or doubled"),
    ({"f_low": 2e3}, "not 1000.0 Hz"),
    ({"ac_rows": 2}, "expected 3 rows"),
    ({"zt": 24.0}, "not 25 ohm"),
    ({"zt": 50.0}, "not 25 ohm"),
    ({"f_noise": 1e6}, "10 MHz"),
    ({"drop_row": True}, "rows"),
    ({"nan": True}, "non-finite"),
])
def test_static_garbled_tables_fail(tmp_path, env, garble, why):
    write_static(tmp_path, **garble)
    with pytest.raises(blocks.BlockRunError, match=why):
        blocks.static_run(env)


@pytest.mark.parametrize("name", ["static_levels.txt", "static_yp.txt", "static_yn.txt",
                                  "static_noise.txt", "static_zt.txt"])
def test_static_missing_table_fails(tmp_path, env, name):
    write_static(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(blocks.BlockRunError, match="cannot read"):
        blocks.static_run(env)


# transient: clk0 edges at 0.5, 4.5 and 8.5 ns, ck 200 ps after each

DT = 5e-12
STEP = 2 * blocks.N_SKEW * blocks.UNIT_CELL
RISE_EDGE, FALL_EDGE = 4.5e-9, 8.5e-9
DELAY = {"rise": 300e-12, "fall": 350e-12}
GLITCH = {"rise": 5e-15, "fall": -2e-15}
SKEW_RISE = np.array([-3, -1, 1, 3]) * 1e-12
SKEW_FALL = np.array([12, 8, 10, 10]) * 1e-12


def pulse_train(t, high, late=0.0):
    points_t, points_v = [0.0], [0.0]
    for edge in (0.5e-9, 4.5e-9, 8.5e-9):
        for centre, v in ((edge + late, high), (edge + late + 2e-9, 0.0)):
            points_t += [centre - 25e-12, centre + 25e-12]
            points_v += [high - v, v]
    return np.interp(t, points_t, points_v)


def ramp(t, centre, before, after, width=40e-12):
    return before + (after - before) * np.clip((t - centre) / width + 0.5, 0, 1)


def triangle(t, centre, charge, width=100e-12):
    return charge / (width / 2) * np.clip(1 - np.abs(t - centre) / (width / 2), 0, None)


def write_transient(folder, stop=11.6e-9, step=STEP, swap=False, flat_clock=False,
                    gate_glitch=None, stuck=None):
    t = np.arange(0, stop + 1e-13, DT)
    low = -1e-3
    t_rise = RISE_EDGE + DELAY["rise"]
    t_fall = FALL_EDGE + DELAY["fall"]
    i_d = ramp(t, t_rise, low, low + step)
    i_d = np.where(t < t_fall - 100e-12, i_d, ramp(t, t_fall, low + step, low))
    i_d += triangle(t, t_rise + 200e-12, blocks.N_SKEW * GLITCH["rise"])
    i_d += triangle(t, t_fall + 200e-12, blocks.N_SKEW * GLITCH["fall"])
    i_p, i_n = 4e-3 + i_d / 2, 4e-3 - i_d / 2
    if swap:
        i_p, i_n = i_n, i_p
    clk0 = np.zeros_like(t) if flat_clock else pulse_train(t, VDDD)
    columns = [t, clk0, pulse_train(t, VDD, 200e-12), i_p, i_n]
    for i in range(blocks.N_SKEW):
        up = RISE_EDGE + 200e-12 + 250e-12 + SKEW_RISE[i]
        down = FALL_EDGE + 200e-12 + 250e-12 + SKEW_FALL[i]
        gp = np.where(t < up + 1e-9, ramp(t, up, 0, VDD), ramp(t, down, VDD, 0))
        if stuck == i:
            gp = np.zeros_like(t)
        if gate_glitch == i:
            gp = gp + ramp(t, up + 0.5e-9, 0, -VDD) - ramp(t, up + 0.6e-9, 0, -VDD)
        columns += [gp, VDD - gp]
    np.savetxt(folder / "transient.txt", np.column_stack(columns))


def test_transient_delays_glitch_charges_and_skew(tmp_path, env):
    write_transient(tmp_path)
    r = blocks.transient_run(env)
    # from clk0's crossing to the 50 % point of I_d
    assert r["delay_rise"] == pytest.approx(300e-12, abs=1e-15)
    assert r["delay_fall"] == pytest.approx(350e-12, abs=1e-15)
    # per cell: the charge of the four driven cells over four
    assert r["glitch_rise"] == pytest.approx(5e-15, abs=1e-18)
    assert r["glitch_fall"] == pytest.approx(-2e-15, abs=1e-18)
    # each edge's crossings about their own mean, -3 -1 1 3 and 2 -2 0 0 ps: sigma (n - 1) 2 ps
    assert r["skew_sigma"] == pytest.approx(2e-12, abs=1e-16)


@pytest.mark.parametrize("garble, why", [
    ({"step": STEP / 2}, "did not switch"),
    ({"step": 2 * STEP}, "did not switch"),
    ({"swap": True}, "no rising step"),
    ({"gate_glitch": 2}, "2 gate crossings"),
    ({"stuck": 1}, "0 gate crossings"),
    ({"stop": 11e-9}, "transient stops"),
    ({"flat_clock": True}, "clock edges missing"),
])
def test_transient_garbled_waveforms_fail(tmp_path, env, garble, why):
    write_transient(tmp_path, **garble)
    with pytest.raises(blocks.BlockRunError, match=why):
        blocks.transient_run(env)


def test_transient_missing_or_short_table_fails(tmp_path, env):
    with pytest.raises(blocks.BlockRunError, match="cannot read"):
        blocks.transient_run(env)
    write_transient(tmp_path)
    data = np.loadtxt(tmp_path / "transient.txt")
    np.savetxt(tmp_path / "transient.txt", data[:, :12])
    with pytest.raises(blocks.BlockRunError, match="columns"):
        blocks.transient_run(env)
