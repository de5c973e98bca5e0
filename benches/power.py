"""Power and the spectrum of the 128-sample test tone (specification, Terms: Power, Test tone,
SFDR and SNDR).

Power: the average of vdd i(vdd) + vddd i(vddd) over the 128 whole clock periods of the record,
less the power dissipated in the two 25 ohm loads over the same periods. The decoder is not in
this bench yet; its share is not counted.
Spectrum: I_d over the same 128 periods, resampled to 64 points a period, so that the spectrum
is that of the continuous output with its hold; the DC bin is the offset, reported apart.
"""
import os
import sys

import numpy as np

import ngwave

sys.path.insert(0, os.getcwd())
from model import spectrum  # noqa: E402

R_LOAD = 25.0
N, K, M, T = 128, 51, 64, 4e-9

d = ngwave.run_dir()
w = ngwave.read(os.path.join(d, "power.txt"))
cyc = ngwave.read_cycles("tests/cases/vec_sine.csv")
t = w["time"]
t0 = float(cyc[4]["t_edge_ns"]) * 1e-9          # rising edge of the first recorded sample
t1 = t0 + N * T
if t[-1] < t1 - 1e-12:
    ngwave.fail(f"the transient stops at {t[-1]:.3e} s, before the record's end {t1:.3e} s")


def mean_over(y):
    """Time average of y over [t0, t1] on the simulator's own (non-uniform) points."""
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return np.trapezoid(np.interp(tt, t, y), tt) / (t1 - t0)


i_p, i_n = w["i(vmp)"], w["i(vmn)"]
p_load = mean_over(R_LOAD * (i_p ** 2 + i_n ** 2))
p_supply = mean_over(w["p_supply"])
p_vddd = mean_over(w["p_vddd"])
print(f"p_supply_mw = {p_supply * 1e3:.4f}")
print(f"p_load_mw = {p_load * 1e3:.4f}")
print(f"p_vddd_mw = {p_vddd * 1e3:.4f}")
print(f"p_mw = {(p_supply - p_load) * 1e3:.4f}")

y = spectrum.resample(t, i_p - i_n, t0, N, M, T)
r = spectrum.analyse(y, N, M, K, T)
print(f"sine_sfdr_db = {r['sfdr_db']:.3f}")
print(f"sine_sndr_db = {r['sndr_db']:.3f}")
print(f"sine_offset_lsb = {r['offset'] / (2 * 15.686e-6):.3f}")
np.savez(os.path.join(d, "sine.npz"), y=y, N=N, M=M, K=K, T=T)
