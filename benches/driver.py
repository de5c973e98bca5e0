"""Measurement for benches/driver.sp (run as its post; reads the run folder $SIGNOFF_DIR).

Figures (the worst over every transient of the run: the corner's vddd and its other
extreme(s), every clock edge, both drivers):
  delay_ps        rising clk at 50 % of vddd -> gp/gn crossing, worst (largest)
  ck_cross_ps     rising ck at 50 % of vdd -> gp/gn crossing, worst
  clk_ck_ps       rising clk at 50 % of vddd -> rising ck at 50 % of vdd, worst
  cross_v         gate voltage where gp and gn cross, lowest
  ton_v           switch turn-on level: the gate voltage at which one replica switch
                  (W, L as the bench's wsw, lsw; drain at vdd; body at vss) carries 1 % of
                  the cell current with its source held at the tail's static level (the
                  bench's operating point), from the bench's .dc sweep
  cross_margin_v  cross_v - ton_v (> 0: one switch always conducts at the crossing)
  ab_skew_ps      |delay of the 0->1 driver - delay of the 1->0 driver| on the same edge, worst
  tail_dip_v      largest drop of a replica's tail below its level just before the edge
  hold_glitch_v   largest move of a gate away from its rail on the first edge, which
                  takes the data already stored (no change is due)
  pending_glitch_v largest move of a gate away from its rail from the first data change
                  (after the falling clk that follows the first edge) to the next rising
                  clk, while the old state is held
  ck_width_ps     width of the ck pulse at 50 % of vdd, narrowest
  ck_hold_ps      from ck falling below 10 % of vdd to the data change (d at 50 % of
                  vddd) that follows it, smallest: the driver's set stage is transparent
                  while ck is high, so this must be positive
  flip_ok         1 if every driver took its new data on every edge (output at the new
                  rails 2 ns after the edge), else 0
  op_clean        1 if the bench's operating point (states from .nodeset) has the gates
                  and the set inputs sb/rb, and every transient at its initial point (states
                  from .ic) and just before the first clock edge has the gates, within 10 mV
                  of the rail they were set to, else 0
  p_driver_uw     one driver's power from vdd and vddd, toggling every clock, averaged over
                  8 whole periods (two drivers under test share the supplies), worst run
  p_clkbuf_uw     the clock buffer's power from vdd and vddd over the same periods, driving
                  the ck net of 42 drivers plus wire, worst run
An edge whose output never crosses gives flip_ok = 0 and a delay of one whole period.
Any missing file or unreadable column makes this script exit non-zero.
"""
import os
import sys

import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz

TPER = 4e-9          # benches/driver.sp: tper
T_FIRST_EDGE = 2e-9  # first rising clk (tper/2)
T_FIRST_FLIP = 6e-9  # first edge on which the drivers change state
P_WINDOW = (9e-9, 41e-9)  # 8 whole periods inside the 42 ns transient
SETTLE = 2e-9        # check of the new state this long after the edge


def fail(msg):
    print(f"driver.py: {msg}", file=sys.stderr)
    sys.exit(1)


def read(path):
    """wrdata file with wr_vecnames and wr_singlescale: a header line, then numbers."""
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
    if data.shape[1] != len(head):
        fail(f"{path}: {len(head)} names but {data.shape[1]} columns")
    return {name: data[:, i] for i, name in enumerate(head)}


def col(d, name, path):
    if name not in d:
        fail(f"{path} has no column {name} (has {sorted(d)})")
    return d[name]


def rising(t, v, level, t0=0.0):
    """Times where v crosses level upward, after t0, linearly interpolated."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > t0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])


def first_cross(t, a, b, t0, t1):
    """First time in (t0, t1) where a - b changes sign; returns (time, voltage) or None."""
    m = (t >= t0) & (t <= t1)
    tt, aa, bb = t[m], a[m], b[m]
    s = aa - bb
    idx = np.nonzero(np.sign(s[:-1]) * np.sign(s[1:]) < 0)[0]
    if idx.size == 0:
        return None
    i = idx[0]
    f = s[i] / (s[i] - s[i + 1])
    tc = tt[i] + f * (tt[i + 1] - tt[i])
    vc = aa[i] + f * (aa[i + 1] - aa[i])
    return tc, vc


def avg_power(t, v, i, w):
    m = (t >= w[0]) & (t <= w[1])
    return -trapezoid(v[m] * i[m], t[m]) / (t[m][-1] - t[m][0])


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        fail("SIGNOFF_DIR is not set")

    # ---- operating point with .nodeset states ----
    op_path = os.path.join(run, "driver_op.txt")
    op = read(op_path)
    vdd = float(col(op, "v(vdd_dut)", op_path)[0])
    tail0 = float(col(op, "v(taila)", op_path)[0])
    want = {"v(gpa)": 0.0, "v(gna)": vdd, "v(gpb)": vdd, "v(gnb)": 0.0,
            "v(gpl)": 0.0, "v(gnl)": vdd, "v(xda.sb)": vdd, "v(xda.rb)": vdd,
            "v(xdb.sb)": vdd, "v(xdb.rb)": vdd}
    op_clean = True
    for k, w in want.items():
        v = float(col(op, k, op_path)[0])
        if abs(v - w) >= 0.01:
            op_clean = False
            print(f"operating point: {k} is {v:.4f} V, set to {w:.3f} V")
    # the cell current, from the replica's two loads at the operating point
    icell = (2 * vdd - float(col(op, "v(opa)", op_path)[0])
             - float(col(op, "v(ona)", op_path)[0])) / 25.0

    # ---- turn-on level ----
    ton_path = os.path.join(run, "driver_ton.txt")
    ton = read(ton_path)
    vg = col(ton, "v-sweep", ton_path)
    idr = np.abs(col(ton, "i(vdt)", ton_path))
    target = 0.01 * icell
    k = np.nonzero(idr >= target)[0]
    if k.size == 0 or k[0] == 0:
        fail("turn-on sweep never reaches 1 % of the cell current")
    k = k[0]
    ton_v = vg[k - 1] + (vg[k] - vg[k - 1]) * (target - idr[k - 1]) / (idr[k] - idr[k - 1])

    # ---- transients ----
    runs = sorted(f for f in os.listdir(run) if f.startswith("driver_tran") and f.endswith(".txt"))
    if len(runs) < 2:
        fail(f"expected the corner's run and at least one other vddd run, found {runs}")
    delay, ckx, clkck, crossv, skew, dip, pdrv, pcb, hold = [], [], [], [], [], [], [], [], []
    pending, ckw, ckhold = [], [], []
    flip_ok = True
    print(f"turn-on level {ton_v:.4f} V (1 % of {icell * 1e6:.1f} uA, tail {tail0:.4f} V)")
    print("run vddd  edge  A:dir delay_ps vcross  B:dir delay_ps vcross  skew_ps clk_ck_ps dipA dipB")
    vddd_op = float(col(op, "v(vddd_dut)", op_path)[0])
    want_runs = 3 if abs(vddd_op - 1.2) < 0.06 else 2
    if len(runs) != want_runs:
        fail(f"vddd {vddd_op:.2f} V at the operating point wants {want_runs} transients, found {runs}")
    summary = []
    for name in runs:
        n0 = (len(delay), len(ckx), len(clkck), len(crossv), len(dip))
        path = os.path.join(run, name)
        d = read(path)
        t = col(d, "time", path)
        clk, ck = col(d, "v(clk)", path), col(d, "v(ck)", path)
        gpa, gna = col(d, "v(gpa)", path), col(d, "v(gna)", path)
        gpb, gnb = col(d, "v(gpb)", path), col(d, "v(gnb)", path)
        ta, tb = col(d, "v(taila)", path), col(d, "v(tailb)", path)
        vs = col(d, "v(vdd_dut)", path)
        vds = col(d, "v(vddd_dut)", path)
        vd, vdd_r = float(vds[0]), float(vs[0])
        if t[-1] < P_WINDOW[1]:
            fail(f"{name}: transient ends at {t[-1]:.3g} s")
        # transient's initial point (.ic states), and the same just before the first edge
        k0 = np.searchsorted(t, T_FIRST_EDGE - 0.1e-9)
        for k in (0, k0):
            init = {"gpa": (gpa[k], 0.0), "gna": (gna[k], vdd_r), "gpb": (gpb[k], vdd_r),
                    "gnb": (gnb[k], 0.0)}
            for nd, (v, w) in init.items():
                if abs(v - w) >= 0.01:
                    op_clean = False
                    print(f"{name} at {t[k] * 1e9:.2f} ns: {nd} is {v:.4f} V, set to {w:.3f} V")
        edges = rising(t, clk, vd / 2)
        edges = edges[edges > T_FIRST_EDGE - 0.1e-9]
        if edges.size < 9:
            fail(f"{name}: only {edges.size} rising clk edges")
        cks = rising(t, ck, vdd_r / 2)
        # the ck pulse: width at 50 %, and its end (below 10 %) against the data change
        ck_dn = rising(t, -ck, -vdd_r / 2)
        ck_lo = rising(t, -ck, -0.1 * vdd_r)
        da = col(d, "v(da)", path)
        dchg = np.sort(np.concatenate([rising(t, da, vd / 2), rising(t, -da, -vd / 2)]))
        for tr in cks:
            later = ck_dn[ck_dn > tr]
            if later.size == 0:
                if tr + TPER < t[-1]:
                    fail(f"{name}: ck rises at {tr:.3e} and never falls")
                continue
            ckw.append(later[0] - tr)
        for tdc in dchg:
            before = ck_lo[ck_lo < tdc]
            risen = cks[cks < tdc]
            if risen.size == 0:
                continue
            if before.size == 0 or before[-1] < risen[-1]:
                ckhold.append(-TPER)  # ck still high when the data changed
            else:
                ckhold.append(tdc - before[-1])
            # gates hold the old state from the data change to the next rising clk; taken
            # after the first edge only, which changed nothing, so that no transition's
            # own settling falls into the window (the step bench judges that)
            nxt = edges[edges > tdc]
            if nxt.size == 0 or tdc > T_FIRST_FLIP:
                continue
            m = (t >= tdc) & (t <= nxt[0])
            for gate in (gpa, gna, gpb, gnb):
                rail = vdd_r if gate[m][0] > vdd_r / 2 else 0.0
                pending.append(float(np.max(np.abs(gate[m] - rail))))
        for te in edges:
            later = cks[cks > te]
            if later.size == 0 or later[0] - te > TPER / 2:
                fail(f"{name}: no rising ck within half a period of the clk edge at {te:.3e}")
            clkck.append(later[0] - te)
            tck = later[0]
            if te < T_FIRST_FLIP - 0.1e-9:
                # the first edge takes the data already stored: the gates must not move
                m = (t >= te) & (t <= te + TPER / 2)
                for gate, rail in ((gpa, 0.0), (gna, vdd_r), (gpb, vdd_r), (gnb, 0.0)):
                    hold.append(float(np.max(np.abs(gate[m] - rail))))
                continue
            if te + TPER > t[-1]:
                continue
            n = int(round((te - T_FIRST_FLIP) / TPER))
            a_up = (n % 2 == 0)  # xda takes 0 -> 1 on the first flip edge, then alternates
            res = []
            for gp, gn, up in ((gpa, gna, a_up), (gpb, gnb, not a_up)):
                c = first_cross(t, gp, gn, te, te + TPER * 0.95)
                k2 = np.searchsorted(t, te + SETTLE)
                hi, lo = (gp[k2], gn[k2]) if up else (gn[k2], gp[k2])
                ok = c is not None and hi > 0.95 * vdd_r and lo < 0.05 * vdd_r
                if not ok:
                    flip_ok = False
                if c is None:
                    res.append((TPER, TPER, 0.0, up))
                else:
                    res.append((c[0] - te, c[0] - tck, c[1], up))
            for dl, dk, vc, _ in res:
                delay.append(dl)
                ckx.append(dk)
                if vc > 0:
                    crossv.append(vc)
            skew.append(abs(res[0][0] - res[1][0]))
            m0 = (t >= te - 0.5e-9) & (t <= te)
            m1 = (t >= te) & (t <= te + TPER / 2)
            dips = [float(np.mean(x[m0]) - np.min(x[m1])) for x in (ta, tb)]
            dip.extend(dips)
            print(f"{name[-5]:>3} {vd:4.2f} {te * 1e9:5.1f}  "
                  f"{'up' if res[0][3] else 'dn'} {res[0][0] * 1e12:8.1f} {res[0][2]:6.3f}  "
                  f"{'up' if res[1][3] else 'dn'} {res[1][0] * 1e12:8.1f} {res[1][2]:6.3f}  "
                  f"{skew[-1] * 1e12:7.2f} {clkck[-1] * 1e12:9.1f} {dips[0]:.3f} {dips[1]:.3f}")
        p_dut = (avg_power(t, vs, col(d, "i(vdd_dut)", path), P_WINDOW)
                 + avg_power(t, vds, col(d, "i(vddd_dut)", path), P_WINDOW)) / 2
        p_cb = (avg_power(t, col(d, "v(vdd_cb)", path), col(d, "i(vdd_cb)", path), P_WINDOW)
                + avg_power(t, col(d, "v(vddd_cb)", path), col(d, "i(vddd_cb)", path), P_WINDOW))
        pdrv.append(p_dut)
        pcb.append(p_cb)
        print(f"run {name}: vddd {vd:.2f} V, driver {p_dut * 1e6:.1f} uW, clkbuf {p_cb * 1e6:.1f} uW")
        cv = crossv[n0[3]:] or [0.0]
        summary.append(f"{vd:5.2f}  {max(clkck[n0[2]:]) * 1e12:6.1f} {max(ckx[n0[1]:]) * 1e12:6.1f} "
                       f"{max(delay[n0[0]:]) * 1e12:6.1f}  {min(cv):6.3f} {min(cv) - ton_v:+6.3f} "
                       f"{max(dip[n0[4]:]):5.3f}  {p_dut * 1e6:6.1f} {p_cb * 1e6:7.1f}")
    print("per run (worst over its edges): vddd  clk_ck ck_cross delay [ps]  cross_v margin [V]"
          "  dip [V]  driver clkbuf [uW]")
    for line in summary:
        print("  " + line)

    if not crossv:
        crossv = [0.0]
    print(f"delay_ps = {max(delay) * 1e12:.1f}")
    print(f"ck_cross_ps = {max(ckx) * 1e12:.1f}")
    print(f"clk_ck_ps = {max(clkck) * 1e12:.1f}")
    print(f"cross_v = {min(crossv):.4f}")
    print(f"ton_v = {ton_v:.4f}")
    print(f"cross_margin_v = {min(crossv) - ton_v:.4f}")
    print(f"ab_skew_ps = {max(skew) * 1e12:.2f}")
    print(f"tail_dip_v = {max(dip):.4f}")
    print(f"flip_ok = {int(flip_ok)}")
    print(f"hold_glitch_v = {max(hold):.4f}")
    if not pending or not ckw or not ckhold:
        fail("no data change or no ck pulse was measured")
    print(f"pending_glitch_v = {max(pending):.4f}")
    print(f"ck_width_ps = {min(ckw) * 1e12:.1f}")
    print(f"ck_hold_ps = {min(ckhold) * 1e12:.1f}")
    print(f"op_clean = {int(op_clean)}")
    print(f"p_driver_uw = {max(pdrv) * 1e6:.1f}")
    print(f"p_clkbuf_uw = {max(pcb) * 1e6:.1f}")


if __name__ == "__main__":
    main()
