"""Golden TRI-DEMRZ cell selection of Rolid (the architecture, section Cell selection).

This module is the bit-exact reference for the SystemVerilog decoder `rtl/rolid_decoder.sv`;
its functions follow the decoder's equations one to one.

Cell bits of one sub-DAC (1 = the cell's current goes to outp, 0 = to outn):

    sel[15:0]  unary cells u0..u15, 16 I_u each
    sel[16]    b0, 1 I_u
    sel[17]    b1, 1 I_u (the spare, it only makes the zero balanced)
    sel[18]    b2, 2 I_u
    sel[19]    b3, 4 I_u
    sel[20]    b4, 8 I_u                       272 I_u per sub-DAC

Hold (the sub-DAC that carries code):
    P = code + 8 (8..263), U = P >> 4 (0..16), L = P & 15.
    unary i on  iff  (i - r_h) mod 16 < U          (thermometer rotated by r_h)
    b2, b3, b4 = L[1], L[2], L[3]
    L[0] goes to b0 if s = 0, to b1 if s = 1; the other 1-I_u cell goes to outn.
    So outp carries code + 8 I_u.

Zero (the other sub-DAC):
    unary i on  iff  (i - r_z) mod 16 < 8
    z = 1: b4 on, b0..b3 off;  z = 0: b4 off, b0..b3 on.
    Either way 136 I_u go to each side: an exact nominal differential zero.

Random bits: a PRBS31 Fibonacci LFSR, q <= {q[29:0], q[30] ^ q[27]} (31 bits, polynomial
x^31 + x^28 + 1), reset to the dense seed q = 31'h6A09E667, advanced 10 steps per clock:
    r_h = q[3:0], s = q[4], r_z = q[8:5], z = q[9].

Cycle convention (the RTL follows it): the fields of clock cycle n are taken from q_n, where
q_0 is the seed (the state right after reset) and q_{n+1} is q_n advanced 10 steps. Cycle 0
is the first cycle after reset.

Alternation: in cycle n even, sub-DAC A holds code(n) and B zeroes; in n odd, B holds and A
zeroes. The sum of the two sub-DACs therefore puts code + 8 + 136 I_u on outp and
I_d = (2 code - 256) I_u.

Randomization off (dem_en = 0): r_h = r_z = s = z = 0 (a fixed selection).

Codes are Python or numpy integers 0..255; anything else (bool, float even if whole, str,
None, out of range) raises TypeError or ValueError, never wraps or casts.

Command line, from the repository root:
    python3 -m model.tridemrz vectors --out tests/cases
writes the vector sets ramp, sine, sine_off, step (each .inc and .csv), agree (.csv only) and
the RTL bench's set rtl (.csv only, with resets).
"""

import argparse
import collections
import functools
import os
import sys

import numpy as np

from .spectrum import tone_codes

NBITS = 21
WEIGHTS = [16] * 16 + [1, 1, 2, 4, 8]   # I_u per cell, index = sel bit
UNITS_PER_SUBDAC = 272
SEED = 0x6A09E667                        # 31'h6A09E667, the dense reset seed (DR5)
LFSR_MASK = (1 << 31) - 1
STEPS_PER_CLOCK = 10

B0, B1, B2, B3, B4 = 16, 17, 18, 19, 20  # sel bit of each binary cell


def _check_int(name, value, lo, hi):
    """Return value as int if it is a Python or numpy integer in lo..hi; raise otherwise."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise TypeError(f"{name} must be an integer in {lo}..{hi}, got {type(value).__name__} "
                        f"{value!r}")
    if not lo <= value <= hi:
        raise ValueError(f"{name} must be in {lo}..{hi}, got {value}")
    return int(value)


# ---------------------------------------------------------------- selection words

def sel_hold(code, r_h=0, s=0):
    """Selection word of the holding sub-DAC for code, rotation r_h and spare bit s."""
    code = _check_int("code", code, 0, 255)
    r_h = _check_int("r_h", r_h, 0, 15)
    s = _check_int("s", s, 0, 1)
    p = code + 8
    u = p >> 4
    low = p & 15
    sel = 0
    for i in range(16):
        if (i - r_h) % 16 < u:
            sel |= 1 << i
    if low & 1:
        sel |= 1 << (B1 if s else B0)
    if low & 2:
        sel |= 1 << B2
    if low & 4:
        sel |= 1 << B3
    if low & 8:
        sel |= 1 << B4
    return sel


def sel_zero(r_z=0, z=0):
    """Selection word of the zeroing sub-DAC for rotation r_z and binary choice z."""
    r_z = _check_int("r_z", r_z, 0, 15)
    z = _check_int("z", z, 0, 1)
    sel = 0
    for i in range(16):
        if (i - r_z) % 16 < 8:
            sel |= 1 << i
    if z:
        sel |= 1 << B4
    else:
        sel |= (1 << B0) | (1 << B1) | (1 << B2) | (1 << B3)
    return sel


def units_p(sel):
    """I_u steered to outp by one sub-DAC's selection word."""
    sel = _check_int("sel", sel, 0, (1 << NBITS) - 1)
    return sum(w for i, w in enumerate(WEIGHTS) if (sel >> i) & 1)


# ---------------------------------------------------------------- random bits

def lfsr_step(q):
    """One LFSR step: q <= {q[29:0], q[30] ^ q[27]}."""
    fb = ((q >> 30) ^ (q >> 27)) & 1
    return ((q << 1) & LFSR_MASK) | fb


def lfsr_clock(q):
    """The LFSR state one clock later (10 steps)."""
    for _ in range(STEPS_PER_CLOCK):
        q = lfsr_step(q)
    return q


def lfsr_states(n_cycles, seed=SEED):
    """q_0..q_{n_cycles-1}: the state that cycle n takes its fields from (q_0 = seed)."""
    seed = _check_int("seed", seed, 0, LFSR_MASK)
    states = []
    q = seed
    for _ in range(n_cycles):
        states.append(q)
        q = lfsr_clock(q)
    return states


def fields(q):
    """(r_h, s, r_z, z) of LFSR state q."""
    return q & 15, (q >> 4) & 1, (q >> 5) & 15, (q >> 9) & 1


# ---------------------------------------------------------------- per-cycle schedule

Cycle = collections.namedtuple("Cycle", "n code holder sel_a sel_b r_h s r_z z")


def make_cycle(n, code, holder, r_h, s, r_z, z):
    """One cycle: holder ('A' or 'B') holds code, the other sub-DAC zeroes."""
    if holder not in ("A", "B"):
        raise ValueError(f"holder must be 'A' or 'B', got {holder!r}")
    hold = sel_hold(code, r_h, s)
    zero = sel_zero(r_z, z)
    sel_a, sel_b = (hold, zero) if holder == "A" else (zero, hold)
    return Cycle(n, int(code), holder, sel_a, sel_b, r_h, s, r_z, z)


def schedule(codes, dem_en=True, start_cycle=0):
    """Per cycle: code, holder, sel_a, sel_b, r_h, s, r_z, z, for codes given from cycle
    start_cycle on (cycle index n counts from reset: A holds in even n, fields from q_n)."""
    start_cycle = _check_int("start_cycle", start_cycle, 0, 10 ** 6)
    codes = list(codes)
    for code in codes:
        _check_int("code", code, 0, 255)
    q = SEED
    for _ in range(start_cycle):
        q = lfsr_clock(q)
    cycles = []
    for i, code in enumerate(codes):
        n = start_cycle + i
        r_h, s, r_z, z = fields(q) if dem_en else (0, 0, 0, 0)
        cycles.append(make_cycle(n, code, "A" if n % 2 == 0 else "B", r_h, s, r_z, z))
        q = lfsr_clock(q)
    return cycles


def clock_states(n_cycles, seed=SEED):
    """lfsr_states as an int64 array. Ten steps only shift the register and feed back
    q[30 - j] ^ q[27 - j] of the old state (j = 0..9), so a clock is one shift."""
    n_cycles = _check_int("n_cycles", n_cycles, 0, 10 ** 7)
    q = _check_int("seed", seed, 0, LFSR_MASK)
    states = np.empty(n_cycles, dtype=np.int64)
    for n in range(n_cycles):
        states[n] = q
        q = ((q << STEPS_PER_CLOCK) & LFSR_MASK) | (((q >> 21) ^ (q >> 18)) & 0x3FF)
    return states


def _rotate16(word, r):
    return ((word << r) | (word >> (16 - r))) & 0xFFFF


def selections(codes, dem_en=True):
    """sel_a and sel_b of schedule(codes, dem_en) as int64 arrays, computed on whole arrays
    for the model's long records."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.dtype.kind not in "iu":
        raise TypeError(f"codes must be a sequence of integers, got {codes.dtype} {codes.shape}")
    if codes.size and (codes.min() < 0 or codes.max() > 255):
        raise ValueError("codes must be in 0..255")
    codes = codes.astype(np.int64)
    if dem_en:
        q = clock_states(len(codes))
        r_h, s, r_z, z = q & 15, (q >> 4) & 1, (q >> 5) & 15, (q >> 9) & 1
    else:
        r_h = s = r_z = z = np.zeros(len(codes), dtype=np.int64)

    # hold
    p = codes + 8
    low = p & 15
    hold = (_rotate16((1 << (p >> 4)) - 1, r_h) | ((low & 1) << (B0 + s))
            | (((low >> 1) & 1) << B2) | (((low >> 2) & 1) << B3) | (((low >> 3) & 1) << B4))

    # zero
    zero = _rotate16(np.full(len(codes), 0xFF, dtype=np.int64), r_z) \
        | np.where(z == 1, 1 << B4, (1 << B0) | (1 << B1) | (1 << B2) | (1 << B3))

    a_holds = np.arange(len(codes)) % 2 == 0
    return np.where(a_holds, hold, zero), np.where(a_holds, zero, hold)


# ---------------------------------------------------------------- agreement codes

AGREE_LEN = 64


@functools.lru_cache(maxsize=1)
def _agree_s():
    """s of cycles 0..63 from the dense seed (the fields do not depend on the codes)."""
    return tuple(fields(q)[1] for q in lfsr_states(AGREE_LEN))


def agree_coverage(codes):
    """True if a run of codes from cycle 0 (DEM on, dense seed) meets the agreement run's
    coverage: 64 distinct codes; each sub-DAC (A holds even i, B odd i) sees all 16 values of
    L = (code + 8) & 15; every L value is met with s = 0 and with s = 1 over the run; each
    sub-DAC's LSB goes through b0 and through b1 at least once; every 16-code band of 0..255
    holds at least 3 codes (the run spans the transfer like the ramp)."""
    codes = [_check_int("code", code, 0, 255) for code in codes]
    if len(codes) != AGREE_LEN or len(set(codes)) != AGREE_LEN:
        return False
    bands = collections.Counter(code >> 4 for code in codes)
    if any(bands[m] < 3 for m in range(16)):
        return False
    s = _agree_s()
    low = [(code + 8) & 15 for code in codes]
    for first in (0, 1):
        if set(low[first::2]) != set(range(16)):
            return False
        if {s[i] for i in range(first, AGREE_LEN, 2) if low[i] & 1} != {0, 1}:
            return False
    for value in range(16):
        if {s[i] for i in range(AGREE_LEN) if low[i] == value} != {0, 1}:
            return False
    return True


def agree_form(a, d, c):
    """code_i = (a floor(i/2) + c + (i mod 2) d) mod 256, i = 0..63: A (even i) holds the
    arithmetic run c, c + a, .., B (odd i) the run c + d, c + d + a, ..

    Why not code_i = (a i + c) mod 256: every code that A holds (even i) then has the parity
    of c, and every code that B holds the parity of a + c, so each sub-DAC meets only one
    parity of L and at most 8 of its 16 values (the plan's 0, 4, .. 252 gives A only L in
    {0, 8}, B only {4, 12}, and never uses b0..b2 in hold). Here each sub-DAC's own step a
    is odd, so 16 consecutive cycles of one sub-DAC go through all 16 values of L."""
    return [(a * (i // 2) + c + (i % 2) * d) % 256 for i in range(AGREE_LEN)]


@functools.lru_cache(maxsize=1)
def _agree_search():
    for a in range(1, 16, 2):
        for d in range(1, 256):
            for c in range(256):
                if agree_coverage(agree_form(a, d, c)):
                    return a, d, c
    raise RuntimeError("no agreement code set meets the coverage")


def agree_codes():
    """The 64 codes of the model-agreement run: agree_form(a, d, c) for the first (a, d, c)
    in the order a = 1, 3, .. 15, then d = 1..255, then c = 0..255, that meets
    agree_coverage. The search gives a = 5, d = 127, c = 0: A holds 0, 5, .. 155, B holds
    127, 132, .. 252, 1, 6, .. 26."""
    return agree_form(*_agree_search())


# vector sets

T_PS = 4000
EDGE_PS = 25
# q of the decoder's falling-edge retime register follows the clock root by 0.25 ns at tt, an
# inv_1 clock inverter (0.05 ns) and sg13g2_dfrbpq_1 clock to q (0.20 ns at 0.1 ns slew into a
# buf_4) in the kit's Liberty, typ 1.20 V 25 C
CLOCK_TO_Q_PS = 250
GEN_LINE = "Generated by python3 -m model.tridemrz vectors --out tests/cases; do not edit."
CLOCK_LINE = "Vclk clock_root 0 PULSE(0 {vddd} 1.975n 50p 50p 1.95n 4n)"
TONE_N, TONE_K = 128, 51
RAMP_CODES = [round(255 * i / 7) for i in range(8)]
RAMP_PREAMBLE = 1


def ramp_cycles():
    """ramp: one preamble cycle of code 0, then 8 codes from 0 to 255 in steps of 36 or 37."""
    return schedule([RAMP_CODES[0]] * RAMP_PREAMBLE + RAMP_CODES)


def sine_cycles(dem_en=True):
    """sine / sine_off: the tone's last 4 samples as preamble, then its N samples, so the
    record (cycles 4..N+3) is seamlessly periodic."""
    tone = [int(c) for c in tone_codes(TONE_N, TONE_K)]
    return schedule(tone[-4:] + tone, dem_en=dem_en)


def step_cycles():
    """step: cycle 0 A holds 0 (fields of q_0); cycle 1 B holds 255 (q_1); cycle 2 repeats
    cycle 1; cycle 3 A holds 0 (q_3); cycle 4 repeats cycle 3. A repeated cycle keeps every
    selection bit, so the drivers hold their states while the output settles."""
    q = lfsr_states(4)
    c0 = make_cycle(0, 0, "A", *fields(q[0]))
    c1 = make_cycle(1, 255, "B", *fields(q[1]))
    c3 = make_cycle(3, 0, "A", *fields(q[3]))
    return [c0, c1, c1._replace(n=2), c3, c3._replace(n=4)]


def agree_cycles():
    """agree: the 64 agree_codes() from cycle 0, DEM on (only its .csv is written)."""
    return schedule(agree_codes())


SETS = {
    "ramp": ("one preamble cycle of code 0, then 8 codes from 0 to 255, one cycle each, DEM on",
             ramp_cycles, True),
    "sine": (f"test tone N = {TONE_N}, k = {TONE_K} (99.6 MHz), DEM on; cycles 0..3 are the "
             f"tone's last 4 samples, the record is cycles 4..{TONE_N + 3}",
             lambda: sine_cycles(True), True),
    "sine_off": (f"test tone N = {TONE_N}, k = {TONE_K}, randomization off; cycles 0..3 are "
                 f"the tone's last 4 samples, the record is cycles 4..{TONE_N + 3}",
                 lambda: sine_cycles(False), True),
    "step": ("A holds 0 (q_0), B holds 255 (q_1), held, A holds 0 (q_3), held; DEM on",
             step_cycles, True),
    "agree": ("the 64 agree_codes(), one cycle each, DEM on, no preamble",
              agree_cycles, False),
}


def _time(ps):
    whole, frac = divmod(ps, 1000)
    return "0" if ps == 0 else f"{whole}.{frac:03d}n"


def _level(bit):
    return "{vddd}" if bit else "0"


def pwl_source(name, node, bits):
    """A PWL source holding bits[n] from n T + CLOCK_TO_Q_PS (50 ps edge) to the next change."""
    points = [(0, bits[0])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            points.append((n * T_PS + CLOCK_TO_Q_PS - EDGE_PS, bits[n - 1]))
            points.append((n * T_PS + CLOCK_TO_Q_PS + EDGE_PS, bits[n]))
    pairs = [f"{_time(t)} {_level(b)}" for t, b in points]
    lines = [f"{name} {node} 0 PWL(" + "  ".join(pairs[:4])]
    for i in range(4, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[i:i + 4]))
    lines[-1] += ")"
    return lines


def driver_ic_lines(c):
    """.ic lines that set every driver's latch to cycle c's selection before the operating
    point: the stored bit of rolid_driver lives on its outputs (gp = vdd, gn = 0 for a 1), the
    nets g<a|b><p|n><i> of rolid_top, instantiated by the benches as xdut. Each driver's inner
    nodes get a .nodeset of the same state with its input low, as the decoder's outputs start:
    without it the operating point of the drawn drivers went through gmin stepping for minutes.
    """
    lines = ["* driver latch states"]
    for sub, sel in (("a", c.sel_a), ("b", c.sel_b)):
        for i in range(NBITS):
            bit = (sel >> i) & 1
            hi, lo = "{vdd}", "0"
            lines.append(f".ic v(xdut.g{sub}p{i})={hi if bit else lo} "
                         f"v(xdut.g{sub}n{i})={lo if bit else hi}")
    lines.append("* driver inner nodes: set and restore high, arming opposite to the outputs, input low")
    for sub, sel in (("a", c.sel_a), ("b", c.sel_b)):
        for i in range(NBITS):
            bit = (sel >> i) & 1
            x = f"xdut.xd{sub}{i}"
            lines.append(f".nodeset v({x}.sb)={{vdd}} v({x}.rb)={{vdd}} v({x}.t)={{vdd}} "
                         f"v({x}.ap)={'0' if bit else '{vdd}'} v({x}.an)={'{vdd}' if bit else '0'} "
                         f"v({x}.l)=0 v({x}.lb)={{vdd}} v({x}.db)={{vddd}}")
    return lines


def write_set(out, name, what, cycles, inc=True):
    """Write tests/cases/vec_NAME.csv and, if inc, vec_NAME.inc for one set of cycles."""
    rows = ["# " + GEN_LINE,
            "n,t_edge_ns,code,holder,sel_a,sel_b,r_h,s,r_z,z,units_p_a,units_p_b"]
    for c in cycles:
        rows.append(f"{c.n},{c.n * T_PS // 1000 + 2},{c.code},{c.holder},{c.sel_a},{c.sel_b},"
                    f"{c.r_h},{c.s},{c.r_z},{c.z},{units_p(c.sel_a)},{units_p(c.sel_b)}")
    written = [os.path.join(out, f"vec_{name}.csv")]
    with open(written[0], "w", newline="\n") as f:
        f.write("\n".join(rows) + "\n")
    if inc:
        lines = ["* " + GEN_LINE,
                 f"* set {name}: {what}",
                 "* clock root",
                 CLOCK_LINE,
                 "* retime register outputs"]
        for sub, attr in (("a", "sel_a"), ("b", "sel_b")):
            for bit in range(NBITS):
                bits = [(getattr(c, attr) >> bit) & 1 for c in cycles]
                lines += pwl_source(f"Vq{sub}{bit}", f"q{sub}{bit}", bits)
        lines += driver_ic_lines(cycles[0])
        lines.append(f"* cycles = {len(cycles)}, stop = {len(cycles) * T_PS // 1000} ns")
        written.append(os.path.join(out, f"vec_{name}.inc"))
        with open(written[1], "w", newline="\n") as f:
            f.write("\n".join(lines) + "\n")
    return written


def core_gates(sel_a, sel_b):
    """rolid_core's gate ports gap0..20 gan0..20 gbp0..20 gbn0..20 tied to the drivers' static
    levels: a cell steered to outp has gp on vdd and gn on 0, and the reverse."""
    nets = []
    for sel in (sel_a, sel_b):
        bits = [(sel >> i) & 1 for i in range(NBITS)]
        nets.append(["vdd" if b else "0" for b in bits])
        nets.append(["0" if b else "vdd" for b in bits])
    return nets


def write_step_ref(out, cycles, name="vec_step_ref.inc", gen_line=GEN_LINE):
    """tests/cases/vec_step_ref.inc (or name): reference cores xr1 and xr3 of the step bench,
    with cycle 1's and cycle 3's selections on static gates, each with its own reference
    current, loads and meters Vr<k>p / Vr<k>n (the DC level that the same selection gives in
    rolid_core)."""
    lines = ["* " + gen_line,
             "* step bench reference cores"]
    for k in (1, 3):
        c = cycles[k]
        lines.append(f"* xr{k}: cycle {k}, {c.holder} holds code {c.code}")
        lines.append(f"Ir{k} vdd r{k}iref 125.5u")
        lines.append(f"xr{k} r{k}p r{k}n")
        for nets in core_gates(c.sel_a, c.sel_b):
            lines.append("+ " + " ".join(nets))
        lines.append(f"+ r{k}iref vdd 0 rolid_core")
        for side in ("p", "n"):
            lines.append(f"Rr{k}{side} vdd r{k}l{side} 25")
            lines.append(f"Vr{k}{side} r{k}l{side} r{k}{side} 0")
            lines.append(f"Cr{k}{side} r{k}{side} 0 0.5p")
    path = os.path.join(out, name)
    with open(path, "w", newline="\n") as f:
        f.write("\n".join(lines) + "\n")
    return [path]


# RTL bench set

IDLE = sel_zero(0, 0)                    # both sub-DACs while the decoder is in reset
RTL_SEED = 20261220
RTL_RESET_ROWS = 3


def _rtl_segment(rng, count, dem_pattern):
    """count random codes with 0 and 255 (alone and in runs) and dem_en from dem_pattern(i)."""
    codes = [int(c) for c in rng.integers(0, 256, count)]
    for i in range(0, count, 23):
        codes[i] = 0
    for i in range(11, count, 29):
        codes[i] = 255
    codes[count // 2:count // 2 + 3] = [255, 255, 255]
    codes[count // 2 + 3:count // 2 + 6] = [0, 0, 0]
    return [(1, dem_pattern(i), code) for i, code in enumerate(codes)]


def rtl_rows():
    """Rows of the RTL bench: (rst_n, dem_en, code, n, sel_a, sel_b) for each clock. A row
    with rst_n = 0 holds the decoder in reset (both sub-DACs at IDLE); the first row after it
    is cycle 0 again, with q_0, A holding."""
    rng = np.random.default_rng(RTL_SEED)
    reset_codes = [int(c) for c in rng.integers(0, 256, RTL_RESET_ROWS)]
    first = _rtl_segment(rng, 150, lambda i: 0 if 60 <= i < 90 else 1)
    toggles = [int(b) for b in rng.integers(0, 2, 40)]
    second = _rtl_segment(rng, 150, lambda i: toggles[i - 50] if 50 <= i < 90 else 1)
    inputs = ([(0, 1, c) for c in reset_codes] + first + [(0, 0, c) for c in reset_codes]
              + second)
    rows = []
    n = 0
    q = SEED
    for rst_n, dem_en, code in inputs:
        if not rst_n:
            rows.append((0, dem_en, code, -1, IDLE, IDLE))
            n, q = 0, SEED
            continue
        r_h, s, r_z, z = fields(q) if dem_en else (0, 0, 0, 0)
        c = make_cycle(n, code, "A" if n % 2 == 0 else "B", r_h, s, r_z, z)
        rows.append((1, dem_en, code, n, c.sel_a, c.sel_b))
        n, q = n + 1, lfsr_clock(q)
    return rows


def write_rtl_set(out):
    """tests/cases/vec_rtl.csv: the RTL bench's inputs and golden selection, one row a clock."""
    lines = ["# " + GEN_LINE, "rst_n,dem_en,code,n,sel_a,sel_b"]
    lines += [",".join(str(v) for v in row) for row in rtl_rows()]
    path = os.path.join(out, "vec_rtl.csv")
    with open(path, "w", newline="\n") as f:
        f.write("\n".join(lines) + "\n")
    return [path]


def write_vectors(out):
    os.makedirs(out, exist_ok=True)
    written = []
    for name, (what, build, inc) in SETS.items():
        written += write_set(out, name, what, build(), inc)
    written += write_step_ref(out, step_cycles())
    written += write_rtl_set(out)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.tridemrz",
                                     description="Golden TRI-DEMRZ selection and vectors.")
    sub = parser.add_subparsers(dest="cmd", required=True)
    vec = sub.add_parser("vectors", help="write the vector sets")
    vec.add_argument("--out", required=True, help="folder, e.g. tests/cases")
    args = parser.parse_args(argv)
    for path in write_vectors(args.out):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
