import math
import os
import sys

import numpy as np

I_ON = 8 * 251e-6


def fail(message):
    print(f"{os.path.basename(sys.argv[0])}: {message}", file=sys.stderr)
    sys.exit(1)


def read(name):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        return np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")


def main(i_on=I_ON):
    dc = read("cout_dc.txt")
    ac = read("cout.txt")
    if dc.shape != (1, 4) or ac.shape != (10, 3):
        fail(f"unexpected shapes {dc.shape} {ac.shape}")

    ion = dc[0, 1]
    if abs(ion / i_on - 1.0) > 0.1:
        fail(f"outp carries {ion * 1e3:.3f} mA, not about {i_on * 1e3:.3f} mA")

    cap = ac[:, 2] / (2.0 * math.pi * ac[:, 0])
    if not np.all(np.isfinite(cap)) or abs(cap[0] / cap[-1] - 1.0) > 0.1:
        fail(f"capacitance at 10 and 100 MHz disagrees: {cap}")

    print(f"cout_ff = {cap[-1] * 1e15:.2f}")
    print(f"cout_10m_ff = {cap[0] * 1e15:.2f}")
    print(f"ion_ma = {ion * 1e3:.4f}")


if __name__ == "__main__":
    main()
