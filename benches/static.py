"""Post script of the static bench: figures from the .dc sweeps that benches/static.sp wrote.

Reads static_a.txt (A holds, B zeroes) and static_b.txt (B holds, A zeroes) in $SIGNOFF_DIR and
prints, as `name = number` (the specification, Terms):
  ifs_ma         I_FS = (I_d(255) - I_d(0))/2 in mA, I_d = I_p - I_n; printed twice (A, then B)
  inl_lsb        end-point INL over all 256 codes, max |.|, worse of A and B holding, in output
                 LSB = (I_d(255) - I_d(0))/255
  dnl_lsb        largest |DNL|, worse of A and B (own)
  offset_lsb     I_d at code 128 in LSB, A holding; offset_b_lsb the same with B holding
  ab_gain_pct    100 (I_FS,A - I_FS,B) / mean
  i_vdd_ma       current the core draws from vdd at code 128 (A holding): I_p + I_n through
                 the loads, iref and the core's vdd pin
  p_core_mw      vdd x i_vdd_ma less the power in the two 25 ohm loads (own, for the budget)
  margin_src_mv, margin_cas_mv, margin_sw_mv
                 least vds - vdsat over both sweeps of A's b4 source, cascode and conducting
                 switch (same current density as a unary cell; own, headroom)
  margin_ref_mv  the same for the bias reference's cascode and source, the lesser (own)
  tail_min_v, xsrc_min_v  lowest tail node and source drain node of that cell (own)
Exits non-zero when a file or a value is missing or unreadable, or when the currents show a
selection error (I_p + I_n not constant, I_d(0) and I_d(255) not -256 and +254 I_u).
"""
import os
import sys

import numpy as np

VDD_LOAD_OHM = 25.0
IREF = 125.5e-6


def fail(msg):
    print(f"static.py: {msg}", file=sys.stderr)
    sys.exit(1)


def load(name):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        fail(f"cannot read {path}: {e}")
    # wrdata writes (scale, value) pairs for each of the 12 vectors
    if d.shape != (256, 24):
        fail(f"{path}: expected 256 rows of 24 columns, got {d.shape}")
    if not np.all(np.isfinite(d)):
        fail(f"{path}: non-finite values")
    code = d[:, 0]
    if not np.allclose(code, np.arange(256), atol=1e-6):
        fail(f"{path}: the sweep is not codes 0..255")
    cols = d[:, 1::2]
    return {
        "ip": cols[:, 0], "in": cols[:, 1], "icore": cols[:, 2], "gate_b4": cols[:, 3],
        "tail": cols[:, 4], "xsrc": cols[:, 5], "vsat_s": cols[:, 6], "vsat_c": cols[:, 7],
        "vsat_p": cols[:, 8], "vsat_n": cols[:, 9], "vsat_cr": cols[:, 10],
        "vsat_sr": cols[:, 11],
    }


def figures(r):
    idiff = r["ip"] - r["in"]
    # the bench's own wiring: every cell steers to one side, so I_p + I_n = 544 I_u at every
    # code, and code 0 gives I_d = -256 I_u (the specification, Terms)
    total = r["ip"] + r["in"]
    if np.ptp(total) > 0.01 * total.mean():
        fail("I_p + I_n changes with the code: a cell is lost or doubled")
    iu = total.mean() / 544.0
    if abs(idiff[0] / (-256.0 * iu) - 1.0) > 0.02 or abs(idiff[255] / (254.0 * iu) - 1.0) > 0.02:
        fail("I_d at codes 0 and 255 is not -256 and +254 I_u: the selection is wrong")
    span = idiff[255] - idiff[0]
    if span <= 0:
        fail("I_d(255) - I_d(0) is not positive: the outputs or the gates are swapped")
    lsb = span / 255.0
    k = np.arange(256)
    inl = (idiff - idiff[0]) / lsb - k
    dnl = np.diff(idiff) / lsb - 1.0
    return {
        "ifs": span / 2.0, "lsb": lsb, "inl": np.max(np.abs(inl)),
        "dnl": np.max(np.abs(dnl)), "offset": idiff[128] / lsb,
    }


def main():
    a = load("static_a.txt")
    b = load("static_b.txt")
    fa, fb = figures(a), figures(b)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        fail("SIGNOFF_VDD is not set")
    print(f"ifs_ma = {fa['ifs'] * 1e3:.5f}")
    print(f"ifs_ma = {fb['ifs'] * 1e3:.5f}")
    print(f"inl_lsb = {max(fa['inl'], fb['inl']):.4f}")
    print(f"dnl_lsb = {max(fa['dnl'], fb['dnl']):.4f}")
    print(f"offset_lsb = {fa['offset']:.4f}")
    print(f"offset_b_lsb = {fb['offset']:.4f}")
    mean = 0.5 * (fa["ifs"] + fb["ifs"])
    print(f"ab_gain_pct = {100.0 * (fa['ifs'] - fb['ifs']) / mean:.4f}")
    ip, inn = a["ip"][128], a["in"][128]
    ivdd = ip + inn + IREF + a["icore"][128]
    print(f"i_vdd_ma = {ivdd * 1e3:.4f}")
    pload = VDD_LOAD_OHM * (ip ** 2 + inn ** 2)
    print(f"p_core_mw = {(vdd * ivdd - pload) * 1e3:.4f}")
    # headroom of A's b4: the switch that conducts is the one whose gate is at vdd
    src, cas, sw, tail, xs, ref = [], [], [], [], [], []
    for r in (a, b):
        on_p = r["gate_b4"] > 0.5 * vdd
        src.append(r["vsat_s"].min())
        cas.append(r["vsat_c"].min())
        sw.append(np.where(on_p, r["vsat_p"], r["vsat_n"]).min())
        tail.append(r["tail"].min())
        xs.append(r["xsrc"].min())
        ref.append(min(r["vsat_cr"].min(), r["vsat_sr"].min()))
    print(f"margin_src_mv = {min(src) * 1e3:.1f}")
    print(f"margin_cas_mv = {min(cas) * 1e3:.1f}")
    print(f"margin_sw_mv = {min(sw) * 1e3:.1f}")
    print(f"margin_ref_mv = {min(ref) * 1e3:.1f}")
    print(f"tail_min_v = {min(tail):.4f}")
    print(f"xsrc_min_v = {min(xs):.4f}")


if __name__ == "__main__":
    main()
