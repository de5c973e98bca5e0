import os
import sys

import numpy as np

import ngwave

sys.path.insert(0, os.getcwd())
from model import spectrum  # noqa: E402

R_LOAD = 25.0
N, K, M, T = 128, 51, 64, 4e-9
LSB = 2 * 15.686e-6
# The decoder's transistor run has no prime pulse, so its cycles come one period after the
# vectors': 4 clocks after reset, then 32 measured ones.
DECODER_CLOCKS = 32
DECODER_CHECKED = 35


def mean_over(t, y, t0, t1):
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return np.trapezoid(np.interp(tt, t, y), tt) / (t1 - t0)


def decoder_power(d, cyc, vddd):
    """The synthesised decoder's vddd power over its 32 measured clocks."""
    ngwave.check_selection(os.path.join(d, "decoder_selection.txt"), cyc[:DECODER_CHECKED],
                           vddd, prefix="sel_", delay=T)
    w = ngwave.read(os.path.join(d, "decoder.txt"))
    t = w["time"]
    t0 = float(cyc[4]["t_edge_ns"]) * 1e-9
    t1 = t0 + DECODER_CLOCKS * T
    if t[-1] < t1 - 1e-12:
        ngwave.fail(f"the decoder's transient stops at {t[-1]:.3e} s, before {t1:.3e} s")
    return -vddd * mean_over(t, w["i(vdecoder)"], t0, t1)


def main():
    d = ngwave.run_dir()
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not np.isfinite(vddd):
        ngwave.fail("SIGNOFF_VDDD is not set")
    cyc = ngwave.read_cycles("tests/cases/vec_sine.csv")
    ngwave.check_selection(os.path.join(d, "selection.txt"), cyc, vddd)
    p_decoder = decoder_power(d, cyc, vddd)

    w = ngwave.read(os.path.join(d, "power.txt"))
    t = w["time"]
    t0 = float(cyc[4]["t_edge_ns"]) * 1e-9
    t1 = t0 + N * T
    if t[-1] < t1 - 1e-12:
        ngwave.fail(f"the transient stops at {t[-1]:.3e} s, before the record's end {t1:.3e} s")

    # power over the 128 whole periods, loads excluded; the stimulus cells count in vddd
    i_p, i_n = w["i(vmp)"], w["i(vmn)"]
    p_load = mean_over(t, R_LOAD * (i_p ** 2 + i_n ** 2), t0, t1)
    p_supply = mean_over(t, w["p_supply"], t0, t1)
    print(f"p_supply_mw = {p_supply * 1e3:.4f}")
    print(f"p_load_mw = {p_load * 1e3:.4f}")
    print(f"p_vddd_mw = {mean_over(t, w['p_vddd'], t0, t1) * 1e3:.4f}")
    print(f"p_cells_mw = {mean_over(t, w['p_cells'], t0, t1) * 1e3:.4f}")
    print(f"p_top_mw = {(p_supply - p_load) * 1e3:.4f}")
    print(f"p_decoder_mw = {p_decoder * 1e3:.4f}")
    print(f"p_mw = {(p_supply - p_load + p_decoder) * 1e3:.4f}")

    # spectrum of the continuous output with its hold
    y = spectrum.resample(t, i_p - i_n, t0, N, M, T)
    r = spectrum.analyse(y, N, M, K, T)
    print(f"sine_sfdr_db = {r['sfdr_db']:.3f}")
    print(f"sine_sndr_db = {r['sndr_db']:.3f}")
    print(f"sine_offset_lsb = {r['offset'] / LSB:.3f}")
    np.savez(os.path.join(d, "sine.npz"), y=y, N=N, M=M, K=K, T=T)


main()
