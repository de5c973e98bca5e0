import os
import sys

import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz

# the bench's period, first rising clk, xda's data and initial state
TPER = 4e-9
T_EDGE0 = 2e-9
DATA_A = [0, 1, 1, 0, 0, 1, 0, 1]
STATE_A = 0
SETTLE = 2e-9
P_EDGES = (6, 7)


def fail(msg):
    print(f"driver.py: {msg}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail(f"missing {path}")
    with open(path) as f:
        head = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    if not rows:
        fail(f"no data in {path}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        fail(f"unparsed numbers in {path}")
    if not np.all(np.isfinite(data)):
        fail(f"non-finite numbers in {path}")
    if data.shape[1] != len(head):
        fail(f"{path}: {len(head)} names but {data.shape[1]} columns")
    return {name: data[:, i] for i, name in enumerate(head)}


class Table:
    def __init__(self, path):
        self.path = path
        self.cols = read(path)

    def __getitem__(self, name):
        if name not in self.cols:
            fail(f"{self.path} has no column {name}")
        return self.cols[name]


def crossings(t, v, level, up=True):
    s = (v - level) if up else (level - v)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])


def first_cross(t, a, b, t0, t1):
    m = (t >= t0) & (t <= t1)
    tt, s, aa = t[m], a[m] - b[m], a[m]
    # A point exactly on the crossing counts with the low side: a product of signs misses it.
    above = s > 0
    idx = np.nonzero(above[:-1] != above[1:])[0]
    if idx.size == 0:
        return None
    i = idx[0]
    f = s[i] / (s[i] - s[i + 1])
    return tt[i] + f * (tt[i + 1] - tt[i]), aa[i] + f * (aa[i + 1] - aa[i])


def window_max(t, v, t0, t1, level):
    m = (t >= t0) & (t <= t1)
    return float(np.max(np.abs(v[m] - level)))


def avg_power(t, v, i, t0, t1):
    m = (t >= t0) & (t <= t1)
    return -trapezoid(v[m] * i[m], t[m]) / (t[m][-1] - t[m][0])


def operating_point(run):
    op = Table(os.path.join(run, "driver_op.txt"))
    vdd = float(op["v(vdd_dut)"][0])
    want = {"v(gpa)": 0.0, "v(gna)": vdd, "v(gpb)": vdd, "v(gnb)": 0.0,
            "v(gpl)": 0.0, "v(gnl)": vdd, "v(xda.sb)": vdd, "v(xda.rb)": vdd,
            "v(xdb.sb)": vdd, "v(xdb.rb)": vdd}
    clean = True
    for name, level in want.items():
        v = float(op[name][0])
        if abs(v - level) >= 0.01:
            clean = False
            print(f"operating point: {name} is {v:.4f} V, set to {level:.3f} V")
    icell = (2 * vdd - float(op["v(outp)"][0]) - float(op["v(outn)"][0])) / 25.0 / 16
    return clean, icell


def turn_on(path, icell):
    ton = Table(path)
    vg, idr = ton["v-sweep"], np.abs(ton["i(vdt)"])
    target = 0.01 * icell
    k = np.nonzero(idr >= target)[0]
    if k.size == 0 or k[0] == 0:
        fail("turn-on sweep never reaches 1 % of the cell current")
    k = k[0]
    return vg[k - 1] + (vg[k] - vg[k - 1]) * (target - idr[k - 1]) / (idr[k] - idr[k - 1])


def gates(tr):
    """(gp, gn, stored bits) of both drivers under test."""
    bits = np.array(DATA_A)
    return ((tr["v(gpa)"], tr["v(gna)"], bits), (tr["v(gpb)"], tr["v(gnb)"], 1 - bits))


def rails(bit, vdd):
    return (vdd, 0.0) if bit else (0.0, vdd)


def start_clean(t, tr, vdd, name):
    clean = True
    k0 = np.searchsorted(t, T_EDGE0 - 0.1e-9)
    for k in (0, k0):
        for (gp, gn, _), bit in zip(gates(tr), (STATE_A, 1 - STATE_A)):
            for v, level in zip((gp[k], gn[k]), rails(bit, vdd)):
                if abs(v - level) >= 0.01:
                    clean = False
                    print(f"{name} at {t[k] * 1e9:.2f} ns: gate at {v:.4f} V, set to {level:.3f} V")
    return clean


def clock(t, tr, vdd, vddd, name):
    """Rising clk edges, clk to ck delays, ck widths and ck rising times."""
    edges = crossings(t, tr["v(clk)"], vddd / 2)
    edges = edges[edges > T_EDGE0 - 0.5e-9]
    if edges.size < len(DATA_A):
        fail(f"{name}: {edges.size} rising clk edges, expected {len(DATA_A)}")
    ck = tr["v(ck)"]
    ck_up = crossings(t, ck, vdd / 2)
    ck_dn = crossings(t, ck, vdd / 2, up=False)
    delays, widths = [], []
    for te in edges[:len(DATA_A)]:
        later = ck_up[ck_up > te]
        if later.size == 0 or later[0] - te > TPER / 2:
            fail(f"{name}: no rising ck within half a period of the clk edge at {te:.3e}")
        delays.append(later[0] - te)
        ends = ck_dn[ck_dn > later[0]]
        if ends.size == 0:
            fail(f"{name}: ck rises at {later[0]:.3e} and never falls")
        widths.append(ends[0] - later[0])
    return edges[:len(DATA_A)], np.array(delays), np.array(widths)


def data_changes(t, tr, vddd):
    da = tr["v(da)"]
    return np.sort(np.concatenate([crossings(t, da, vddd / 2),
                                   crossings(t, da, vddd / 2, up=False)]))


def data_after_fall(t, tr, vddd, changes):
    """Time from the last falling clk to each data change."""
    falls = crossings(t, tr["v(clk)"], vddd / 2, up=False)
    after = []
    for tdc in changes:
        before = falls[falls < tdc]
        if before.size == 0:
            fail(f"data change at {tdc:.3e} s before any falling clk")
        after.append(tdc - before[-1])
    return after


def pulse_hold(t, tr, vdd, changes):
    ck_rise = crossings(t, tr["v(ck)"], vdd / 2)
    lows = crossings(t, tr["v(ck)"], 0.1 * vdd, up=False)
    holds = []
    for tdc in changes:
        risen = ck_rise[ck_rise < tdc]
        before = lows[lows < tdc]
        if risen.size == 0:
            continue
        if before.size == 0 or before[-1] < risen[-1]:
            holds.append(-TPER)
        else:
            holds.append(tdc - before[-1])
    return holds


def flips(t, tr, vdd, edges, ck_rise):
    """Delays, crossing voltages, skews and the flip check on every edge that brings new data."""
    delay, ck_cross, cross_v, skew, ok = [], [], [], [], True
    for n, te in enumerate(edges):
        if n == 0 or DATA_A[n] == DATA_A[n - 1]:
            continue
        tck = ck_rise[ck_rise > te][0]
        per_driver = []
        for gp, gn, bits in gates(tr):
            c = first_cross(t, gp, gn, te, te + 0.95 * TPER)
            k = np.searchsorted(t, te + SETTLE)
            hi, lo = rails(bits[n], vdd)
            settled = abs(gp[k] - hi) < 0.05 * vdd and abs(gn[k] - lo) < 0.05 * vdd
            if c is None or not settled:
                ok = False
            if c is None:
                per_driver.append(TPER)
                ck_cross.append(TPER)
                continue
            per_driver.append(c[0] - te)
            ck_cross.append(c[0] - tck)
            cross_v.append(c[1])
        delay.extend(per_driver)
        skew.append(abs(per_driver[0] - per_driver[1]))
    return delay, ck_cross, cross_v, skew, ok


def hold_moves(t, tr, vdd, edges):
    """Gate movement over every clock period whose edge brings no new data."""
    moves = []
    for n, te in enumerate(edges):
        if n > 0 and DATA_A[n] != DATA_A[n - 1]:
            continue
        t1 = edges[n + 1] if n + 1 < len(edges) else t[-1]
        for gp, gn, bits in gates(tr):
            for v, level in zip((gp, gn), rails(bits[n], vdd)):
                moves.append(window_max(t, v, te, t1, level))
    return moves


def pending_moves(t, tr, vdd, edges, changes):
    """Gate movement from each data change to the edge that takes it."""
    moves = []
    for tdc in changes:
        nxt = edges[edges > tdc]
        if nxt.size == 0:
            continue
        n = int(np.nonzero(edges == nxt[0])[0][0]) - 1
        for gp, gn, bits in gates(tr):
            for v, level in zip((gp, gn), rails(bits[n], vdd)):
                moves.append(window_max(t, v, tdc, nxt[0], level))
    return moves


def powers(t, tr, edges):
    t0, t1 = edges[P_EDGES[0]] - 0.5e-9, edges[P_EDGES[0]] - 0.5e-9 + 2 * TPER
    if t1 > t[-1]:
        fail("transient too short for the power window")
    p_dut = (avg_power(t, tr["v(vdd_dut)"], tr["i(vdd_dut)"], t0, t1)
             + avg_power(t, tr["v(vddd_dut)"], tr["i(vddd_dut)"], t0, t1)) / 2
    p_cb = (avg_power(t, tr["v(vdd_cb)"], tr["i(vdd_cb)"], t0, t1)
            + avg_power(t, tr["v(vddd_cb)"], tr["i(vddd_cb)"], t0, t1))
    return p_dut, p_cb


def transient(path, ton_v):
    tr = Table(path)
    
    name = os.path.basename(path)
    t = tr["time"]
    vdd, vddd = float(tr["v(vdd_dut)"][0]), float(tr["v(vddd_dut)"][0])
    edges, clk_ck, widths = clock(t, tr, vdd, vddd, name)
    if t[-1] < edges[-1] + SETTLE:
        fail(f"{name}: transient ends at {t[-1]:.3g} s")
    ck_rise = edges + clk_ck
    changes = data_changes(t, tr, vddd)
    delay, ck_cross, cross_v, skew, ok = flips(t, tr, vdd, edges, ck_rise)
    after = data_after_fall(t, tr, vddd, changes)
    p_dut, p_cb = powers(t, tr, edges)
    r = {
        "vdd": vdd, "vddd": vddd, "ton_v": ton_v,
        "delay": max(delay), "ck_cross": max(ck_cross), "clk_ck": float(np.max(clk_ck)),
        "cross_v": min(cross_v) if cross_v else 0.0, "skew": max(skew),
        "flip": ok, "hold": max(hold_moves(t, tr, vdd, edges)),
        "pending": max(pending_moves(t, tr, vdd, edges, changes)),
        "width": float(np.min(widths)), "ck_hold": min(pulse_hold(t, tr, vdd, changes)),
        "clean": start_clean(t, tr, vdd, name), "p_dut": p_dut, "p_cb": p_cb,
        "data_early": min(after), "data_late": max(after),
    }
    print(f"{name}: vdd {vdd:.2f} vddd {vddd:.2f}  clk_ck {r['clk_ck'] * 1e12:6.1f}  "
          f"ck_cross {r['ck_cross'] * 1e12:6.1f}  delay {r['delay'] * 1e12:6.1f} ps  "
          f"cross {r['cross_v']:.3f} ({r['cross_v'] - ton_v:+.3f}) V  hold {r['hold'] * 1e3:.2f}  "
          f"pending {r['pending'] * 1e3:.2f} mV  width {r['width'] * 1e12:.0f}  "
          f"ck_hold {r['ck_hold'] * 1e12:.0f} ps  data {r['data_early'] * 1e9:.3f} to "
          f"{r['data_late'] * 1e9:.3f} ns  flip {int(ok)}  "
          f"driver {p_dut * 1e6:.1f}  clkbuf {p_cb * 1e6:.1f} uW")
    return r


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        fail("SIGNOFF_DIR is not set")
    op_clean, icell = operating_point(run)
    runs = []
    for i in range(3):
        ton_v = turn_on(os.path.join(run, f"driver_ton{i}.txt"), icell)
        runs.append(transient(os.path.join(run, f"driver_tran{i}.txt"), ton_v))
    worst = min(runs, key=lambda r: r["cross_v"] - r["ton_v"])
    figures = {
        "delay_ps": max(r["delay"] for r in runs) * 1e12,
        "ck_cross_ps": max(r["ck_cross"] for r in runs) * 1e12,
        "clk_ck_ps": max(r["clk_ck"] for r in runs) * 1e12,
        "cross_v": worst["cross_v"],
        "ton_v": worst["ton_v"],
        "cross_margin_v": worst["cross_v"] - worst["ton_v"],
        "rise_fall_skew_ps": max(r["skew"] for r in runs) * 1e12,
        "flip_ok": int(all(r["flip"] for r in runs)),
        "hold_glitch_v": max(r["hold"] for r in runs),
        "pending_glitch_v": max(r["pending"] for r in runs),
        "ck_width_ps": min(r["width"] for r in runs) * 1e12,
        "ck_hold_ps": min(r["ck_hold"] for r in runs) * 1e12,
        "data_early_ns": min(r["data_early"] for r in runs) * 1e9,
        "data_late_ns": max(r["data_late"] for r in runs) * 1e9,
        "op_clean": int(op_clean and all(r["clean"] for r in runs)),
        "p_driver_uw": runs[0]["p_dut"] * 1e6,
        "p_clkbuf_uw": runs[0]["p_cb"] * 1e6,
    }
    for name, value in figures.items():
        if name.endswith("_v") or name.endswith("_ns"):
            print(f"{name} = {value:.4f}")
        elif name in ("flip_ok", "op_clean"):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.1f}")

if __name__ == "__main__":
    main()
