import math
import os
import sys

import numpy as np

NAMES = ("gp_high", "gn_high", "gp_low", "gn_low")
# a held output carries no current beyond leakage
DC_LIMIT = 1e-6


def fail(message):
    print(f"driver_load.py: {message}", file=sys.stderr)
    sys.exit(1)


def read(name):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        return np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")


def capacitances(ac):
    """Capacitance of each output (F) at 10 and 100 MHz from wrdata's frequency, re, im columns."""
    if ac.shape != (10, 12):
        fail(f"load.txt has shape {ac.shape}, expected (10, 12)")
    freq = ac[:, 0]
    if not np.allclose(ac[:, 3::3], freq[:, None]):
        fail("load.txt columns do not share one frequency axis")
    caps = ac[:, 2::3] / (2.0 * math.pi * freq[:, None])
    if not np.all(np.isfinite(caps)) or np.any(caps <= 0):
        fail(f"non-positive capacitance: {caps[[0, -1]]}")
    low, high = caps[0], caps[-1]
    if np.any(np.abs(low / high - 1.0) > 0.1):
        fail(f"capacitance at 10 and 100 MHz disagrees: {low} against {high}")
    return dict(zip(NAMES, high))


def imbalance(caps):
    """Largest difference between gp and gn in the same state, in F."""
    return max(abs(caps["gp_high"] - caps["gn_high"]), abs(caps["gp_low"] - caps["gn_low"]))


def main():
    dc = read("load_dc.txt")
    if dc.shape != (1, 8):
        fail(f"load_dc.txt has shape {dc.shape}, expected (1, 8)")
    current = np.abs(dc[0, 1::2])
    if np.any(current > DC_LIMIT):
        fail(f"a held output carries {np.max(current) * 1e6:.2f} uA: the driver is not in its state")
    caps = capacitances(read("load.txt"))
    for name in NAMES:
        print(f"c_{name}_ff = {caps[name] * 1e15:.3f}")
    print(f"imbalance_ff = {imbalance(caps) * 1e15:.4f}")


if __name__ == "__main__":
    main()
