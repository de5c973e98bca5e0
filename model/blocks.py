"""Block runs that give the model its parameters, and the agreement levels.

Every run simulates the netlist that signoff hands the command bench ($SIGNOFF_HEADER and
$SIGNOFF_NETLIST: models, corner, mismatch seed, extracted rolid_unary). The model bench runs
two ngspice sessions a sample, the static block run and the transient block run. Their
netlists differ, so the same seed gives them two different mismatch draws: the cell currents
come from one, the delays, glitch charges and skew from the other. The agreement bench runs
the static block run alone, with its levels in the same session, so the parameters and the
levels they are compared with come from one draw.
"""

import json
import math
import os
import subprocess

import numpy as np

from . import tridemrz

NBITS = tridemrz.NBITS
R_LOAD = 25.0
C_PAD = 0.5e-12
I_REF = 125.5e-6
F_AC = 100e6
F_NOISE = 10e6
F_LOW = 1e3
# .dc points between states that move many gates
RAMP_POINTS = 3
T_CLOCK = 4e-9
UNIT_CELL = 16 * 4.0e-3 / 255


class BlockRunError(RuntimeError):
    pass


def corner_env():
    """Header, netlist, run folder and supply values of this corner and sample."""
    try:
        env = {key: os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR", "VDD")}
    except KeyError as missing:
        raise BlockRunError(f"{missing.args[0]} is not set: run under signoff") from None
    for key in ("HEADER", "NETLIST"):
        if not os.path.isfile(env[key]):
            raise BlockRunError(f"SIGNOFF_{key} names no file: {env[key]}")
    env["VDD"] = float(env["VDD"])
    env["VDDD"] = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    env["SEED"] = os.environ.get("SIGNOFF_SEED", "")
    env["TEMP"] = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    return env


# static states: (sel_a, sel_b, .dc points from the previous state)

def cell_states():
    """State j: cell j alone on outp (j = 21 x sub-DAC + bit). Two gates move between
    neighbours, so one .dc point each."""
    states = []
    for j in range(2 * NBITS):
        sel = [0, 0]
        sel[j // NBITS] = 1 << (j % NBITS)
        states.append((sel[0], sel[1], 1))
    return states


def extreme_states():
    """Every cell on outp, then every cell on outn: the code-dependent output admittance."""
    full = (1 << NBITS) - 1
    return [(full, full, RAMP_POINTS), (0, 0, RAMP_POINTS)]


def midscale_state():
    """A holds 128 with a fixed selection, B at its zero: every cell in its midscale state."""
    return [(tridemrz.sel_hold(128), tridemrz.sel_zero(), RAMP_POINTS)]


def agree_states(path):
    """The agreement run's selections, from the golden vectors (tests/cases/vec_agree.csv)."""
    rows = []
    try:
        with open(path) as f:
            lines = [line.strip() for line in f if line.strip() and not line.startswith("#")]
    except OSError as err:
        raise BlockRunError(f"cannot read {path}: {err}") from None
    header = lines[0].split(",")
    try:
        col_a, col_b = header.index("sel_a"), header.index("sel_b")
        for line in lines[1:]:
            fields = line.split(",")
            rows.append((int(fields[col_a]), int(fields[col_b]), RAMP_POINTS))
    except (ValueError, IndexError) as err:
        raise BlockRunError(f"{path}: unreadable row ({err})") from None
    if len(rows) != tridemrz.AGREE_LEN or any(not 0 <= r[i] < 1 << NBITS for r in rows for i in (0, 1)):
        raise BlockRunError(f"{path}: expected {tridemrz.AGREE_LEN} selections of {NBITS} bits")
    return rows


def positions(states):
    """The sweep value of every state: each lies its own count of .dc points after the one
    before, the gates moving linearly in between."""
    x = np.cumsum([0] + [s[2] for s in states[1:]])
    return [int(v) for v in x]


def _pwl(x, levels):
    return ", ".join(f"{k}, {v:g}" for k, v in zip(x, levels))


def static_deck(env, states):
    """Deck of rolid_core with its gates on behaviour sources that follow the sweep value k."""
    x = positions(states)
    lines = ["model block run: rolid_core static states, output admittance, noise",
             f".include {env['HEADER']}",
             f".include {env['NETLIST']}",
             f".include {os.path.abspath('spice/rolid_core.sp')}",
             "",
             "vdd vdd 0 {vdd}",
             "iref vdd iref dc 125.5u ac 1",
             "vk k 0 0",
             "rlp vdd np 25 noisy=0",
             "vip np outp 0",
             "cpp outp 0 0.5p",
             "rln vdd nn 25 noisy=0",
             "vin nn outn 0",
             "cpn outn 0 0.5p",
             "iac outp 0 dc 0 ac 0",
             ""]
    # Gates cross high, as the drivers' do: with both switches of a moving cell on, each .dc
    # point converges from the last; a low crossing sent most points to gmin stepping.
    for sub, index in (("a", 0), ("b", 1)):
        for bit in range(NBITS):
            levels = [(s[index] >> bit) & 1 for s in states]
            lines.append(f"bs{sub}{bit} s{sub}{bit} 0 v = pwl(v(k), {_pwl(x, levels)})")
            lines.append(f"bg{sub}p{bit} g{sub}p{bit} 0 v = {{vdd}} * min(1, 2 * v(s{sub}{bit}))")
            lines.append(f"bg{sub}n{bit} g{sub}n{bit} 0 v = {{vdd}} * min(1, 2 - 2 * v(s{sub}{bit}))")
    ports = ([f"gap{i}" for i in range(NBITS)] + [f"gan{i}" for i in range(NBITS)]
             + [f"gbp{i}" for i in range(NBITS)] + [f"gbn{i}" for i in range(NBITS)])
    lines.append("xcore outp outn " + " ".join(ports) + " iref vdd 0 rolid_core")
    return lines


def static_control(x_last, x_full, x_empty, x_mid):
    # Go straight to gmin stepping, which every operating point of this deck needs, because
    # the direct attempt spent 100 iterations on each at ss_cold. The tiny pivtol keeps Sparse
    # from refusing the cold array's small diagonals, which cost 15 times the fill-in.
    return [".control",
            "set wr_singlescale",
            "option noopiter pivtol=1e-30",
            f"alter vk dc={x_mid}",
            f"noise v(outp,outn) iref lin 1 {F_NOISE:g} {F_NOISE:g}",
            "wrdata static_noise.txt onoise_spectrum",
            "alter iref acmag=0",
            "alter iac acmag=1",
            f"ac lin 1 {F_NOISE:g} {F_NOISE:g}",
            "wrdata static_zt.txt v(outp) v(outn)",
            f"alter vk dc={x_full}",
            f"ac lin 3 {F_LOW:g} {F_AC:g}",
            "wrdata static_yp.txt v(outp)",
            f"alter vk dc={x_empty}",
            f"ac lin 3 {F_LOW:g} {F_AC:g}",
            "wrdata static_yn.txt v(outp)",
            "save i(vip) i(vin) v(outp) v(outn)",
            f"dc vk 0 {x_last} 1",
            "wrdata static_levels.txt i(vip) i(vin) v(outp) v(outn)",
            ".endc",
            ".end"]


def run_ngspice(deck_lines, name, run_dir, timeout_s):
    """Write the deck and run ngspice in batch mode on it; raise if it fails."""
    path = os.path.join(run_dir, name + ".cir")
    with open(path, "w") as f:
        f.write("\n".join(deck_lines) + "\n")
    log = os.path.join(run_dir, name + ".log")
    with open(log, "w") as out:
        try:
            rc = subprocess.run(["ngspice", "-b", path], cwd=run_dir, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout_s).returncode
        except subprocess.TimeoutExpired:
            raise BlockRunError(f"{name}: ngspice ran past {timeout_s} s") from None
    text = open(log, errors="replace").read()
    if rc != 0 or "Error" in text or "error:" in text:
        raise BlockRunError(f"{name}: ngspice failed (exit {rc}), see {log}")
    return text


def read_table(path, columns, rows=None):
    """Numbers of a wrdata file, checked for shape and finiteness."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise BlockRunError(f"cannot read {path}: {err}") from None
    if data.shape[1] != columns or (rows is not None and data.shape[0] != rows):
        raise BlockRunError(f"{path}: expected {rows} rows of {columns} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BlockRunError(f"{path} holds a non-finite value")
    return data


def static_run(env, agree_path=None):
    """Run the static block run; return the parameters, and the agreement run's differential
    levels if agree_path names its vectors."""
    states = cell_states()
    n_cells = len(states)
    states += extreme_states() + midscale_state()
    if agree_path:
        states += agree_states(agree_path)
    x = positions(states)
    deck = static_deck(env, states) + static_control(x[-1], x[n_cells], x[n_cells + 1],
                                                     x[n_cells + 2])
    run_ngspice(deck, "static", env["DIR"], 600)

    d = env["DIR"]
    levels = read_table(os.path.join(d, "static_levels.txt"), 5, x[-1] + 1)[x]
    if not np.allclose(levels[:, 0], x, atol=1e-6):
        raise BlockRunError("static_levels.txt: the sweep values are not the states'")
    i_p, i_n = levels[:, 1], levels[:, 2]

    # cell currents, each cell alone on outp
    i_cell = i_p[:n_cells]
    total = i_p[:n_cells] + i_n[:n_cells]
    if np.ptp(total) > 1e-3 * total.mean():
        raise BlockRunError("I_p + I_n moves with the selected cell: a cell is lost or doubled")

    # code-dependent output admittance per I_u, from outp's impedance in both extremes
    y = []
    for side in ("p", "n"):
        name = f"static_y{side}.txt"
        # ngspice 45 gives one point for ac lin 2, so the sweep has three and the middle is unused
        rows = read_table(os.path.join(d, name), 3, 3)[[0, 2]]
        pair = []
        for row, f_expect in zip(rows, (F_LOW, F_AC)):
            if abs(row[0] / f_expect - 1) > 1e-6:
                raise BlockRunError(f"{name}: analysis at {row[0]} Hz, not {f_expect} Hz")
            pair.append(-1.0 / complex(row[1], row[2]))
        y.append(pair)
    units = 2 * tridemrz.UNITS_PER_SUBDAC
    g_unit = (y[0][0] - y[1][0]).real / units
    c_unit = (y[0][1] - y[1][1]).imag / (2 * math.pi * F_AC) / units
    if g_unit <= 0:
        raise BlockRunError(f"outp's conductance per I_u on it is {g_unit:.3g} S, not positive: "
                            "the states with every cell on outp and on outn are swapped")

    # differential output current noise at 10 MHz, loads noiseless
    noise = read_table(os.path.join(d, "static_noise.txt"), 2, 1)[0]
    zt = read_table(os.path.join(d, "static_zt.txt"), 5, 1)[0]
    if abs(noise[0] / F_NOISE - 1) > 1e-6 or abs(zt[0] / F_NOISE - 1) > 1e-6:
        raise BlockRunError("noise or transimpedance not taken at 10 MHz")
    z_diff = abs(complex(zt[1], zt[2]) - complex(zt[3], zt[4]))
    if abs(z_diff / R_LOAD - 1) > 0.01:
        raise BlockRunError(f"transimpedance {z_diff:.3f} ohm at 10 MHz is not 25 ohm")

    params = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": env["SEED"],
        "vdd": env["VDD"],
        "r_load": R_LOAD,
        "i_cell": i_cell.reshape(2, NBITS).tolist(),
        "v_cell": levels[:n_cells, 3].reshape(2, NBITS).tolist(),
        "g_unit": g_unit,
        "c_unit": c_unit,
        "noise_density": noise[1] / R_LOAD,
    }
    agree = None
    if agree_path:
        first = n_cells + 3
        agree = (i_p[first:] - i_n[first:]).tolist()
    return params, agree


# transient: one driver and its cell for glitch charge and delay, eight more drivers on a
# second array for the driver-to-driver skew

N_SKEW = 4
T_EDGE = 50e-12
T_FIRST = 0.5e-9
SPAN = 3.0e-9
MAX_STEP = 20e-12


def transient_deck(env):
    per = T_CLOCK
    # clock edges at 0.5, 4.5 and 8.5 ns; the first takes no new data and brings the clock
    # buffer and the drivers into their running state
    data = " ".join(f"{(t + 0.25e-9):.4g} {v0} {(t + 0.25e-9 + T_EDGE):.4g} {v1}"
                    for t, (v0, v1) in ((T_FIRST + per / 2, ("0", "{vddd}")),
                                        (T_FIRST + 3 * per / 2, ("{vddd}", "0"))))
    rest = (16 - N_SKEW) // 2
    cells_p = " ".join([f"gs{i}" for i in range(N_SKEW)] + ["vdd"] * rest + ["0"] * rest)
    cells_n = " ".join([f"hs{i}" for i in range(N_SKEW)] + ["0"] * rest + ["vdd"] * rest)
    lines = ["model block run: drivers and their cells, glitch charge, delay and skew",
             f".include {env['HEADER']}",
             f".include {env['NETLIST']}",
             "",
             "vdd vdd 0 {vdd}",
             "vddd vddd 0 {vddd}",
             "iref vdd iref 125.5u",
             "xbias iref vbn vbc vdd 0 rolid_bias",
             "",
             "* clock through a kit buffer and the clock buffer; ck wire and the other drivers",
             f"vclk clk0 0 pulse(0 {{vddd}} {T_FIRST - T_EDGE / 2:.4g} {T_EDGE:.4g} {T_EDGE:.4g} "
             f"{per / 2 - T_EDGE:.4g} {per:.4g})",
             "xbclk clk clk0 vddd 0 sg13g2_buf_16",
             "xcb clk ck vdd vddd 0 rolid_clkbuf",
             "cck ck 0 210f",
             f"xdl 0 ck gpl gnl vdd vddd 0 rolid_driver m={42 - N_SKEW}",
             f"cgpl gpl 0 {(42 - N_SKEW) * 60}f",
             f"cgnl gnl 0 {(42 - N_SKEW) * 60}f",
             "",
             "* data 0, 1, 0 through a kit buffer, 0.25 ns after the falling clock",
             f"vd d0 0 pwl(0 0 {data})",
             "xbd d d0 vddd 0 sg13g2_buf_4",
             "",
             "* drivers on their unary cells, the other cells static, half on each side"]
    for i in range(N_SKEW):
        lines.append(f"xds{i} d ck gs{i} hs{i} vdd vddd 0 rolid_driver")
    lines += [f"xu outp outn {cells_p}", f"+ {cells_n} vbn vbc 0 rolid_unary",
              "rlp vdd np 25",
              "vmp np outp 0",
              "cpp outp 0 0.5p",
              "rln vdd nn 25",
              "vmn nn outn 0",
              "cpn outn 0 0.5p",
              ""]

    # latch states for data 0
    drivers = ["xdl"] + [f"xds{i}" for i in range(N_SKEW)]
    gates = [("gpl", "gnl")] + [(f"gs{i}", f"hs{i}") for i in range(N_SKEW)]
    lines.append("* latch states, data 0")
    for (gp, gn) in gates:
        lines.append(f".ic v({gp})=0 v({gn})={{vdd}}")
        lines.append(f".nodeset v({gp})=0 v({gn})={{vdd}}")
    for drv in drivers:
        lines.append(f".nodeset v({drv}.sb)={{vdd}} v({drv}.rb)={{vdd}} v({drv}.ap)={{vdd}} "
                     f"v({drv}.an)=0 v({drv}.t)={{vdd}} v({drv}.l)=0 v({drv}.lb)={{vdd}}")
    lines += [".nodeset v(ck)=0 v(xcb.a)={vdd} v(xcb.b)=0 v(xcb.k)={vdd} v(xcb.ckb0)={vddd}"
              " v(xcb.ckd0)=0",
              ".nodeset v(vbn)=1.1 v(vbc)=1.65 v(iref)=1.65",
              "",
              ".control",
              # A truncation-error tolerance of 15 (ngspice's default is 7) takes a fifth fewer
              # time points. It moves the delays and glitch charges about as much as a reltol
              # of 1e-5 does, and looser settings moved the glitch charges more.
              "option klu trtol=15",
              "set wr_singlescale",
              "save v(clk0) v(ck) i(vmp) i(vmn) "
              + " ".join(f"v(gs{i}) v(hs{i})" for i in range(N_SKEW)),
              f"tran 5p {T_FIRST + 2 * per + SPAN:.4g} 0 {MAX_STEP:.3g}",
              "wrdata transient.txt v(clk0) v(ck) i(vmp) i(vmn) "
              + " ".join(f"v(gs{i}) v(hs{i})" for i in range(N_SKEW)),
              ".endc",
              ".end"]
    return lines


def crossings(t, y, level, rising):
    """Times at which y crosses level in the given direction, linearly interpolated."""
    above = y > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for i in idx:
        if bool(above[i + 1]) == rising:
            times.append(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))
    return np.array(times)


def edge_figures(t, y, t0, rising, span=SPAN):
    """Delay from t0 to the 50 % crossing of a step of y, the charge beyond an ideal step at
    that crossing from t0 to t0 + span, and the step: levels from the 0.5 ns before t0 and
    the last 0.5 ns of the span."""
    before = (t > t0 - 0.6e-9) & (t < t0 - 0.1e-9)
    after = (t > t0 + span - 0.5e-9) & (t <= t0 + span)
    if before.sum() < 3 or after.sum() < 3:
        raise BlockRunError(f"too few points around the edge at {t0:.3e} s")
    level0, level1 = np.mean(y[before]), np.mean(y[after])
    step = level1 - level0
    window = (t >= t0) & (t <= t0 + span)
    tw, yw = t[window], y[window]
    t50 = crossings(tw, yw, level0 + 0.5 * step, rising)
    if len(t50) == 0 or (step > 0) != rising:
        raise BlockRunError(f"edge at {t0:.3e} s: no {'rising' if rising else 'falling'} step")
    t50 = t50[0]
    # The ideal step is integrated exactly. A trapezoid across the interval that holds t50
    # would count up to half that interval times the step, several fC at the time steps the
    # transient takes there.
    ideal = level0 * (t50 - tw[0]) + level1 * (tw[-1] - t50)
    return t50 - t0, float(np.trapezoid(yw, tw) - ideal), step


def transient_run(env):
    """Delay and glitch charge of a unary cell, both directions, and the skew sigma."""
    run_ngspice(transient_deck(env), "transient", env["DIR"], 600)
    columns = 5 + 2 * N_SKEW
    data = read_table(os.path.join(env["DIR"], "transient.txt"), columns)
    t, clk0, ck, i_p, i_n = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    if t[-1] < T_FIRST + 2 * T_CLOCK + SPAN - 1e-12:
        raise BlockRunError(f"transient stops at {t[-1]:.3e} s")
    i_d = i_p - i_n
    vddd = env["VDDD"]
    vdd = env["VDD"]
    edges = crossings(t, clk0, 0.5 * vddd, True)
    ck_edges = crossings(t, ck, 0.5 * vdd, True)
    if len(edges) < 3 or len(ck_edges) < 3:
        raise BlockRunError(f"clock edges missing: {len(edges)} clk, {len(ck_edges)} ck")

    # edge 1 moves the driven cells to outp, edge 2 back
    results = {}
    for n, kind in ((1, "rise"), (2, "fall")):
        delay, charge, step = edge_figures(t, i_d, edges[n], kind == "rise")
        if not abs(step / (2 * N_SKEW * UNIT_CELL) - (1 if kind == "rise" else -1)) < 0.2:
            raise BlockRunError(f"edge {n}: the cells did not switch ({step:.3e} A)")
        results[kind] = (delay, charge / N_SKEW)

    # driver-to-driver skew: gate crossing after each ck edge, spread over the drivers
    spread = []
    for n in (1, 2):
        lo, hi = ck_edges[n], ck_edges[n] + 1.5e-9
        window = (t > lo) & (t < hi)
        times = []
        for i in range(N_SKEW):
            gp, gn = data[window, 5 + 2 * i], data[window, 6 + 2 * i]
            cross = crossings(t[window], gp - gn, 0.0, n == 1)
            if len(cross) != 1:
                raise BlockRunError(f"skew driver {i}, edge {n}: {len(cross)} gate crossings")
            times.append(cross[0])
        spread.append(np.asarray(times) - np.mean(times))
    skew_sigma = float(np.std(np.concatenate(spread), ddof=1))

    rise, fall = results["rise"], results["fall"]
    return {"delay_rise": float(rise[0]), "delay_fall": float(fall[0]),
            "glitch_rise": float(rise[1]), "glitch_fall": float(fall[1]),
            "skew_sigma": skew_sigma}


def write_params(path, params):
    with open(path, "w") as f:
        json.dump(params, f, indent=1, sort_keys=True)
