import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEAD = ".subckt probe a b g vss\n"
FINGER = "X{n} {d} g {s} vss sg13_hv_nmos ad=1p pd=2u as={a}p ps=4u w=5u l=4u pre_layout=0\n"


def devices(lines):
    return [line.split() for line in lines if line[:1] in "Xx" and "sg13_hv_nmos" in line]


def test_fingers_on_the_same_nets_join_with_their_areas_summed():
    lines = [HEAD] + [FINGER.format(n=k, d="a", s="vss", a=k + 1) for k in range(3)] + [".ends probe\n"]
    (device,) = devices(merge_fingers.merge(lines))
    params = dict(word.split("=") for word in device[6:])
    assert device[1:5] == ["a", "g", "vss", "vss"]
    assert params["w"] == "15u" and params["ng"] == "3"
    assert float(params["as"]) == pytest.approx(6e-12)


def test_swapped_drain_and_source_join_the_same_device():
    lines = [HEAD, FINGER.format(n=0, d="a", s="vss", a=1), FINGER.format(n=1, d="vss", s="a", a=1),
             ".ends probe\n"]
    (device,) = devices(merge_fingers.merge(lines))
    assert dict(word.split("=") for word in device[6:])["ng"] == "2"


def test_other_nets_stay_apart_and_shorted_dummies_take_m():
    lines = [HEAD, FINGER.format(n=0, d="a", s="vss", a=1), FINGER.format(n=1, d="b", s="vss", a=1),
             FINGER.format(n=2, d="vss", s="vss", a=1), FINGER.format(n=3, d="vss", s="vss", a=1),
             ".ends probe\n"]
    merged = devices(merge_fingers.merge(lines))
    assert sorted(d[1] for d in merged) == ["a", "b", "vss"]
    dummy = next(d for d in merged if d[1] == "vss")
    assert "m=2" in dummy and "ng=1" in dummy


def test_resistors_capacitors_and_wiring_pass_through_before_ends():
    passive = ["X7 vbc iref vss rppd l=7.5u w=1u b=0\n", "X8 vbn vss cap_cmim l=28u w=28u\n",
               "Cw0 a b 1e-16\n"]
    out = merge_fingers.merge([HEAD] + passive + [FINGER.format(n=0, d="a", s="vss", a=1), ".ends probe\n"])
    assert all(line in out for line in passive)
    assert out[-1].startswith(".ends") and out[-2].startswith("Xjoined0 a g vss")


def test_a_device_that_is_not_one_finger_is_refused():
    line = "X0 a g vss vss sg13_hv_nmos ad=1p pd=2u as=1p ps=4u w=10u l=4u ng=2 pre_layout=0\n"
    with pytest.raises(SystemExit):
        merge_fingers.merge([HEAD, line, ".ends probe\n"])


def test_a_joined_device_takes_the_schematic_name_of_its_nets_and_size(tmp_path):
    schematic = tmp_path / "probe.sp"
    schematic.write_text(HEAD + "xsrc a g vss vss sg13_hv_nmos w=10u l=4u ng=2\n"
                         "xother b g vss vss sg13_hv_nmos w=10u l=4u ng=2\n"
                         "xwide a g vss vss sg13_hv_nmos w=20u l=4u ng=4\n.ends probe\n")
    names = merge_fingers.schematic_names(schematic)
    lines = [HEAD, FINGER.format(n=0, d="vss", s="a", a=1), FINGER.format(n=1, d="a", s="vss", a=1),
             FINGER.format(n=2, d="c", s="vss", a=1), ".ends probe\n"]
    merged = {d[1]: d[0] for d in devices(merge_fingers.merge(lines, names))}
    assert merged == {"a": "xsrc", "c": "Xjoined1"}
