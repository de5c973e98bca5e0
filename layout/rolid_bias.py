import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rolid_unary import (PITCH, ROW, UNIT_DRAIN, UNIT_FINGERS, UNIT_SOURCE, UNIT_W,  # noqa: E402
                         UNIT_WIDTH, Drawing, db)

# source array: 2 x 2 reference unit pairs in a ring of 12 dummy pairs
COLUMNS = 2
ROWS = 2
LEFT = -PITCH - 1.2
RIGHT = COLUMNS * PITCH + UNIT_WIDTH + 1.2
TRACK = 0.4
COLLECTOR = 2.3
RAIL = (-1.67, -0.73)
STRAP = (-2.6, -0.06)

# the block's mirror axis, where the vss spine and pin stand
AXIS = (COLUMNS * PITCH + UNIT_WIDTH - PITCH) / 2
SPINE = (AXIS - 2.5, AXIS + 2.5)

# reference cascode, 8 fingers of 2u/0.5u, below the array
CASCODE = (0.0, -14.0)
CASCODE_FINGERS = [(0.34 + 0.88 * j, 0.84 + 0.88 * j) for j in range(8)]
IREF_Y = CASCODE[1] - 0.36
VBN_COMB_Y = CASCODE[1] + 1.6
XR_COMB_Y = CASCODE[1] + 0.4

# rppd strips left of the array: dummy, level shift, filter, dummy
RES_X = (-20.4, -18.0, -15.6, -13.2)
RES_Y = IREF_Y + 0.28
RES_L = (15.2, 15.2, 7.5, 15.2)

# vss stacks along each row's strap, clear of the collector and of the vbn plate's lead
STACKS = ((-8.0, COLLECTOR - 0.6), (COLLECTOR + 0.6, RIGHT))

# the vss rail of the bottom dummy row runs on under the strips, and each dummy strip's ends
# join it by a Metal1 bar beside the strip
DUMMY_BAR = (-0.6, 1.25)

# MIMs below, the gap between them on the axis
MIM_TOP = -17.6
MIM_GAP = 6.0
VBN_MIM = 28.0
VBC_MIM = 40.0
VBC_RUN_Y = -15.0


def draw_array(d):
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
                d.via1(x0 + UNIT_DRAIN, y0 + TRACK)

        # vbn and vss rails, substrate tie under the vss rail
        d.box("metal1", LEFT, y0 + UNIT_W + 0.23, COLUMNS * PITCH + 8.72, y0 + UNIT_W + 0.49)
        tie_length = (COLUMNS + 1) * PITCH + UNIT_WIDTH
        d.pcell("ptap1", -PITCH, y0 - 1.7, w=f"{tie_length:.2f}u", l="1u")
        d.box("metal1", -PITCH, y0 + RAIL[0], RIGHT, y0 + RAIL[1])

        if 0 <= row < ROWS:
            d.box("metal2", 0.0, y0 + TRACK - 0.15, (COLUMNS - 1) * PITCH + UNIT_WIDTH, y0 + TRACK + 0.15)
            d.via2(COLLECTOR, y0 + TRACK)

    # vbn spine in Metal2 at the left, down to the cascode's drain comb; vss join at the right
    top = ROWS * ROW
    d.box("metal2", LEFT + 0.15, VBN_COMB_Y - 0.15, LEFT + 0.45, top + UNIT_W + 0.36 + 0.15)
    for row in range(-1, ROWS + 1):
        d.via1(LEFT + 0.3, row * ROW + UNIT_W + 0.36)
    d.box("metal1", RIGHT - 0.6, -ROW + RAIL[0], RIGHT, top + RAIL[1])
    d.box("metal1", RES_X[0] + DUMMY_BAR[0] - 0.2, -ROW + RAIL[0], -PITCH, -ROW + RAIL[1])


def draw_cascode(d):
    """nmosHV w=16u l=0.5u ng=8: source comb to xr, drain comb to vbn, gate bar to iref."""
    x0, y0 = CASCODE
    trans = d.pcell("nmosHV", x0, y0, w="16u", l="0.5u", ng="8")
    d.gate_bar(CASCODE_FINGERS, -0.54, trans)
    d.box("metal2", x0, XR_COMB_Y - 0.15, x0 + 7.34, XR_COMB_Y + 0.15)
    d.box("metal2", LEFT + 0.15, VBN_COMB_Y - 0.15, x0 + 7.34, VBN_COMB_Y + 0.15)
    for j in range(9):
        d.via1(x0 + 0.15 + 0.88 * j, XR_COMB_Y if j % 2 == 0 else VBN_COMB_Y)

    # collector from the reference's drain tracks
    d.box("metal3", COLLECTOR - 0.15, XR_COMB_Y - 0.15, COLLECTOR + 0.15, (ROWS - 1) * ROW + TRACK + 0.15)
    d.via2(COLLECTOR, XR_COMB_Y)

    # iref line from the gate bar to the resistors
    gate_x = x0 + 3.67
    d.via1(gate_x, IREF_Y)
    d.box("metal2", RES_X[1] + 0.35, IREF_Y - 0.15, gate_x + 0.15, IREF_Y + 0.15)


def resistor_ends(x, length):
    """Centres of the bottom and top contact bars of a strip drawn at (x, RES_Y)."""
    return (x + 0.5, RES_Y - 0.28), (x + 0.5, RES_Y + length + 0.28)


def draw_resistors(d):
    for x, length in zip(RES_X, RES_L):
        d.pcell("rppd", x, RES_Y, w="1u", l=f"{length}u", b="0", ps="0.18u")

    # dummies: both ends to the vss rail by a bar on the outer side
    for x, side in ((RES_X[0], DUMMY_BAR[0]), (RES_X[3], DUMMY_BAR[1])):
        bottom, top = resistor_ends(x, RES_L[0])
        d.box("metal1", x + side, bottom[1] - 0.15, x + side + 0.3, top[1] + 0.15)
        for _, y in (bottom, top):
            d.box("metal1", min(x + 0.5, x + side), y - 0.15, max(x + 0.5, x + side + 0.3), y + 0.15)

    # both bottoms on iref
    for x in RES_X[1:3]:
        d.via1(x + 0.5, IREF_Y)

    # level shift top to the vbn spine
    _, top = resistor_ends(RES_X[1], RES_L[1])
    d.via1(*top)
    d.box("metal2", top[0] - 0.15, top[1] - 0.15, LEFT + 0.45, top[1] + 0.15)

    # filter top down to the vbc run
    _, top = resistor_ends(RES_X[2], RES_L[2])
    d.via1(*top)
    d.box("metal2", top[0] - 0.25, top[1] - 0.25, top[0] + 0.25, top[1] + 0.25)
    d.via2(*top)
    d.box("metal3", top[0] - 0.15, VBC_RUN_Y - 0.15, top[0] + 0.15, top[1] + 0.15)


def stack(d, x1, y1, x2, y2, bottom, top):
    """Islands and full cut arrays from metal `bottom` up to metal `top` over one box."""
    metals = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
    vias = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]
    lo, hi = metals.index(bottom), metals.index(top)
    for level in range(lo, hi + 1):
        d.box(metals[level], x1, y1, x2, y2)
    for level in range(lo, hi):
        d.cuts(vias[level], x1, y1, x2, y2)


def draw_mims(d):
    vbn_x = AXIS - MIM_GAP / 2 - VBN_MIM
    vbc_x = AXIS + MIM_GAP / 2
    d.pcell("cmim", vbn_x, MIM_TOP - VBN_MIM, w=f"{VBN_MIM}u", l=f"{VBN_MIM}u")
    d.pcell("cmim", vbc_x, MIM_TOP - VBC_MIM, w=f"{VBC_MIM}u", l=f"{VBC_MIM}u")

    # bottom plates: Metal5 across the gap, up to the vss spine
    bottom = MIM_TOP - VBN_MIM
    d.box("metal5", AXIS - MIM_GAP / 2, bottom, AXIS + MIM_GAP / 2, MIM_TOP)
    stack(d, AXIS - 1.5, bottom + 1.0, AXIS + 1.5, MIM_TOP - 1.0, "metal5", "topmetal1")
    d.cuts("topvia2", AXIS - 1.5, bottom + 1.0, AXIS + 1.5, MIM_TOP - 1.0)

    # top plates: vbn from the spine's foot, vbc from the filter's run
    x = LEFT + 0.3
    stack(d, x - 0.85, VBN_COMB_Y - 0.85, x + 0.85, VBN_COMB_Y + 0.85, "metal2", "topmetal1")
    d.box("topmetal1", x - 0.85, MIM_TOP + 0.14 - 1.0, x + 0.85, VBN_COMB_Y)
    x = AXIS + MIM_GAP / 2 + 8.0
    _, top = resistor_ends(RES_X[2], RES_L[2])
    d.box("metal3", top[0] - 0.15, VBC_RUN_Y - 0.15, x, VBC_RUN_Y + 0.15)
    stack(d, x - 0.85, VBC_RUN_Y - 0.85, x + 0.85, VBC_RUN_Y + 0.85, "metal3", "topmetal1")
    d.box("topmetal1", x - 0.85, MIM_TOP + 0.14 - 1.0, x + 0.85, VBC_RUN_Y)


def draw_vss(d):
    """Each row's rail strapped in Metal2, the straps and the MIMs' plates stacked up to the
    TopMetal2 spine on the axis, which is the vss pin."""
    for row in range(-1, ROWS + 1):
        y0 = row * ROW
        d.box("metal2", -PITCH, y0 + STRAP[0], RIGHT, y0 + STRAP[1])
        d.cuts("via1", -PITCH + 0.2, y0 + RAIL[0], RIGHT - 0.2, y0 + RAIL[1])
        for x1, x2 in STACKS:
            stack(d, x1, y0 + STRAP[0], x2, y0 + STRAP[1], "metal2", "metal4")
        stack(d, STACKS[0][0], y0 + STRAP[0], STACKS[-1][1], y0 + STRAP[1], "metal4", "topmetal1")
        d.cuts("topvia2", SPINE[0], y0 + STRAP[0], SPINE[1], y0 + STRAP[1])
    spine_bottom = MIM_TOP - VBN_MIM
    spine_top = ROWS * ROW + UNIT_W + 0.49
    d.box("topmetal2", SPINE[0], spine_bottom, SPINE[1], spine_top)
    d.pin("topmetal2", "vss", SPINE[0], spine_bottom, SPINE[1], spine_top)


def draw_labels(d):
    d.label("metal2", "iref", RES_X[2] + 1.5, IREF_Y)
    d.label("metal2", "vbn", LEFT + 0.3, ROWS * ROW)
    _, top = resistor_ends(RES_X[2], RES_L[2])
    d.label("metal3", "vbc", top[0], VBC_RUN_Y)
    d.box("metal2", RIGHT - 2.0, -ROW - 4.0, RIGHT, -ROW - 3.4)
    d.label("metal2", "vdd", RIGHT - 1.0, -ROW - 3.7)


def main(path):
    d = Drawing()
    d.layout.rename_cell(d.top.cell_index(), "rolid_bias")
    draw_array(d)
    draw_cascode(d)
    draw_resistors(d)
    draw_mims(d)
    draw_vss(d)

    # one thick-oxide box over every hv device
    d.box("thickox", -PITCH - 0.4, CASCODE[1] - 0.9, COLUMNS * PITCH + UNIT_WIDTH + 0.4,
          ROWS * ROW + UNIT_W + 0.6)

    draw_labels(d)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    d.save(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rolid_bias.gds")
