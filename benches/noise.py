import math
import os
import sys

import numpy as np

R_LOAD = 25.0
F_NOISE = 10e6
K_B = 1.380649e-23
UNITS_TOTAL = 2 * 272      # unit sources of both sub-DACs
UNITS_PROBED = 8           # A's b4


def fail(msg):
    print(f"noise.py: {msg}", file=sys.stderr)
    sys.exit(1)


def values(name, count):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        fail(f"cannot read {path}: {e}")
    if d.shape != (1, 2 * count) or not np.all(np.isfinite(d)):
        fail(f"{path}: expected one finite row of {2 * count} columns, got {d.shape}")
    return d[0, 1::2], d[0, 0]


def main():
    (quiet,), fq = values("noise_quiet.txt", 1)
    (loud,), fl = values("noise_loud.txt", 1)
    (zt,), fz = values("noise_zt.txt", 1)
    (sid, sfl, ids), _ = values("noise_op.txt", 3)
    for f in (fq, fl, fz):
        if abs(f / F_NOISE - 1.0) > 1e-6:
            fail(f"analysis at {f} Hz, not {F_NOISE} Hz")
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        fail("SIGNOFF_TEMP is not set")
    t_k = float(temp) + 273.15
    if quiet <= 0 or loud <= quiet or sid <= 0 or sfl < 0 or ids <= 0:
        fail(f"implausible values: quiet {quiet}, loud {loud}, sid {sid}, sfl {sfl}, ids {ids}")
    if abs(zt / R_LOAD - 1.0) > 0.01:
        fail(f"transimpedance {zt:.3f} ohm at 10 MHz is not 25 ohm within 1%")
    in_pa = quiet / R_LOAD * 1e12
    load_pa = math.sqrt(loud ** 2 - quiet ** 2) / R_LOAD * 1e12
    expect_pa = math.sqrt(2 * 4 * K_B * t_k / R_LOAD) * (zt / R_LOAD) * 1e12
    if abs(load_pa / expect_pa - 1.0) > 0.03:
        fail(f"load noise {load_pa:.2f} pA/rtHz, expected {expect_pa:.2f}: noisy=0 did not act")
    s_unit = (sid + sfl / F_NOISE) / UNITS_PROBED
    src_pa = math.sqrt(UNITS_TOTAL * s_unit) * 1e12
    rest_pa = math.sqrt(max(in_pa ** 2 - src_pa ** 2, 0.0))
    print(f"in_pa = {in_pa:.3f}")
    print(f"in_src_pa = {src_pa:.3f}")
    print(f"in_rest_pa = {rest_pa:.3f}")
    print(f"in_load_pa = {load_pa:.3f}")
    print(f"in_load_expect_pa = {expect_pa:.3f}")
    print(f"zt_ohm = {zt:.4f}")


if __name__ == "__main__":
    main()
