import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python/pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers library SG13_dev

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
          "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
          "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
          "topvia2": (133, 0), "topmetal2": (134, 0), "thickox": (44, 0)}
LABEL = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "topmetal2": (134, 25)}
PIN = {"topmetal2": (134, 2)}

# cut size, space along x in arrays of more than three rows, space, enclosure by both metals
CUTS = {"via1": (0.19, 0.29, 0.22, 0.05), "via2": (0.19, 0.29, 0.22, 0.05),
        "via3": (0.19, 0.29, 0.22, 0.05), "via4": (0.19, 0.29, 0.22, 0.05),
        "topvia1": (0.42, 0.42, 0.42, 0.42), "topvia2": (0.9, 1.06, 1.06, 0.5)}

PITCH = 10.0
ROW = 7.6
COLUMNS = 16
ROWS = 8

# source unit pair, nmosHV w=10u l=4u ng=2 (local x of its strips and fingers)
UNIT_W = 5.0
UNIT_WIDTH = 9.06
UNIT_SOURCE = (0.15, 8.91)
UNIT_DRAIN = 4.53
UNIT_FINGERS = ((0.34, 4.34), (4.72, 8.72))

TRACK_Y0 = 0.4
TRACK_PITCH = 0.6
COLLECTOR = 2.3

# periphery, y below the array's bottom dummy row
VBC_BUS = (-10.4, -9.9)
CASCODE_TOP = -10.9
SWITCH_BOTTOM = -21.4
TAIL_BAR = (SWITCH_BOTTOM + 9.0, SWITCH_BOTTOM + 9.3)
OUTP_BUS = (SWITCH_BOTTOM + 5.5, SWITCH_BOTTOM + 7.5)
OUTN_BUS = (SWITCH_BOTTOM + 2.0, SWITCH_BOTTOM + 4.0)
BOTTOM_TAP = (-26.6, -25.8)
BOTTOM = -27.4

# vss straps of an active row, y from the row's origin: the Metal1 rail under the ptap, the
# Metal2 strap and Metal3 segments between the previous row's drain tracks and this row's,
# and the upper straps centred on the rail (space 0.6, 1.64 and 2.8 between rows). A TopMetal2
# strap wider than 5 um would need 5 um to the next row's over the array's run (TM2.bR).
RAIL = (-1.67, -0.73)
STRAP = (-2.6, -0.06)
UPPER = {"metal4": 3.5, "metal5": 3.5, "topmetal1": 2.98, "topmetal2": 2.4}
BAR_WIDTH = 5.0
# a collector's half width and the 0.24 um that a wide Metal3 keeps from it
COLLECTOR_CLEAR = 0.39

LEFT = -PITCH - 1.2
RIGHT = COLUMNS * PITCH + UNIT_WIDTH + 1.2


def grid(value):
    """Nearest point of the 5 nm manufacturing grid."""
    return round(value / 0.005) * 0.005


def cell_at(column, row):
    """Cell of the unit pair at (column, row): one 8 x 4 quadrant mirrored about both axes.

    In the quadrant, cells 0..7 fill its outer and inner rows, 8..15 the two between, and a cell
    sits at column k in one of its rows and 7 - k in the other, which evens out the cells'
    spread about the centre line.
    """
    qc = column if column < COLUMNS // 2 else COLUMNS - 1 - column
    qr = row if row < ROWS // 2 else ROWS - 1 - row
    base = 0 if qr in (0, 3) else 8
    return base + (qc if qr in (0, 1) else 7 - qc)


def track_of(cell, row):
    cells = sorted({cell_at(c, row) for c in range(COLUMNS)})
    return cells.index(cell)


class Drawing:
    def __init__(self, name="rolid_unary"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2, trans=db.DTrans()):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(trans)
        self.top.shapes(self.index[layer]).insert(shape)

    def pcell(self, name, x, y, rotation=0, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params).cell_index()
        trans = db.DTrans(rotation, False, x, y)
        self.top.insert(db.DCellInstArray(self.pcells[key], trans))
        return trans

    def via1(self, x, y, trans=db.DTrans()):
        self.box("metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145, trans)
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, trans)

    def via2(self, x, y):
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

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

    def contacts(self, x1, x2, y, trans=db.DTrans()):
        count = int((x2 - x1 - 0.16) / 0.4) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.2
        for k in range(count):
            x = start + 0.4 * k
            self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, trans)

    def gate_bar(self, fingers, y, trans=db.DTrans()):
        """Poly bar joining the fingers just past the active, contacted under a Metal1 bar."""
        x1, x2 = fingers[0][0], fingers[-1][1]
        self.box("poly", x1, y, x2, y + 0.36, trans)
        for a, b in fingers:
            self.contacts(a + 0.05, b - 0.05, y + 0.18, trans)
        self.box("metal1", x1, y + 0.05, x2, y + 0.31, trans)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(db.DBox(x1, y1, x2, y2))
        self.label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2)

    def label(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def save(self, path):
        self.layout.write(path)


def draw_source_array(d):
    for row in range(-1, ROWS + 1):
        y0 = row * ROW
        for column in range(-1, COLUMNS + 1):
            x0 = column * PITCH
            d.pcell("nmosHV", x0, y0, w="10u", l="4u", ng="2")
            d.gate_bar([(x0 + a, x0 + b) for a, b in UNIT_FINGERS], y0 + UNIT_W + 0.18)
            dummy = not (0 <= row < ROWS and 0 <= column < COLUMNS)
            ties = UNIT_SOURCE + (UNIT_DRAIN,) if dummy else UNIT_SOURCE
            for x in ties:
                d.box("metal1", x0 + x - 0.08, y0 - 0.8, x0 + x + 0.08, y0 + 0.1)
            if not dummy:
                cell = cell_at(column, row)
                d.via1(x0 + UNIT_DRAIN, y0 + TRACK_Y0 + TRACK_PITCH * track_of(cell, row))

        # vbn and vss rails, substrate tie under the vss rail
        d.box("metal1", LEFT, y0 + UNIT_W + 0.23, COLUMNS * PITCH + 8.72, y0 + UNIT_W + 0.49)
        tie_length = (COLUMNS + 1) * PITCH + UNIT_WIDTH
        d.pcell("ptap1", -PITCH, y0 - 1.7, w=f"{tie_length:.2f}u", l="1u")
        d.box("metal1", -PITCH, y0 - 1.67, RIGHT, y0 - 0.73)

        # drain tracks over the row, one per cell in it
        if 0 <= row < ROWS:
            for k in range(len({cell_at(c, row) for c in range(COLUMNS)})):
                y = y0 + TRACK_Y0 + TRACK_PITCH * k
                d.box("metal2", 0.0, y - 0.15, (COLUMNS - 1) * PITCH + UNIT_WIDTH, y + 0.15)

    # rail joins at the array's sides
    top = ROWS * ROW
    d.box("metal1", LEFT, -ROW + UNIT_W + 0.23, LEFT + 0.6, top + UNIT_W + 0.49)
    d.box("metal1", RIGHT - 0.6, BOTTOM_TAP[0], RIGHT, top - 0.73)


def segments():
    """x spans of the vss stacks along a row: the Metal3 room between the cells' collectors."""
    edges = [cell * PITCH + COLLECTOR for cell in range(COLUMNS)]
    spans = [(-PITCH, edges[0] - COLLECTOR_CLEAR)]
    spans += [(a + COLLECTOR_CLEAR, b - COLLECTOR_CLEAR) for a, b in zip(edges, edges[1:])]
    spans.append((edges[-1] + COLLECTOR_CLEAR, RIGHT - 0.5))
    return spans


def draw_stack(d, x1, x2, y0):
    """vss via stack of one segment, Metal1 rail to TopMetal2, each level a full array."""
    rail = (y0 + RAIL[0], y0 + RAIL[1])
    strap = (y0 + STRAP[0], y0 + STRAP[1])
    centre = y0 + sum(RAIL) / 2
    levels = [("via1", rail), ("via2", strap), ("via3", strap), ("via4", strap),
              ("topvia1", (centre - UPPER["topmetal1"], centre + UPPER["topmetal1"])),
              ("topvia2", (centre - UPPER["topmetal2"], centre + UPPER["topmetal2"]))]
    d.box("metal3", x1, strap[0], x2, strap[1])
    for layer, (y1, y2) in levels:
        d.cuts(layer, x1, y1, x2, y2)


def draw_vss(d):
    """The sources' return: each row's rail strapped up to TopMetal2, the straps joined by a
    bar at each side of the array, which is a vss pin."""
    for row in range(ROWS):
        y0 = row * ROW
        centre = y0 + sum(RAIL) / 2
        d.box("metal2", -PITCH, y0 + STRAP[0], RIGHT, y0 + STRAP[1])
        for layer, half in UPPER.items():
            d.box(layer, LEFT, centre - half, RIGHT, centre + half)
        for x1, x2 in segments():
            draw_stack(d, x1, x2, y0)

    top = ROWS * ROW + UNIT_W + 0.49
    for x1 in (LEFT, RIGHT - BAR_WIDTH):
        d.box("topmetal2", x1, BOTTOM, x1 + BAR_WIDTH, top)
        d.pin("topmetal2", "vss", x1, BOTTOM, x1 + BAR_WIDTH, top)


def draw_collectors(d):
    top = (ROWS - 1) * ROW + TRACK_Y0 + TRACK_PITCH * 7 + 0.15
    for cell in range(COLUMNS):
        x = cell * PITCH + COLLECTOR
        d.box("metal3", x - 0.15, CASCODE_TOP - 0.55, x + 0.15, top)
        d.via2(x, CASCODE_TOP - 0.4)
        for row in range(ROWS):
            if any(cell_at(c, row) == cell for c in range(COLUMNS)):
                d.via2(x, row * ROW + TRACK_Y0 + TRACK_PITCH * track_of(cell, row))


def draw_cascode(d, x0, count=16):
    """nmosHV of count 2u/0.5u fingers turned upright: local x runs down, local y to the right."""
    trans = d.pcell("nmosHV", x0 + COLLECTOR - 0.4, CASCODE_TOP, 3,
                    w=f"{2 * count}u", l="0.5u", ng=f"{count}")
    fingers = [(0.34 + 0.88 * j, 0.84 + 0.88 * j) for j in range(count)]
    d.gate_bar(fingers, 2.18, trans)

    # source comb (x node, collector side) and drain comb (tail) in Metal2
    length = 0.88 * count + 0.3
    d.box("metal2", 0.0, 0.25, length, 0.55, trans)
    d.box("metal2", 0.0, 1.45, length, 1.75, trans)
    for j in range(count + 1):
        d.via1(0.15 + 0.88 * j, 0.4 if j % 2 == 0 else 1.6, trans)

    # gate bar up to the vbc bus
    gate = db.DBox(0.34, 2.23, fingers[-1][1], 2.49).transformed(trans)
    d.box("metal1", gate.left, gate.bottom, gate.right, VBC_BUS[1])
    d.via1(gate.center().x, sum(VBC_BUS) / 2)
    return gate.center().x


def draw_switches(d, x0, cell, width="20u"):
    """Switch pair of two-finger nmosHV, l 0.45u: outer strips to the tail, middle to an output."""
    xp, xn = x0 + 5.0, x0 + 7.46
    fingers = ((0.34, 0.79), (1.17, 1.62))
    for x in (xp, xn):
        d.pcell("nmosHV", x, SWITCH_BOTTOM, w=width, l="0.45u", ng="2")
        d.gate_bar([(x + a, x + b) for a, b in fingers], SWITCH_BOTTOM - 0.54)
        for s in (0.15, 1.81):
            d.via1(x + s, sum(TAIL_BAR) / 2)

    # tail bar from the cascode's drain comb to the four outer strips
    d.box("metal2", x0 + COLLECTOR + 1.05, TAIL_BAR[0], xn + 1.96, TAIL_BAR[1])

    # middle strips to the output buses
    for x, bus in ((xp + 0.98, OUTP_BUS), (xn + 0.98, OUTN_BUS)):
        y1, y2 = bus[0] + 0.7, bus[0] + 1.3
        d.box("metal1", x - 0.145, y1 - 0.145, x + 0.145, y2 + 0.145)
        d.box("metal2", x - 0.15, y1 - 0.25, x + 0.65, y2 + 0.25)
        for y in (y1, y2):
            d.via1(x, y)
            d.via2(x + 0.45, y)

    # gate stubs to the bottom edge
    for x, name in ((xp + 0.98, f"gp{cell}"), (xn + 0.98, f"gn{cell}")):
        y = SWITCH_BOTTOM - 0.36
        d.via1(x, y)
        d.box("metal2", x - 0.15, BOTTOM, x + 0.15, y + 0.145)


def draw_periphery(d):
    for cell in range(COLUMNS):
        x0 = cell * PITCH
        draw_cascode(d, x0)
        draw_switches(d, x0, cell)

    d.box("metal2", LEFT, VBC_BUS[0], (COLUMNS - 1) * PITCH + 4.6, VBC_BUS[1])
    for bus in (OUTP_BUS, OUTN_BUS):
        d.box("metal3", LEFT, bus[0], (COLUMNS - 1) * PITCH + 9.6, bus[1])

    tie_length = (COLUMNS + 1) * PITCH + UNIT_WIDTH
    d.pcell("ptap1", -PITCH, BOTTOM_TAP[0], w=f"{tie_length:.2f}u", l="0.8u")
    d.box("metal1", -PITCH, BOTTOM_TAP[0] + 0.1, RIGHT, BOTTOM_TAP[1] - 0.1)


def draw_labels(d):
    mid = lambda bus: sum(bus) / 2
    d.label("metal3", "outp", LEFT + 0.5, mid(OUTP_BUS))
    d.label("metal3", "outn", LEFT + 0.5, mid(OUTN_BUS))
    for side, offset in (("gp", 5.98), ("gn", 8.44)):
        for cell in range(COLUMNS):
            d.label("metal2", f"{side}{cell}", cell * PITCH + offset, BOTTOM + 0.3)
    d.label("metal1", "vbn", LEFT + 0.3, ROWS * ROW)
    d.label("metal2", "vbc", LEFT + 0.5, mid(VBC_BUS))


def main(path):
    d = Drawing()
    draw_source_array(d)
    draw_collectors(d)
    draw_periphery(d)
    draw_vss(d)

    # one thick-oxide box over every hv device
    d.box("thickox", -PITCH - 0.4, BOTTOM_TAP[0] - 0.4, COLUMNS * PITCH + UNIT_WIDTH + 0.4,
          ROWS * ROW + UNIT_W + 0.6)

    draw_labels(d)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    d.save(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rolid_unary.gds")
