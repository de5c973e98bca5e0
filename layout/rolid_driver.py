import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python/pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers library SG13_dev

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
          "metal4": (50, 0), "nwell": (31, 0), "psd": (14, 0), "thickox": (44, 0), "extblock": (111, 0)}
LABEL = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}
PIN = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2)}

# the arrays' column pitch; the unary array's gate stubs at 5.98 (gp) and 8.44 (gn)
PITCH = 10.0
GP_X = 5.98
GN_X = 8.44
AXIS = (GP_X + GN_X) / 2

# gp half, drawn once and mirrored about AXIS for gn: device actives end at X_RIGHT with the
# gate contacts beyond it, the half's supply spine runs in Metal1 along its outer edge, and
# four Metal2 columns carry its nets from row to row
X_RIGHT = 6.52
SPINE = (4.43, 4.59)
T1 = 4.94
T2 = 5.52
G = GP_X
T3 = 6.43
R = X_RIGHT + 0.36
# ap leaves its Metal2 column above the arming pull-down and runs in Metal3 over the half's vss
# spine, away from the sb and gp columns, until just under the middle tap's strap
AP_X = 4.55
AP_TOP = 25.5

# rows, bottom to top (y of the first strip's lower edge)
TOP = 44.8
VDDD_TAP = (0.3, 1.3)
VSS_TAP = (6.4, 7.2)
OXIDE_Y = 6.1
SET_Y = 7.5
ARM_N_Y = 14.84
RES_Y = 16.9
STACK_Y = 21.85
MID_TAP = (25.9, 26.7)
WELL_Y = 27.35
VDD_BAR = (27.45, 27.75)
ARM_P_Y = 28.0
HOLD_Y = 29.48
RESTORE_Y = 30.96
OUT_Y = 34.78
VDD_TAP = (43.15, 44.15)

# left of the halves: tail XST and shifter XLA/XLB upright, Metal3 lines to the halves
TAIL_Y = 7.85
SHIFT_Y = 13.15
CK_Y = TAIL_Y + 4.36
T_Y = SET_Y + 4 * 0.83 + 0.15
T_SPINE = 4.53
VSS_JOIN_Y = 15.0
LB_Y = 13.4
L_Y = 13.9
CK_X = 2.3
T_X = 0.45


def grid(value):
    return round(value / 0.005) * 0.005


def mirror_x(x):
    return 2 * AXIS - x


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rolid_driver")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}
        self.mirrored = False

    def box(self, layer, x1, y1, x2, y2):
        boxes = [(x1, x2)]
        if self.mirrored:
            boxes.append((mirror_x(x1), mirror_x(x2)))
        for a, b in boxes:
            shape = db.DBox(grid(min(a, b)), grid(min(y1, y2)), grid(max(a, b)), grid(max(y1, y2)))
            self.top.shapes(self.index[layer]).insert(shape)

    def pcell(self, name, trans, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params).cell_index()
        self.top.insert(db.DCellInstArray(self.pcells[key], trans))
        if self.mirrored:
            flip = db.DTrans(db.DTrans.M90, db.DVector(2 * AXIS, 0))
            self.top.insert(db.DCellInstArray(self.pcells[key], flip * trans))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y):
        self.cut("cont", x, y, 0.16)

    def via1(self, x, y, vertical=True):
        """Via1 with its Metal1 pad long in x and its Metal2 pad long along a vertical column."""
        self.box("metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        self.cut("via1", x, y, 0.19)
        if vertical:
            self.box("metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        else:
            self.box("metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def via2(self, x, y):
        self.box("metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.cut("via2", x, y, 0.19)
        self.box("metal3", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def cuts(self, layer, x1, y1, x2, y2, size=0.19, space=0.22, margin=0.05):
        """Array of cuts filling the box, their enclosure kept from its edges."""
        nx = int((x2 - x1 - 2 * margin - size) / (size + space) + 1e-6) + 1
        ny = int((y2 - y1 - 2 * margin - size) / (size + space) + 1e-6) + 1
        if ny > 3 and nx > 3:
            space_x = 0.29
            nx = int((x2 - x1 - 2 * margin - size) / (size + space_x) + 1e-6) + 1
        else:
            space_x = space
        for i in range(nx):
            for j in range(ny):
                x = (x1 + x2) / 2 + (i - (nx - 1) / 2) * (size + space_x)
                y = (y1 + y2) / 2 + (j - (ny - 1) / 2) * (size + space)
                self.cut(layer, x, y, size)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(
            db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def save(self, path):
        self.layout.write(path)


class Stack:
    """A device turned on its side: fingers along x, strips stacked in y, active ending at x_right.

    Strip k's centre is y0 + k p + 0.15, finger k's centre y0 + k p + 0.34 + l/2.
    """

    def __init__(self, d, name, y0, finger_w, ng, l, x_right=X_RIGHT):
        self.d, self.y0, self.w, self.ng, self.l = d, y0, finger_w, ng, l
        self.pitch = l + 0.38
        self.xr = x_right
        self.xa = x_right - finger_w
        total = f"{finger_w * ng:.4g}u"
        d.pcell(name, db.DTrans(1, True, self.xa, y0), w=total, l=f"{l:g}u", ng=str(ng))
        self.top = y0 + ng * self.pitch + 0.3

    def strip(self, k):
        return self.y0 + k * self.pitch + 0.15

    def finger(self, k):
        return self.y0 + k * self.pitch + 0.34 + self.l / 2

    def strip_via(self, k, x):
        self.d.box("metal1", min(x - 0.145, self.xa), self.strip(k) - 0.08,
                   max(x + 0.145, self.xa + 0.3), self.strip(k) + 0.08)
        self.d.via1(x, self.strip(k))

    def strip_to_spine(self, k):
        self.d.box("metal1", SPINE[0], self.strip(k) - 0.08, self.xa + 0.3, self.strip(k) + 0.08)

    def gate_pad(self, k):
        """Contact on finger k beyond the active's right end."""
        y, x = self.finger(k), self.xr + 0.36
        self.d.box("poly", self.xr + 0.1, y - self.l / 2, self.xr + 0.54, y + self.l / 2)
        self.d.contact(x, y)
        self.d.box("metal1", self.xr + 0.18, y - 0.13, self.xr + 0.58, y + 0.13)

    def gate_bar(self):
        """All fingers joined by a poly bar beyond the active's right end, contacted on each."""
        first, last = self.finger(0), self.finger(self.ng - 1)
        self.d.box("poly", self.xr + 0.1, first - self.l / 2, self.xr + 0.54, last + self.l / 2)
        for k in range(self.ng):
            self.d.contact(self.xr + 0.36, self.finger(k))
        self.d.box("metal1", self.xr + 0.23, first - 0.16, self.xr + 0.49, last + 0.16)

    def gate_run(self, k, x):
        """Finger k's contact joined along the finger to a column at x."""
        y = self.finger(k)
        # a run shorter than the Metal1 space is drawn at the pads' height, leaving no notch
        half = 0.13 if self.xr + 0.18 - (x + 0.145) < 0.18 else 0.08
        self.d.box("metal1", x - 0.145, y - half, self.xr + 0.58, y + half)
        self.d.via1(x, y)

    def gate_via(self, k, bar=False):
        if bar:
            self.d.cut("via1", R, self.finger(k), 0.19)
            self.d.box("metal2", R - 0.1, self.finger(k) - 0.145, R + 0.1, self.finger(k) + 0.145)
        else:
            self.d.via1(R, self.finger(k))


def column(d, x, y1, y2):
    d.box("metal2", x - 0.1, y1 - 0.145, x + 0.1, y2 + 0.145)


def draw_half(d):
    """The gp half; the drawing mirrors each shape about AXIS for gn."""
    d.mirrored = True

    # set stack: XSI1 (t-l-qs) and XSA (qs-ap-sb), four fingers each, 1.75 um
    s = Stack(d, "nmosHV", SET_Y, 1.75, 8, 0.45)
    nets = ["t", "qs", "sb", "qs", "t", "qs", "sb", "qs", "t"]
    gates = ["l", "ap", "ap", "l", "l", "ap", "ap", "l"]
    for k, net in enumerate(nets):
        if net == "t":
            s.strip_to_spine(k)
        elif net == "sb":
            s.strip_via(k, T1)
        else:
            s.strip_via(k, T3)
    for k, net in enumerate(gates):
        s.gate_pad(k)
        if net == "ap":
            s.gate_run(k, T2)
        else:
            s.gate_via(k)
    column(d, R, s.finger(0), L_Y)
    column(d, T3, s.strip(1), s.strip(7))
    set_stack = s

    # output pull-down stacks: XONS (gp-sb-ns), XONF (ns-gn-vss), XOLA (vss-ap-nh), XOLS (nh-sb-gp)
    s = Stack(d, "nmosHV", STACK_Y, 1.5, 4, 0.45)
    s.strip_via(0, G)
    s.strip_via(4, G)
    s.strip_to_spine(2)
    for k in range(4):
        s.gate_pad(k)
    s.gate_run(0, T1)
    s.gate_via(1)
    s.gate_run(2, T2)
    s.gate_run(3, T1)
    column(d, R, s.finger(1) - 0.5, s.finger(1) + 0.5)
    pull_down = s

    # arming resistor XRAP, gpr at its lower head, gp at its upper head
    res_x = G - 0.25
    d.pcell("rhigh", db.DTrans(res_x, RES_Y), w="0.5u", l="4u", b="0")
    d.box("extblock", res_x - 0.2, RES_Y - 0.61, res_x + 0.7, RES_Y + 4.61)
    d.box("nsd", res_x - 0.18, RES_Y - 0.61, res_x + 0.68, RES_Y + 4.61)
    d.via1(G, RES_Y + 4.28)
    d.box("metal1", res_x + 0.02, RES_Y - 0.41, T3 + 0.145, RES_Y - 0.15)
    d.via1(T3, RES_Y - 0.28)

    # arming pull-down XAPN (ap-gpr-vss)
    s = Stack(d, "nmosHV", ARM_N_Y, 1.7, 1, 0.45)
    s.strip_via(0, T2)
    s.strip_to_spine(1)
    s.gate_pad(0)
    s.gate_run(0, T3)
    arm_n = s

    # the spine carries t beside the set stack, and vss above it from the middle tap
    d.box("metal1", SPINE[0], SET_Y - 0.05, SPINE[1], set_stack.top + 0.05)
    d.box("metal1", SPINE[0], set_stack.top + 0.25, SPINE[1], MID_TAP[1])

    # arming pull-up XAPP (ap-gpr-vdd)
    s = Stack(d, "pmosHV", ARM_P_Y, 1.4, 1, 0.4)
    s.strip_via(0, T2)
    s.strip_to_spine(1)
    s.gate_pad(0)
    s.gate_run(0, T3)
    arm_p = s

    # hold XSH1 (sb-gp-vdd)
    s = Stack(d, "pmosHV", HOLD_Y, 0.35, 1, 0.4)
    s.strip_to_spine(0)
    s.strip_via(1, T1)
    s.gate_pad(0)
    s.gate_run(0, G)
    hold = s

    # restore XSK1 (sb-gn-vdd) and feedback XOPF (gp-gn-vdd), two fingers each, one gate bar
    s = Stack(d, "pmosHV", RESTORE_Y, 1.5, 4, 0.4)
    for k, net in enumerate(["sb", "vdd", "gp", "vdd", "sb"]):
        if net == "sb":
            s.strip_via(k, T1)
        elif net == "gp":
            s.strip_via(k, G)
        else:
            s.strip_to_spine(k)
    s.gate_bar()
    for k in (0, 3):
        s.gate_via(k, bar=True)
    column(d, R, s.finger(0), s.finger(3))
    restore = s

    # set pull-up XOPS (gp-sb-vdd), ten fingers of 1.6 um
    s = Stack(d, "pmosHV", OUT_Y, 1.6, 10, 0.4)
    for k in range(11):
        if k % 2:
            s.strip_via(k, G)
        else:
            s.strip_to_spine(k)
    s.gate_bar()
    s.gate_run(0, T1)
    pull_up = s

    # one pSD over the half's PMOS rows, which the devices' own would notch
    d.box("psd", s.xa - 0.4, ARM_P_Y - 0.18, X_RIGHT + 0.4, s.top + 0.18)

    # vdd spine from the well's bar to the top tap. Not doubled in Metal2: beside the sb
    # column that added 1.8 fF to sb.
    d.box("metal1", SPINE[0], VDD_BAR[0], SPINE[1], VDD_TAP[1])

    # columns: sb, ap, gp, gpr
    column(d, T1, set_stack.strip(2), pull_up.finger(0))
    column(d, T2, set_stack.finger(1), arm_n.strip(0))
    column(d, T2, AP_TOP, arm_p.strip(0))
    # the pad of XOLA's gate alone on the old column, long enough for the Metal2 area rule
    d.box("metal2", T2 - 0.1, pull_down.finger(2) - 0.37, T2 + 0.1, pull_down.finger(2) + 0.37)
    for y in (arm_n.strip(0), pull_down.finger(2), AP_TOP):
        d.via2(T2, y)
        d.box("metal3", AP_X - 0.1, y - 0.1, T2 + 0.145, y + 0.1)
    d.box("metal3", AP_X - 0.1, arm_n.strip(0) - 0.1, AP_X + 0.1, AP_TOP + 0.1)
    column(d, G, RES_Y + 4.28, TOP - 0.145)
    column(d, T3, arm_n.finger(0), arm_p.finger(0))

    d.mirrored = False
    return set_stack, pull_down, restore


def draw_crossings(d, pull_down, restore):
    """Each output to the other half's gate column, gp and gn on Metal3 at different heights."""
    for stack, k in ((pull_down, 1), (restore, 1)):
        y = stack.finger(k)
        for x_from, x_to, dy in ((GN_X, R, -0.25), (GP_X, mirror_x(R), 0.25)):
            d.via2(x_from, y + dy)
            d.via2(x_to, y + dy)
            d.box("metal3", min(x_from, x_to) - 0.145, y + dy - 0.1, max(x_from, x_to) + 0.145, y + dy + 0.1)


def draw_rails(d):
    """vddd, vss and vdd taps with Metal1 rails across the whole pitch, and the wells."""
    d.pcell("ntap1", db.DTrans(0.3, VDDD_TAP[0]), w="9.4u", l="1u")
    d.box("metal1", 0.0, VDDD_TAP[0], PITCH, VDDD_TAP[1])
    d.box("nwell", 0.0, 0.0, PITCH, 4.3)
    for y1, y2 in (VSS_TAP, MID_TAP):
        d.pcell("ptap1", db.DTrans(0.3, y1), w="9.4u", l=f"{y2 - y1:.2f}u")
        d.box("metal1", 0.0, y1, PITCH, y2)
    # kept 1 um inside the well's generated buried layer, which it would otherwise notch
    d.pcell("ntap1", db.DTrans(1.24, VDD_TAP[0]), w="7.52u", l="1u")
    d.box("metal1", 0.0, VDD_TAP[0] - 0.05, PITCH, VDD_TAP[1] + 0.05)
    d.box("metal1", 0.0, VDD_BAR[0], PITCH, VDD_BAR[1])
    d.box("nwell", 0.0, WELL_Y, PITCH, TOP)
    d.box("thickox", 0.0, OXIDE_Y, PITCH, TOP)


def strap(d, y1, y2, spans, wide):
    """A rail's Metal1 joined to a Metal3 strap over it and a wide Metal4 strap by cut arrays in
    each span."""
    d.box("metal3", 0.0, y1, PITCH, y2)
    d.box("metal4", 0.0, wide[0], PITCH, wide[1])
    for x1, x2 in spans:
        d.box("metal2", x1, y1 + 0.05, x2, y2 - 0.05)
        for layer in ("via1", "via2", "via3"):
            d.cuts(layer, x1, y1 + 0.05, x2, y2 - 0.05)


def draw_straps(d):
    # spans keep each Metal2 pad 0.21 um from the columns and risers that cross the rail, and
    # are mirrored about the axis near the gp and gn pins
    strap(d, VDD_TAP[0] - 0.05, VDD_TAP[1] + 0.05,
          [(0.2, 4.75), (mirror_x(9.35), GP_X - 0.31), (GP_X + 0.31, GN_X - 0.31), (GN_X + 0.31, 9.35)],
          (36.0, TOP))
    strap(d, VSS_TAP[0], VSS_TAP[1], [(0.15, 0.59), (1.21, 3.35), (3.97, 9.85)], (4.5, 8.5))
    strap(d, MID_TAP[0], MID_TAP[1], [(0.15, 1.39), (3.21, T1 - 0.31), (T3 + 0.31, mirror_x(T3) - 0.31)],
          (24.0, 27.2))


def draw_input(d):
    """Input inverter XI1P/XI1N (lv, on vddd) under the bottom vss rail, d from the bottom edge."""
    x0 = 3.0
    d.pcell("pmos", db.DTrans(x0, 1.9), w="2u", l="0.13u", ng="1")
    d.pcell("nmos", db.DTrans(x0, 4.75), w="1u", l="0.13u", ng="1")
    d.box("metal1", x0 + 0.07, VDDD_TAP[1] - 0.1, x0 + 0.23, 2.0)
    d.box("metal1", x0 + 0.07, 5.6, x0 + 0.23, VSS_TAP[0] + 0.1)
    d.box("metal1", x0 + 0.58, 3.8, x0 + 0.74, 4.85)
    # gate: one poly line through both, contacted on the left between them
    d.box("poly", x0 + 0.34, 4.0, x0 + 0.47, 4.65)
    d.box("poly", 2.5, 4.15, x0 + 0.47, 4.51)
    d.contact(2.7, 4.33)
    d.box("metal1", 0.755, 4.25, 2.83, 4.41)
    d.box("metal1", 2.57, 4.2, 2.83, 4.46)
    d.via1(0.9, 4.33)
    d.via1(x0 + 0.66, 4.33)


def draw_shifter_and_tail(d):
    """Tail XST and level shifter XLA/XLB beside the set stacks, upright fingers of 4 um."""
    strips = [0.55, 1.38, 2.21, 3.04, 3.87]
    fingers = [(0.74, 1.19), (1.57, 2.02), (2.40, 2.85), (3.23, 3.68)]

    # tail XST: vss, t, vss, t, vss; gate ck on a bar above, under the ck rail
    y0 = TAIL_Y
    d.pcell("nmosHV", db.DTrans(0.4, y0), w="16u", l="0.45u", ng="4")
    for x in (strips[0], strips[2], strips[4]):
        d.box("metal1", x - 0.08, VSS_TAP[1] - 0.1, x + 0.08, y0 + 0.1)
    top = y0 + 4.0
    d.box("poly", 0.74, top + 0.1, 3.68, top + 0.54)
    for a, b in fingers:
        d.contact((a + b) / 2, top + 0.36)
    d.box("metal1", 0.69, top + 0.23, 3.6, top + 0.49)
    d.via1(CK_X, CK_Y)
    # its last vss strip up to the shifter's, which reaches the spine: the bottom and middle
    # taps joined in metal
    d.box("metal1", strips[4] - 0.08, top - 0.1, strips[4] + 0.08, SHIFT_Y - 0.3)
    d.via2(CK_X, CK_Y)
    d.box("metal3", 0.0, CK_Y - 0.15, PITCH, CK_Y + 0.15)
    # t: both strips joined in Metal2, on Metal3 to both halves' t columns
    d.via1(strips[1], T_Y)
    d.via1(strips[3], T_Y)
    d.box("metal2", strips[1] - 0.1, T_Y - 0.1, strips[3] + 0.1, T_Y + 0.1)
    for x in (T_X, strips[3]):
        d.via2(x, T_Y)
    # down to both halves' t spines; the gn half's lies at the cell's edge, so its pads are
    # narrow in x and long in y
    for x in (T_SPINE, mirror_x(T_SPINE)):
        d.box("metal1", x - 0.105, T_Y - 0.145, x + 0.105, T_Y + 0.145)
        d.cut("via1", x, T_Y, 0.19)
        d.box("metal2", x - 0.1, T_Y - 0.38, x + 0.1, T_Y + 0.38)
        d.cut("via2", x, T_Y, 0.19)
        d.box("metal3", x - 0.1, T_Y - 0.145, x + 0.1, T_Y + 0.145)
    d.box("metal3", T_X - 0.145, T_Y - 0.1, mirror_x(T_SPINE) + 0.1, T_Y + 0.1)

    # level shifter pull-downs XLA (lb-d-vss) and XLB (l-db-vss): vss, lb, vss, l, vss
    y0 = SHIFT_Y
    d.pcell("nmosHV", db.DTrans(0.4, y0), w="16u", l="0.45u", ng="4")
    for x in (strips[0], strips[2], strips[4]):
        d.box("metal1", x - 0.08, y0 - 0.5, x + 0.08, y0 + 0.1)
    d.box("metal1", 0.47, y0 - 0.5, 3.95, y0 - 0.24)
    d.box("metal1", 3.79, VSS_JOIN_Y - 0.13, SPINE[1], VSS_JOIN_Y + 0.13)
    top = y0 + 4.0
    for (a, _), (_, b), x_via in ((fingers[0], fingers[1], 0.9), (fingers[2], fingers[3], 3.66)):
        d.box("poly", a, top + 0.1, b, top + 0.54)
        d.contact(a + 0.225, top + 0.36)
        d.contact(b - 0.225, top + 0.36)
        d.box("metal1", a - 0.05, top + 0.23, max(b + 0.05, x_via + 0.145), top + 0.49)
        d.via1(x_via, top + 0.36)
    # d from the bottom edge, db from the inverter
    d.box("metal2", 0.8, 0.0, 1.0, top + 0.36 + 0.145)
    d.box("metal2", 3.56, 4.33 - 0.145, 3.76, top + 0.36 + 0.145)
    # lb and l to the gn and gp halves' gate columns on Metal3
    d.via1(strips[1], LB_Y)
    d.via1(strips[3], L_Y)
    d.via2(strips[1], LB_Y)
    d.via2(strips[3], L_Y)
    d.via2(mirror_x(R), LB_Y)
    d.via2(R, L_Y)
    d.box("metal3", strips[1] - 0.145, LB_Y - 0.1, mirror_x(R) + 0.145, LB_Y + 0.1)
    d.box("metal3", strips[3] - 0.145, L_Y - 0.1, R + 0.145, L_Y + 0.1)
    return top


def draw_island(d, shift_top):
    """Tail precharge XTP and shifter pull-ups XLPA/XLPB in a vdd well just above the shifter."""
    well = (shift_top + 0.65, MID_TAP[0] - 0.62)
    d.box("nwell", 0.3, well[0], 4.2, well[1])
    lb_x, l_x, vdd_x = 1.38, 3.04, 3.5

    # XTP: t, ck, vdd; its gate from the ck riser below, t from the t riser
    y0 = well[0] + 0.75
    d.pcell("pmosHV", db.DTrans(0.92, y0), w="0.5u", l="0.4u", ng="1")
    d.box("poly", 1.26, y0 - 0.54, 1.66, y0)
    d.contact(1.46, y0 - 0.36)
    d.box("metal1", 1.33, y0 - 0.49, CK_X + 0.145, y0 - 0.23)
    d.box("metal2", CK_X - 0.1, CK_Y, CK_X + 0.1, y0 - 0.36)
    d.via1(CK_X, y0 - 0.36)
    d.box("metal2", T_X - 0.1, T_Y, T_X + 0.1, y0 + 0.25)
    d.via1(T_X, y0 + 0.25)
    d.box("metal1", T_X - 0.145, y0 + 0.17, 1.15, y0 + 0.33)
    d.box("metal1", 1.77, y0 + 0.17, vdd_x + 0.08, y0 + 0.33)

    # XLPB (l, gate lb, vdd) with its gate below, XLPA (lb, gate l, vdd) with its gate above
    yb = y0 + 0.5 + 1.0
    ya = yb + 1.0 + 0.9
    for y in (yb, ya):
        d.pcell("pmosHV", db.DTrans(2.5, y), w="1u", l="0.4u", ng="1")
    # lb: riser from XLA to XLPA's lb strip and XLPB's gate
    d.box("metal2", lb_x - 0.1, LB_Y, lb_x + 0.1, ya + 0.5)
    d.box("poly", 2.84, yb - 0.54, 3.24, yb)
    d.contact(3.04, yb - 0.36)
    d.box("metal1", lb_x - 0.145, yb - 0.44, 3.17, yb - 0.28)
    d.via1(lb_x, yb - 0.36)
    d.box("metal1", lb_x - 0.145, ya + 0.42, 2.73, ya + 0.58)
    d.via1(lb_x, ya + 0.5)
    # l: riser from XLB to XLPB's l strip and XLPA's gate
    d.box("metal2", l_x - 0.1, L_Y, l_x + 0.1, ya + 1.36)
    d.box("metal2", 2.505, yb + 0.4, l_x + 0.1, yb + 0.6)
    d.via1(2.65, yb + 0.5, vertical=False)
    d.box("poly", 2.84, ya + 1.0, 3.24, ya + 1.54)
    d.contact(3.04, ya + 1.36)
    d.box("metal1", 2.78, ya + 1.23, l_x + 0.145, ya + 1.49)
    d.via1(l_x, ya + 1.36)
    d.box("psd", 0.74, y0 - 0.4, 3.76, ya + 1.4)
    # vdd: both pull-ups' strips and the precharge to a tie at the top of the well
    tap = (well[1] - 0.62 - 1.0, well[1] - 0.62)
    d.pcell("ntap1", db.DTrans(1.54, tap[0]), w="1.42u", l="1u")
    d.box("metal1", vdd_x - 0.08, y0 + 0.17, vdd_x + 0.08, tap[1])
    d.box("metal1", 1.54, tap[0], vdd_x + 0.08, tap[1])
    # tie to the vdd bar above the middle tap
    d.box("metal2", 1.6, tap[0] + 0.1, 3.0, VDD_BAR[1])
    for x in (1.85, 2.3, 2.75):
        d.via1(x, (tap[0] + tap[1]) / 2)
        d.via1(x, sum(VDD_BAR) / 2)


def draw_pins(d):
    d.pin("metal2", "d", 0.8, 0.0, 1.0, 0.4)
    d.pin("metal3", "ck", 0.0, CK_Y - 0.15, 0.4, CK_Y + 0.15)
    d.pin("metal2", "gp", GP_X - 0.1, TOP - 0.4, GP_X + 0.1, TOP)
    d.pin("metal2", "gn", GN_X - 0.1, TOP - 0.4, GN_X + 0.1, TOP)
    d.pin("metal1", "vdd", 0.0, VDD_TAP[0], 0.4, VDD_TAP[1])
    d.pin("metal1", "vddd", 0.0, VDDD_TAP[0], 0.4, VDDD_TAP[1])
    d.pin("metal1", "vss", 0.0, VSS_TAP[0], 0.4, VSS_TAP[1])


def main(path):
    d = Drawing()
    set_stack, pull_down, restore = draw_half(d)
    draw_crossings(d, pull_down, restore)
    draw_rails(d)
    draw_input(d)
    shift_top = draw_shifter_and_tail(d)
    draw_island(d, shift_top)
    draw_straps(d)
    draw_pins(d)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    d.save(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rolid_driver.gds")
