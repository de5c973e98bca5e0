import os
import sys

import numpy as np

import ngwave

sys.path.insert(0, os.getcwd())
from model.tridemrz import RAMP_PREAMBLE  # noqa: E402

T = 4e-9
WINDOW = 0.5e-9


def settled_levels(t, i_d, rows):
    levels = []
    for r in rows:
        t_next = float(r["t_edge_ns"]) * 1e-9 + T
        sel = (t > t_next - WINDOW) & (t <= t_next)
        if not sel.any():
            ngwave.fail(f"no simulated points before {t_next:.3e} s")
        levels.append(np.mean(i_d[sel]))
    return np.array(levels)


def main():
    d = ngwave.run_dir()
    w = ngwave.read(os.path.join(d, "ramp.txt"))
    cyc = ngwave.read_cycles("tests/cases/vec_ramp.csv")
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not np.isfinite(vddd):
        ngwave.fail("SIGNOFF_VDDD is not set")
    ngwave.check_selection(os.path.join(d, "selection.txt"), cyc, vddd)
    rows = cyc[RAMP_PREAMBLE:]
    t = w["time"]
    if t[-1] < float(rows[-1]["t_edge_ns"]) * 1e-9 + T - 1e-12:
        ngwave.fail(f"the transient stops at {t[-1]:.3e} s, before the last level")
    codes = np.array([int(r["code"]) for r in rows])
    levels = settled_levels(t, w["i(vmp)"] - w["i(vmn)"], rows)

    # error against the end-point line, in code steps
    slope = (levels[-1] - levels[0]) / (codes[-1] - codes[0])
    if slope <= 0:
        ngwave.fail("the output falls as the code rises: the outputs or the gates are swapped")
    err = (levels - (levels[0] + slope * (codes - codes[0]))) / slope
    steps = np.diff(levels) / slope / np.diff(codes)
    print(f"ramp_err_lsb = {np.max(np.abs(err)):.4f}")
    print(f"ramp_min_step = {np.min(steps):.4f}")
    print(f"ramp_ifs_ma = {slope * 255 / 2 * 1e3:.4f}")
    np.savez(os.path.join(d, "ramp.npz"), codes=codes, levels=levels, err=err)


if __name__ == "__main__":
    main()
