import os
import sys

import numpy as np

import ngwave
from cosim_sets import PREAMBLE, SINE_PARTS, TONE_PREAMBLE

sys.path.insert(0, os.getcwd())
from model import spectrum  # noqa: E402

R_LOAD = 25.0
N, K, M, T = 128, 51, 64, 4e-9
LSB = 2 * 15.686e-6
# The decoder's transistor run has no prime pulse, so its cycles come one period after the
# vectors': one clock after reset, then 8 measured ones.
DECODER_CLOCKS = 8
DECODER_CHECKED = 8


def mean_over(t, y, t0, t1):
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return np.trapezoid(np.interp(tt, t, y), tt) / (t1 - t0)


def decoder_power(d, cyc, vddd):
    """The synthesised decoder's vddd power over its measured clocks."""
    ngwave.check_selection(os.path.join(d, "decoder_selection.txt"), cyc[:DECODER_CHECKED],
                           vddd, prefix="sel_", delay=T)
    w = ngwave.read(os.path.join(d, "decoder.txt"))
    t = w["time"]
    t0 = float(cyc[1]["t_edge_ns"]) * 1e-9
    t1 = t0 + DECODER_CLOCKS * T
    if t[-1] < t1 - 1e-12:
        ngwave.fail(f"the decoder's transient stops at {t[-1]:.3e} s, before {t1:.3e} s")
    p = -vddd * mean_over(t, w["i(vdecoder)"], t0, t1)
    if p <= 0:
        ngwave.fail(f"the decoder's vddd power is {p * 1e3:.4f} mW: its supply current has "
                    "the wrong sign")
    return p


def part_rows(cyc, part):
    """The vectors' cycles of one part of the tone, timed from that part's own start."""
    share = N // SINE_PARTS
    first = TONE_PREAMBLE - PREAMBLE + part * share
    rows = [dict(r) for r in cyc[first:first + share + PREAMBLE]]
    for k, r in enumerate(rows):
        r["t_edge_ns"] = str(k * T * 1e9 + 2)
    return rows


def read_part(d, cyc, part, vddd):
    """One part's record window: its waveforms and its share of the record's start and end."""
    folder = os.path.join(d, f"part{part}")
    rows = part_rows(cyc, part)
    ngwave.check_selection(os.path.join(folder, "selection.txt"), rows, vddd)
    w = ngwave.read(os.path.join(folder, "power.txt"))
    t0 = float(rows[PREAMBLE]["t_edge_ns"]) * 1e-9
    t1 = t0 + (N // SINE_PARTS) * T
    if w["time"][-1] < t1 - 1e-12:
        ngwave.fail(f"part {part}: the transient stops at {w['time'][-1]:.3e} s, "
                    f"before its record's end {t1:.3e} s")
    return w, t0, t1


def window(w, t0, t1, cycles):
    """Mean powers and the held output of one record window."""
    t, i_p, i_n = w["time"], w["i(vmp)"], w["i(vmn)"]
    means = {"p_load": mean_over(t, R_LOAD * (i_p ** 2 + i_n ** 2), t0, t1)}
    for name in ("p_supply", "p_vddd", "p_cells"):
        means[name] = mean_over(t, w[name], t0, t1)
    return means, spectrum.resample(t, i_p - i_n, t0, cycles, M, T)


def main():
    d = ngwave.run_dir()
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not np.isfinite(vddd):
        ngwave.fail("SIGNOFF_VDDD is not set")
    cyc = ngwave.read_cycles("tests/cases/vec_sine.csv")
    if len(cyc) != N + TONE_PREAMBLE or N % SINE_PARTS:
        ngwave.fail(f"vec_sine.csv holds {len(cyc)} cycles, not {N} in {SINE_PARTS} parts "
                    f"after {TONE_PREAMBLE}")
    p_decoder = decoder_power(d, cyc, vddd)

    # power over the 128 whole periods, loads excluded; the stimulus cells count in vddd
    windows = [window(*read_part(d, cyc, part, vddd), N // SINE_PARTS)
               for part in range(SINE_PARTS)]
    p = {name: float(np.mean([w[0][name] for w in windows])) for name in windows[0][0]}
    held = [w[1] for w in windows]
    if p["p_supply"] <= p["p_load"]:
        ngwave.fail(f"the supplies give {p['p_supply'] * 1e3:.4f} mW, no more than the loads "
                    f"take ({p['p_load'] * 1e3:.4f} mW): a supply power has the wrong sign")
    print(f"p_supply_mw = {p['p_supply'] * 1e3:.4f}")
    print(f"p_load_mw = {p['p_load'] * 1e3:.4f}")
    print(f"p_vddd_mw = {p['p_vddd'] * 1e3:.4f}")
    print(f"p_cells_mw = {p['p_cells'] * 1e3:.4f}")
    print(f"p_top_mw = {(p['p_supply'] - p['p_load']) * 1e3:.4f}")
    print(f"p_decoder_mw = {p_decoder * 1e3:.4f}")
    print(f"p_mw = {(p['p_supply'] - p['p_load'] + p_decoder) * 1e3:.4f}")

    # spectrum of the continuous output with its hold, the parts end to end
    y = np.concatenate(held)
    r = spectrum.analyse(y, N, M, K, T)
    print(f"sine_sfdr_db = {r['sfdr_db']:.3f}")
    print(f"sine_sndr_db = {r['sndr_db']:.3f}")
    print(f"sine_offset_lsb = {r['offset'] / LSB:.3f}")
    np.savez(os.path.join(d, "sine.npz"), y=y, N=N, M=M, K=K, T=T)


if __name__ == "__main__":
    main()
