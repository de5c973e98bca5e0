"""Settling of a full-scale step (specification, Terms: Settling).

From the 50 % point of the rising clk edge at which the drivers take the step, to the last time
that I_d = I_p - I_n lies outside +-0.5 LSB of the DC level that the same cell selection gives
in rolid_core. The LSB is that of the reference cores: (I_d(255) - I_d(0)) / 255. The worse of
the two steps (0 to 255, 255 to 0) is the figure. A step that has not settled when the states
are next changed never settled: its figure is the whole window plus 1000 ns, so it fails.
"""
import os

import numpy as np

import ngwave

d = ngwave.run_dir()
w = ngwave.read(os.path.join(d, "step.txt"))
cyc = ngwave.read_cycles("tests/cases/vec_step.csv")
t = w["time"]
i_d = w["i(vmp)"] - w["i(vmn)"]
ref = {1: w["i(vr1p)"] - w["i(vr1n)"], 3: w["i(vr3p)"] - w["i(vr3n)"]}
ref_dc = {}
for k, r in ref.items():
    if np.ptp(r) > 1e-9:
        ngwave.fail(f"reference core {k} is not static ({np.ptp(r):.3g} A of ripple)")
    ref_dc[k] = float(np.mean(r))
if int(cyc[1]["code"]) != 255 or int(cyc[3]["code"]) != 0:
    ngwave.fail("tests/cases/vec_step.csv does not step 0 -> 255 -> 0 at cycles 1 and 3")
lsb = (ref_dc[1] - ref_dc[3]) / 255.0
vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
if not np.isfinite(vddd):
    ngwave.fail("SIGNOFF_VDDD is not set")
worst = 0.0
for k, k_next in ((1, 3), (3, 5)):
    t_nom = float(cyc[k]["t_edge_ns"]) * 1e-9
    t_edge = ngwave.crossing(t, w["v(clk)"], vddd / 2, t_nom - 0.5e-9, rising=True)
    t_end = (float(cyc[k_next]["t_edge_ns"]) if k_next < len(cyc) else t[-1] * 1e9) * 1e-9
    sel = (t >= t_edge) & (t <= t_end)
    err = np.abs(i_d[sel] - ref_dc[k]) / lsb
    ts = t[sel]
    out = np.nonzero(err > 0.5)[0]
    name = "rise" if k == 1 else "fall"
    if out.size == 0:
        ngwave.fail(f"step {name}: I_d never left the final band; the step was not taken")
    if out[-1] == err.size - 1:
        settle = (t_end - t_edge) * 1e9 + 1000.0
        print(f"step {name}: not settled within {1e9 * (t_end - t_edge):.2f} ns "
              f"(final error {err[-1]:.2f} LSB)")
    else:
        settle = (ts[out[-1] + 1] - t_edge) * 1e9
    print(f"settle_{name}_ns = {settle:.4f}")
    worst = max(worst, settle)
print(f"lsb_ua = {lsb * 1e6:.4f}")
print(f"settle_ns = {worst:.4f}")
