import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngwave  # noqa: E402

# rising clk edges of the bench; the first one is not judged
TPER = 4e-9
T_EDGE0 = 2e-9
EDGES = 3


def fail(msg):
    print(f"clkbuf_delay.py: {msg}", file=sys.stderr)
    sys.exit(1)


def read(path):
    columns = ngwave.read(path)
    for name in ("time", "v(clk)", "v(ck)", "v(vdd)", "v(vddd)"):
        if name not in columns:
            fail(f"{path} has no column {name}")
    return columns


def crossings(t, v, level, up=True):
    s = (v - level) if up else (level - v)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])


def measure(tr):
    """clk to ck delays (half of vddd to half of vdd, rising) and ck pulse widths of the
    judged edges."""
    t, clk, ck = tr["time"], tr["v(clk)"], tr["v(ck)"]
    vdd, vddd = float(np.median(tr["v(vdd)"])), float(np.median(tr["v(vddd)"]))
    edges = crossings(t, clk, vddd / 2)
    edges = edges[edges > T_EDGE0 - TPER / 4]
    if edges.size != EDGES:
        fail(f"{edges.size} rising clk edges, expected {EDGES}")
    ck_up = crossings(t, ck, vdd / 2)
    ck_dn = crossings(t, ck, vdd / 2, up=False)
    delays, widths = [], []
    for te in edges[1:]:
        later = ck_up[ck_up > te]
        if later.size == 0 or later[0] - te > TPER / 2:
            fail(f"no rising ck within half a period of the clk edge at {te:.3e} s")
        ends = ck_dn[ck_dn > later[0]]
        if ends.size == 0 or ends[0] - te > TPER:
            fail(f"ck rises at {later[0]:.3e} s and does not fall within the period")
        delays.append(later[0] - te)
        widths.append(ends[0] - later[0])
    return max(delays), min(widths)


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        fail("SIGNOFF_DIR is not set")
    delay, width = measure(read(os.path.join(run, "clkbuf_tran.txt")))
    print(f"clk_ck_ps = {delay * 1e12:.1f}")
    print(f"ck_width_ps = {width * 1e12:.1f}")


if __name__ == "__main__":
    main()
