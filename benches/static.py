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
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")

    # wrdata writes a (scale, value) pair for each of the 12 vectors
    if data.ndim != 2 or data.shape[1] != 24:
        fail(f"{path}: expected 24 columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        fail(f"{path}: non-finite values")
    whole = np.abs(data[:, 0] - np.round(data[:, 0])) < 1e-3
    data = data[whole]
    if data.shape[0] != 256 or not np.allclose(data[:, 0], np.arange(256), atol=1e-3):
        fail(f"{path}: the whole codes of the sweep are not 0..255")

    cols = data[:, 1::2]
    return {
        "ip": cols[:, 0], "in": cols[:, 1], "icore": cols[:, 2], "gate_b4": cols[:, 3],
        "tail": cols[:, 4], "xsrc": cols[:, 5], "vsat_s": cols[:, 6], "vsat_c": cols[:, 7],
        "vsat_p": cols[:, 8], "vsat_n": cols[:, 9], "vsat_cr": cols[:, 10],
        "vsat_sr": cols[:, 11],
    }


def figures(r):
    idiff = r["ip"] - r["in"]
    # every cell steers to one side: I_p + I_n = 544 I_u, I_d(0) = -256 I_u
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
    # headroom of the conducting b4 switch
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
