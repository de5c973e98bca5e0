import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("rail_static", ROOT / "benches" / "rail_static.py")
rail_static = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rail_static)

DEVICE = "sg13_hv_nmos w=80u l=4u ng=16 pre_layout=0"


def cells(names):
    """A cells file: the unary subcircuit with a source device per cell, and one outside it."""
    lines = [".subckt rolid_bias vbn vss", f"xsr xr vbn vss vss {DEVICE}", ".ends",
             ".subckt rolid_unary outp outn vbn vbc vss",
             f"xc0 t0 vbc x0 vss {DEVICE}",
             f"xdum vss vbn vss vss {DEVICE}"]
    lines += [f"{name}{i} x{i} vbn vss vss {DEVICE}" for i, name in names]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("prefix", ["xs", "Xs"])
def test_each_cell_source_lifted_by_its_rise(prefix):
    rises = [1e-5 * (i + 1) for i in range(16)]
    out = rail_static.lift(cells([(i, prefix) for i in range(16)]), rises)
    lines = out.splitlines()
    assert f"{prefix}3 x3 vbn lift3 lift3 {DEVICE}" in lines
    assert "vlift3 lift3 vss 4.000000e-05" in lines
    assert sum(line.startswith("vlift") for line in lines) == 16
    # the sources go in before the unary subcircuit's end, nothing else moves
    assert lines.index("vlift15 lift15 vss 1.600000e-04") < len(lines) - 1
    assert f"xsr xr vbn vss vss {DEVICE}" in lines
    assert f"xdum vss vbn vss vss {DEVICE}" in lines
    assert f"xc0 t0 vbc x0 vss {DEVICE}" in lines


def test_a_missing_cell_fails():
    with pytest.raises(SystemExit, match="not 0..15"):
        rail_static.lift(cells([(i, "xs") for i in range(15)]), [0.0] * 16)


def test_figures_and_a_missing_one():
    assert rail_static.figures("ifs_ma = 4.00115\ninl_lsb = 0.0002\n") == {
        "ifs_ma": 4.00115, "inl_lsb": 0.0002}
    with pytest.raises(SystemExit):
        rail_static.figures("ifs_ma = 4.00115\n")
