import importlib.util
from pathlib import Path

import pytest

from model import tridemrz as tdz

ROOT = Path(__file__).resolve().parents[1]


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rtl = load("benches/rtl.py", "rtl_bench")
figures = load("flow/figures.py", "flow_figures")

GOOD_LOG = """mismatch row 9 cycle: sel_a 0fc03f (golden 0fc03e) sel_b 04fffc (golden 04fffc)
rows = 306
checks = 613
failures = 1
reset_unknowns = 4
benches/rtl_tb.sv:102: $finish called at 1224000 (1ps)
"""


# RTL bench log

def test_known_log_gives_its_counts():
    assert rtl.parse_log(GOOD_LOG, 306, 613) == (1, 4)


@pytest.mark.parametrize("drop", ["rows", "checks", "failures", "reset_unknowns"])
def test_missing_line_fails(drop):
    log = "\n".join(line for line in GOOD_LOG.splitlines() if not line.startswith(drop))
    with pytest.raises(rtl.LogError):
        rtl.parse_log(log, 306, 613)


@pytest.mark.parametrize("log", ["", "failures = x\nreset_unknowns = 0\n",
                                 GOOD_LOG.replace("failures = 1", "failures = -1"),
                                 GOOD_LOG + "failures = 0\n"])
def test_garbled_log_fails(log):
    with pytest.raises(rtl.LogError):
        rtl.parse_log(log, 306, 613)


def test_short_run_fails():
    with pytest.raises(rtl.LogError):
        rtl.parse_log(GOOD_LOG.replace("rows = 306", "rows = 200"), 306, 613)
    with pytest.raises(rtl.LogError):
        rtl.parse_log(GOOD_LOG, 306, 614)


def test_expected_counts_of_committed_set():
    assert rtl.expected_counts(rtl.VECTORS.read_text()) == (306, 613)


def test_expected_counts_need_header():
    with pytest.raises(rtl.LogError):
        rtl.expected_counts("0,1,2,3,4,5\n1,1,2,3,4,5\n")


# RTL golden set

def rtl_rows():
    lines = rtl.VECTORS.read_text().splitlines()
    assert lines[0] == "# " + tdz.GEN_LINE
    assert lines[1] == "rst_n,dem_en,code,n,sel_a,sel_b"
    return [tuple(int(v) for v in line.split(",")) for line in lines[2:]]


def test_rtl_set_matches_writer():
    assert rtl_rows() == [tuple(row) for row in tdz.rtl_rows()]


def test_rtl_set_covers_its_cases():
    rows = rtl_rows()
    running = [row for row in rows if row[0] == 1]
    assert 250 <= len(rows) <= 400
    assert {0, 255} <= {row[2] for row in running}
    assert {row[1] for row in running} == {0, 1}
    starts = [i for i in range(1, len(rows)) if rows[i][0] == 0 and rows[i - 1][0] == 1]
    assert len(starts) == 1 and 100 < starts[0] < len(rows) - 100
    assert rows[0][0] == 0


def test_reset_rows_idle_and_numbering_restarts():
    rows = rtl_rows()
    for i, (rst_n, dem_en, code, n, sel_a, sel_b) in enumerate(rows):
        if rst_n == 0:
            assert (n, sel_a, sel_b) == (-1, tdz.IDLE, tdz.IDLE)
            assert tdz.units_p(tdz.IDLE) == 136
        elif rows[i - 1][0] == 0:
            assert n == 0
        else:
            assert n == rows[i - 1][3] + 1


def test_rtl_set_with_dem_on_is_the_schedule():
    rows = rtl_rows()
    first = [row for row in rows[3:153]]
    assert all(row[0] == 1 for row in first)
    on = [i for i, row in enumerate(first) if row[1] == 1]
    golden = tdz.schedule([row[2] for row in first])
    for i in on:
        assert (first[i][4], first[i][5]) == (golden[i].sel_a, golden[i].sel_b)
    off = [i for i, row in enumerate(first) if row[1] == 0]
    for i in off:
        cycle = tdz.make_cycle(i, first[i][2], "A" if i % 2 == 0 else "B", 0, 0, 0, 0)
        assert (first[i][4], first[i][5]) == (cycle.sel_a, cycle.sel_b)


# flow logs

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0002] Found 0 net violations.
"""

STA_LOG = """Startpoint: code[3] (input port clocked by clk)
rolid_slack setup slow 0.1234
rolid_slack hold slow 0.5000
rolid_slack setup fast 1.2000
rolid_slack hold fast 0.0712
"""


def sel_log(a, b):
    """Timing log lines of the sel arrivals, sel_a[bit] at a[bit] and sel_b[bit] at b[bit] (ns)."""
    lines = [f"rolid_sel_arrival slow sel_a[{bit}] {value:.4f}" for bit, value in enumerate(a)]
    lines += [f"rolid_sel_arrival slow sel_b[{bit}] {value:.4f}" for bit, value in enumerate(b)]
    return "\n".join(lines) + "\n"


# sel_a 12.5 ps later than sel_b on the mean, each port at its own time
LATE = [0.9 + 0.001 * bit for bit in range(21)]
EARLY = [0.9 + 0.002 * bit - 0.0225 for bit in range(21)]
SEL_LOG = sel_log(LATE, EARLY)


def test_route_log_counts():
    assert figures.route_violations(ROUTE_LOG) == (0, 0)
    assert figures.route_violations(ROUTE_LOG.replace("= 0.", "= 3.")) == (3, 0)


@pytest.mark.parametrize("drop", ["DRT-0199", "DRT-0198", "ANT-0002"])
def test_route_log_missing_line_fails(drop):
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if drop not in line)
    with pytest.raises(figures.LogError):
        figures.route_violations(log)


def test_slacks():
    found = figures.slacks(STA_LOG)
    assert found[("setup", "slow")] == pytest.approx(0.1234)
    assert min(found.values()) == pytest.approx(0.0712)


@pytest.mark.parametrize("log", [
    "",
    STA_LOG.replace("rolid_slack hold fast 0.0712\n", ""),
    STA_LOG.replace("0.0712", "nan"),
    STA_LOG.replace("0.0712", "INF"),
    STA_LOG.replace("0.0712", "--"),
    STA_LOG + "rolid_slack setup slow 0.2\n",
    STA_LOG + "rolid_slack setup typ 0.2\n",
])
def test_slacks_garbled_fail(log):
    with pytest.raises(figures.LogError):
        figures.slacks(log)


def test_flow_main_fails_on_missing_logs(tmp_path, capsys):
    sta = tmp_path / "sta.log"
    sta.write_text(STA_LOG + SEL_LOG)
    assert figures.main(["--route", str(tmp_path / "none.log"), "--sta", str(sta)]) == 1
    route = tmp_path / "route.log"
    route.write_text(ROUTE_LOG)
    assert figures.main(["--route", str(route), "--sta", str(sta)]) == 0
    out = capsys.readouterr().out
    assert "slack_ns = 0.0712" in out and "violations = 0" in out
    assert "sel_a_mean_ns = 0.9100" in out and "sel_b_mean_ns = 0.8975" in out
    assert "sel_ab_mean_ps = 12.50" in out


def test_flow_main_fails_without_sel(tmp_path):
    sta = tmp_path / "sta.log"
    sta.write_text(STA_LOG)
    route = tmp_path / "route.log"
    route.write_text(ROUTE_LOG)
    assert figures.main(["--route", str(route), "--sta", str(sta)]) == 1


def test_sel_arrivals_known_means():
    found = figures.sel_arrivals(STA_LOG + SEL_LOG)
    assert len(found) == 42
    assert found["sel_a[20]"] == pytest.approx(0.92)
    assert found["sel_b[20]"] == pytest.approx(0.9175)
    mean_a, mean_b = figures.sel_means(found)
    assert mean_a == pytest.approx(0.91)
    assert mean_b == pytest.approx(0.8975)


def test_sel_mean_difference_sign():
    late_a = figures.sel_means(figures.sel_arrivals(sel_log(LATE, EARLY)))
    late_b = figures.sel_means(figures.sel_arrivals(sel_log(EARLY, LATE)))
    assert (late_a[0] - late_a[1]) * 1e3 == pytest.approx(12.5)
    assert (late_b[0] - late_b[1]) * 1e3 == pytest.approx(-12.5)


def test_sel_arrivals_in_any_order():
    lines = SEL_LOG.splitlines()
    found = figures.sel_arrivals("\n".join(reversed(lines)))
    assert found == figures.sel_arrivals(SEL_LOG)


def drop_line(log, start):
    return "".join(line for line in log.splitlines(keepends=True) if not line.startswith(start))


@pytest.mark.parametrize("log", [
    "",
    STA_LOG,
    drop_line(SEL_LOG, "rolid_sel_arrival slow sel_a[7] "),
    drop_line(SEL_LOG, "rolid_sel_arrival slow sel_b[0] "),
    SEL_LOG + "rolid_sel_arrival slow sel_b[3] 0.9000\n",
    SEL_LOG + "rolid_sel_arrival slow sel_a[21] 0.9000\n",
    SEL_LOG + "rolid_sel_arrival fast sel_a[3] 0.5000\n",
    SEL_LOG + "rolid_sel_arrival slow sel_a[3]\n",
    SEL_LOG + "rolid_sel_arival slow sel_a[3] 0.9000\n",
    SEL_LOG.replace("sel_a[7] 0.9070", "sel_a[7] --"),
    SEL_LOG.replace("sel_a[7] 0.9070", "sel_a[7] nan"),
    SEL_LOG.replace("sel_b[7] 0.8915", "sel_b[7] INF"),
    SEL_LOG.replace("sel_b[7] 0.8915", "sel_b[7] 0.88 ns"),
])
def test_sel_arrivals_garbled_fail(log):
    with pytest.raises(figures.LogError):
        figures.sel_arrivals(log)
