import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rolid_unary import (BAR_WIDTH, BOTTOM, BOTTOM_TAP, CASCODE_TOP, COLLECTOR, COLLECTOR_CLEAR,
                         OUTN_BUS, OUTP_BUS, PITCH, RAIL, ROW, STRAP, SWITCH_BOTTOM, TAIL_BAR,
                         TRACK_PITCH, TRACK_Y0, UNIT_DRAIN, UNIT_FINGERS, UNIT_SOURCE, UNIT_W,
                         UNIT_WIDTH, UPPER, VBC_BUS, Drawing, draw_cascode, draw_stack,
                         draw_switches)

# units of I_u of cells b0..b4 (b1 the spare)
WEIGHTS = (1, 1, 2, 4, 8)

# Cell of each active unit pair, top row first, in the columns between the dummy ones. b4 takes
# the corners and b3 the middles of the sides, so both share the centre of b2. A 1 I_u cell
# uses one finger of its pair (L or R); b0 and b1 sit point-symmetric about the centre.
PLAN = (("4", "0L", "4"),
        ("3", "2", "3"),
        ("4", "1R", "4"))
ROWS = len(PLAN)
COLUMNS = len(WEIGHTS)
CELLS = len(WEIGHTS)

LEFT = -1.2
RIGHT = (COLUMNS - 1) * PITCH + UNIT_WIDTH + 1.2


def placed(column, row):
    """(cell, active fingers) of the pair at (column, row), or None for a dummy."""
    if not (0 <= row < ROWS and 1 <= column <= COLUMNS - 2):
        return None
    entry = PLAN[ROWS - 1 - row][column - 1]
    cell = int(entry[0])
    side = entry[1:]
    fingers = {"": UNIT_FINGERS, "L": UNIT_FINGERS[:1], "R": UNIT_FINGERS[1:]}[side]
    return cell, fingers


def cells_in(row):
    return sorted({placed(c, row)[0] for c in range(1, COLUMNS - 1)})


def draw_idle_finger(d, x0, y0, finger):
    """Gate of a 1 I_u cell's idle finger to vss: a poly pad below the active, contacted to
    Metal1 that joins the finger's outer source tie."""
    a, b = x0 + finger[0], x0 + finger[1]
    d.box("poly", a, y0 - 0.5, b, y0 - 0.18)
    if finger == UNIT_FINGERS[0]:
        d.contacts(a + 0.05, b - 0.25, y0 - 0.35)
        d.box("metal1", x0 + UNIT_SOURCE[0] - 0.08, y0 - 0.5, b - 0.2, y0 - 0.2)
    else:
        d.contacts(a + 0.25, b - 0.05, y0 - 0.35)
        d.box("metal1", a + 0.2, y0 - 0.5, x0 + UNIT_SOURCE[1] + 0.08, y0 - 0.2)


def draw_source_array(d):
    for row in range(-1, ROWS + 1):
        y0 = row * ROW
        for column in range(COLUMNS):
            x0 = column * PITCH
            d.pcell("nmosHV", x0, y0, w="10u", l="4u", ng="2")
            cell = placed(column, row)
            fingers = cell[1] if cell else UNIT_FINGERS
            d.gate_bar([(x0 + a, x0 + b) for a, b in fingers], y0 + UNIT_W + 0.18)
            ties = UNIT_SOURCE if cell else UNIT_SOURCE + (UNIT_DRAIN,)
            for x in ties:
                d.box("metal1", x0 + x - 0.08, y0 - 0.8, x0 + x + 0.08, y0 + 0.1)
            if cell:
                track = cells_in(row).index(cell[0])
                d.via1(x0 + UNIT_DRAIN, y0 + TRACK_Y0 + TRACK_PITCH * track)
                # The pair's other finger stays drawn, its gate on vss, so that the active
                # finger keeps the poly, diffusion and neighbours of a unary unit.
                for finger in UNIT_FINGERS:
                    if finger not in cell[1]:
                        draw_idle_finger(d, x0, y0, finger)

        # vbn and vss rails, substrate tie under the vss rail
        d.box("metal1", LEFT, y0 + UNIT_W + 0.23, (COLUMNS - 1) * PITCH + 8.72, y0 + UNIT_W + 0.49)
        tie_length = (COLUMNS - 1) * PITCH + UNIT_WIDTH
        d.pcell("ptap1", 0.0, y0 - 1.7, w=f"{tie_length:.2f}u", l="1u")
        d.box("metal1", 0.0, y0 - 1.67, RIGHT, y0 - 0.73)

        # drain tracks over the row, one per cell in it
        if 0 <= row < ROWS:
            for k in range(len(cells_in(row))):
                y = y0 + TRACK_Y0 + TRACK_PITCH * k
                d.box("metal2", 0.0, y - 0.15, (COLUMNS - 1) * PITCH + UNIT_WIDTH, y + 0.15)

    # rail joins at the array's sides
    top = ROWS * ROW
    d.box("metal1", LEFT, -ROW + UNIT_W + 0.23, LEFT + 0.6, top + UNIT_W + 0.49)
    d.box("metal1", RIGHT - 0.6, BOTTOM_TAP[0], RIGHT, top - 0.73)


def draw_collectors(d):
    """Each cell's drain tracks down to its cascode, in Metal3 at its column."""
    for cell in range(CELLS):
        x = cell * PITCH + COLLECTOR
        rows = [row for row in range(ROWS) if cell in cells_in(row)]
        top = rows[-1] * ROW + TRACK_Y0 + TRACK_PITCH * cells_in(rows[-1]).index(cell) + 0.15
        d.box("metal3", x - 0.15, CASCODE_TOP - 0.55, x + 0.15, top)
        d.via2(x, CASCODE_TOP - 0.4)
        for row in rows:
            d.via2(x, row * ROW + TRACK_Y0 + TRACK_PITCH * cells_in(row).index(cell))


def draw_periphery(d):
    """Cascode and switch pair of each cell at its column, sized 1 finger and 1.25 um of
    switch width per I_u; short devices reach the unary array's tail bar and output buses
    through their strips drawn longer."""
    for cell, weight in enumerate(WEIGHTS):
        x0 = cell * PITCH
        draw_cascode(d, x0, weight)
        comb = x0 + COLLECTOR - 0.4 + 1.45
        d.box("metal2", comb, CASCODE_TOP, comb + 0.3, min(CASCODE_TOP - 0.88 * weight - 0.3,
                                                            TAIL_BAR[0]))
        draw_switches(d, x0, cell, width=f"{1.25 * weight:g}u")
        top = SWITCH_BOTTOM + 0.625 * weight
        for x, bus in ((x0 + 5.0, OUTP_BUS), (x0 + 7.46, OUTN_BUS)):
            for strip in (0.15, 1.81):
                d.box("metal1", x + strip - 0.08, top - 0.1, x + strip + 0.08, sum(TAIL_BAR) / 2)
            if top < bus[0] + 1.3:
                d.box("metal1", x + 0.9, top - 0.1, x + 1.06, bus[0] + 1.3)

    d.box("metal2", LEFT, VBC_BUS[0], (COLUMNS - 1) * PITCH + 4.6, VBC_BUS[1])
    for bus in (OUTP_BUS, OUTN_BUS):
        d.box("metal3", LEFT, bus[0], (COLUMNS - 1) * PITCH + 9.6, bus[1])

    tie_length = (COLUMNS - 1) * PITCH + UNIT_WIDTH
    d.pcell("ptap1", 0.0, BOTTOM_TAP[0], w=f"{tie_length:.2f}u", l="0.8u")
    d.box("metal1", 0.0, BOTTOM_TAP[0] + 0.1, RIGHT, BOTTOM_TAP[1] - 0.1)


def segments():
    """x spans of the vss stacks along a row: the Metal3 room between the cells' collectors."""
    edges = [cell * PITCH + COLLECTOR for cell in range(CELLS)]
    spans = [(0.0, edges[0] - COLLECTOR_CLEAR)]
    spans += [(a + COLLECTOR_CLEAR, b - COLLECTOR_CLEAR) for a, b in zip(edges, edges[1:])]
    spans.append((edges[-1] + COLLECTOR_CLEAR, RIGHT - 0.5))
    return spans


def draw_vss(d):
    """Each active row's rail strapped up to TopMetal2, the straps joined by a bar at each side
    of the array, which is a vss pin."""
    for row in range(ROWS):
        y0 = row * ROW
        centre = y0 + sum(RAIL) / 2
        d.box("metal2", 0.0, y0 + STRAP[0], RIGHT, y0 + STRAP[1])
        for layer, half in UPPER.items():
            d.box(layer, LEFT, centre - half, RIGHT, centre + half)
        for x1, x2 in segments():
            draw_stack(d, x1, x2, y0)

    top = ROWS * ROW + UNIT_W + 0.49
    for x1 in (LEFT, RIGHT - BAR_WIDTH):
        d.box("topmetal2", x1, BOTTOM, x1 + BAR_WIDTH, top)
        d.pin("topmetal2", "vss", x1, BOTTOM, x1 + BAR_WIDTH, top)


def draw_labels(d):
    mid = lambda bus: sum(bus) / 2
    d.label("metal3", "outp", LEFT + 0.5, mid(OUTP_BUS))
    d.label("metal3", "outn", LEFT + 0.5, mid(OUTN_BUS))
    for side, offset in (("gp", 5.98), ("gn", 8.44)):
        for cell in range(CELLS):
            d.label("metal2", f"{side}{cell}", cell * PITCH + offset, BOTTOM + 0.3)
    d.label("metal1", "vbn", LEFT + 0.3, ROWS * ROW)
    d.label("metal2", "vbc", LEFT + 0.5, mid(VBC_BUS))


def main(path):
    d = Drawing("rolid_binary")
    draw_source_array(d)
    draw_collectors(d)
    draw_periphery(d)
    draw_vss(d)

    # one thick-oxide box over every hv device
    d.box("thickox", -0.4, BOTTOM_TAP[0] - 0.4, (COLUMNS - 1) * PITCH + UNIT_WIDTH + 0.4,
          ROWS * ROW + UNIT_W + 0.6)

    draw_labels(d)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    d.save(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rolid_binary.gds")
