"""The static bench with each unary cell's source lifted by its mean rise from the rail bench,
against the same run without it (outside signoff: make rail-static)."""

import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("rail_bench", ROOT / "benches" / "rail.py")
rail = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rail)

# collector of cell i at x = 10 i + 2.3 um, below the source array (layout/rolid_unary.py)
COLLECTOR_X = [10.0 * i + 2.3 for i in range(16)]
COLLECTOR_Y = -5.0
SOURCE = re.compile(r"^([Xx]\S+ x(\d+) vbn) vss vss (sg13_hv_nmos .*)$")
FIGURE = re.compile(r"^(ifs_ma|inl_lsb) = (\S+)$")
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|"
                           r"Timestep too small|Unable to open input file", re.M)


def cell_rises(gds, netlist, tech):
    """Mean source rise (V) of cells 0..15, from the rail bench on the drawn vss shapes."""
    result = rail.rail(gds, "rolid_unary", netlist, tech)
    layout = result["layout"]
    rises = []
    for x in COLLECTOR_X:
        point = rail.db.Point(round(x / layout.dbu), round(COLLECTOR_Y / layout.dbu))
        net = layout.net_at(2, point)
        if net is None or net.cluster_id not in result["cell_nets"]:
            raise SystemExit(f"error: no cell's drain net on the collector at x = {x} um")
        rises.append(result["cell_rise"][result["cell_nets"].index(net.cluster_id)])
    if len(set(result["cell_nets"])) != 16:
        raise SystemExit("error: the rail bench found no 16 cells")
    return rises


def lift(cells_spice, rises):
    """The cells file with each unary source device's source and body on their own node, held by
    a voltage source at its cell's rise above vss: the ptap under each row's rail holds the
    substrate there at the rail's potential."""
    out, inside, lifted = [], False, set()
    for line in cells_spice.splitlines():
        if line.startswith(".subckt rolid_unary "):
            inside = True
        elif inside and line.startswith(".ends"):
            out += [f"vlift{i} lift{i} vss {rises[i]:.6e}" for i in sorted(lifted)]
            inside = False
        elif inside:
            match = SOURCE.match(line)
            if match:
                cell = int(match.group(2))
                lifted.add(cell)
                line = f"{match.group(1)} lift{cell} lift{cell} {match.group(3)}"
        out.append(line)
    if lifted != set(range(16)):
        raise SystemExit(f"error: lifted sources of cells {sorted(lifted)}, not 0..15")
    return "\n".join(out) + "\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) not in found:
            found[match.group(1)] = float(match.group(2))
    if set(found) != {"ifs_ma", "inl_lsb"}:
        raise SystemExit("error: the static post script printed no ifs_ma or inl_lsb")
    return found


def run(command, cwd, env=None, log=None):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    if log:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"error: {' '.join(command)} exited with {result.returncode}")
    return result.stdout


def corner_run(corner, rises, out):
    plain_out = out / corner / "plain"
    run(["signoff", "sim", "signoff/rolid.toml", "static", "--corner", corner, "--samples", "0",
         "--out", str(plain_out)], ROOT)
    plain = plain_out / "spec" / "static" / corner
    lifted = out / corner / "lifted"
    if lifted.exists():
        shutil.rmtree(lifted)
    shutil.copytree(plain, lifted)
    cells = lifted / "cells.spice"
    cells.write_text(lift(cells.read_text(), rises))
    vdd = re.search(r"^\.param vdd=(\S+)", (lifted / "run.sp").read_text(), re.M)
    if not vdd:
        raise SystemExit("error: run.sp gives no vdd")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(plain_out / "spice"), PDK="ihp-sg13g2")
    log = run(["ngspice", "-b", "run.sp"], lifted, env, lifted / "run.log")
    if NGSPICE_ERROR.search(log):
        raise SystemExit(f"error: ngspice reported an error, see {lifted / 'run.log'}")
    env = dict(os.environ, SIGNOFF_DIR=str(lifted), SIGNOFF_VDD=vdd.group(1),
               SIGNOFF_CORNER=corner)
    post = run(["python3", "benches/static.py"], ROOT, env, lifted / "post.log")
    return figures((plain / "post.log").read_text()), figures(post)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    parser.add_argument("--gds", default="build/gds/rolid_unary.gds",
                        help="the layout whose rail rises lift the sources")
    parser.add_argument("--netlist", default="build/extracted/rolid_unary.fingers.spice")
    parser.add_argument("--out", default="build/rail_static")
    args = parser.parse_args(argv)
    tech = os.path.join(os.environ["PDK_ROOT"], rail.DEFAULT_TECH)
    rises = cell_rises(args.gds, args.netlist, tech)
    print(f"cell mean rises from {args.gds}, typical metal (mV): "
          + " ".join(f"{r * 1e3:.4f}" for r in rises))
    print("| Corner | I_FS plain (mA) | I_FS lifted (mA) | Change (%) | INL plain (LSB) "
          "| INL lifted (LSB) | Change (LSB) |")
    print("|---|---|---|---|---|---|---|")
    for corner in args.corners:
        plain, lifted = corner_run(corner, rises, ROOT / args.out)
        change = 100 * (lifted["ifs_ma"] / plain["ifs_ma"] - 1)
        print(f"| {corner} | {plain['ifs_ma']:.5f} | {lifted['ifs_ma']:.5f} | {change:+.3f} "
              f"| {plain['inl_lsb']:.4f} | {lifted['inl_lsb']:.4f} "
              f"| {lifted['inl_lsb'] - plain['inl_lsb']:+.4f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
