"""TopMetal2 space beside a wide line (the kit's TM2.bR): at least 5.0 um where a line is wider
than 5.0 um and the facing run is longer than 50.0 um.

The kit's KLayout deck measures this rule as the separation between TopMetal2 and its own wide
part, which finds no space between two parts of one merged polygon, such as two straps joined
by a bar. This check takes the space of the merged layer, notches included, and keeps the pairs
in which one edge runs along a wide line.
"""

import argparse
import sys

import klayout.db as db

TOPMETAL2 = (134, 0)
SPACE = 5.0
WIDE = 5.0
RUN = 50.0


def markers(gds, cell):
    """(x, y, space) of each short space beside a wide TopMetal2 line of the cell, in um."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    dbu = layout.dbu
    metal = db.Region(top.begin_shapes_rec(layout.layer(*TOPMETAL2))).merged()

    # a line narrower than WIDE, or exactly WIDE, vanishes when shrunk by half of it
    half = round(WIDE / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal

    # one database unit over RUN: a run of exactly RUN passes, as in the kit's deck
    pairs = metal.space_check(round(SPACE / dbu), False, db.Metrics.Euclidian, None,
                              round(RUN / dbu) + 1, None)
    along = wide.sized(1)
    found = []
    for pair in pairs.each():
        if any(not db.Edges([edge]).inside_part(along).is_empty()
               for edge in (pair.first, pair.second)):
            centre = pair.bbox().center()
            found.append((centre.x * dbu, centre.y * dbu, pair.distance() * dbu))
    return sorted(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="CELL.gds, the cell named after the file")
    args = parser.parse_args(argv)
    status = 0
    for gds in args.gds:
        cell = gds.rsplit("/", 1)[-1].removesuffix(".gds")
        found = markers(gds, cell)
        print(f"{cell}: {len(found)} TM2.bR")
        for x, y, space in found:
            print(f"  ({x:.3f}, {y:.3f}) space {space:.3f} um")
        status |= bool(found)
    return status


if __name__ == "__main__":
    sys.exit(main())
