"""Tests of the golden TRI-DEMRZ selection (model/tridemrz.py)."""

import numpy as np
import pytest

from model import tridemrz as tdz

UNARY = 0xFFFF
B0, B1, B2, B3, B4 = (1 << i for i in range(16, 21))


# ---------------------------------------------------------------- hold and zero, exhaustive

def test_hold_exhaustive():
    """Every code 0..255 with every r_h 0..15 and s 0, 1: outp carries code + 8 I_u, by the
    rule of the architecture (rotated thermometer, L[3:1] on b4..b2, L[0] on b0 or b1)."""
    for code in range(256):
        p = code + 8
        u, low = p >> 4, p & 15
        for r_h in range(16):
            on = {(r_h + j) % 16 for j in range(u)}
            unary = sum(1 << i for i in on)
            for s in (0, 1):
                sel = tdz.sel_hold(code, r_h, s)
                assert tdz.units_p(sel) == code + 8, (code, r_h, s)
                assert sel & UNARY == unary, (code, r_h, s)
                assert bool(sel & B2) == bool(low & 2)
                assert bool(sel & B3) == bool(low & 4)
                assert bool(sel & B4) == bool(low & 8)
                lsb_cell, other = (B1, B0) if s else (B0, B1)
                assert bool(sel & lsb_cell) == bool(low & 1), (code, r_h, s)
                assert not sel & other, (code, r_h, s)   # the other 1-I_u cell goes to outn
                assert sel < 1 << 21


def test_zero_exhaustive():
    """Every r_z 0..15 and z 0, 1: 136 I_u on each side, 8 unary cells from r_z on."""
    for r_z in range(16):
        for z in (0, 1):
            sel = tdz.sel_zero(r_z, z)
            assert tdz.units_p(sel) == 136
            assert 272 - tdz.units_p(sel) == 136
            assert sel & UNARY == sum(1 << ((r_z + j) % 16) for j in range(8))
            assert sel >> 16 == (0b10000 if z else 0b01111)


def test_sum_every_combination():
    """All 256 x 16 x 2 x 16 x 2 combinations of code, r_h, s, r_z, z: the summed output is
    code + 8 + 136 I_u on outp, so I_d = (2 code - 256) I_u."""
    hold = np.array([[[tdz.units_p(tdz.sel_hold(c, r, s)) for s in (0, 1)] for r in range(16)]
                     for c in range(256)])                        # [code, r_h, s]
    zero = np.array([[tdz.units_p(tdz.sel_zero(r, z)) for z in (0, 1)] for r in range(16)])
    outp = hold[:, :, :, None, None] + zero[None, None, None, :, :]
    codes = np.arange(256)[:, None, None, None, None]
    assert outp.shape == (256, 16, 2, 16, 2)
    assert np.all(outp == codes + 8 + 136)
    assert np.all(2 * outp - 2 * 272 == 2 * codes - 256)


def test_known_selections():
    assert tdz.sel_hold(0) == B4                                   # P = 8: b4 only
    assert tdz.sel_hold(255) == UNARY | B0 | B2 | B3               # P = 263 = 16*16 + 7
    assert tdz.sel_hold(255, 9, 1) == UNARY | B1 | B2 | B3
    assert tdz.sel_hold(40, 14, 1) == 0xC001                        # P = 48: u14, u15, u0
    assert tdz.sel_hold(7, 3, 1) == B1 | B2 | B3 | B4              # P = 15: U = 0, L = 15
    assert tdz.sel_zero(0, 0) == 0x00FF | B0 | B1 | B2 | B3
    assert tdz.sel_zero(12, 1) == 0xF00F | B4
    for r in range(16):                                            # midscale is the zero
        assert tdz.sel_hold(128, r, 0) == tdz.sel_hold(128, r, 1) == tdz.sel_zero(r, 1)
    assert tdz.WEIGHTS == [16] * 16 + [1, 1, 2, 4, 8] and sum(tdz.WEIGHTS) == 272


# ---------------------------------------------------------------- invalid codes

@pytest.mark.parametrize("code,exc", [
    (-1, ValueError), (256, ValueError), (3.5, TypeError), (3.0, TypeError),
    (True, TypeError), (False, TypeError), ("7", TypeError), (None, TypeError),
    (np.float64(3.0), TypeError), (np.bool_(True), TypeError), (np.int64(300), ValueError),
])
def test_invalid_code_raises(code, exc):
    with pytest.raises(exc):
        tdz.sel_hold(code)
    with pytest.raises(exc):
        tdz.schedule([5, code])


def test_numpy_integers_accepted():
    assert tdz.sel_hold(np.int64(7)) == tdz.sel_hold(7)
    assert tdz.sel_hold(np.uint8(255)) == tdz.sel_hold(255)
    assert tdz.schedule(np.array([3, 4], dtype=np.int16)) == tdz.schedule([3, 4])


@pytest.mark.parametrize("args", [(0, 16, 0), (0, 0, 2), (0, -1, 0), (0, 1.0, 0), (0, 0, True)])
def test_invalid_fields_raise(args):
    with pytest.raises((TypeError, ValueError)):
        tdz.sel_hold(*args)


def test_invalid_sel_raises():
    with pytest.raises(ValueError):
        tdz.units_p(1 << 21)
    with pytest.raises(TypeError):
        tdz.units_p(3.0)


# ---------------------------------------------------------------- LFSR

def bit_loop_states(seed, steps):
    """The LFSR written from its definition, q <= {q[29:0], q[30] ^ q[27]}, as a list of bits
    (independent of model.tridemrz)."""
    b = [(seed >> i) & 1 for i in range(31)]
    out = []
    for _ in range(steps + 1):
        out.append(sum(bit << i for i, bit in enumerate(b)))
        b = [b[30] ^ b[27]] + b[:30]
    return out


def test_lfsr_known_answer():
    # By hand: 0x6A09E667 has q[30] = 1 and q[27] = 1 (top byte 0110_1010), so the feedback
    # is 0; q << 1 = 0xD413CCCE, masked to 31 bits 0x5413CCCE.
    assert tdz.SEED == 0x6A09E667
    assert tdz.lfsr_step(tdz.SEED) == 0x5413CCCE
    ref = bit_loop_states(tdz.SEED, 60)
    q = tdz.SEED
    for step in range(60):
        assert q == ref[step], step
        q = tdz.lfsr_step(q)
    assert tdz.lfsr_states(7) == ref[0:61:10]                      # q_n = 10 n steps
    assert tdz.lfsr_states(3)[:2] == [0x6A09E667, 0x27999DD2]
    r_h, s, r_z, z = tdz.fields(0x27999DD2)                        # ...1_1101_1101_0010
    assert (r_h, s, r_z, z) == (0x2, 1, 0xE, 0)


def test_lfsr_never_zero():
    q = tdz.SEED
    for _ in range(100_000):
        q = tdz.lfsr_step(q)
        assert 0 < q < 1 << 31
    assert tdz.lfsr_step(0) == 0       # the all-zero state locks up: the seed must not be 0


def _gf2_mul(a, b):
    """Product of two 31x31 GF(2) matrices (rows as bit masks): apply b, then a."""
    out = []
    for row in a:
        acc = 0
        for j in range(31):
            if (row >> j) & 1:
                acc ^= b[j]
        out.append(acc)
    return out


def test_lfsr_period():
    """The state-transition matrix A, built from the definition, satisfies A^(2^31 - 1) = I
    and A != I. As 2^31 - 1 is prime, every nonzero state has period exactly 2^31 - 1."""
    A = [(1 << 30) | (1 << 27)] + [1 << (i - 1) for i in range(1, 31)]   # row i: inputs of bit i
    for q in (tdz.SEED, 1, 0x7FFFFFFF, 0x12345678):
        applied = sum((bin(row & q).count("1") & 1) << i for i, row in enumerate(A))
        assert applied == tdz.lfsr_step(q)
    period = (1 << 31) - 1
    assert all(period % d for d in range(2, 46341))                 # 46341^2 > 2^31
    identity = [1 << i for i in range(31)]
    power, base, e = identity, A, period                           # square and multiply
    while e:
        if e & 1:
            power = _gf2_mul(base, power)
        base = _gf2_mul(base, base)
        e >>= 1
    assert power == identity
    assert A != identity


# ---------------------------------------------------------------- DR5: balanced from reset

def balance_failures(seed):
    """The DR5 criteria; returns the list of failures (empty when balanced)."""
    fails = []
    for clocks, tol in ((64, 0.2), (1024, 0.05)):
        q = tdz.lfsr_states(clocks, seed)
        for bit in range(10):
            frac = sum((x >> bit) & 1 for x in q) / clocks
            if abs(frac - 0.5) > tol:
                fails.append(f"bit {bit} ones {frac:.3f} over {clocks} clocks")
    q = tdz.lfsr_states(64, seed)
    for name, values in (("r_h", {tdz.fields(x)[0] for x in q}),
                         ("r_z", {tdz.fields(x)[2] for x in q})):
        if len(values) < 12:
            fails.append(f"{name} takes {len(values)} values in 64 clocks")
    return fails


def test_fields_balanced_from_reset():
    # Dense seed, measured: ones-fractions 0.422..0.609 over 64 clocks and 0.501..0.535 over
    # 1024; r_h takes 15 values and r_z 16 in the first 64 clocks.
    assert balance_failures(tdz.SEED) == []


def test_seed_one_would_fail():
    # Seed 1, measured: ones-fractions 0.094..0.266 over 64 clocks and 0.345..0.461 over
    # 1024; r_h takes 10 values and r_z 8: randomization nearly off after reset (DR5).
    fails = balance_failures(1)
    assert any("over 64 clocks" in f for f in fails)
    assert any("over 1024 clocks" in f for f in fails)
    assert any(f.startswith("r_z") for f in fails)


# ---------------------------------------------------------------- schedule

def test_schedule_alternation_and_fields():
    codes = [(37 * i + 11) % 256 for i in range(40)]
    cycles = tdz.schedule(codes)
    q = tdz.lfsr_states(40)
    for i, c in enumerate(cycles):
        assert c.n == i and c.code == codes[i]
        assert (c.r_h, c.s, c.r_z, c.z) == tdz.fields(q[i])
        hold = tdz.sel_hold(codes[i], c.r_h, c.s)
        zero = tdz.sel_zero(c.r_z, c.z)
        if i % 2 == 0:
            assert (c.holder, c.sel_a, c.sel_b) == ("A", hold, zero)
        else:
            assert (c.holder, c.sel_a, c.sel_b) == ("B", zero, hold)
    assert tdz.schedule(codes[7:], start_cycle=7) == cycles[7:]


def test_schedule_dem_off():
    cycles = tdz.schedule(range(256), dem_en=False)
    for c in cycles:
        assert (c.r_h, c.s, c.r_z, c.z) == (0, 0, 0, 0)
        held = c.sel_a if c.holder == "A" else c.sel_b
        zero = c.sel_b if c.holder == "A" else c.sel_a
        assert held == tdz.sel_hold(c.code) and zero == tdz.sel_zero(0, 0)


# ---------------------------------------------------------------- agreement codes

def coverage_report(codes):
    """Coverage of a 64-code agreement run, computed from the schedule."""
    cycles = tdz.schedule(codes)
    low_of = {h: {(c.code + 8) & 15 for c in cycles if c.holder == h} for h in "AB"}
    s_of = {v: {c.s for c in cycles if (c.code + 8) & 15 == v} for v in range(16)}
    lsb_cells = {h: {c.s for c in cycles if c.holder == h and (c.code + 8) & 1} for h in "AB"}
    return low_of, s_of, lsb_cells


def test_agree_codes_coverage():
    codes = tdz.agree_codes()
    assert len(codes) == 64 and len(set(codes)) == 64
    assert all(isinstance(c, int) and 0 <= c <= 255 for c in codes)
    low_of, s_of, lsb_cells = coverage_report(codes)
    for h in "AB":
        assert low_of[h] == set(range(16)), (h, sorted(low_of[h]))
        assert lsb_cells[h] == {0, 1}, h          # b0 and b1 of each sub-DAC carry the LSB
    for v in range(16):
        assert s_of[v] == {0, 1}, (v, s_of[v])
    bands = np.bincount(np.array(codes) >> 4, minlength=16)
    assert bands.min() >= 3, bands
    assert codes == tdz.agree_form(5, 127, 0)     # the documented choice


def test_plan_ramp_fails_coverage():
    """The plan's 0, 4, .. 252 gives A only L in {0, 8} and B only {4, 12}."""
    ramp = list(range(0, 256, 4))
    low_of, _, _ = coverage_report(ramp)
    assert low_of == {"A": {0, 8}, "B": {4, 12}}
    assert not tdz.agree_coverage(ramp)
