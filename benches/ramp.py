"""Ramp conversion: each code's level and its error against the end-point line.

The level of cycle n is the mean of I_d over the last 0.5 ns before the next rising clk edge
(the output of cycle n holds from about half a period after its own edge to the same time after
the next). The end-point line runs through the first and last codes of the ramp; errors are in
LSB of that line's slope (one code step). The figures report only; no limit gates them.
"""
import os

import numpy as np

import ngwave

d = ngwave.run_dir()
w = ngwave.read(os.path.join(d, "ramp.txt"))
cyc = ngwave.read_cycles("tests/cases/vec_ramp.csv")
t = w["time"]
i_d = w["i(vmp)"] - w["i(vmn)"]
T = 4e-9
rec = cyc[4:]
codes = np.array([int(r["code"]) for r in rec])
levels = []
for r in rec:
    t_next = float(r["t_edge_ns"]) * 1e-9 + T
    sel = (t > t_next - 0.5e-9) & (t <= t_next)
    if not sel.any():
        ngwave.fail(f"no simulated points before {t_next:.3e} s")
    levels.append(np.mean(i_d[sel]))
levels = np.array(levels)
slope = (levels[-1] - levels[0]) / (codes[-1] - codes[0])
err = (levels - (levels[0] + slope * (codes - codes[0]))) / slope
steps = np.diff(levels) / slope / np.diff(codes)
print(f"ramp_err_lsb = {np.max(np.abs(err)):.4f}")
print(f"ramp_min_step = {np.min(steps):.4f}")
print(f"ramp_ifs_ma = {slope * 255 / 2 * 1e3:.4f}")
np.savez(os.path.join(d, "ramp.npz"), codes=codes, levels=levels, err=err)
