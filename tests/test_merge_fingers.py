import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

EXTRACTED = """* probe, extracted by Magic
.subckt probe d g vss
X0 d g vss vss sg13_hv_nmos w=5u l=4u ad=1p as=2p pd=1u ps=2u
X1 vss g d vss sg13_hv_nmos w=5u l=4u ad=2p as=1p pd=2u ps=1u
X2 vss g vss vss sg13_hv_nmos w=5u l=4u ad=1p as=1p pd=1u ps=1u
X3 vss g vss vss sg13_hv_nmos w=5u l=4u ad=1p as=1p pd=1u ps=1u
X4 d vss vss vss sg13_hv_nmos w=5u l=4u ad=1p as=1p pd=1u ps=1u
C0 d vss 1f
.ends probe
"""

SCHEMATIC = """.subckt probe d g vss
xs d g vss vss sg13_hv_nmos w=10u l=4u ng=2
xdum vss g vss vss sg13_hv_nmos w=5u l=4u ng=1 m=2
.ends probe
"""


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if merge_fingers.is_mos(line)}


def test_fingers_join_with_drain_and_source_in_either_order():
    out = devices(merge_fingers.merge(EXTRACTED.splitlines(keepends=True)))
    joined = [d for d in out.values() if d[1:4] == ["d", "g", "vss"]]
    assert len(joined) == 1
    assert "w=10u" in joined[0] and "ng=2" in joined[0] and "ad=2e-12" in joined[0]
    dummy = [d for d in out.values() if d[1:4] == ["vss", "g", "vss"]]
    assert len(dummy) == 1 and "m=2" in dummy[0] and "w=5u" in dummy[0]
    assert set(out) == {"Xjoined0", "Xjoined1", "Xjoined2"}


def test_schematic_names_the_joined_devices_and_leaves_the_rest():
    names = merge_fingers.schematic_names(SCHEMATIC.splitlines(keepends=True))
    out = devices(merge_fingers.merge(EXTRACTED.splitlines(keepends=True), names))
    assert out["xs"][1:4] == ["d", "g", "vss"]
    assert out["xdum"][1:4] == ["vss", "g", "vss"]
    # the device on d vss vss is in no schematic: it keeps its index
    assert out["Xjoined2"][1:4] == ["d", "vss", "vss"]
    assert len(out) == 3


def test_a_name_two_schematic_devices_share_names_none():
    twice = SCHEMATIC.replace(".ends", "xt d g vss vss sg13_hv_nmos w=5u l=4u ng=1\n.ends")
    names = merge_fingers.schematic_names(twice.splitlines(keepends=True))
    out = devices(merge_fingers.merge(EXTRACTED.splitlines(keepends=True), names))
    assert "xs" not in out and "xt" not in out and "Xjoined0" in out


def test_a_device_of_more_than_one_finger_is_refused():
    with pytest.raises(SystemExit):
        merge_fingers.merge(["X0 d g vss vss sg13_hv_nmos w=5u l=4u ng=2 ad=1p as=1p pd=1u ps=1u\n"])


def test_resistors_capacitors_and_wiring_pass_through_before_ends():
    passive = ["X7 vbc g vss rppd l=7.5u w=1u b=0\n", "X8 d vss cap_cmim l=28u w=28u\n", "Cw0 d g 1e-16\n"]
    lines = EXTRACTED.splitlines(keepends=True)
    out = merge_fingers.merge(lines[:2] + passive + lines[2:])
    assert all(line in out for line in passive)
    assert out[-1].startswith(".ends")


def test_a_floating_body_net_goes_to_vss_with_its_capacitors():
    lines = [".subckt probe a b vss\n", "X1 a b vss rhigh l=4u w=0.5u b=0\n",
             "Cw0 a net_1_2 2e-17\n", "Cw1 net_1_2 vss 3e-17\n", "Cw2 a b 1e-16\n",
             "Rfloat0 net_1_2 0 1e15\n", ".ends probe\n"]
    out = merge_fingers.ground_floating(lines)
    assert "Cw0 a vss 2e-17\n" in out and "Cw2 a b 1e-16\n" in out
    assert not any("net_1_2" in line or line.startswith(("Rfloat", "Cw1")) for line in out)


def test_a_net_that_a_device_touches_is_left_alone():
    lines = [".subckt probe a vss\n", "X0 a g vss vss sg13_hv_nmos w=5u l=4u\n",
             "Cw0 g a 1e-17\n", "Rfloat0 g 0 1e15\n", ".ends probe\n"]
    assert merge_fingers.ground_floating(lines) == lines
