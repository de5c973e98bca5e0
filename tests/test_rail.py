import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rail = load("benches/rail.py", "rail_bench")

I_U = 4.0e-3 / 255
# a probe finger 1 um wide carries a fifth of I_u (I_u per 5 um of drawn gate width)
I_1 = I_U / 5
RHO1, RHO2, CUT, CONTACT = 0.110, 0.088, 9.0, 17.0

TECH = """tech
  format 35
end

extract
 style ngspice variants (),(lvs),(hrhc)
 cscale 1

variants (),(lvs)
 resist (allm1)/metal1           110
 resist (allm2)/metal2            88
 contact alldiffcont   17000
 contact via1           9000

variants (hrhc)
 resist (allm1)/metal1           135
 resist (allm2)/metal2           103
 contact alldiffcont   22000
 contact via1          20000

variants *
 resist blocktypes     None
end
"""

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
         "metal2": (10, 0), "metal1_pin": (8, 2), "metal1_text": (8, 25),
         "metal2_pin": (10, 2), "metal2_text": (10, 25)}


class Case:
    """A small drawn block written at test time: devices, vss metal and labels."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("probe")
        self.devices = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(db.DBox(x1, y1, x2, y2))

    def device(self, x, drain, y=0.0, height=1.0, gate="vbn"):
        """Unit of one finger, gate x + 0.4 .. 0.7: its source diffusion has a contact cut at
        x + 0.25 in each half micron of its height, its drain one cut at x + 0.85 under its
        own Metal1 pad. Its netlist width is its drawn height."""
        self.box("activ", x, y, x + 1.1, y + height)
        self.box("poly", x + 0.4, y - 0.2, x + 0.7, y + height + 0.2)
        count = int(round(height / 0.5))
        for k in range(count):
            cy = y + (k + 0.5) * height / count
            self.box("cont", x + 0.17, cy - 0.08, x + 0.33, cy + 0.08)
        self.box("cont", x + 0.77, y + 0.17, x + 0.93, y + 0.33)
        self.box("metal1", x + 0.72, y + 0.1, x + 0.98, y + 0.4)
        self.devices.append((drain, height, gate))

    def pin(self, metal, x1, y1, x2, y2, name="vss"):
        self.box(metal + "_pin", x1, y1, x2, y2)
        text = db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        self.top.shapes(self.layout.layer(*LAYER[metal + "_text"])).insert(text)

    def write(self, folder, widths=None):
        gds = folder / "probe.gds"
        self.layout.write(str(gds))
        lines = [".subckt probe vss " + " ".join(sorted({d for d, _, _ in self.devices}))]
        for k, (drain, height, gate) in enumerate(self.devices):
            w = widths[k] if widths else height
            lines.append(f"xs{k} {drain} {gate} vss vss sg13_hv_nmos w={w:g}u l=4u ng=1")
        lines.append(".ends probe")
        netlist = folder / "probe.sp"
        netlist.write_text("\n".join(lines) + "\n")
        tech = folder / "probe.tech"
        if not tech.exists():
            tech.write_text(TECH)
        return str(gds), str(netlist), str(tech)


def strip(length, width, y=0.0):
    """One device as tall as a Metal1 strip of that width, its source cuts `length` um along
    the strip from its pin's edge: two cuts a micron of width."""
    case = Case()
    case.device(0.0, "d0", y, height=width)
    case.box("metal1", -length - 1.0, y, 0.35, y + width)
    case.pin("metal1", -length - 1.0, y, -length + 0.25, y + width)
    return case


def run(folder, case, **options):
    gds, netlist, tech = case.write(folder, options.pop("widths", None))
    return rail.rail(gds, "probe", netlist, tech, **options)


# known answers

def test_strip_gives_sheet_and_contact_resistance(tmp_path):
    result = run(tmp_path, strip(100.0, 1.0))
    expected = I_1 * (CONTACT / 2 + RHO1 * 100.0 / 1.0)
    assert result["worst_rise"] == pytest.approx(expected, rel=2e-3)
    assert result["spread"] == 0.0
    assert result["current"] == pytest.approx(I_1)
    assert result["cells"] == 1 and result["units"] == 1 and result["fingers"] == 1


def test_strip_off_the_grid_gives_the_same_answer(tmp_path):
    result = run(tmp_path, strip(100.0, 1.0, y=0.03))
    assert result["worst_rise"] == pytest.approx(I_1 * (CONTACT / 2 + RHO1 * 100.0), rel=2e-3)


def test_twice_the_width_carries_twice_the_current_through_half_the_metal(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    narrow = run(tmp_path / "a", strip(100.0, 1.0))
    wide = run(tmp_path / "b", strip(100.0, 2.0))
    assert narrow["current"] == pytest.approx(I_1)
    assert wide["current"] == pytest.approx(2 * I_1)
    assert narrow["worst_rise"] - I_1 * CONTACT / 2 == pytest.approx(I_1 * RHO1 * 100.0, rel=2e-3)
    assert wide["worst_rise"] - 2 * I_1 * CONTACT / 4 == pytest.approx(2 * I_1 * RHO1 * 50.0,
                                                                       rel=2e-3)


def test_fingers_across_the_other_axis_take_their_width_along_x(tmp_path):
    case = Case()
    # one finger turned: gate 1 um wide along x, source below it, drain above
    case.box("activ", 0.0, 0.0, 1.0, 1.1)
    case.box("poly", -0.2, 0.4, 1.2, 0.7)
    case.box("cont", 0.17, 0.17, 0.33, 0.33)
    case.box("cont", 0.67, 0.17, 0.83, 0.33)
    case.box("cont", 0.42, 0.77, 0.58, 0.93)
    case.box("metal1", 0.3, 0.72, 0.7, 0.98)
    case.box("metal1", 0.0, -100.0, 1.0, 0.35)
    case.pin("metal1", 0.0, -100.0, 1.0, -99.0)
    case.devices.append(("d0", 1.0, "vbn"))
    result = run(tmp_path, case)
    assert result["current"] == pytest.approx(I_1)
    assert result["worst_rise"] == pytest.approx(I_1 * (CONTACT / 2 + RHO1 * 99.25), rel=2e-3)


def test_via_cut_and_second_metal_add_in_series(tmp_path):
    case = Case()
    case.device(0.0, "d0")
    case.box("metal1", -40.3, 0.0, 0.35, 1.0)
    for cy in (0.25, 0.75):
        case.box("via1", -40.095, cy - 0.095, -39.905, cy + 0.095)
    case.box("metal2", -81.0, 0.0, -39.7, 1.0)
    case.pin("metal2", -81.0, 0.0, -80.0, 1.0)
    result = run(tmp_path, case)
    expected = I_1 * (CONTACT / 2 + RHO1 * 40.25 + CUT / 2 + RHO2 * 40.0)
    assert result["worst_rise"] == pytest.approx(expected, rel=3e-3)
    assert result["cuts"]["Via1"] == 2


def test_high_metal_reads_its_own_values(tmp_path):
    result = run(tmp_path, strip(100.0, 1.0), variant="hrhc")
    assert result["worst_rise"] == pytest.approx(I_1 * (22.0 / 2 + 0.135 * 100.0), rel=2e-3)


# worst and spread in both orders

def two_cells(far_first):
    """Cells d0 and d1 on their own strips from one pin, d0's source 20 um away and d1's 80."""
    case = Case()
    places = [(60.0, 3.0, "d1"), (0.0, 0.0, "d0")] if far_first else [(0.0, 0.0, "d0"),
                                                                      (60.0, 3.0, "d1")]
    for x, y, drain in places:
        case.device(x, drain, y)
        case.box("metal1", -21.0, y, x + 0.35, y + 1.0)
    case.box("metal1", -21.0, 0.0, -19.75, 4.0)
    case.pin("metal1", -21.0, 0.0, -19.75, 4.0)
    return case


@pytest.mark.parametrize("far_first", [False, True])
def test_worst_is_the_far_unit_and_spread_their_difference(tmp_path, far_first):
    result = run(tmp_path, two_cells(far_first))
    near = I_1 * (CONTACT / 2 + RHO1 * 20.0)
    far = I_1 * (CONTACT / 2 + RHO1 * 80.0)
    assert result["worst_rise"] == pytest.approx(far, rel=3e-3)
    assert result["least_rise"] == pytest.approx(near, rel=3e-3)
    assert result["spread"] == pytest.approx(far - near, rel=3e-3)
    assert sorted(result["cell_rise"]) == pytest.approx([near, far], rel=3e-3)


def unequal_cells(big_far, big_first):
    """Cell d0 of one finger 1 um wide and cell d1 of one finger 2 um wide, each on its own
    strip as wide as its finger from one pin, the big cell's source 80 um away or 20."""
    case = Case()
    big = (60.0 if big_far else 0.0, 3.0, "d1", 2.0)
    small = (0.0 if big_far else 60.0, 0.0, "d0", 1.0)
    for x, y, drain, height in (big, small) if big_first else (small, big):
        case.device(x, drain, y, height=height)
        case.box("metal1", -21.0, y, x + 0.35, y + height)
    case.box("metal1", -21.0, 0.0, -19.75, 5.0)
    case.pin("metal1", -21.0, 0.0, -19.75, 5.0)
    return case


@pytest.mark.parametrize("big_far", [False, True])
@pytest.mark.parametrize("big_first", [False, True])
def test_unequal_cells_carry_their_drawn_widths(tmp_path, big_far, big_first):
    result = run(tmp_path, unequal_cells(big_far, big_first))
    # the big cell has twice the current, twice the cuts and twice the strip width
    big = 2 * I_1 * (CONTACT / 4 + RHO1 * (80.0 if big_far else 20.0) / 2)
    small = I_1 * (CONTACT / 2 + RHO1 * (20.0 if big_far else 80.0))
    assert sorted(result["cell_current"]) == pytest.approx([I_1, 2 * I_1])
    assert result["current"] == pytest.approx(3 * I_1)
    assert result["worst_rise"] == pytest.approx(max(big, small), rel=3e-3)
    assert result["least_rise"] == pytest.approx(min(big, small), rel=3e-3)
    assert result["spread"] == pytest.approx(abs(big - small), rel=3e-3)
    rises = dict(zip(result["cell_current"], result["cell_rise"]))
    assert rises[max(rises)] == pytest.approx(big, rel=3e-3)
    assert rises[min(rises)] == pytest.approx(small, rel=3e-3)


@pytest.mark.parametrize("big_first", [False, True])
def test_netlist_cells_unlike_the_drawn_fail(tmp_path, big_first):
    case = unequal_cells(True, big_first)
    # the netlist's cells of 1.5 and 1.5 um against the drawn 1 and 2 um
    with pytest.raises(rail.RailError, match="drawn cells carry"):
        run(tmp_path, case, widths=[1.5, 1.5])


def test_netlist_width_unlike_the_drawn_fails(tmp_path):
    with pytest.raises(rail.RailError, match="drawn cells carry"):
        run(tmp_path, strip(100.0, 1.0), widths=[10])


def idle_finger(gate_drawn_on_vss):
    """strip(100, 1) and, below it, a finger on its own drain whose gate is contacted to the
    vss Metal1 (or left uncontacted), its source on the same vss Metal1."""
    case = strip(100.0, 1.0)
    case.device(0.0, "d1", -3.0, gate="vss")
    case.box("metal1", -1.0, -3.0, 0.35, -2.0)
    case.box("metal1", -1.0, -3.6, -0.5, 0.0)
    case.box("poly", 0.3, -3.7, 0.8, -3.2)
    if gate_drawn_on_vss:
        case.box("cont", 0.47, -3.53, 0.63, -3.37)
        case.box("metal1", -1.0, -3.6, 0.7, -3.3)
    return case


def test_finger_with_its_gate_on_vss_carries_nothing(tmp_path):
    result = run(tmp_path, idle_finger(True))
    assert result["cells"] == 1 and result["fingers"] == 1
    assert result["current"] == pytest.approx(I_1)
    assert result["worst_rise"] == pytest.approx(I_1 * (CONTACT / 2 + RHO1 * 100.0), rel=2e-3)


def test_idle_finger_drawn_with_a_floating_gate_fails(tmp_path):
    # the netlist's idle device on vss, the drawn gate on no net: the layout has one cell more
    with pytest.raises(rail.RailError, match="cells"):
        run(tmp_path, idle_finger(False))


def rail_below(both_ends):
    """A strip under the device from x = -100 to 100.5, its source dropped to it by a stub,
    with a pin at the left end or at both."""
    case = Case()
    case.device(0.0, "d0")
    case.box("metal1", 0.15, -1.5, 0.35, 0.85)
    case.box("metal1", -101.0, -2.0, 101.5, -1.0)
    case.pin("metal1", -101.0, -2.0, -99.75, -1.0)
    if both_ends:
        case.pin("metal1", 100.25, -2.0, 101.5, -1.0)
    return case


def test_two_pins_hold_both_ends(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    one = run(tmp_path / "a", rail_below(False))
    two = run(tmp_path / "b", rail_below(True))
    # 100 um to the left pin alone, or 100 um to each in parallel
    assert one["worst_rise"] - two["worst_rise"] == pytest.approx(I_1 * RHO1 * 50.0, rel=1e-2)


# inputs that must fail

def test_missing_metal_in_tech_file_fails(tmp_path):
    (tmp_path / "probe.tech").write_text(TECH.replace(" resist (allm2)/metal2            88\n", ""))
    case = Case()
    case.device(0.0, "d0")
    case.box("metal1", -10.3, 0.0, 0.35, 1.0)
    case.box("via1", -10.095, 0.405, -9.905, 0.595)
    case.box("metal2", -21.0, 0.0, -9.7, 1.0)
    case.pin("metal2", -21.0, 0.0, -20.0, 1.0)
    with pytest.raises(rail.RailError, match="metal2"):
        run(tmp_path, case)


def test_missing_variant_fails(tmp_path):
    with pytest.raises(rail.RailError):
        run(tmp_path, strip(10.0, 1.0), variant="lrlc")


def test_layout_without_contacts_fails(tmp_path):
    case = strip(10.0, 1.0)
    case.top.shapes(case.layout.layer(*LAYER["cont"])).clear()
    with pytest.raises(rail.RailError):
        run(tmp_path, case)


def test_unreadable_gds_fails(tmp_path):
    gds, netlist, tech = strip(10.0, 1.0).write(tmp_path)
    Path(gds).write_bytes(b"\x00\x06\x00\x02garbled, not a stream file" * 8)
    with pytest.raises(rail.RailError):
        rail.rail(gds, "probe", netlist, tech)
    with pytest.raises(rail.RailError):
        rail.rail(str(tmp_path / "none.gds"), "probe", netlist, tech)


def test_unit_cut_off_from_the_pin_fails(tmp_path):
    case = strip(10.0, 1.0)
    case.device(30.0, "d1")
    case.box("metal1", 29.0, 0.0, 30.35, 1.0)
    with pytest.raises(rail.RailError):
        run(tmp_path, case)


def test_cells_missing_from_the_netlist_fail(tmp_path):
    case = two_cells(False)
    gds, netlist, tech = case.write(tmp_path)
    Path(netlist).write_text(".subckt probe vss d0\nxs0 d0 vbn vss vss sg13_hv_nmos w=5u l=4u\n"
                             ".ends probe\n")
    with pytest.raises(rail.RailError, match="cells"):
        rail.rail(gds, "probe", netlist, tech)


def test_main_prints_figures_and_fails_on_a_bad_file(tmp_path, capsys):
    gds, netlist, tech = strip(10.0, 1.0).write(tmp_path)
    common = ["--cell", "probe", "--netlist", netlist, "--tech", tech]
    assert rail.main(["--gds", gds] + common) == 0
    out = capsys.readouterr().out
    assert "worst_rise_mv = " in out and "spread_mv = 0.0000" in out
    assert rail.main(["--gds", str(tmp_path / "none.gds")] + common) == 1


def test_kit_tech_file_gives_the_typical_values():
    tech = Path(os.environ["PDK_ROOT"]) / rail.DEFAULT_TECH
    values = rail.read_tech(str(tech))
    assert [values[f"metal{k}"] for k in range(1, 8)] == pytest.approx(
        [0.110, 0.088, 0.088, 0.088, 0.088, 0.018, 0.011])
    assert [values[f"via{k}"] for k in range(1, 7)] == pytest.approx([9, 9, 9, 9, 2.2, 1.1])
    assert values["alldiffcont"] == pytest.approx(17.0)
