import os

import numpy as np

import ngwave

REFERENCE = {1: "vr1", 3: "vr3"}


def reference_levels(w):
    levels = {}
    for k, meter in REFERENCE.items():
        r = w[f"i({meter}p)"] - w[f"i({meter}n)"]
        if np.ptp(r) > 1e-9:
            ngwave.fail(f"reference core {k} is not static ({np.ptp(r):.3g} A of ripple)")
        levels[k] = float(np.mean(r))
    return levels


def settle_time(t, i_d, level, lsb, t_edge, t_end, name):
    sel = (t >= t_edge) & (t <= t_end)
    err = np.abs(i_d[sel] - level) / lsb
    out = np.nonzero(err > 0.5)[0]
    if out.size == 0:
        ngwave.fail(f"step {name}: I_d never left the final band; the step was not taken")

    # a step still outside the band when the states change next never settled
    if out[-1] == err.size - 1:
        print(f"step {name}: not settled within {1e9 * (t_end - t_edge):.2f} ns "
              f"(final error {err[-1]:.2f} LSB)")
        return (t_end - t_edge) * 1e9 + 1000.0

    # the band's edge between the last point outside and the next one, so that the figure
    # does not move with the time step there
    i = out[-1]
    ts = t[sel]
    f = (err[i] - 0.5) / (err[i] - err[i + 1])
    return (ts[i] + f * (ts[i + 1] - ts[i]) - t_edge) * 1e9


def main():
    d = ngwave.run_dir()
    w = ngwave.read(os.path.join(d, "step.txt"))
    cyc = ngwave.read_cycles("tests/cases/cosim_step.csv")
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not np.isfinite(vddd):
        ngwave.fail("SIGNOFF_VDDD is not set")
    if int(cyc[1]["code"]) != 255 or int(cyc[3]["code"]) != 0:
        ngwave.fail("tests/cases/cosim_step.csv does not step 0 -> 255 -> 0 at cycles 1 and 3")
    if w["time"][-1] < float(cyc[-1]["t_edge_ns"]) * 1e-9:
        ngwave.fail(f"step.txt stops at {w['time'][-1]:.3e} s, before the last cycle's edge")

    ngwave.check_selection(os.path.join(d, "selection.txt"), cyc, vddd)
    sel = ngwave.read(os.path.join(d, "selection.txt"))

    t = w["time"]
    clk = w["v(clk)"]
    i_d = w["i(vmp)"] - w["i(vmn)"]
    levels = reference_levels(w)
    lsb = (levels[1] - levels[3]) / 255.0

    # selection change after the falling clk, at rolid_top's pins
    t_fall = ngwave.crossing(t, clk, vddd / 2, 3.5e-9, rising=False)
    t_sel = ngwave.crossing(sel["time"], sel["v(sa0)"], vddd / 2, t_fall, rising=True)
    t_root = ngwave.crossing(t, w["v(clock_root)"], vddd / 2, 3.5e-9, rising=False)
    print(f"clk_cell_ps = {(t_fall - t_root) * 1e12:.1f}")
    print(f"sel_after_clk_ns = {(t_sel - t_fall) * 1e9:.4f}")

    worst = 0.0
    for k, k_next, name in ((1, 3, "rise"), (3, 5, "fall")):
        t_nom = float(cyc[k]["t_edge_ns"]) * 1e-9
        t_edge = ngwave.crossing(t, clk, vddd / 2, t_nom - 0.5e-9, rising=True)
        t_end = float(cyc[k_next]["t_edge_ns"]) * 1e-9 if k_next < len(cyc) else t[-1]
        settle = settle_time(t, i_d, levels[k], lsb, t_edge, t_end, name)
        print(f"settle_{name}_ns = {settle:.4f}")
        worst = max(worst, settle)
    print(f"lsb_ua = {lsb * 1e6:.4f}")
    print(f"settle_ns = {worst:.4f}")


if __name__ == "__main__":
    main()
