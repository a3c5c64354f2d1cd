"""2-D field solve of the drawn edge row: python3 -m rom256.fieldsolve GDS [--itf FILE] [--step UM]."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg

EPSILON_0 = 8.8541878128e-12
ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"

# GDS layers of the drawn row and the stack's names for them. Diffusion and its contacts are left
# out, because their capacitance is the junction's and belongs to the device model.
CONDUCTORS = {(5, 0): "GatPoly", (8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3",
              (50, 0): "Metal4", (67, 0): "Metal5"}
CUTS = {(6, 0): "Cont", (19, 0): "Via1", (29, 0): "Via2", (49, 0): "Via3", (66, 0): "Via4"}
LABEL_DATATYPE = 25
STEP = 0.05
MARGIN = 2.0


class SolveError(ValueError):
    pass


# Layer stack

@dataclass
class Stack:
    dielectrics: list = field(default_factory=list)
    conductors: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)
    source: str = ""

    @property
    def height(self):
        return self.dielectrics[-1][2]

    def conductor(self, name):
        if name not in self.conductors:
            raise SolveError(f"the layer stack has no conductor {name}")
        return self.conductors[name]

    def via(self, name):
        if name not in self.vias:
            raise SolveError(f"the layer stack has no via {name}")
        lower, upper = self.vias[name]
        return self.conductor(lower)[1], self.conductor(upper)[0]

    def permittivity(self, z):
        for _, bottom, top, relative in self.dielectrics:
            if bottom <= z < top:
                return relative
        raise SolveError(f"no dielectric at z = {z:.3f} um")


def _number(text, path, number, key):
    try:
        result = float(text)
    except ValueError:
        raise SolveError(f"{path}:{number}: {key}={text} is not a number") from None
    if not result > 0:
        raise SolveError(f"{path}:{number}: {key}={text} is not positive")
    return result


def read_stack(path):
    """Dielectrics and conductors of an ITF file, heights in um above the substrate.

    The file lists its layers top to bottom. Only dielectrics add height. A conductor's bottom is the
    top of the dielectric listed under it, so it is embedded in the dielectric listed above it (and
    may reach into the ones above that).
    """
    path = Path(path)
    if not path.is_file():
        raise SolveError(f"{path}: no such file")
    pattern = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}")
    layers, vias = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("$"):
            continue
        if re.fullmatch(r"TECHNOLOGY\s*=\s*\w+", text):
            continue
        match = pattern.fullmatch(text)
        if not match:
            raise SolveError(f"{path}:{number}: cannot read '{text}'")
        kind, name, body = match.groups()
        properties = {}
        for item in body.split():
            key, equals, value = item.partition("=")
            if not equals or not value:
                raise SolveError(f"{path}:{number}: cannot read '{item}'")
            properties[key.upper()] = value
        if kind == "VIA":
            if "FROM" not in properties or "TO" not in properties:
                raise SolveError(f"{path}:{number}: via {name} needs FROM and TO")
            vias[name] = (properties["FROM"], properties["TO"])
            continue
        needed = ["THICKNESS", "ER"] if kind == "DIELECTRIC" else ["THICKNESS"]
        for key in needed:
            if key not in properties:
                raise SolveError(f"{path}:{number}: {kind.lower()} {name} has no {key}")
        values = {key: _number(properties[key], path, number, key) for key in needed}
        layers.append((kind, name, values))

    stack = Stack(source=path.name)
    height = 0.0
    for kind, name, values in reversed(layers):
        if kind == "DIELECTRIC":
            stack.dielectrics.append((name, height, height + values["THICKNESS"], values["ER"]))
            height += values["THICKNESS"]
        else:
            stack.conductors[name] = (height, height + values["THICKNESS"])
    if not stack.dielectrics:
        raise SolveError(f"{path}: no dielectric layers")
    for name, (bottom, top) in stack.conductors.items():
        if top > stack.height:
            raise SolveError(f"{path}: conductor {name} reaches above the last dielectric")
    stack.vias = vias
    return stack


def kit_stack(path=None):
    if path is None:
        if "PDK_ROOT" not in os.environ:
            raise SolveError("PDK_ROOT is not set, so the kit's ITF file cannot be found")
        path = Path(os.environ["PDK_ROOT"]) / ITF
    return read_stack(path)


# Solver

def _axis(breaks, step, fine):
    """Grid lines on every break, no wider than step inside fine and growing slowly outside it."""
    breaks = sorted(set(round(value, 6) for value in breaks))
    lines = [breaks[0]]
    for low, high in zip(breaks, breaks[1:]):
        distance = max(fine[0] - high, low - fine[1], 0.0)
        local = max(step, 0.3 * distance)
        count = max(1, math.ceil((high - low) / local - 1e-9))
        lines += list(np.linspace(low, high, count + 1)[1:])
    return np.array(lines)


@dataclass
class Capacitance:
    """Maxwell capacitance matrix in F/m: totals on the diagonal, couplings negative off it."""
    names: list
    matrix: np.ndarray

    def coupling(self, first, second):
        return -self.matrix[self.names.index(first), self.names.index(second)]

    def ground(self, name):
        return self.matrix[self.names.index(name)].sum()


def solve(stack, shapes, signals, span, step=STEP):
    """Capacitance per unit length of the named signal conductors, every other shape at ground.

    shapes is a list of (net, x1, x2, z1, z2) in um. The substrate (z = 0) is ground, the top of the
    stack and the two sides of span are open (zero normal field).
    """
    for name in signals:
        if not any(shape[0] == name for shape in shapes):
            raise SolveError(f"no shape of conductor {name}")
    low_x, high_x = span
    top = stack.height
    xs = _axis([low_x, high_x] + [value for shape in shapes for value in shape[1:3]], step, span)
    tops = [shape[4] for shape in shapes]
    fine = (0.0, max(tops) + 1.0)
    zs = _axis([0.0, top] + [value for shape in shapes for value in shape[3:5]]
               + [layer[1] for layer in stack.dielectrics], step, fine)
    nx, nz = len(xs), len(zs)
    index = np.arange(nx * nz).reshape(nz, nx)

    # fixed nodes: 0 is ground, 1.. the signals
    owner = np.full((nz, nx), -1)
    owner[0, :] = 0
    tolerance = 1e-7
    for net, x1, x2, z1, z2 in shapes:
        columns = (xs >= x1 - tolerance) & (xs <= x2 + tolerance)
        rows = (zs >= z1 - tolerance) & (zs <= z2 + tolerance)
        number = signals.index(net) + 1 if net in signals else 0
        block = owner[np.ix_(rows, columns)]
        if np.any((block >= 0) & (block != number)):
            raise SolveError(f"{net or 'a ground shape'} at x {x1:.3f} to {x2:.3f} um touches another net")
        owner[np.ix_(rows, columns)] = number

    # edge weights of the box integration, permittivity per cell row
    dx, dz = np.diff(xs), np.diff(zs)
    relative = np.array([stack.permittivity((a + b) / 2) for a, b in zip(zs, zs[1:])])
    face = np.zeros(nz)
    face[:-1] += relative * dz / 2
    face[1:] += relative * dz / 2
    horizontal = face[:, None] / dx[None, :]
    side = np.zeros(nx)
    side[:-1] += dx / 2
    side[1:] += dx / 2
    vertical = (relative / dz)[:, None] * side[None, :]

    first = np.concatenate([index[:, :-1].ravel(), index[:-1, :].ravel()])
    second = np.concatenate([index[:, 1:].ravel(), index[1:, :].ravel()])
    weight = np.concatenate([horizontal.ravel(), vertical.ravel()])
    size = nx * nz
    laplacian = sparse.coo_matrix((np.concatenate([weight, weight, -weight, -weight]),
                                   (np.concatenate([first, second, first, second]),
                                    np.concatenate([first, second, second, first]))),
                                  shape=(size, size)).tocsr()

    flat = owner.ravel()
    free = np.flatnonzero(flat < 0)
    fixed = np.flatnonzero(flat >= 0)
    factor = linalg.splu(laplacian[free][:, free].tocsc())
    coupling = laplacian[free][:, fixed]
    matrix = np.zeros((len(signals), len(signals)))
    for column in range(len(signals)):
        potential = np.zeros(size)
        potential[flat == column + 1] = 1.0
        potential[free] = factor.solve(-(coupling @ potential[fixed]))
        charge = laplacian @ potential
        for row in range(len(signals)):
            matrix[row, column] = charge[flat == row + 1].sum()
    return Capacitance(list(signals), matrix * EPSILON_0), (nx, nz)


# Drawn row

def _union(parent, a, b):
    while parent[a] != a:
        a = parent[a]
    while parent[b] != b:
        b = parent[b]
    parent[a] = b


def _root(parent, a):
    while parent[a] != a:
        a = parent[a]
    return a


def read_row(gds, cell="rom_edge"):
    """Boxes of the row's conductors and cuts as (net, layer, x1, x2, y1, y2) in um."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise SolveError(f"{gds}: no such file")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise SolveError(f"{gds}: no cell {cell}")
    top = layout.cell(cell)
    unit = layout.dbu

    # merged pieces of every layer
    pieces = []
    for source, name in {**CONDUCTORS, **CUTS}.items():
        layer = layout.find_layer(*source)
        if layer is None:
            continue
        region = db.Region(top.begin_shapes_rec(layer)).merged()
        for polygon in region.each():
            boxes = [box for box in db.Region(polygon).decompose_trapezoids_to_region().each()]
            pieces.append((name, db.Region(polygon), [box.bbox() for box in boxes]))
    if not any(name == "Metal2" for name, _, _ in pieces):
        raise SolveError(f"{gds}: cell {cell} has no Metal2")

    # nets through the cuts
    parent = list(range(len(pieces)))
    order = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    below = {"Cont": ["GatPoly"], "Via1": ["Metal1"], "Via2": ["Metal2"], "Via3": ["Metal3"], "Via4": ["Metal4"]}
    for number, (name, region, _) in enumerate(pieces):
        if name not in CUTS.values():
            continue
        lower = below[name]
        upper = order[order.index(lower[0]) + 1]
        for other, (other_name, other_region, _) in enumerate(pieces):
            if other_name in lower + [upper] and not (region & other_region).is_empty():
                _union(parent, number, other)

    names = {}
    for source, name in CONDUCTORS.items():
        layer = layout.find_layer(source[0], LABEL_DATATYPE)
        if layer is None:
            continue
        for text in db.Texts(top.begin_shapes_rec(layer)).each():
            point = text.bbox().center()
            for number, (piece_name, region, _) in enumerate(pieces):
                if piece_name == name and region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                    names[_root(parent, number)] = text.string
    # Only poly contacts are kept, because a contact on diffusion would hang under Metal1 with
    # nothing below it.
    boxes = []
    for number, (name, region, parts) in enumerate(pieces):
        if name == "Cont" and not any(other == "GatPoly" and not (region & poly).is_empty()
                                      for other, poly, _ in pieces):
            continue
        net = names.get(_root(parent, number), "")
        for box in parts:
            boxes.append((net, name, box.left * unit, box.right * unit, box.bottom * unit, box.top * unit))
    return boxes, (top.bbox().left * unit, top.bbox().right * unit, top.bbox().bottom * unit, top.bbox().top * unit)


def sections(boxes, extent):
    """Bands of y with the boxes that cross each, as (length, [(net, layer, x1, x2)])."""
    bottom, top = extent[2], extent[3]
    edges = sorted(set([bottom, top] + [value for box in boxes for value in box[4:6] if bottom < value < top]))
    bands = []
    for low, high in zip(edges, edges[1:]):
        middle = (low + high) / 2
        cut = sorted((net, layer, x1, x2) for net, layer, x1, x2, y1, y2 in boxes if y1 < middle < y2)
        bands.append((high - low, cut))
    return bands


def _heights(stack, layer):
    return stack.via(layer) if layer in CUTS.values() else stack.conductor(layer)


@dataclass
class RowResult:
    names: list
    matrix: np.ndarray
    bands: int
    solved: int
    grids: list

    def coupling(self, first, second):
        return -self.matrix[self.names.index(first), self.names.index(second)]

    def ground(self, name):
        return self.matrix[self.names.index(name)].sum()


def solve_row(gds, stack, signals, step=STEP, margin=MARGIN, shields=()):
    """Capacitance of one drawn row in farads: every band solved in 2-D and weighted by its length.

    shields are extra ground strips (layer, x1, x2) that run the whole row.
    """
    boxes, extent = read_row(gds)
    bands = sections(boxes, extent)
    span = (extent[0] - margin, extent[1] + margin)
    solved, grids = {}, []
    total = np.zeros((len(signals), len(signals)))
    for length, cut in bands:
        key = tuple(cut)
        if key not in solved:
            shapes = [(net, x1, x2, *_heights(stack, layer)) for net, layer, x1, x2 in cut]
            shapes += [("shield", x1, x2, *stack.conductor(layer)) for layer, x1, x2 in shields]
            result, grid = solve(stack, shapes, signals, span, step)
            solved[key] = result.matrix
            grids.append(grid)
        total += solved[key] * length * 1e-6
    return RowResult(list(signals), total, len(bands), len(solved), grids)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rom256.fieldsolve", description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="GDS holding the edge row rom_edge")
    parser.add_argument("--itf", help="ITF layer stack (default: the kit's typical one under $PDK_ROOT)")
    parser.add_argument("--step", type=float, default=STEP, help="largest grid step near the conductors, um")
    parser.add_argument("--shield", type=float, action="append", default=[],
                        help="width of VSS Metal3 strips over every track gap, um (repeatable)")
    arguments = parser.parse_args(argv)
    signals = [f"BL{column}" for column in range(16)] + ["BLR"]
    try:
        stack = kit_stack(arguments.itf)
        for width in [None] + arguments.shield:
            shields = () if width is None else gap_strips(width)
            row = solve_row(arguments.gds, stack, signals, arguments.step, shields=shields)
            label = "no shields" if width is None else f"Metal3 strips {width:g} um"
            figures = row_figures(row)
            print(f"{label}: " + ", ".join(f"{name} = {value * 1e15:.4f} fF" for name, value in figures.items())
                  + f" a row ({row.bands} bands, {row.solved} sections solved, step {arguments.step:g} um)")
    except (SolveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


PITCH = 1.3
TRACKS = 21


def gap_strips(width):
    if not 0 < width <= PITCH - 0.21:
        raise SolveError(f"a strip {width} um wide does not fit between two tracks")
    return [("Metal3", gap * PITCH - width / 2, gap * PITCH + width / 2) for gap in range(1, TRACKS)]


def row_figures(row, middle=7):
    """Ground and first to third neighbour capacitance of one middle data bitline."""
    name = f"BL{middle}"
    return {"Cg": row.ground(name), "Cc": row.coupling(name, f"BL{middle + 1}"),
            "Cc2": row.coupling(name, f"BL{middle + 2}"), "Cc3": row.coupling(name, f"BL{middle + 3}")}


if __name__ == "__main__":
    sys.exit(main())
