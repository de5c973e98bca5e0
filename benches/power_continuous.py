import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import ngwave  # noqa: E402
import power  # noqa: E402

sys.path.insert(0, os.getcwd())
from model import spectrum  # noqa: E402

TRAN = re.compile(r"^tran 10p (\d+)n 0 50p$", re.M)


def continuous_deck(run, folder):
    """Part 0's deck run on to the end of the record: the whole tone in one transient."""
    with open(os.path.join(run, "part0", "power.sp")) as f:
        text = f.read()
    if len(TRAN.findall(text)) != 1:
        ngwave.fail(f"{run}/part0/power.sp has no single 'tran 10p STOPn 0 50p' line")
    stop = 2 + 4 * (power.N + power.PREAMBLE) + 1
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "power.sp"), "w") as f:
        f.write(TRAN.sub(f"tran 10p {stop}n 0 50p", text))


def figures(p, held):
    r = spectrum.analyse(np.concatenate(held), power.N, power.M, power.K, power.T)
    return {"p_top_mw": (p["p_supply"] - p["p_load"]) * 1e3,
            "sine_sfdr_db": r["sfdr_db"], "sine_sndr_db": r["sndr_db"]}


def stitched(run, cyc, vddd):
    windows = [power.window(*power.read_part(run, cyc, part, vddd), power.N // power.SINE_PARTS)
               for part in range(power.SINE_PARTS)]
    p = {name: float(np.mean([w[0][name] for w in windows])) for name in windows[0][0]}
    return figures(p, [w[1] for w in windows])


def whole_rows(cyc):
    """The vectors' cycles from part 0's first on, timed from its start."""
    rows = [dict(r) for r in cyc[power.TONE_PREAMBLE - power.PREAMBLE:]]
    for k, r in enumerate(rows):
        r["t_edge_ns"] = str(k * power.T * 1e9 + 2)
    return rows


def continuous(folder, cyc, vddd):
    rows = whole_rows(cyc)
    ngwave.check_selection(os.path.join(folder, "selection.txt"), rows, vddd)
    w = ngwave.read(os.path.join(folder, "power.txt"))
    t0 = float(rows[power.PREAMBLE]["t_edge_ns"]) * 1e-9
    t1 = t0 + power.N * power.T
    if w["time"][-1] < t1 - 1e-12:
        ngwave.fail(f"the continuous transient stops at {w['time'][-1]:.3e} s, before {t1:.3e} s")
    p, held = power.window(w, t0, t1, power.N)
    return figures(p, [held])


def main():
    if len(sys.argv) != 2:
        ngwave.fail("usage: power_continuous.py RUN (the power bench's run folder at tt)")
    run = os.path.abspath(sys.argv[1])
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    cyc = ngwave.read_cycles("tests/cases/vec_sine.csv")
    folder = os.path.join(run, "continuous")
    if not os.path.isfile(os.path.join(folder, "power.txt")):
        continuous_deck(run, folder)
        init = os.path.join(run, "..", "..", "..", "spice")
        env = dict(os.environ, SPICE_USERINIT_DIR=os.environ.get("SPICE_USERINIT_DIR", init))
        with open(os.path.join(folder, "power.log"), "w") as log:
            if subprocess.run(["ngspice", "-b", "power.sp"], cwd=folder, env=env,
                              stdout=log, stderr=subprocess.STDOUT).returncode != 0:
                ngwave.fail(f"ngspice failed, log in {folder}/power.log")
    parts = stitched(run, cyc, vddd)
    whole = continuous(folder, cyc, vddd)
    for name in parts:
        print(f"{name}: stitched {parts[name]:.4f}, continuous {whole[name]:.4f}, "
              f"difference {parts[name] - whole[name]:+.4f}")


if __name__ == "__main__":
    main()
