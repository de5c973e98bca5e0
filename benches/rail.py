"""Command bench `rail`: the rise of every unit's source above the block's vss pins, from the
drawn vss shapes of the built GDS and the kit's sheet, via and contact resistances."""

import argparse
import os
import re
import subprocess
import sys
import time


def _klayout_or_reexec():
    """Import klayout.db, or run this script again with a Python that has it."""
    try:
        import klayout.db  # noqa: F401
        return
    except ImportError:
        pass
    for candidate in (os.environ.get("PYTHON_EXE", ""), "/opt/eda/bin/python3"):
        if not candidate or not os.path.exists(candidate):
            continue
        if os.path.realpath(candidate) == os.path.realpath(sys.executable):
            continue
        check = subprocess.run([candidate, "-c", "import klayout.db, scipy"], capture_output=True)
        if check.returncode == 0:
            os.execv(candidate, [candidate] + sys.argv)
    sys.exit("error: no Python with klayout.db and scipy (tried python3, $PYTHON_EXE, "
             "/opt/eda/bin/python3)")


if __name__ == "__main__":
    _klayout_or_reexec()

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as splinalg

# I_u of the architecture (I_FS / 255) and the width of the 1-LSB unit device
UNIT_CURRENT = 4.0e-3 / 255
UNIT_WIDTH_UM = 5.0
# a drawn cell's current against the netlist's, a fraction of the largest cell
CURRENT_TOLERANCE = 1e-3

# metal stack: GDS layer, name in the Magic extraction tech file, grid pitch (um)
METALS = [
    ("Metal1", 8, "metal1", 0.1),
    ("Metal2", 10, "metal2", 0.2),
    ("Metal3", 30, "metal3", 0.2),
    ("Metal4", 50, "metal4", 0.4),
    ("Metal5", 67, "metal5", 0.4),
    ("TopMetal1", 126, "metal6", 0.8),
    ("TopMetal2", 134, "metal7", 0.8),
]
# cut layers between neighbouring metals: GDS layer, Magic name, metal below
VIAS = [
    ("Via1", 19, "via1", 0),
    ("Via2", 29, "via2", 1),
    ("Via3", 49, "via3", 2),
    ("Via4", 66, "via4", 3),
    ("TopVia1", 125, "via5", 4),
    ("TopVia2", 133, "via6", 5),
]
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
CONTACT_NAME = "alldiffcont"
TEXT, PIN = 25, 2

VARIANTS = {"typical": "", "high": "hrhc", "low": "lrlc"}
DEFAULT_TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"


class RailError(Exception):
    pass


# kit resistances

def read_tech(path, variant=""):
    """Sheet resistances (ohm/sq) and cut resistances (ohm) of one variant of the extract
    section of a Magic tech file: resist lines give mohm/sq, contact lines mohm a cut."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RailError(f"tech file: {error}") from None
    values, section, active = {}, False, None
    for raw in lines:
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if not section:
            section = words == ["extract"]
            continue
        if words[0] == "end":
            break
        if words[0] == "variants":
            if words[1:] == ["*"]:
                active = None
                continue
            names = re.findall(r"\(([^)]*)\)", line)
            if not names:
                raise RailError(f"tech file: unparsed variants line {raw!r}")
            active = {n.strip() for n in names}
            continue
        if words[0] not in ("resist", "contact") or active is not None and variant not in active:
            continue
        if words[0] == "resist":
            match = re.fullmatch(r"\S*/(\S+)", words[1]) if len(words) >= 3 else None
            if not match:
                continue
            name = match.group(1)
        else:
            if len(words) < 3:
                raise RailError(f"tech file: unparsed contact line {raw!r}")
            name = words[1]
        try:
            value = float(words[2]) / 1000.0
        except ValueError:
            raise RailError(f"tech file: unparsed value in {raw!r}") from None
        if not value > 0:
            raise RailError(f"tech file: resistance not positive in {raw!r}")
        values[name] = value
    if not section:
        raise RailError(f"tech file {path}: no extract section")
    if not values:
        raise RailError(f"tech file {path}: no resistances for variant '({variant})'")
    return values


def resistance(values, name):
    if name not in values:
        raise RailError(f"tech file gives no resistance for {name}")
    return values[name]


# netlist

def cell_currents(path, cell, ground):
    """Currents of the cells of a netlist of the block (the extracted one under signoff, else
    the schematic): its nmos devices with the source on ground and the drain elsewhere carry
    I_u for each UNIT_WIDTH_UM of width, summed over each drain net. A device with its gate on
    ground carries nothing: a 1 I_u cell's idle finger."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RailError(f"netlist: {error}") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside, found, currents = False, False, {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside or key[0] not in "xm" or len(words) < 6:
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        if "nmos" not in model or source != ground or drain == ground or gate == ground:
            continue
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        width = re.fullmatch(r"([0-9.eE+-]+)u", params.get("w", ""))
        count = re.fullmatch(r"[0-9]+", params.get("m", "1"))
        if not width or not count:
            raise RailError(f"netlist: no width in um or no whole m on {words[0]}")
        current = UNIT_CURRENT * float(width.group(1)) * int(count.group(0)) / UNIT_WIDTH_UM
        currents[drain] = currents.get(drain, 0.0) + current
    if not found:
        raise RailError(f"netlist {path}: no subcircuit {cell}")
    if not currents:
        raise RailError(f"netlist {path}: no source device on {ground} in {cell}")
    return list(currents.values())


# layout

class Layout:
    """The flattened shapes of one top cell, and the nets of its metal and via layers and of
    the gate poly contacted to them."""

    def __init__(self, path, cell):
        if not os.path.isfile(path):
            raise RailError(f"no layout {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise RailError(f"layout {path} unreadable: {error}") from None
        top = self.layout.cell(cell) if self.layout.has_cell(cell) else None
        if top is None:
            raise RailError(f"layout {path}: no cell {cell}")
        self.top = top
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.metal = [self.l2n.make_layer(self._index(number, 0), name)
                      for name, number, _, _ in METALS]
        self.via = [self.l2n.make_layer(self._index(number, 0), name)
                    for name, number, _, _ in VIAS]
        for region in self.metal:
            self.l2n.connect(region)
        for (_, _, _, below), region in zip(VIAS, self.via):
            self.l2n.connect(region)
            self.l2n.connect(self.metal[below], region)
            self.l2n.connect(region, self.metal[below + 1])
        self.poly = self.l2n.make_layer(self._index(*GATPOLY), "GatPoly")
        cont = self.l2n.make_layer(self._index(*CONT), "Cont")
        self.l2n.connect(self.poly)
        self.l2n.connect(cont)
        self.l2n.connect(self.poly, cont)
        self.l2n.connect(cont, self.metal[0])
        self.l2n.extract_netlist()

    def _index(self, layer, datatype):
        return self.layout.layer(layer, datatype)

    def region(self, layer, datatype=0):
        return db.Region(self.top.begin_shapes_rec(self._index(layer, datatype)))

    def texts(self, layer, datatype):
        found = []
        iterator = self.top.begin_shapes_rec(self._index(layer, datatype))
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                found.append((text.string, db.Point(text.trans.disp.x, text.trans.disp.y)))
            iterator.next()
        return found

    def net_at(self, metal, point):
        return self.l2n.probe_net(self.metal[metal], db.DPoint(point.x * self.dbu, point.y * self.dbu))

    def gate_net(self, point):
        return self.l2n.probe_net(self.poly, db.DPoint(point.x * self.dbu, point.y * self.dbu))

    def net_shapes(self, net, region):
        return self.l2n.shapes_of_net(net, region, True)


def ground_net(layout, name):
    """The net under the ground labels and the pin area of each label (pin shapes of the
    same metal under the label, else the label's point)."""
    nets, pins = {}, []
    for index, (_, number, _, _) in enumerate(METALS):
        for string, point in layout.texts(number, TEXT):
            if string != name:
                continue
            net = layout.net_at(index, point)
            if net is None:
                raise RailError(f"label {name} at {point} lies on no {METALS[index][0]}")
            nets[net.cluster_id] = net
            pin = layout.region(number, PIN).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if pin.is_empty():
                pin = db.Region(db.Box(point, point).enlarged(1, 1))
            pins.append((index, pin))
    if not nets:
        raise RailError(f"no label {name} on any metal")
    if len(nets) > 1:
        raise RailError(f"the {len(nets)} labels {name} lie on separate nets")
    return next(iter(nets.values())), pins


def fingers_of(layout, vss):
    """Current fingers: (unit, source diffusion, drain net, gate width in um) for every gate
    over diffusion with a vss source, a drain on another net and a gate that is not on vss;
    and the contact cuts of each source diffusion."""
    activ = layout.region(*ACTIV).merged() - layout.region(*PSD)
    gate = layout.region(*GATPOLY).merged()
    diffusion = (activ - gate).merged()
    channels = list((activ & gate).merged().each())
    units = list(activ.merged().each())
    pieces = list(diffusion.each())
    if not channels or not pieces:
        raise RailError("layout has no gate over diffusion (Activ, GatPoly)")
    cont = layout.region(*CONT)
    vss_m1 = layout.net_shapes(vss, layout.metal[0]).merged()
    vss_cuts = cont & vss_m1

    boxes = np.array([[p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top]
                      for p in pieces])
    unit_boxes = np.array([[u.bbox().left, u.bbox().bottom, u.bbox().right, u.bbox().top]
                           for u in units])

    def containing(polygons, bbox_array, point):
        hits = np.nonzero((bbox_array[:, 0] <= point.x) & (bbox_array[:, 2] >= point.x)
                          & (bbox_array[:, 1] <= point.y) & (bbox_array[:, 3] >= point.y))[0]
        return [int(k) for k in hits if polygons[k].inside(point)]

    cuts_of = {}
    for cut in vss_cuts.each():
        centre = cut.bbox().center()
        owner = containing(pieces, boxes, centre)
        if len(owner) == 1:
            cuts_of.setdefault(owner[0], []).append(centre)
    drain_cuts = {}
    for cut in (cont - vss_cuts).each():
        centre = cut.bbox().center()
        owner = containing(pieces, boxes, centre)
        if len(owner) == 1:
            drain_cuts.setdefault(owner[0], centre)

    fingers = []
    for channel in channels:
        grown = channel.bbox().enlarged(1, 1)
        near = np.nonzero((boxes[:, 0] <= grown.right) & (boxes[:, 2] >= grown.left)
                          & (boxes[:, 1] <= grown.top) & (boxes[:, 3] >= grown.bottom))[0]
        sides = [int(k) for k in near
                 if not (db.Region(pieces[k]) & db.Region(grown)).is_empty()]
        if len(sides) != 2:
            continue
        source = [k for k in sides if k in cuts_of]
        drain = [k for k in sides if k not in cuts_of and k in drain_cuts]
        if len(source) != 1 or len(drain) != 1:
            continue
        net = layout.net_at(0, drain_cuts[drain[0]])
        if net is None:
            continue
        gate = layout.gate_net(channel.bbox().center())
        if gate is not None and gate.cluster_id == vss.cluster_id:
            continue
        unit = containing(units, unit_boxes, channel.bbox().center())
        if len(unit) != 1:
            raise RailError(f"gate at {channel.bbox().center()} lies in no single diffusion")
        fingers.append((unit[0], source[0], net.cluster_id, gate_width(channel, boxes[source[0]],
                                                                        layout.dbu)))
    if not fingers:
        raise RailError("no finger with its source on the ground net and its drain elsewhere")
    sources = {k: cuts_of[k] for _, k, _, _ in fingers}
    return fingers, sources


def gate_width(channel, source, dbu):
    """Width (um) of a box channel: its extent across the side that the source touches."""
    if not channel.is_box():
        raise RailError(f"gate at {channel.bbox()} is no box")
    box = channel.bbox()
    if source[2] <= box.left or source[0] >= box.right:
        return box.height() * dbu
    if source[3] <= box.bottom or source[1] >= box.top:
        return box.width() * dbu
    raise RailError(f"gate at {box} has its source on no side")


# network

class Grid:
    """One metal layer of the ground net as a grid of cells with their drawn coverage."""

    def __init__(self, region, pitch, dbu):
        self.h = pitch
        box = region.bbox()
        self.x0 = np.floor(box.left * dbu / pitch) * pitch
        self.y0 = np.floor(box.bottom * dbu / pitch) * pitch
        nx = int(np.ceil((box.right * dbu - self.x0) / pitch - 1e-9))
        ny = int(np.ceil((box.top * dbu - self.y0) / pitch - 1e-9))
        self.cover = np.zeros((max(nx, 1), max(ny, 1)))
        for polygon in region.decompose_trapezoids_to_region().each():
            if not polygon.is_box():
                raise RailError(f"shape at {polygon.bbox()} is not Manhattan")
            b = polygon.bbox()
            self._add(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
        np.clip(self.cover, 0.0, 1.0, out=self.cover)
        self.node = np.full(self.cover.shape, -1, dtype=np.int64)

    def _overlap(self, a, b, origin, count):
        first = max(int(np.floor((a - origin) / self.h)), 0)
        last = min(int(np.ceil((b - origin) / self.h)), count)
        edges = origin + self.h * np.arange(first, last + 1)
        return first, np.clip(np.minimum(edges[1:], b) - np.maximum(edges[:-1], a), 0, None) / self.h

    def _add(self, x1, y1, x2, y2):
        i, wx = self._overlap(x1, x2, self.x0, self.cover.shape[0])
        j, wy = self._overlap(y1, y2, self.y0, self.cover.shape[1])
        self.cover[i:i + len(wx), j:j + len(wy)] += np.outer(wx, wy)

    def cell(self, x, y):
        i = int(np.floor((x - self.x0) / self.h))
        j = int(np.floor((y - self.y0) / self.h))
        if not (0 <= i < self.cover.shape[0] and 0 <= j < self.cover.shape[1]):
            return None
        return i, j

    def centres_inside(self, region, dbu):
        """Cells whose centre lies in the region."""
        inside = np.zeros(self.cover.shape, dtype=bool)
        for polygon in region.decompose_trapezoids_to_region().each():
            b = polygon.bbox()
            i1 = int(np.ceil((b.left * dbu - self.x0) / self.h - 0.5))
            i2 = int(np.floor((b.right * dbu - self.x0) / self.h - 0.5))
            j1 = int(np.ceil((b.bottom * dbu - self.y0) / self.h - 0.5))
            j2 = int(np.floor((b.top * dbu - self.y0) / self.h - 0.5))
            inside[max(i1, 0):max(i2 + 1, 0), max(j1, 0):max(j2 + 1, 0)] = True
        return inside & (self.node >= 0)


class Network:
    def __init__(self):
        self.count = 0
        self.rows, self.cols, self.g = [], [], []

    def nodes(self, n):
        first = self.count
        self.count += n
        return np.arange(first, first + n)

    def join(self, a, b, g):
        self.rows.append(np.atleast_1d(a))
        self.cols.append(np.atleast_1d(b))
        self.g.append(np.broadcast_to(np.asarray(g, dtype=float), np.atleast_1d(a).shape))

    def sheet(self, grid, rho):
        covered = grid.cover > 1e-6
        grid.node[covered] = self.nodes(int(covered.sum()))
        c, n = grid.cover, grid.node
        for axis in (0, 1):
            a = (slice(None, -1), slice(None)) if axis == 0 else (slice(None), slice(None, -1))
            b = (slice(1, None), slice(None)) if axis == 0 else (slice(None), slice(1, None))
            both = (n[a] >= 0) & (n[b] >= 0)
            r = rho / 2 * (1 / c[a][both] + 1 / c[b][both])
            self.join(n[a][both], n[b][both], 1 / r)

    def matrix(self):
        rows = np.concatenate(self.rows)
        cols = np.concatenate(self.cols)
        g = np.concatenate(self.g)
        off = sparse.coo_matrix((-g, (rows, cols)), shape=(self.count, self.count))
        off = (off + off.T).tocsr()
        diagonal = -np.asarray(off.sum(axis=1)).ravel()
        return (off + sparse.diags(diagonal)).tocsr()


def solve(matrix, injection, grounded):
    """Node potentials with the grounded nodes at 0 V and the injected currents (A)."""
    if not grounded.any():
        raise RailError("no grid cell under the ground pins")
    count, label = csgraph.connected_components(matrix, directed=False)
    live = np.zeros(count, dtype=bool)
    live[np.unique(label[grounded])] = True
    fed = np.unique(label[injection != 0])
    stranded = fed[~live[fed]]
    if len(stranded):
        raise RailError(f"{len(stranded)} pieces of the ground net carry current and reach "
                        "no ground pin")
    keep = live[label] & ~grounded
    index = np.nonzero(keep)[0]
    reduced = matrix[index][:, index].tocsc()
    potential = np.zeros(matrix.shape[0])
    factor = splinalg.splu(reduced, permc_spec="MMD_AT_PLUS_A", diag_pivot_thresh=0.0,
                           options={"SymmetricMode": True})
    potential[index] = factor.solve(injection[index])
    if not np.all(np.isfinite(potential)):
        raise RailError("the network solve gave no finite potentials")
    return potential


def rail(gds, cell, netlist, tech, variant="", ground="vss", pitch_scale=1.0):
    """Source rises (V) of the units and cells of a drawn block.

    Every metal layer of the ground net becomes a grid of cells whose conductance follows the
    drawn coverage; each via cut joins the cells above and below it, and each source diffusion
    joins its Metal1 through its contact cuts. A finger is a gate off the ground net over
    diffusion between a ground source and a drain on another net; the fingers on one drain net
    make a cell, and one diffusion polygon makes a unit. Each finger carries I_u for each
    UNIT_WIDTH_UM of its drawn gate width, and the cells' sums must equal the currents of the
    netlist's source devices, compared sorted. The ground point is the area of the pins
    (pin shapes under the ground labels), held at 0 V. A unit's rise is that of its source
    diffusions behind their contacts.
    """
    started = time.process_time()
    values = read_tech(tech, variant)
    currents = cell_currents(netlist, cell, ground)
    layout = Layout(gds, cell)
    dbu = layout.dbu
    vss, pins = ground_net(layout, ground)
    fingers, sources = fingers_of(layout, vss)

    cells = sorted({net for _, _, net, _ in fingers})
    if len(cells) != len(currents):
        raise RailError(f"layout has {len(cells)} cells on {ground}, netlist {len(currents)}")
    finger_current = [UNIT_CURRENT * width / UNIT_WIDTH_UM for _, _, _, width in fingers]
    drawn = {net: 0.0 for net in cells}
    for (_, _, net, _), current in zip(fingers, finger_current):
        drawn[net] += current
    for a, b in zip(sorted(drawn.values()), sorted(currents)):
        if abs(a - b) > CURRENT_TOLERANCE * max(currents):
            raise RailError("drawn cells carry " + " ".join(f"{v / UNIT_CURRENT:.3f}" for v in
                                                          sorted(drawn.values()))
                            + " I_u, the netlist's " + " ".join(f"{v / UNIT_CURRENT:.3f}" for v in
                                                               sorted(currents)))

    network = Network()
    grids = []
    for index, (name, _, magic, pitch) in enumerate(METALS):
        region = layout.net_shapes(vss, layout.metal[index]).merged()
        if region.is_empty():
            grids.append(None)
            continue
        grid = Grid(region, pitch * pitch_scale, dbu)
        network.sheet(grid, resistance(values, magic))
        grids.append(grid)
    if grids[0] is None:
        raise RailError(f"net {ground} has no Metal1")

    cut_counts = {}
    for (name, _, magic, below), region in zip(VIAS, layout.via):
        cuts = layout.net_shapes(vss, region)
        if cuts.is_empty():
            continue
        if grids[below] is None or grids[below + 1] is None:
            raise RailError(f"{name} cuts of {ground} without metal on both sides")
        r = resistance(values, magic)
        a, b = [], []
        for cut in cuts.each():
            if not cut.is_box():
                raise RailError(f"{name} cut at {cut.bbox()} is not a box")
            centre = cut.bbox().center()
            x, y = centre.x * dbu, centre.y * dbu
            for grid, side in ((grids[below], a), (grids[below + 1], b)):
                at = grid.cell(x, y)
                if at is None or grid.node[at] < 0:
                    raise RailError(f"{name} cut at ({x:.3f}, {y:.3f}) has no metal in the grid")
                side.append(grid.node[at])
        network.join(np.array(a), np.array(b), 1 / r)
        cut_counts[name] = len(a)

    contact = resistance(values, CONTACT_NAME)
    source_node = dict(zip(sources, network.nodes(len(sources))))
    a, b = [], []
    for piece, centres in sources.items():
        for centre in centres:
            at = grids[0].cell(centre.x * dbu, centre.y * dbu)
            if at is None or grids[0].node[at] < 0:
                raise RailError(f"source contact at {centre} has no Metal1 in the grid")
            a.append(source_node[piece])
            b.append(grids[0].node[at])
    network.join(np.array(a), np.array(b), 1 / contact)
    cut_counts["Cont"] = len(a)

    grounded = np.zeros(network.count, dtype=bool)
    for index, pin in pins:
        area = pin & layout.net_shapes(vss, layout.metal[index])
        grid = grids[index]
        if area.is_empty():
            raise RailError(f"pin of {ground} on {METALS[index][0]} covers none of its metal")
        inside = grid.centres_inside(area, dbu)
        if not inside.any():
            at = grid.cell(area.bbox().center().x * dbu, area.bbox().center().y * dbu)
            if at is None or grid.node[at] < 0:
                raise RailError(f"pin of {ground} on {METALS[index][0]} has no grid cell")
            inside[at] = True
        grounded[grid.node[inside]] = True

    injection = np.zeros(network.count)
    for (_, piece, _, _), current in zip(fingers, finger_current):
        injection[source_node[piece]] += current

    potential = solve(network.matrix(), injection, grounded)

    rise = np.array([potential[source_node[piece]] for _, piece, _, _ in fingers])
    weight = np.array(finger_current)
    unit_of = np.array([unit for unit, _, _, _ in fingers])
    cell_of = np.array([cells.index(net) for _, _, net, _ in fingers])
    units = np.unique(unit_of)
    unit_rise = np.array([np.average(rise[unit_of == u], weights=weight[unit_of == u])
                          for u in units])
    cell_rise = np.array([np.average(rise[cell_of == c], weights=weight[cell_of == c])
                          for c in range(len(cells))])
    return {
        "worst_rise": float(unit_rise.max()),
        "least_rise": float(unit_rise.min()),
        "mean_rise": float(np.average(rise, weights=weight)),
        "spread": float(cell_rise.max() - cell_rise.min()),
        "cell_rise": cell_rise,
        "cell_current": np.array([drawn[net] for net in cells]),
        "cell_nets": cells,
        "unit_rise": unit_rise,
        "layout": layout,
        "cells": len(cells),
        "units": len(units),
        "fingers": len(fingers),
        "current": float(weight.sum()),
        "nodes": network.count,
        "cuts": cut_counts,
        "values": values,
        "cpu_s": time.process_time() - started,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds/rolid_unary.gds")
    parser.add_argument("--cell", default="rolid_unary")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST") or "spice/{cell}.sp",
                        help="netlist that gives the cells' source devices")
    parser.add_argument("--tech", default="")
    parser.add_argument("--metal", choices=sorted(VARIANTS), default="typical",
                        help="resistance corner of the tech file (typical, high, low)")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--pitch-scale", type=float, default=1.0)
    args = parser.parse_args(argv)
    tech = args.tech
    if not tech:
        if not os.environ.get("PDK_ROOT"):
            print("error: PDK_ROOT is not set (the kit's Magic tech file)", file=sys.stderr)
            return 1
        tech = os.path.join(os.environ["PDK_ROOT"], DEFAULT_TECH)
    wall = time.time()
    try:
        result = rail(args.gds, args.cell, args.netlist.format(cell=args.cell), tech,
                      VARIANTS[args.metal], args.ground, args.pitch_scale)
    except RailError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    v = result["values"]
    sheet = ", ".join(f"{name} {v[magic] * 1000:g}" for name, _, magic, _ in METALS if magic in v)
    cut = ", ".join(f"{name} {v[magic]:g}" for name, _, magic, _ in VIAS if magic in v)
    print(f"rail: {args.metal} metal from {tech}")
    print(f"rail: {args.gds}, cells from {args.netlist.format(cell=args.cell)}")
    print(f"rail: sheet mohm/sq {sheet}; cut ohm {cut}, contact {v[CONTACT_NAME]:g}")
    print(f"rail: {result['cells']} cells, {result['units']} units, {result['fingers']} fingers, "
          f"{result['current'] * 1e3:.4f} mA, {result['nodes']} nodes")
    print("rail: cuts " + ", ".join(f"{k} {n}" for k, n in result["cuts"].items()))
    print("rail: cell currents I_u " + " ".join(f"{i / UNIT_CURRENT:g}" for i in result["cell_current"]))
    print("rail: cell mean rises mV " + " ".join(f"{r * 1e3:.4f}" for r in result["cell_rise"]))
    print(f"rail: {time.time() - wall:.1f} s wall, {result['cpu_s']:.1f} s cpu")
    print(f"worst_rise_mv = {result['worst_rise'] * 1e3:.4f}")
    print(f"least_rise_mv = {result['least_rise'] * 1e3:.4f}")
    print(f"mean_rise_mv = {result['mean_rise'] * 1e3:.4f}")
    print(f"spread_mv = {result['spread'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
