import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import ngwave  # noqa: E402
from cosim_sets import PREAMBLE, SINE_PARTS, TONE_PREAMBLE  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
LIBERTY = os.path.join(KIT, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
CELLS = os.path.join(KIT, "spice", "sg13g2_stdcell.spice")
NBITS = 21
T_NS = 4
# decoder run: reset, one clock, then the 8 measured clocks
DECODER_CYCLES = 9
TONE_N = 128


def run(cmd, log, cwd):
    with open(os.path.join(cwd, log), "w") as f:
        return subprocess.Popen(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT)


def check(proc, what):
    if proc.wait() != 0:
        ngwave.fail(f"{what} exited with {proc.returncode}")


def check_log(d, log):
    """ngspice and the Icarus shim report some failures on an 'Error' line and still exit 0."""
    with open(os.path.join(d, log)) as f:
        errors = [ln.strip() for ln in f if ln.lstrip().lower().startswith("error")]
    if errors:
        ngwave.fail(f"{log}: {errors[0]}")


def synthesise(root, d):
    script = "\n".join([
        f"read_slang {root}/rtl/rolid_decoder.sv",
        "synth -top rolid_decoder -flatten",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "opt_clean -purge",
        "setundef -zero",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        f"stat -liberty {LIBERTY}",
        "write_json decoder.json"]) + "\n"
    with open(os.path.join(d, "decoder.ys"), "w") as f:
        f.write(script)
    check(run(["yosys", "-q", "-l", "yosys.log", "decoder.ys"], "yosys.out", d), "yosys")
    check(run([sys.executable, f"{root}/benches/decoder_netlist.py", "decoder.json", CELLS,
               "rolid_decoder", "decoder.spice"], "decoder_netlist.log", d), "decoder_netlist.py")


def input_capacitance(cell, pin):
    """A kit cell's input pin capacitance in farads, from the typical Liberty (pF)."""
    with open(LIBERTY) as f:
        text = f.read()
    start = text.find(f"cell ({cell})")
    if start < 0:
        ngwave.fail(f"{LIBERTY} has no cell {cell}")
    found = re.search(r"pin\s*\(\s*" + pin + r"\s*\)\s*\{[^}]*?capacitance\s*:\s*([0-9.eE+-]+)",
                      text[start:])
    if not found:
        ngwave.fail(f"{LIBERTY}: no capacitance of {cell} pin {pin}")
    return float(found.group(1)) * 1e-12


def read_codes(path):
    with open(path) as f:
        return [int(ln, 16) for ln in (x.strip() for x in f) if ln and not ln.startswith("//")]


def pwl(name, node, levels, t_change_ps):
    """Bit levels by clock cycle, each changed t_change_ps after its cycle's rising edge."""
    points = [f"0 {levels[0]}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = (k - 1) * T_NS * 1000 + 2000 + t_change_ps
            points += [f"{t - 25}p {levels[k - 1]}", f"{t + 25}p {levels[k]}"]
    return f"{name} {node} 0 PWL(" + " ".join(points) + ")"


def decoder_deck(root, d, header):
    codes = read_codes(f"{root}/tests/cases/cosim_sine.mem")[:DECODER_CYCLES + 1]
    stop = 2 + T_NS * DECODER_CYCLES
    lines = ["* rolid decoder power",
             f".include {header}",
             f".include {CELLS}",
             ".include decoder.spice",
             "",
             "* the decoder's supply, and one for its input and load cells",
             "Vdecoder vddd 0 {vddd}",
             "Vstimulus vstimulus 0 {vddd}",
             "",
             "* The clock driver stands in for the decoder's clock tree, so it is on the",
             "* decoder's supply.",
             "Vclk clock_root 0 PULSE(0 {vddd} 1.975n 50p 50p 1.95n 4n)",
             "xclock clk clock_root vddd 0 sg13g2_buf_16",
             "Vreset reset_root 0 PWL(0 {vddd} 0.2n {vddd} 0.25n 0 1n 0 1.05n {vddd})",
             "xreset rst_n reset_root vstimulus 0 sg13g2_buf_1",
             "",
             "* codes, changed after each rising clk"]
    for bit in range(8):
        levels = ["{vddd}" if (c >> bit) & 1 else "0" for c in codes]
        lines.append(pwl(f"Vcode{bit}", f"code_root{bit}", levels, 500))
        lines.append(f"xcode{bit} code{bit} code_root{bit} vstimulus 0 sg13g2_buf_1")
    sel = [f"sel_{sub}{i}" for sub in ("a", "b") for i in range(NBITS)]
    lines += ["",
              "xdecoder clk rst_n vstimulus " + " ".join(f"code{b}" for b in range(8))]
    lines += ["+ " + " ".join(sel[i:i + NBITS]) for i in range(0, len(sel), NBITS)]
    load = input_capacitance("sg13g2_buf_4", "A")
    lines += ["+ vddd 0 rolid_decoder", "",
              "* loads: the input of the sg13g2_buf_4 that each output drives in rolid_top's benches"]
    lines += [f"Cload_{s} {s} 0 {load:.4e}" for s in sel]
    saves = " ".join(f"v({s})" for s in sel)
    lines += ["",
              ".control",
              "option klu",
              "option reltol=1e-3",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save v(clk) i(vdecoder) {saves}",
              f"tran 10p {stop}n 0 50p",
              "wrdata decoder.txt v(clk) i(vdecoder)",
              f"wrdata decoder_selection.txt {saves}",
              "rusage all",
              ".endc",
              ".end"]
    with open(os.path.join(d, "decoder.sp"), "w") as f:
        f.write("\n".join(lines) + "\n")


def top_decks(root, d, header, netlist):
    """One deck a part of the tone, each in its own folder with its own decoder."""
    with open(f"{root}/benches/power.sp") as f:
        body = f.read().replace("$ROOT", root).splitlines()
    stop = 2 + T_NS * (TONE_N // SINE_PARTS + PREAMBLE) + 1
    folders = []
    for part in range(SINE_PARTS):
        folder = os.path.join(d, f"part{part}")
        os.makedirs(folder, exist_ok=True)
        lines = [body[0], f".include {header}", f".include {netlist}"] + body[1:]
        text = "\n".join(lines).replace("@PART@", str(part)).replace("@STOP@", str(stop))
        first = TONE_PREAMBLE - PREAMBLE + part * (TONE_N // SINE_PARTS)
        text = text.replace("@SKIP@", str(first))
        with open(os.path.join(folder, "power.sp"), "w") as f:
            f.write(text + "\n")
        folders.append(folder)
    return folders


def main():
    root = os.getcwd()
    d = ngwave.run_dir()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.isfile(path):
            ngwave.fail(f"{name} does not name a file")
    for path in (LIBERTY, CELLS):
        if not os.path.isfile(path):
            ngwave.fail(f"{path} is missing")

    synthesise(root, d)
    decoder_deck(root, d, header)
    folders = top_decks(root, d, header, netlist)

    # every transistor run side by side, one thread each
    start = time.monotonic()
    runs = {"decoder's transistor run": (run(["ngspice", "-b", "decoder.sp"], "decoder.log", d),
                                         d, "decoder.log")}
    for part, folder in enumerate(folders):
        runs[f"tone part {part + 1} of {len(folders)}"] = (
            run(["ngspice", "-b", "power.sp"], "power.log", folder), folder, "power.log")
    print(f"power: {len(runs)} ngspice runs started", flush=True)
    while runs:
        for what, (proc, folder, log) in list(runs.items()):
            if proc.poll() is None:
                continue
            try:
                check(proc, f"ngspice ({what})")
                check_log(folder, log)
            except SystemExit:
                for other, _, _ in runs.values():
                    other.kill()
                raise
            print(f"power: {what} done after {time.monotonic() - start:.0f} s", flush=True)
            del runs[what]
        time.sleep(1)

    measure = subprocess.run([sys.executable, f"{root}/benches/power.py"], cwd=root)
    sys.exit(measure.returncode)


main()
