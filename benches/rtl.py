import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "rtl_tb.sv"
RTL = ROOT / "rtl" / "rolid_decoder.sv"
VECTORS = ROOT / "tests" / "cases" / "vec_rtl.csv"
RESULT = re.compile(r"(rows|checks|failures|reset_unknowns) = (\d+)")
NAMES = ("rows", "checks", "failures", "reset_unknowns")


class LogError(Exception):
    pass


def expected_counts(text):
    """Rows of a vector file and the checks that the bench takes on them: two a row but the
    first, and one more right after each assertion of reset."""
    lines = text.splitlines()
    if len(lines) < 3 or not lines[0].startswith("# ") or lines[1] != "rst_n,dem_en,code,n,sel_a,sel_b":
        raise LogError("vector file: no generated line and column names")
    resets = [line.split(",", 1)[0] for line in lines[2:]]
    assertions = sum(1 for i, r in enumerate(resets) if r == "0" and (i == 0 or resets[i - 1] != "0"))
    return len(resets), 2 * len(resets) - 1 + assertions


def parse_log(text, rows, checks):
    """failures and reset_unknowns of a bench log that read every row and took every check."""
    found = {}
    for line in text.splitlines():
        match = RESULT.fullmatch(line.strip())
        if not match:
            continue
        if match.group(1) in found:
            raise LogError(f"bench log: {match.group(1)} given twice")
        found[match.group(1)] = int(match.group(2))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise LogError("bench log: no " + ", ".join(missing))
    if found["rows"] != rows or found["checks"] != checks:
        raise LogError(f"bench log: {found['rows']} rows and {found['checks']} checks, "
                       f"expected {rows} and {checks}")
    return found["failures"], found["reset_unknowns"]


def run(command, log, timeout):
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise LogError(f"{command[0]} exited with {result.returncode} (log in {log})")
    return result.stdout


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("error: no output folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / "rtl_tb.vvp"
    try:
        rows, checks = expected_counts(VECTORS.read_text())
        run(["iverilog", "-g2012", "-o", str(vvp), str(BENCH), str(RTL)], out / "iverilog.log", 120)
        log = run(["vvp", "-n", str(vvp), f"+vectors={VECTORS}"], out / "vvp.log", 300)
        failures, unknowns = parse_log(log, rows, checks)
    except (OSError, LogError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"rtl: {rows} rows, {checks} checks")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
