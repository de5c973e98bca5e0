import os
import sys

import numpy as np


def fail(msg):
    print(f"mismatch.py: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mismatch.txt")
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        fail(f"cannot read {path}: {e}")
    if d.shape != (32, 4) or not np.all(np.isfinite(d)):
        fail(f"{path}: expected 32 finite rows of 4 columns, got {d.shape}")
    if not np.allclose(d[:, 0], np.arange(32), atol=1e-6):
        fail(f"{path}: the sweep is not k = 0..31")
    ip, inn = d[:, 1], d[:, 3]
    mean = ip.mean()
    if mean <= 0 or np.any(ip < 0.5 * mean) or np.any(ip > 1.5 * mean):
        fail(f"a cell does not steer: I_p ranges {ip.min():.4g} .. {ip.max():.4g} A")
    total = ip + inn
    if np.ptp(total) > 0.01 * total.mean():
        fail("I_p + I_n changes with the selected cell: a cell is lost or doubled")
    sigma = 100.0 * ip.std(ddof=1) / mean
    print(f"unary_sigma_pct = {sigma:.4f}")
    print(f"unary_mean_ua = {mean * 1e6:.3f}")
    print(f"unary_maxdev_pct = {100.0 * np.max(np.abs(ip / mean - 1.0)):.4f}")


if __name__ == "__main__":
    main()
