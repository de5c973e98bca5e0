import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python/pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers library SG13_dev

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "metal1": (8, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
          "thickox": (44, 0)}
LABEL = {"metal3": (30, 25), "metal4": (50, 25)}
PIN = {"metal3": (30, 2), "metal4": (50, 2)}

# cut size, space along x in arrays of more than three rows, space, enclosure by both metals
CUTS = {"via1": (0.19, 0.29, 0.22, 0.05), "via2": (0.19, 0.29, 0.22, 0.05),
        "via3": (0.19, 0.29, 0.22, 0.05), "via4": (0.19, 0.29, 0.22, 0.05)}
CUT_PITCH = 0.41

# half of the block's width; the core's mirror axis is x = 0
EDGE = 37.0
# vss straps from the bottom rail to the top one, at both sides
STRAP = (35.5, EDGE)

# rows from the bottom: vddd rail, lv PMOS, lv channel, lv NMOS, vss rail, hv NMOS (pull-down
# of a), channel B, vdd rail, hv PMOS (output PMOS), channel A, hv NMOS (output NMOS), vss rail
VDDD_TAP = 0.0
LV_P_TOP = 7.0
LV_BUS = {"ckd0": 8.3, "ckb0": 9.1, "clk": 9.9}
LV_N = 11.1
V0_TAP = 17.1
N1 = 19.1
CHANNEL_B = {"ckd0": 25.3, "k": 26.1}
V1_TAP = 27.3
P = 29.3
CHANNEL_A = {"a": 35.6, "k": 36.4, "b": 37.2, "ckb0": 38.0}
N2 = 39.2
V3_TAP = 45.2
TOP = V3_TAP + 1.4
BUS_HALF = 0.25

# x of the vertical Metal4 links between the channels
LINK = {"ckd0": -1.0, "k": -33.6, "ckb0": -34.6, "a": 25.8}
# half width of the ck strap, Metal4 and Metal5
CK_STRAP = 3.0


def grid(value):
    """Nearest point of the 5 nm manufacturing grid."""
    return round(value / 0.005) * 0.005


class Device:
    """One PCell of a row: its strips (source and drain) and gate fingers, local x from x0."""

    def __init__(self, kind, w, l, ng, x0, y0):
        self.kind, self.ng, self.l = kind, ng, l
        self.x0, self.y0 = x0, y0
        self.h = w / ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        self.params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}

    def strip(self, k):
        return grid(self.x0 + 0.15 + k * self.pitch)

    def finger(self, k):
        return grid(self.x0 + 0.34 + k * self.pitch + self.l / 2)

    def strips(self, parity):
        return [self.strip(k) for k in range(self.ng + 1) if k % 2 == parity]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rolid_clkbuf")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(shape)

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params).cell_index()
        self.top.insert(db.DCellInstArray(self.pcells[key], db.DTrans(db.DVector(x, y))))

    def device(self, kind, w, l, ng, x0, y0):
        dev = Device(kind, w, l, ng, x0, y0)
        self.pcell(kind, x0, y0, **dev.params)
        return dev

    def via(self, layer, x, y):
        """One cut with 0.29 um pads on the metals below and above it."""
        below, above = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"),
                        "via3": ("metal3", "metal4")}[layer]
        for metal in (below, above):
            self.box(metal, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def cuts(self, layer, x1, y1, x2, y2):
        """Array of cuts filling the box, their enclosure kept from its edges."""
        size, wide, space, margin = CUTS[layer]
        ny = int((y2 - y1 - 2 * margin - size) / (size + space) + 1e-6) + 1
        space_x = wide if ny > 3 else space
        nx = int((x2 - x1 - 2 * margin - size) / (size + space_x) + 1e-6) + 1
        for i in range(nx):
            for j in range(ny):
                x = grid((x1 + x2) / 2 + (i - (nx - 1) / 2) * (size + space_x))
                y = grid((y1 + y2) / 2 + (j - (ny - 1) / 2) * (size + space))
                self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, x, y):
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def gate_bar(self, dev, side, left=0.1, right=0.1):
        """Poly bar joining the fingers just past the active, one contact a finger, under a
        Metal1 bar; left and right stretch it past the outer fingers. Returns its centre y."""
        y = dev.y0 + dev.h + 0.18 if side == "top" else dev.y0 - 0.54
        x1 = dev.finger(0) - dev.l / 2 - left
        x2 = dev.finger(dev.ng - 1) + dev.l / 2 + right
        self.box("poly", x1, y, x2, y + 0.36)
        for k in range(dev.ng):
            self.contacts(dev.finger(k), y + 0.18)
        self.box("metal1", x1, y + 0.05, x2, y + 0.31)
        return y + 0.18

    def to_rail(self, dev, xs, rail_y, half=0.25):
        """Source strips carried in Metal1 from the active's edge to a rail."""
        edge = dev.y0 if rail_y < dev.y0 else dev.y0 + dev.h
        for x in xs:
            self.box("metal1", x - half, edge, x + half, rail_y)

    def track(self, xs, y1, y2):
        """Strips joined by a Metal2 plate over the active, a column of Via1 cuts on each."""
        rows = int((y2 - y1 - 0.29) / CUT_PITCH + 1e-6) + 1
        y0 = (y1 + y2) / 2 - (rows - 1) * CUT_PITCH / 2
        for x in xs:
            self.box("metal1", x - 0.145, y0 - 0.145, x + 0.145, y0 + (rows - 1) * CUT_PITCH + 0.145)
            for j in range(rows):
                y = grid(y0 + j * CUT_PITCH)
                self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("metal2", min(xs) - 0.15, y1, max(xs) + 0.15, y2)

    def stub(self, x, y_from, bus_y, gate=False):
        """Metal2 from a gate bar (gate=True: a Via1 on it) or a plate down or up to a
        channel's Metal3 bus, with a Via2 there."""
        if gate:
            self.via("via1", x, y_from)
        end = bus_y + (0.2 if bus_y > y_from else -0.2)
        self.box("metal2", x - 0.15, y_from, x + 0.15, end)
        self.via("via2", x, bus_y)

    def bus(self, y, x1, x2):
        self.box("metal3", x1, y - BUS_HALF, x2, y + BUS_HALF)

    def link(self, x, y1, y2, half=0.3):
        """Metal4 between two Metal3 shapes, a Via3 pair at each end."""
        self.box("metal4", x - half, min(y1, y2) - 0.25, x + half, max(y1, y2) + 0.25)
        for y in (y1, y2):
            self.box("metal3", x - half, y - 0.25, x + half, y + 0.25)
            self.cuts("via3", x - half, y - 0.25, x + half, y + 0.25)

    def rail(self, tap, y, x1, x2, tap_x=None):
        """A tap row with its Metal1, Metal2 and Metal3 rails and a cut array at each step."""
        tx1, tx2 = tap_x or (x1 + 0.5, x2 - 0.5)
        self.pcell(tap, tx1, y, w=f"{tx2 - tx1:.2f}u", l="1u")
        self.box("metal1", tx1, y, tx2, y + 1.0)
        self.cuts("via1", tx1, y, tx2, y + 1.0)
        for metal in ("metal2", "metal3"):
            self.box(metal, x1, y - 0.4, x2, y + 1.4)
        self.cuts("via2", x1, y - 0.4, x2, y + 1.4)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(
            db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def save(self, path):
        self.layout.write(path)


def draw_input(d):
    """The 1.2 V inverters: clk to ckb0 (XI0), ckb0 to ckd0 (XI2), gates facing the channel."""
    bar = {}
    xi0p = d.device("pmos", 16, 0.13, 4, -10.0, LV_P_TOP - 4)
    xi2p = d.device("pmos", 140, 0.13, 28, -6.5, LV_P_TOP - 5)
    xi0n = d.device("nmos", 28, 0.13, 7, -10.0, LV_N)
    xi2n = d.device("nmos", 30, 0.13, 6, -4.5, LV_N)
    for dev in (xi0p, xi2p):
        bar[dev] = d.gate_bar(dev, "top")
        d.to_rail(dev, dev.strips(0), VDDD_TAP + 1.0, half=0.2)
        d.track(dev.strips(1), LV_P_TOP - 1.4, LV_P_TOP - 0.6)
    for dev in (xi0n, xi2n):
        bar[dev] = d.gate_bar(dev, "bottom")
        d.to_rail(dev, dev.strips(0), V0_TAP, half=0.2)
        d.track(dev.strips(1), LV_N + 0.6, LV_N + 1.4)

    # gate stubs away from the drain stubs
    d.stub(xi0p.finger(3), bar[xi0p], LV_BUS["clk"], gate=True)
    d.stub(xi0n.finger(0), bar[xi0n], LV_BUS["clk"], gate=True)
    for k in (12, 20):
        d.stub(xi2p.finger(k), bar[xi2p], LV_BUS["ckb0"], gate=True)
    d.stub(xi2n.finger(0), bar[xi2n], LV_BUS["ckb0"], gate=True)
    # drain stubs
    d.stub(xi0p.strip(1), LV_P_TOP - 1.0, LV_BUS["ckb0"])
    d.stub(xi0n.strip(7), LV_N + 1.0, LV_BUS["ckb0"])
    d.stub(xi2p.strip(27), LV_P_TOP - 1.0, LV_BUS["ckd0"])
    d.stub(xi2n.strip(5), LV_N + 1.0, LV_BUS["ckd0"])

    d.bus(LV_BUS["clk"], -EDGE, xi0p.finger(3) + 0.3)
    d.bus(LV_BUS["ckb0"], LINK["ckb0"] - 0.3, xi2p.finger(20) + 0.3)
    d.bus(LV_BUS["ckd0"], xi2n.strip(5) - 0.3, xi2p.strip(27) + 0.3)

    d.rail("ntap1", VDDD_TAP, -EDGE, EDGE, tap_x=(-11.0, 9.0))
    d.box("nwell", -11.4, VDDD_TAP - 0.4, 9.4, LV_P_TOP + 0.35)


def draw_pulldown(d):
    """XNA (ckd0) in the middle, XNK (k) split in two halves beside it, all on one na plate."""
    xna = d.device("nmosHV", 240, 0.45, 48, -20.07, N1)
    halves = [d.device("nmosHV", 60, 0.45, 12, x0, N1) for x0 in (-30.93, 20.67)]
    d.to_rail(xna, xna.strips(0), V0_TAP + 1.0)
    na = xna.strips(1) + [x for half in halves for x in half.strips(0)]
    d.track(na, N1 + 0.25, N1 + 2.0)

    bar = d.gate_bar(xna, "top")
    for k in (4, 14, 24, 34, 44):
        d.stub(xna.finger(k), bar, CHANNEL_B["ckd0"], gate=True)
    d.bus(CHANNEL_B["ckd0"], xna.finger(4) - 0.3, xna.finger(44) + 0.3)

    for half in halves:
        d.track(half.strips(1), N1 + 3.0, N1 + 4.8)
        bar = d.gate_bar(half, "top")
        for k in (2, 9):
            d.stub(half.finger(k), bar, CHANNEL_B["k"], gate=True)
        # a up to channel A
        x = half.x0 + half.width / 2
        d.box("metal3", x - 0.6, N1 + 3.0, x + 0.6, N1 + 4.8)
        d.cuts("via2", x - 0.6, N1 + 3.0, x + 0.6, N1 + 4.8)
        d.link(x, N1 + 3.9, CHANNEL_A["a"])
    d.bus(CHANNEL_B["k"], LINK["k"] - 0.3, halves[1].finger(9) + 0.3)


def draw_output(d):
    """XB3P centred on the axis with its ck plate, XB3N above it across channel A; the gate
    bars of both are joined in Metal1, and ck leaves upward in a Metal4 and Metal5 strap on
    the axis."""
    xb3p = d.device("pmosHV", 240, 0.4, 48, -18.87, P)
    d.to_rail(xb3p, xb3p.strips(0), V1_TAP + 1.0)
    d.track(xb3p.strips(1), P + 0.4, P + 4.6)
    bar_p = d.gate_bar(xb3p, "top")

    xb3n = d.device("nmosHV", 45, 0.45, 9, -3.885, N2)
    d.to_rail(xb3n, xb3n.strips(0), V3_TAP)
    d.track(xb3n.strips(1), N2 + 0.4, N2 + 4.6)
    bar_n = d.gate_bar(xb3n, "bottom")

    for x in (-3.0, 3.0):
        d.box("metal1", x - 0.2, bar_p - 0.13, x + 0.2, bar_n + 0.13)
        d.stub(x, CHANNEL_A["a"] - 0.6, CHANNEL_A["a"], gate=True)

    # ck plates in Metal3 and the strap
    for x1, x2, y in ((xb3p.strip(1) - 0.15, xb3p.strip(47) + 0.15, P),
                      (xb3n.strip(1) - 0.15, xb3n.strip(9) + 0.15, N2)):
        d.box("metal3", x1, y + 0.4, x2, y + 4.6)
        d.cuts("via2", x1, y + 0.4, x2, y + 4.6)
        d.cuts("via3", -CK_STRAP, y + 0.4, CK_STRAP, y + 4.6)
    d.box("metal4", -CK_STRAP, P + 0.4, CK_STRAP, TOP)
    d.box("metal5", -CK_STRAP, P + 0.4, CK_STRAP, TOP)
    d.cuts("via4", -CK_STRAP, P + 0.4, CK_STRAP, TOP)
    return xb3p


def draw_pulse_end(d):
    """The small hv devices: XPB2, XPB, XBK, XKP, XPA left of XB3P and XPK right of it in the
    PMOS row, XNB and XKN left of XB3N in the upper NMOS row."""
    a, k, b, ckb0 = (CHANNEL_A[n] for n in ("a", "k", "b", "ckb0"))

    xpb2 = d.device("pmosHV", 12, 0.4, 3, -33.4, P)
    xpb = d.device("pmosHV", 12, 0.4, 3, -30.06, P)
    d.to_rail(xpb2, xpb2.strips(0), V1_TAP + 1.0)
    d.track(xpb2.strips(1) + xpb.strips(0), P + 0.5, P + 1.1)
    d.track(xpb.strips(1), P + 2.9, P + 3.5)
    d.stub(xpb2.finger(0), d.gate_bar(xpb2, "top"), ckb0, gate=True)
    d.stub(xpb.finger(0), d.gate_bar(xpb, "top"), a, gate=True)
    d.stub(xpb.strip(3), P + 3.2, b)

    # one-finger devices: the drain on strip 0, the gate contacted past the device
    xbk = d.device("pmosHV", 1, 0.4, 1, -26.4, P)
    d.to_rail(xbk, [xbk.strip(1)], V1_TAP + 1.0)
    d.via("via1", xbk.strip(0), P + 0.5)
    d.stub(xbk.strip(0), P + 0.5, b)
    d.stub(xbk.x0 + 1.45, d.gate_bar(xbk, "top", right=0.95), k, gate=True)

    xkp = d.device("pmosHV", 8, 0.4, 2, -24.0, P)
    d.to_rail(xkp, xkp.strips(0), V1_TAP + 1.0)
    d.track(xkp.strips(1), P + 2.9, P + 3.5)
    d.stub(xkp.strip(1), P + 3.2, k)
    d.stub(xkp.x0 + 2.35, d.gate_bar(xkp, "top", right=0.8), b, gate=True)

    xpa = d.device("pmosHV", 1, 0.4, 1, -20.9, P)
    d.to_rail(xpa, [xpa.strip(1)], V1_TAP + 1.0)
    d.via("via1", xpa.strip(0), P + 0.5)
    d.stub(xpa.strip(0), P + 0.5, a)
    d.stub(xpa.x0 + 1.3, d.gate_bar(xpa, "top", right=0.8), b, gate=True)

    xpk = d.device("pmosHV", 80, 0.4, 16, 19.57, P)
    d.to_rail(xpk, xpk.strips(0), V1_TAP + 1.0)
    d.track(xpk.strips(1), P + 2.6, P + 4.6)
    bar = d.gate_bar(xpk, "top")
    d.stub(xpk.finger(0), bar, k, gate=True)
    d.stub(xpk.strip(15), P + 3.6, a)

    xnb = d.device("nmosHV", 20, 0.45, 4, -12.465, N2)
    d.to_rail(xnb, xnb.strips(0), V3_TAP)
    d.track(xnb.strips(1), N2 + 0.5, N2 + 1.1)
    d.stub(xnb.finger(0), d.gate_bar(xnb, "bottom"), ckb0, gate=True)
    d.stub(xnb.strip(3), N2 + 0.8, b)

    xkn = d.device("nmosHV", 8, 0.45, 2, -7.345, N2)
    d.to_rail(xkn, xkn.strips(0), V3_TAP)
    d.track(xkn.strips(1), N2 + 0.5, N2 + 1.1)
    d.stub(xkn.strip(1), N2 + 0.8, k)
    d.stub(xkn.x0 - 0.5, d.gate_bar(xkn, "bottom", left=0.75), b, gate=True)

    d.bus(a, -EDGE + 4.5, 32.5)
    d.bus(k, LINK["k"] - 0.3, xpk.finger(0) + 0.3)
    d.bus(b, xpb.strip(3) - 0.3, xkn.x0 - 0.2)
    d.bus(ckb0, LINK["ckb0"] - 0.3, xnb.finger(0) + 0.3)


def main(path):
    d = Drawing()
    draw_input(d)
    draw_pulldown(d)
    draw_output(d)
    draw_pulse_end(d)

    # rails: vss below the pull-down and above the output NMOS, joined by straps at both sides
    d.rail("ptap1", V0_TAP, -EDGE, EDGE)
    d.rail("ntap1", V1_TAP, -EDGE, EDGE, tap_x=(-33.4, 32.5))
    d.rail("ptap1", V3_TAP, -EDGE, EDGE)
    for x1, x2 in (STRAP, (-STRAP[1], -STRAP[0])):
        d.box("metal4", x1, V0_TAP - 0.4, x2, V3_TAP + 1.4)
        for y in (V0_TAP, V3_TAP):
            d.cuts("via3", x1, y - 0.4, x2, y + 1.4)

    # channel links in Metal4
    d.link(LINK["ckd0"], LV_BUS["ckd0"], CHANNEL_B["ckd0"])
    d.link(LINK["k"], CHANNEL_B["k"], CHANNEL_A["k"])
    d.link(LINK["ckb0"], LV_BUS["ckb0"], CHANNEL_A["ckb0"])

    # hv NWell on vdd over its tap and the PMOS row; one thick-oxide box over every hv device
    d.box("nwell", -34.2, V1_TAP - 0.7, 33.2, P + 5.7)
    d.box("thickox", -EDGE, V0_TAP - 0.5, EDGE, TOP)

    # ports in the schematic's order, the supplies at both ends of their rails
    d.pin("metal3", "clk", -EDGE, LV_BUS["clk"] - BUS_HALF, -EDGE + 1.0, LV_BUS["clk"] + BUS_HALF)
    d.pin("metal4", "ck", -CK_STRAP, TOP - 1.0, CK_STRAP, TOP)
    for name, y in (("vdd", V1_TAP), ("vddd", VDDD_TAP), ("vss", V3_TAP)):
        for x in (-EDGE, EDGE - 2.0):
            d.pin("metal3", name, x, y - 0.4, x + 2.0, y + 1.4)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    d.save(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rolid_clkbuf.gds")
