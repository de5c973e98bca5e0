import os
import sys

import numpy as np


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d or not os.path.isdir(d):
        fail("SIGNOFF_DIR is not set to a run folder")
    return d


def read(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by lower-case vector name."""
    if not os.path.isfile(path):
        fail(f"{path} was not written by the deck")
    with open(path) as f:
        names = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            fail(f"{path}: unparsable data ({e})")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        fail(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        fail(f"{path}: a non-finite value")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def crossing(t, y, level, t_from, rising=True):
    i0 = np.searchsorted(t, t_from)
    s = np.sign(y[i0:] - level)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    if idx.size == 0:
        fail(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {t_from:g} s")
    i = i0 + idx[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def read_cycles(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing; run `make vectors`")
    rows = []
    with open(path) as f:
        lines = [ln.strip() for ln in f if ln.strip() and not ln.startswith("#")]
    head = lines[0].split(",")
    for ln in lines[1:]:
        rows.append(dict(zip(head, ln.split(","))))
    return rows


NBITS = 21


def check_selection(path, rows, vddd, prefix="s", delay=0.0):
    """The selection at the nodes PREFIX a/b BIT (rolid_top's pins sa/sb by default), read at
    each cycle's driver edge (t_edge_ns plus delay), must equal the vectors' sel_a/sel_b bit
    for bit, at a valid logic level."""
    w = read(path)
    t = w["time"]
    last = float(rows[-1]["t_edge_ns"]) * 1e-9 + delay
    if t[-1] < last:
        fail(f"{path}: the transient stops at {t[-1]:.3e} s, before the last cycle's edge")
    wrong = []
    for r in rows:
        t_edge = float(r["t_edge_ns"]) * 1e-9 + delay
        for sub in ("a", "b"):
            want = int(r[f"sel_{sub}"])
            for bit in range(NBITS):
                name = f"v({prefix}{sub}{bit})"
                if name not in w:
                    fail(f"{path} has no {name}")
                v = float(np.interp(t_edge, t, w[name]))
                level = 1 if v > 0.9 * vddd else 0 if v < 0.1 * vddd else None
                if level != (want >> bit) & 1:
                    wrong.append(f"cycle {r['n']} {prefix}{sub}{bit} = {v:.3f} V")
    if wrong:
        fail(f"{path}: the selection differs from the vectors in {len(wrong)} bits: "
             + ", ".join(wrong[:8]))
    print(f"{os.path.basename(path)}: {len(rows)} cycles of 42 bits equal the vectors")
