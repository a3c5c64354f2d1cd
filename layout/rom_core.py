"""Layout of rom_core and its edge row rom_edge: python layout/rom_core.py [OUTPUT_FOLDER]."""

import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
sys.path += [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Pitches of an array row and of a track (bitline, shield or replica line). Device sizes below are
# the schematics' under sp/, and LVS holds the two together.
ROW_PITCH = 0.9
COLUMN_PITCH = 1.3
BITLINE_WIDTH = 0.2
TRACKS = ["VDD"] + [f"BL{column}" for column in range(16)] + ["VDD", "VDD", "BLR", "VDD"]
CORE_WIDTH = len(TRACKS) * COLUMN_PITCH

# VSS shields in Metal3, one over every gap between tracks. DRC holds for widths of 0.4 to 0.9 um.
SHIELD_WIDTH = 0.4
SHIELD_SPACE = 0.24
SHIELD_STRAP = 0.3

DATA_LINES = ["DL0", "DL1", "DL2", "DL3", "DLR"]
REFERENCE_LINES = ["REF0", "REF1", "REF2", "REF3", "REFC"]

# Metal4 half-widths of the reference lines' drops to the amplifiers. The widths make up the
# wiring each line lacks against its data line (0.3 fF for REF0 to REF3, 1.16 fF for REFC by the
# rom_core extraction), because the amplifier's firing pulls both inputs down by about 0.4 V at
# ss_hot and a lighter line falls further.
REFERENCE_HALF_WIDTH = {"REF0": 0.21, "REF1": 0.21, "REF2": 0.21, "REF3": 0.21, "REFC": 0.53}

# Edge row
CELL_W, CELL_L = 0.15, 0.3

# Clamps
CLAMP_W, CLAMP_FINGERS = 10, 4
CLAMP_DUMMY_W = 2.1
SHORT_L = 0.13
CLAMP_RAIL = (-0.6, -0.36)
CLAMP_GATE_Y = -0.95

# Column mux and reference lines: one tile a track, select lines in bands above and below
PASS_P_W, PASS_N_W = 0.6, 0.15
PASS_GAP = 0.65
PASS_GATES = (0.95, -1.35)
PASS_RAILS = ((1.3, 1.54), (-1.94, -1.7))
BAR = (-0.45, -0.25)
BAND_PITCH = 0.5
BAND_START = (1.95, -2.3)
PASS_INPUT = -0.85

# Data-line precharge
PRECHARGE_W = 0.3

# Kit standard cells
OUTPUT_LATCH = "sg13g2_nor2b_1"
ENABLE_GATE = "sg13g2_and2_2"
REPLICA_ENABLE = "sg13g2_inv_1"
DATA_BUFFER = "sg13g2_buf_2"
REPLICA_BUFFER = "sg13g2_buf_1"
ROW_APART = 1.0

# Sense amplifier (rom_sa)
SA_WIDTH = 4 * COLUMN_PITCH
SA_PAIR_W, SA_PAIR_L, SA_PAIR_FINGERS = 8, 0.8, 4
SA_TAIL_W, SA_TAIL_L = 2, 0.13
SA_LATCH_N_W, SA_LATCH_N_L, SA_LATCH_N_FINGERS = 8, 0.2, 2
SA_LATCH_P_W, SA_LATCH_P_L = 4, 0.2
SA_RESET_W = 0.5
SA_DELAY = {"XD1": ("pmos", 0.3, 0.13), "XD2": ("nmos", 0.15, 0.13), "XD3": ("pmos", 0.5, 0.13), "XD4": ("nmos", 0.5, 0.13)}

# MIM capacitors on VREF and VCAL (1 pF each)
CAP_SIDE = 25.8
CAP_X = -0.3
CAP_GAP = 2.0

# Supply spines at both sides, outside the tracks
RIGHT_END = CORE_WIDTH + 1.35
LEFT_END = -1.65
SPINES = {"VSS_left": -0.55, "VDD_left": -1.35, "VSS_right": RIGHT_END + 0.55, "VDD_right": RIGHT_END + 1.35}

# Layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "nwell": (31, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
LABEL_DATATYPE = 25
STDCELLS = KIT / "libs.ref/sg13g2_stdcell"
RAIL = 0.24


def nm(value):
    return int(round(value * 1000))


def snap(value):
    """Cut centres sit on a 10 nm grid, so the 0.19 um cuts' edges fall on the 5 nm grid."""
    return round(value * 100) / 100


class Drawing:
    """The layout, its kit PCells and standard cells, and boxes and labels in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, cell, name, x1, y1, x2, y2):
        cell.shapes(self.layer(name)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def label(self, cell, name, text, x, y):
        cell.shapes(self.layer(name, LABEL_DATATYPE)).insert(db.Text(text, nm(x), nm(y)))

    def device(self, kind, w, l, ng=1):
        key = (kind, w, l, ng)
        if key not in self.cells:
            params = {"w": f"{w:g}u", "l": f"{l:g}u"} | ({"ng": ng} if kind in ("nmos", "pmos") else {})
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.cells[key]

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, nm(x), nm(y))
        parent.insert(db.CellInstArray(child.cell_index(), trans))
        return Placed(self, child, trans)

    def stdcell(self, name):
        if name not in self.cells:
            if not hasattr(self, "kit"):
                self.kit = db.Layout()
                self.kit.read(str(STDCELLS / "gds/sg13g2_stdcell.gds"))
            self.cells[name] = self.layout.create_cell(name)
            self.cells[name].copy_tree(self.kit.cell(name))
        return self.cells[name]

    def turned(self, child, rotation=0, mirror=False):
        """The child as it would lie at the origin, to measure before placing it."""
        return Placed(self, child, db.Trans(rotation, mirror, 0, 0))


def read_pins(path, names):
    """{cell: {pin: [Metal1 rectangles]}} of the named cells in the kit's LEF."""
    pins, macro, pin = {}, None, None
    for words in (line.split() for line in path.read_text().splitlines()):
        if words[:1] == ["MACRO"]:
            macro = words[1] if words[1] in names else None
        elif macro and words[:1] == ["PIN"]:
            pin = words[1]
        elif macro and pin and words[:1] == ["RECT"]:
            pins.setdefault(macro, {}).setdefault(pin, []).append(tuple(float(word) for word in words[1:5]))
        elif words[:1] == ["END"] and len(words) > 1 and words[1] in (pin, macro):
            pin = None if words[1] == pin else pin
    return pins


class Placed:
    """A placed device and its boxes in the parent, in um."""

    def __init__(self, drawing, cell, trans):
        self.drawing, self.cell, self.trans = drawing, cell, trans

    def boxes(self, name):
        region = db.Region(self.cell.begin_shapes_rec(self.drawing.layer(name))).merged().transformed(self.trans)
        return sorted((Box(shape.bbox()) for shape in region.each()), key=lambda box: (box.x1, box.y1))

    @property
    def pads(self):
        """Metal1 of each source and drain, in order along the device."""
        return self.boxes("m1")

    @property
    def gates(self):
        return self.boxes("poly")


class Cell:
    """A placed standard cell and its pins."""

    def __init__(self, drawing, parent, child, pins, trans):
        parent.insert(db.CellInstArray(child.cell_index(), trans))
        self.trans, self.rects = trans, pins[child.name]

    def pin(self, name):
        """The pin's widest rectangle, where a cut fits best."""
        x1, y1, x2, y2 = max(self.rects[name], key=lambda rect: (min(rect[2] - rect[0], rect[3] - rect[1]), (rect[2] - rect[0]) * (rect[3] - rect[1])))
        return Box(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)).transformed(self.trans))


class Box:
    def __init__(self, box):
        self.x1, self.y1, self.x2, self.y2 = (value / 1000 for value in (box.left, box.bottom, box.right, box.top))

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2


def contact(drawing, cell, x, y):
    drawing.box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


CUTS = {"m1": ("via1", "m2"), "m2": ("via2", "m3"), "m3": ("via3", "m4"), "m4": ("via4", "m5")}
CUT = 0.19
METALS = ["m1", "m2", "m3", "m4", "m5"]


def via(drawing, cell, x, y, lower, upper, wires=()):
    """Single cuts from metal lower up to metal upper, each metal on a landing of its least area but
    those in wires, which the caller draws as lines through the cut."""
    x, y = snap(x), snap(y)
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        cut, above = CUTS[metal]
        drawing.box(cell, cut, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        for layer in (metal, above):
            if layer not in wires:
                half = 0.15 if layer == "m1" else 0.19
                drawing.box(cell, layer, x - half, y - half, x + half, y + half)


def line(drawing, cell, layer, x1, x2, y, width, text=None, at_right=False):
    """A horizontal wire, labelled at one end if it is a port."""
    y = snap(y)
    drawing.box(cell, layer, x1, y - width / 2, x2, y + width / 2)
    if text:
        drawing.label(cell, layer, text, x2 - 0.2 if at_right else x1 + 0.2, y)


def stub(drawing, cell, x, start, end, upper="m3"):
    """A Metal2 riser from a landing at start to a cut up to upper (or down to Metal1) at end."""
    x, start, end = snap(x), snap(start), snap(end)
    drawing.box(cell, "m2", x - 0.1, min(start, end) - 0.15, x + 0.1, max(start, end) + 0.15)
    if upper == "m1":
        via(drawing, cell, x, end, "m1", "m2", wires=["m1", "m2"])
    else:
        via(drawing, cell, x, end, "m2", upper, wires=["m2", "m3"])


def put(drawing, cell, device, x, top, anchor=0, rotation=0, centre=False):
    """A device with pad anchor (or its diffusion, with centre) centred on x, its diffusion's top at top."""
    probe = drawing.turned(device, rotation)
    active = probe.boxes("activ")
    left, right, high = min(box.x1 for box in active), max(box.x2 for box in active), max(box.y2 for box in active)
    middle = (left + right) / 2 if centre else probe.pads[anchor].cx
    return drawing.place(cell, device, x - middle, top - high, rotation)


def diffusion(placed):
    boxes = placed.boxes("activ")
    return min(box.x1 for box in boxes), min(box.y1 for box in boxes), max(box.x2 for box in boxes), max(box.y2 for box in boxes)


def well_tap(drawing, cell, x, y, columns=2, rows=2):
    """The kit's ntap1 brings a buried layer, which makes a notch with the one that the rule deck derives
    under a wide well, so we draw our own: N+ diffusion under a grid of contacts."""
    pitch = 0.34
    half_x, half_y = (columns - 1) * pitch / 2, (rows - 1) * pitch / 2
    drawing.box(cell, "activ", x - half_x - 0.15, y - half_y - 0.15, x + half_x + 0.15, y + half_y + 0.15)
    drawing.box(cell, "m1", x - half_x - 0.13, y - half_y - 0.13, x + half_x + 0.13, y + half_y + 0.13)
    for column in range(columns):
        for row in range(rows):
            contact(drawing, cell, x - half_x + column * pitch, y - half_y + row * pitch)


def substrate_tap(drawing, cell, x, y):
    tap = drawing.device("ptap1", 0.78, 0.78)
    box = drawing.turned(tap).boxes("activ")[0]
    drawing.place(cell, tap, x - box.cx, y - box.cy)


def track_x(track):
    return (track + 0.5) * COLUMN_PITCH


def gap_x(gap):
    """Middle of the gap between tracks gap - 1 and gap."""
    return gap * COLUMN_PITCH


def group_x(group):
    """Left edge of tracks 4 group + 1 to 4 group + 4; group 4 holds the replica line."""
    return (4 * group + 1) * COLUMN_PITCH


def edge_row(drawing):
    """rom_edge: a 0-cell on every bitline, gate at VSS, the VDD tracks with substrate taps under them,
    and the VSS shields over the gaps."""
    cell = drawing.layout.create_cell("rom_edge")
    device = drawing.device("nmos", CELL_W, CELL_L)
    tap = drawing.device("ptap1", 0.78, 0.78)
    rail = (0.02, 0.26)
    drawing.box(cell, "m1", 0, rail[0], CORE_WIDTH, rail[1])
    for track, net in enumerate(TRACKS):
        x = track_x(track)
        drawing.box(cell, "m2", x - BITLINE_WIDTH / 2, 0, x + BITLINE_WIDTH / 2, ROW_PITCH)
        drawing.label(cell, "m2", net, x, ROW_PITCH - 0.1)
        if net == "VDD":
            drawing.place(cell, tap, x - 0.62, 0.06)
            continue

        # drain under the bitline, source and gate down to the VSS rail
        drain = drawing.turned(device).pads[1]
        placed = drawing.place(cell, device, x - drain.cx, 0.45 - drain.y1 + 0.02)
        source, drain = placed.pads
        gate = placed.gates[0]
        via(drawing, cell, x, drain.cy, "m1", "m2", wires=["m2"])
        drawing.box(cell, "m1", source.x1, rail[1] - 0.05, source.x2, source.y2)
        drawing.box(cell, "poly", gate.x1, 0, gate.x2, gate.y1)
        drawing.box(cell, "cont", gate.cx - 0.08, 0.07, gate.cx + 0.08, 0.23)

    # shields the row's full height, so that rows abut, each cut down to the rail on a flat landing
    # that keeps inside the row
    for gap in range(1, len(TRACKS)):
        x = gap_x(gap)
        drawing.box(cell, "m3", x - SHIELD_WIDTH / 2, 0, x + SHIELD_WIDTH / 2, ROW_PITCH)
        drawing.box(cell, "m2", x - 0.3, rail[0] - 0.01, x + 0.3, rail[1] + 0.01)
        via(drawing, cell, x, sum(rail) / 2, "m1", "m3", wires=["m1", "m2", "m3"])
    drawing.label(cell, "m1", "VSS", 0.3, sum(rail) / 2)
    return cell


def clamp_tile(drawing):
    """rom_prechg two tracks wide, its bitline under the left one (x = 0). Odd lines take it mirrored.
    Returns the cell and the height of the dummy's gate line."""
    cell = drawing.layout.create_cell("rom_prechg")
    clamp = drawing.device("pmos", CLAMP_W, SHORT_L, CLAMP_FINGERS)
    dummy = drawing.device("pmos", CLAMP_DUMMY_W, SHORT_L)
    placed = drawing.place(cell, clamp, -drawing.turned(clamp).pads[1].cx, 0)
    pads, gates, top = placed.pads, placed.gates, placed.boxes("activ")[0].y2
    sources, drains = pads[0::2], pads[1::2]

    # bitline comb above, supply comb below
    bar = (top + 0.18, top + 0.4)
    for pad in drains:
        drawing.box(cell, "m1", pad.x1, top - 0.1, pad.x2, bar[1])
    drawing.box(cell, "m1", drains[0].x1, bar[0], drains[-1].x2, bar[1])
    drawing.box(cell, "m1", -0.105, 0, 0.105, top)
    for y in [0.3 + step * (top - 0.6) / 3 for step in range(4)]:
        via(drawing, cell, 0, y, "m1", "m2", wires=["m1", "m2"])
    for pad in sources:
        drawing.box(cell, "m1", pad.x1, CLAMP_RAIL[0], pad.x2, 0.1)
    drawing.box(cell, "m1", -COLUMN_PITCH / 2, CLAMP_RAIL[0], 1.5 * COLUMN_PITCH, CLAMP_RAIL[1])

    # gate bar and its contact between the tracks
    drawing.box(cell, "poly", gates[0].x1, -0.4, gates[-1].x2, gates[0].y1 + 0.02)
    gate_x = COLUMN_PITCH / 2
    drawing.box(cell, "poly", gate_x - 0.15, CLAMP_GATE_Y - 0.15, gate_x + 0.15, -0.38)
    contact(drawing, cell, gate_x, CLAMP_GATE_Y)
    via(drawing, cell, gate_x, CLAMP_GATE_Y, "m1", "m3", wires=["m3"])

    # dummy above, both diffusions on the bitline, its gate contact between the tracks
    placed = put(drawing, cell, dummy, 0, bar[1] + 0.15 + CLAMP_DUMMY_W)
    pads, gate = placed.pads, placed.gates[0]
    for pad in pads:
        drawing.box(cell, "m1", pad.x1, bar[0], pad.x2, pad.y2)
    drawing.box(cell, "m1", -0.105, bar[0], 0.105, pads[0].y2)
    cuts = max(1, int(CLAMP_DUMMY_W / 0.6))
    for step in range(cuts):
        via(drawing, cell, 0, pads[0].y1 + (step + 0.5) * (pads[0].y2 - pads[0].y1) / cuts, "m1", "m2", wires=["m1", "m2"])
    dummy_y = gate.y2 + 0.3
    drawing.box(cell, "poly", gate.x1, gate.y2 - 0.02, gate.x2, dummy_y)
    drawing.box(cell, "poly", gate.x1, dummy_y - 0.15, gate_x + 0.15, dummy_y + 0.15)
    contact(drawing, cell, gate_x, dummy_y)
    via(drawing, cell, gate_x, dummy_y, "m1", "m3", wires=["m3"])
    return cell, dummy_y


def clamp_tiers(drawing, core, top):
    """Even clamps in the upper tier, the replica's at its right, odd ones mirrored below, all in one
    well. Returns the bottom edge and the supply bars."""
    tile, dummy_y = clamp_tile(drawing)
    tile_top = dummy_y + 0.3
    even = top - tile_top
    odd = even + CLAMP_GATE_Y - 0.5 - tile_top
    well_lines = []
    for tier, y, parity in ((0, even, "E"), (1, odd, "O")):
        for column in range(tier, 16, 2):
            left = track_x(column + 1)
            if tier == 0:
                drawing.place(core, tile, left, y)
            else:
                drawing.place(core, tile, left, y, rotation=2, mirror=True)
        last = track_x(16) + 0.9
        line(drawing, core, "m3", 0, last, y + CLAMP_GATE_Y, 0.3, f"PRE_{parity}_N")
        line(drawing, core, "m3", 0, last, y + dummy_y, 0.3, f"PRE_{parity}")
        line(drawing, core, "m1", 0, CORE_WIDTH, y + sum(CLAMP_RAIL) / 2, CLAMP_RAIL[1] - CLAMP_RAIL[0])
        well_lines.append(y)
        for track, net in enumerate(TRACKS):
            if net == "VDD":
                via(drawing, core, track_x(track), y + sum(CLAMP_RAIL) / 2, "m1", "m2", wires=["m1", "m2"])
        for x in (0.6, (track_x(17) + track_x(18)) / 2):
            well_tap(drawing, core, x, y + sum(CLAMP_RAIL) / 2)

    # replica clamp
    drawing.place(core, tile, track_x(19), even)
    line(drawing, core, "m3", track_x(19) + 0.3, CORE_WIDTH, even + CLAMP_GATE_Y, 0.3, "PRE_R_N", at_right=True)
    line(drawing, core, "m3", track_x(19) + 0.3, CORE_WIDTH, even + dummy_y, 0.3, "PRE_R", at_right=True)

    drawing.box(core, "nwell", 0, odd + CLAMP_GATE_Y - 0.15, CORE_WIDTH, even + tile_top)
    return odd + CLAMP_GATE_Y - 0.15, [y + sum(CLAMP_RAIL) / 2 for y in well_lines]


def pass_tile(drawing):
    """A transmission gate under its track (x = 0), PMOS above NMOS, both gates contacted in the gap
    to the right of the track."""
    cell = drawing.layout.create_cell("rom_pass")
    pmos = drawing.device("pmos", PASS_P_W, SHORT_L)
    nmos = drawing.device("nmos", PASS_N_W, SHORT_L)
    upper = drawing.place(cell, pmos, -drawing.turned(pmos).pads[0].cx, 0)
    n_pads = drawing.turned(nmos).pads
    lower = drawing.place(cell, nmos, -n_pads[0].cx, -0.7 - (n_pads[0].y2 + 0.02))
    x = PASS_GAP
    for placed, gate_y, side in ((upper, PASS_GATES[0], 1), (lower, PASS_GATES[1], -1)):
        pad_in, pad_out = placed.pads
        gate = placed.gates[0]

        # input under the track, output to the bar
        drawing.box(cell, "m1", -0.15, pad_in.y1 - 0.02, 0.15, pad_in.y2 + 0.02)
        via(drawing, cell, 0, pad_in.cy, "m1", "m2", wires=["m1", "m2"])
        bar_edge = BAR[1] if side > 0 else BAR[0]
        drawing.box(cell, "m1", pad_out.x1, min(pad_out.y1, bar_edge), pad_out.x2, max(pad_out.y2, bar_edge))

        # gate out to its contact in the gap
        end = gate.y2 if side > 0 else gate.y1
        drawing.box(cell, "poly", gate.x1, end - side * 0.02, x, end + side * 0.2)
        drawing.box(cell, "poly", x - 0.15, gate_y - 0.15, x + 0.15, gate_y + 0.15)
        contact(drawing, cell, x, gate_y)
        via(drawing, cell, x, gate_y, "m1", "m2")
    return cell


def band_y(index, side):
    """Height of a select line in the band above (side 1) or below (-1) a pass tier."""
    return BAND_START[0] + index * BAND_PITCH if side > 0 else BAND_START[1] - index * BAND_PITCH


def pass_tier(drawing, core, tile, y, slots, bands, outputs, well_top):
    """A row of pass tiles. slots gives each track (input, upper gate, lower gate), where an input is an
    upper band line, "VDD" or None (a bitline from above), and a gate a band line or the rail that holds
    it off. outputs gives each line its group's tracks and the x of its cuts up to Metal4."""
    upper_lines, lower_lines = bands
    last = max(slots)
    left, right = 0, RIGHT_END
    for track, (source, upper, lower) in slots.items():
        x = track_x(track)
        gap = x + PASS_GAP
        drawing.place(core, tile, x, y)
        if upper == "VDD":
            drawing.box(core, "m1", gap - 0.15, y + PASS_GATES[0], gap + 0.15, y + PASS_RAILS[0][0] + 0.05)
        else:
            stub(drawing, core, gap, y + PASS_GATES[0], y + band_y(upper_lines.index(upper), 1))
        if lower == "VSS":
            drawing.box(core, "m1", gap - 0.15, y + PASS_RAILS[1][1] - 0.05, gap + 0.15, y + PASS_GATES[1])
        else:
            stub(drawing, core, gap, y + PASS_GATES[1], y + band_y(lower_lines.index(lower), -1))
        if source == "VDD":
            stub(drawing, core, x, y + PASS_INPUT, y + sum(PASS_RAILS[0]) / 2, upper="m1")
        elif source:
            stub(drawing, core, x, y + PASS_INPUT, y + band_y(upper_lines.index(source), 1))

    # rails, bands and output bars
    for rail in PASS_RAILS:
        line(drawing, core, "m1", left, right, y + sum(rail) / 2, rail[1] - rail[0])
    for lines, side in ((upper_lines, 1), (lower_lines, -1)):
        for index, name in enumerate(lines):
            line(drawing, core, "m3", left, track_x(last) + 1.0, y + band_y(index, side), 0.24)
    found = {}
    for name, (tracks, x) in outputs.items():
        drawing.box(core, "m1", track_x(min(tracks)) + 0.3, y + BAR[0], track_x(max(tracks)) + 0.75, y + BAR[1])
        via(drawing, core, x, y + sum(BAR) / 2, "m1", "m4")
        found[name] = (x, y + sum(BAR) / 2)

    # well and taps at both ends, one implant over the row of PMOS
    drawing.box(core, "nwell", left, y - 0.31, right, well_top)
    drawing.box(core, "psd", track_x(min(slots)) - 0.5, y - 0.3, track_x(last) + 1.0, y + PASS_P_W + 0.3)
    for x in (0.6, right - 0.6):
        well_tap(drawing, core, x, y + sum(PASS_RAILS[0]) / 2, rows=1)
        substrate_tap(drawing, core, x, y + sum(PASS_RAILS[1]) / 2)
    return found, y + band_y(len(lower_lines) - 1, -1) - 0.15


def supply_rail(drawing, cell, top, text=None):
    """A Metal1 rail across the amplifier, hanging from top; returns its centre line."""
    drawing.box(cell, "m1", 0, top - RAIL, SA_WIDTH, top)
    if text:
        drawing.label(cell, "m1", text, 0.3, top - RAIL / 2)
    return top - RAIL / 2


def sense_amplifier(drawing, pins):
    """rom_sa, one group wide. From the top: the input pair, the tail, the latch, its reset devices, the
    firing delay and the output latch. Its rails run across, so that a row of amplifiers abuts.
    Returns the cell, its height, the x of its ports and its rails."""
    cell = drawing.layout.create_cell("rom_sa")
    width, centre = SA_WIDTH, SA_WIDTH / 2
    finger_w = SA_PAIR_W / SA_PAIR_FINGERS
    x_inp, x_inn = centre - finger_w / 2 - 0.3, centre + finger_w / 2 + 0.3
    x_dp, x_dn = centre - min(0.7, finger_w / 2 - 0.2), centre + min(0.7, finger_w / 2 - 0.2)
    x_vss, x_vdd = 0.25, width - 0.25
    vss, vdd = [], []

    # input pair, A B B A with a dummy finger at each end
    # An island is two fingers on one tail diffusion. Islands break between like drains, so that each
    # drain gets two outer diffusions and the junctions of drainp and drainn match.
    vss.append(supply_rail(drawing, cell, -0.06, "VSS"))
    finger = drawing.device("nmos", finger_w, SA_PAIR_L)
    probe = drawing.turned(finger, 1)
    span = max(box.y2 for box in probe.boxes("activ"))
    pitch = probe.pads[1].y1 - probe.pads[0].y1
    order = ["D"] + [side for island in range(SA_PAIR_FINGERS) for side in (("A", "B") if island % 2 == 0 else ("B", "A"))] + ["D"]
    drain = {"A": "drainp", "B": "drainn"}
    pads, gates, dummies = {"drainp": [], "drainn": [], "tail": []}, {"A": [], "B": [], "D": []}, []
    top = -0.4
    index = 0
    while index < len(order):
        if order[index] == "D":
            placed = put(drawing, cell, finger, centre, top, rotation=1, centre=True)
            gates["D"].append(placed.gates[0])
            dummies.append(diffusion(placed))
            top -= span + 0.4
            index += 1
            continue
        upper = put(drawing, cell, finger, centre, top, rotation=1, centre=True)
        lower = put(drawing, cell, finger, centre, top - pitch, rotation=1, centre=True)
        pads[drain[order[index]]].append(upper.pads[1])
        pads["tail"].append(upper.pads[0])
        pads[drain[order[index + 1]]].append(lower.pads[0])
        gates[order[index]].append(upper.gates[0])
        gates[order[index + 1]].append(lower.gates[0])
        top -= span + pitch + 0.4
        index += 2
    for side, x in (("A", x_inp), ("B", x_inn), ("D", x_inp)):
        for gate in gates[side]:
            if x < gate.x1:
                drawing.box(cell, "poly", x - 0.15, gate.y1, gate.x1 + 0.02, gate.y2)
            else:
                drawing.box(cell, "poly", gate.x2 - 0.02, gate.y1, x + 0.15, gate.y2)
            contact(drawing, cell, x, gate.cy)
            if side != "D":
                via(drawing, cell, x, gate.cy, "m1", "m4", wires=["m4"])
    for net, x in (("drainp", x_dp), ("drainn", x_dn), ("tail", centre)):
        for pad in pads[net]:
            via(drawing, cell, x, pad.cy, "m1", "m2", wires=["m2"])
    pair_top = max(pad.cy for pad in pads["drainp"] + pads["drainn"])
    for x, net, side in ((x_inp, "INP", "A"), (x_inn, "INN", "B")):
        drawing.box(cell, "m4", x - 0.1, min(gate.cy for gate in gates[side]) - 0.15, x + 0.1, 0)
        drawing.label(cell, "m4", net, x, -0.1)

    # dummies shorted to VSS on the rails above and below
    rail_b = top + 0.4 - 0.3
    vss.append(supply_rail(drawing, cell, rail_b))
    for number, (x1, y1, x2, y2) in enumerate(dummies):
        reach = -0.1 if number == 0 else rail_b - RAIL + 0.02
        drawing.box(cell, "m1", x_inp - 0.15, min(y1, reach), x2, max(y2, reach))
    substrate_tap(drawing, cell, 0.5, rail_b - RAIL / 2)

    # tail, its gate taken to the right for the firing signal
    tail_device = drawing.device("nmos", SA_TAIL_W, SA_TAIL_L)
    tail = put(drawing, cell, tail_device, centre, rail_b - RAIL - 0.25, rotation=1, centre=True)
    low, high = tail.pads
    drawing.box(cell, "m1", high.x1, high.y1, high.x2, rail_b - 0.02)
    via(drawing, cell, centre, low.cy, "m1", "m2", wires=["m2"])
    drawing.box(cell, "m2", centre - 0.1, low.cy - 0.15, centre + 0.1, max(pad.cy for pad in pads["tail"]) + 0.15)
    gate = tail.gates[0]
    x_fire = centre + SA_TAIL_W / 2 + 0.35
    drawing.box(cell, "poly", gate.x2 - 0.02, gate.y1, x_fire + 0.15, gate.y2)
    drawing.box(cell, "poly", x_fire - 0.15, gate.cy - 0.15, x_fire + 0.15, gate.cy + 0.15)
    contact(drawing, cell, x_fire, gate.cy)
    via(drawing, cell, x_fire, gate.cy, "m1", "m2")
    jog = diffusion(tail)[1] - 0.45
    stub(drawing, cell, x_fire, gate.cy, jog)
    via(drawing, cell, centre, jog, "m2", "m3", wires=["m2", "m3"])
    line(drawing, cell, "m3", centre - 0.15, x_fire + 0.15, jog, 0.24)

    # latch, NMOS
    # The latch node takes the shared middle diffusion, because its smaller junction lowers the
    # offset. The outer diffusions join on a Metal1 bar above the device.
    n_latch = drawing.device("nmos", SA_LATCH_N_W, SA_LATCH_N_L, SA_LATCH_N_FINGERS)
    n_pitch = drawing.turned(n_latch).pads[1].cx - drawing.turned(n_latch).pads[0].cx
    x_lp, x_ln = x_dp - n_pitch, x_dn + n_pitch
    top = jog - 0.45
    m3 = put(drawing, cell, n_latch, x_lp, top, anchor=1)
    m4 = put(drawing, cell, n_latch, x_ln, top, anchor=1)
    for x, pad in ((x_dp, m3.pads[2]), (x_dn, m4.pads[0]), (x_lp, m3.pads[1]), (x_ln, m4.pads[1])):
        via(drawing, cell, x, pad.cy, "m1", "m2", wires=["m2"])
    for x, pad in ((x_dp, m3.pads[2]), (x_dn, m4.pads[0])):
        drawing.box(cell, "m2", x - 0.1, pad.cy - 0.15, x + 0.1, pair_top + 0.15)
    for placed in (m3, m4):
        outer = placed.pads[0::2]
        for pad in outer:
            drawing.box(cell, "m1", pad.x1, pad.y2 - 0.02, pad.x2, top + 0.4)
        drawing.box(cell, "m1", outer[0].x1, top + 0.2, outer[-1].x2, top + 0.4)
    bottom = diffusion(m3)[1]

    # cross-coupled gates, contacted out at the sides between the NMOS and PMOS
    p_latch = drawing.device("pmos", SA_LATCH_P_W, SA_LATCH_P_L)
    top = bottom - 1.6
    m5 = put(drawing, cell, p_latch, x_lp, top)
    m6 = put(drawing, cell, p_latch, x_ln, top, anchor=1)
    x_gl, x_gr = snap(x_lp - 0.45), snap(x_ln + 0.45)
    y_gl, y_gr = bottom - 0.5, bottom - 1.1
    for upper, lower, x, y in ((m3, m5, x_gl, y_gl), (m4, m6, x_gr, y_gr)):
        gates = upper.gates + lower.gates
        a, b = upper.gates[0], lower.gates[0]
        drawing.box(cell, "poly", min(gate.x1 for gate in gates), b.y2 - 0.02, max(gate.x2 for gate in gates), a.y1 + 0.02)
        drawing.box(cell, "poly", min(x - 0.15, a.x1), y - 0.15, max(x + 0.15, a.x2), y + 0.15)
        contact(drawing, cell, x, y)
        via(drawing, cell, x, y, "m1", "m3", wires=["m2", "m3"])
        drawing.box(cell, "m2", x - 0.1, snap(y) - 0.38, x + 0.1, snap(y) + 0.38)
    line(drawing, cell, "m3", x_gl - 0.15, x_ln + 0.15, y_gl, 0.24)
    via(drawing, cell, x_ln, y_gl, "m2", "m3", wires=["m2", "m3"])
    line(drawing, cell, "m3", x_lp - 0.15, x_gr + 0.15, y_gr, 0.24)
    via(drawing, cell, x_lp, y_gr, "m2", "m3", wires=["m2", "m3"])

    # latch, PMOS, and the reset devices below the first VDD rail
    for x, pad in ((x_lp, m5.pads[0]), (x_ln, m6.pads[1])):
        via(drawing, cell, x, pad.cy, "m1", "m2", wires=["m2"])
    rail_a = diffusion(m5)[1] - 0.3
    vdd.append(supply_rail(drawing, cell, rail_a))
    for pad in (m5.pads[1], m6.pads[0]):
        drawing.box(cell, "m1", pad.x1, rail_a - 0.02, pad.x2, pad.y2)
    reset = drawing.device("pmos", SA_RESET_W, SHORT_L)
    top = rail_a - RAIL - 0.25
    m7 = put(drawing, cell, reset, x_lp, top)
    m8 = put(drawing, cell, reset, x_ln, top, anchor=1)
    for x, pad in ((x_lp, m7.pads[0]), (x_ln, m8.pads[1])):
        via(drawing, cell, x, pad.cy, "m1", "m2", wires=["m2"])
    for pad in (m7.pads[1], m8.pads[0]):
        drawing.box(cell, "m1", pad.x1, pad.y1, pad.x2, rail_a - RAIL + 0.02)
    a, b = m7.gates[0], m8.gates[0]
    y_fire = a.y1 - 0.09
    drawing.box(cell, "poly", a.x1, a.y1 - 0.2, b.x2, a.y1 + 0.02)
    drawing.box(cell, "poly", centre - 0.15, y_fire - 0.15, centre + 0.15, y_fire + 0.15)
    contact(drawing, cell, centre, y_fire)
    via(drawing, cell, centre, y_fire, "m1", "m2")
    well_tap(drawing, cell, width - 0.4, rail_a - RAIL / 2, rows=1)

    # firing delay: SAE inverted on the left, fire driven on the centre line
    rail_b2 = y_fire - 0.15 - 0.25
    vdd.append(supply_rail(drawing, cell, rail_b2))
    top = rail_b2 - RAIL - 0.25
    kind, w, l = SA_DELAY["XD1"]
    x_fn = centre - 0.65
    xd1 = put(drawing, cell, drawing.device(kind, w, l), x_fn, top, anchor=1)
    kind, w, l = SA_DELAY["XD3"]
    xd3 = put(drawing, cell, drawing.device(kind, w, l), centre, top)
    for pad in (xd1.pads[0], xd3.pads[1]):
        drawing.box(cell, "m1", pad.x1, pad.y1, pad.x2, rail_b2 - RAIL + 0.02)
    well_bottom = min(diffusion(xd1)[1], diffusion(xd3)[1]) - 0.31
    drawing.box(cell, "nwell", -0.3, well_bottom, width + 0.3, diffusion(m5)[3] + 0.31)
    devices = [diffusion(placed) for placed in (m5, m6, m7, m8, xd1, xd3)]
    drawing.box(cell, "psd", min(box[0] for box in devices) - 0.18, well_bottom + 0.01,
                max(box[2] for box in devices) + 0.18, diffusion(m5)[3] + 0.3)
    top = well_bottom - 0.8
    kind, w, l = SA_DELAY["XD2"]
    xd2 = put(drawing, cell, drawing.device(kind, w, l), x_fn, top, anchor=1)
    kind, w, l = SA_DELAY["XD4"]
    xd4 = put(drawing, cell, drawing.device(kind, w, l), centre, top)
    for pad in (xd3.pads[0], xd4.pads[0]):
        via(drawing, cell, centre, pad.cy, "m1", "m2", wires=["m2"])
    drawing.box(cell, "m2", centre - 0.1, xd4.pads[0].cy - 0.15, centre + 0.1, jog + 0.15)
    upper, lower = xd1.pads[1], xd2.pads[1]
    drawing.box(cell, "m1", x_fn - 0.08, lower.cy, x_fn + 0.08, upper.cy)
    y_sae, y_fn = well_bottom + 0.05, well_bottom - 0.4
    a, b = xd1.gates[0], xd2.gates[0]
    drawing.box(cell, "poly", min(a.x1, b.x1), b.y2 - 0.02, max(a.x2, b.x2), a.y1 + 0.02)
    x_sae = 0.7
    drawing.box(cell, "poly", x_sae - 0.15, y_sae - 0.15, max(a.x2, b.x2), y_sae + 0.15)
    contact(drawing, cell, x_sae, y_sae)
    via(drawing, cell, x_sae, y_sae, "m1", "m2", wires=["m2"])
    a, b = xd3.gates[0], xd4.gates[0]
    drawing.box(cell, "poly", min(a.x1, b.x1), b.y2 - 0.02, max(a.x2, b.x2), a.y1 + 0.02)
    x_gate = (a.x1 + a.x2) / 2
    drawing.box(cell, "poly", x_gate - 0.15, y_fn - 0.15, x_gate + 0.15, y_fn + 0.15)
    contact(drawing, cell, x_gate, y_fn)
    drawing.box(cell, "m1", x_fn - 0.08, y_fn - 0.13, x_gate + 0.15, y_fn + 0.13)
    drawing.box(cell, "m1", x_gate - 0.15, y_fn - 0.15, x_gate + 0.15, y_fn + 0.15)

    # output latch, turned over so that its ground rail meets the delay's sources
    y_cells = min(diffusion(xd2)[1], diffusion(xd4)[1]) - 0.55
    for pad in (xd2.pads[0], xd4.pads[1]):
        drawing.box(cell, "m1", pad.x1, y_cells, pad.x2, pad.y2)
    latch = drawing.stdcell(OUTPUT_LATCH)
    span = 2.4
    left = Cell(drawing, cell, latch, pins, db.Trans(0, True, nm(centre - span), nm(y_cells)))
    right = Cell(drawing, cell, latch, pins, db.Trans(2, False, nm(centre + span), nm(y_cells)))
    vss.append(supply_rail(drawing, cell, y_cells + 0.22))
    vdd.append(supply_rail(drawing, cell, y_cells - 3.78 + 0.22))
    drawing.box(cell, "m1", 0, y_cells - 0.22, width, y_cells + 0.22)
    drawing.box(cell, "m1", 0, y_cells - 3.78 - 0.22, width, y_cells - 3.78 + 0.22)
    drawing.box(cell, "nwell", -0.3, y_cells - 4.17, width + 0.3, y_cells - 1.75)

    # The cells' implant stops 0.2 um short of the next amplifier's, so it is carried to the edges.
    for y1, y2 in ((y_cells - 0.18, y_cells + 0.18), (y_cells - 3.6, y_cells - 1.76)):
        drawing.box(cell, "psd", 0, y1, centre - span - 0.05, y2)
        drawing.box(cell, "psd", centre + span + 0.05, y1, width, y2)

    # latch nodes down to the inverted inputs
    # The cuts sit 0.23 um inside the supply straps, off the pin centres, for the Metal2 spacing.
    for x, pin, x_pin in ((x_lp, left.pin("B_N"), x_vss + 0.43), (x_ln, right.pin("B_N"), x_vdd - 0.43)):
        drawing.box(cell, "m2", x - 0.1, y_cells + 0.2, x + 0.1, m3.pads[1].cy + 0.15)
        drawing.box(cell, "m2", min(x, x_pin) - 0.1, y_cells + 0.2, max(x, x_pin) + 0.1, y_cells + 0.4)
        drawing.box(cell, "m2", x_pin - 0.1, snap(pin.cy) - 0.15, x_pin + 0.1, y_cells + 0.4)
        via(drawing, cell, x_pin, pin.cy, "m1", "m2", wires=["m1", "m2"])

    # outputs crossing over
    # Each cell has its output above its A input on one column. Each net leaves its output below,
    # rises on its own Metal4 port line and comes down onto the other cell's A input from above.
    x_left, x_right = snap(left.pin("Y").cx), snap(right.pin("Y").cx)
    y_a = snap(left.pin("A").cy)
    y_over = y_cells - 1.0
    nets = (("OUTB", x_left, y_cells - 3.0, x_right, centre + 0.3), ("OUT", x_right, y_cells - 2.5, x_left, centre - 0.3))
    for net, x_start, y_start, x_end, x_m4 in nets:
        via(drawing, cell, x_start, y_start, "m1", "m3", wires=["m1", "m3"])
        line(drawing, cell, "m3", min(x_start, x_m4) - 0.15, max(x_start, x_m4) + 0.15, y_start, 0.24)
        via(drawing, cell, x_m4, y_start, "m3", "m4", wires=["m3", "m4"])
        via(drawing, cell, x_m4, y_over, "m3", "m4", wires=["m3", "m4"])
        reach = 0.5 if x_end < x_m4 else 0.15
        line(drawing, cell, "m3", min(x_end, x_m4) - reach, max(x_end, x_m4) + 0.65 - reach, y_over, 0.24)
        via(drawing, cell, x_end, y_over, "m2", "m3", wires=["m2", "m3"])
        stub(drawing, cell, x_end, y_over, y_a, upper="m1")
    sa_bottom = y_cells - 3.78 - 0.22
    for x, net in ((centre - 0.3, "OUT"), (centre + 0.3, "OUTB")):
        drawing.box(cell, "m4", x - 0.1, sa_bottom, x + 0.1, y_over + 0.15)
        drawing.label(cell, "m4", net, x, sa_bottom + 0.1)

    # sense enable down past the latch on Metal3, clear of the left input's cut
    y_high, y_low = y_cells + 0.85, y_cells - 3.3
    drawing.box(cell, "m2", x_sae - 0.1, y_high - 0.15, x_sae + 0.1, y_sae + 0.15)
    via(drawing, cell, x_sae, y_high, "m2", "m3", wires=["m2", "m3"])
    drawing.box(cell, "m3", x_sae - 0.1, y_low - 0.15, x_sae + 0.1, y_high + 0.15)
    via(drawing, cell, x_sae, y_low, "m2", "m3", wires=["m2", "m3"])
    drawing.box(cell, "m2", x_sae - 0.1, sa_bottom, x_sae + 0.1, y_low + 0.15)
    drawing.label(cell, "m2", "SAE", x_sae, sa_bottom + 0.1)

    # supply straps
    for x, rails, net in ((x_vss, vss, "VSS"), (x_vdd, vdd, "VDD")):
        drawing.box(cell, "m2", x - 0.1, sa_bottom, x + 0.1, 0)
        for y in rails:
            via(drawing, cell, x, y, "m1", "m2", wires=["m1", "m2"])
    drawing.label(cell, "m1", "VDD", 0.3, y_cells - 3.78)
    ports = {"INP": x_inp, "INN": x_inn, "SAE": x_sae, "OUT": centre - 0.3, "OUTB": centre + 0.3}
    rails = [("VSS", y, RAIL) for y in vss[:2]] + [("VDD", y, RAIL) for y in vdd[:2]]
    rails += [("VSS", y_cells, 0.44), ("VDD", y_cells - 3.78, 0.44)]
    return cell, sa_bottom, ports, rails


class Core:
    """The top cell, and the supply rails that the spines collect."""

    def __init__(self, drawing):
        self.cell = drawing.layout.create_cell("rom_core")
        self.rails = []

    def rail(self, net, y, width):
        self.rails.append((net, y, width))


def precharge_row(drawing, core, top, lines):
    """The precharge device of every data and reference line, under its line. Returns the bottom edge."""
    device = drawing.device("pmos", PRECHARGE_W, SHORT_L)
    rail_y = top - RAIL / 2
    drawing.box(core.cell, "m1", 0, top - RAIL, RIGHT_END, top)
    core.rail("VDD", rail_y, RAIL)
    active_top = top - RAIL - 0.25
    gate_y = active_top - 0.3 - 0.5
    for x in lines:
        placed = put(drawing, core.cell, device, x, active_top)
        line_pad, supply = placed.pads
        via(drawing, core.cell, x, line_pad.cy, "m1", "m4", wires=["m4"])
        drawing.box(core.cell, "m1", supply.x1, supply.y1, supply.x2, top - 0.02)
        gate = placed.gates[0]
        drawing.box(core.cell, "poly", gate.x1, gate_y, gate.x2, gate.y1 + 0.02)
        drawing.box(core.cell, "poly", gate.cx - 0.15, gate_y - 0.15, gate.cx + 0.15, gate_y + 0.15)
        contact(drawing, core.cell, gate.cx, gate_y)
        via(drawing, core.cell, gate.cx, gate_y, "m1", "m3", wires=["m3"])
    line(drawing, core.cell, "m3", 0, max(lines) + 1.0, gate_y, 0.24, "PCD_N")
    first, last = min(lines), max(lines)
    drawing.box(core.cell, "nwell", 0, active_top - 0.3 - 0.31, RIGHT_END, top + 0.31)
    drawing.box(core.cell, "psd", first - 0.5, active_top - 0.6, last + 1.0, active_top + 0.3)
    for x in (0.6, RIGHT_END - 0.6):
        well_tap(drawing, core.cell, x, rail_y, rows=1)
    return gate_y - 0.15


def sense_row(drawing, core, top, amplifier, rails):
    """The five amplifiers side by side, one under each group of four tracks."""
    for group in range(5):
        drawing.place(core.cell, amplifier, group_x(group), top)
    for net, y, width in rails:
        core.rail(net, top + y, width)
        drawing.box(core.cell, "m1", 0, top + y - width / 2, group_x(0), top + y + width / 2)
        drawing.box(core.cell, "m1", group_x(5), top + y - width / 2, RIGHT_END, top + y + width / 2)


def output_rows(drawing, core, top, ports, pins):
    """Output buffers under the amplifiers, and below them, turned over, the enable gates and the
    replica's enable inverter. Returns the bottom edge."""
    cell = core.cell
    base = top - ROW_APART - 3.78
    flipped = base - ROW_APART
    for y, net in ((base + 3.78, "VDD"), (base, "VSS"), (flipped, "VSS"), (flipped - 3.78, "VDD")):
        drawing.box(cell, "m1", 0, y - 0.22, RIGHT_END, y + 0.22)
        core.rail(net, y, 0.44)
    vdd_y = flipped - 3.78
    drawing.box(cell, "nwell", 0, base + 1.75, RIGHT_END, top)
    drawing.box(cell, "nwell", 0, flipped - 4.17, RIGHT_END, flipped - 1.75)

    # buffers under their amplifiers: data outputs, and the replica's inverted output
    for group in range(5):
        name, source, pin = (DATA_BUFFER, "OUT", f"DOUT{group}") if group < 4 else (REPLICA_BUFFER, "OUTB", "CAL_CMP")
        rects = pins[name]["A"][0]
        x = group_x(group) + ports[source]
        buffer = Cell(drawing, cell, drawing.stdcell(name), pins, db.Trans(nm(snap(x - (rects[0] + rects[2]) / 2)), nm(base)))
        a = buffer.pin("A")
        via(drawing, cell, x, a.cy, "m1", "m4", wires=["m4"])
        drawing.box(cell, "m4", x - 0.1, a.cy - 0.15, x + 0.1, top + 0.05)
        strip = buffer.pin("X")
        x_out = snap(strip.cx)
        via(drawing, cell, x_out, strip.cy, "m1", "m2", wires=["m1", "m2"])
        drawing.box(cell, "m2", x_out - 0.1, vdd_y - 0.22, x_out + 0.1, snap(strip.cy) + 0.15)
        drawing.label(cell, "m2", pin, x_out, vdd_y)

    # sense enables: SAED to the data amplifiers, SAER to the replica's. The rows keep apart, because
    # cells off the common site grid would overlap their rail contacts.
    flip = lambda x: db.Trans(0, True, nm(x), nm(flipped))
    gates = {name: Cell(drawing, cell, drawing.stdcell(ENABLE_GATE), pins, flip(x)) for name, x in (("SAED", 3.2), ("SAER", 8.4))}
    inverter = Cell(drawing, cell, drawing.stdcell(REPLICA_ENABLE), pins, flip(14.0))
    enable_y = {"SAED": base + 2.5, "SAER": base + 3.1}
    for name, gate in gates.items():
        groups = range(4) if name == "SAED" else [4]
        xs = [group_x(group) + ports["SAE"] for group in groups]
        for x in xs:
            drawing.box(cell, "m2", x - 0.1, enable_y[name] - 0.15, x + 0.1, top + 0.05)
            via(drawing, cell, x, enable_y[name], "m2", "m3", wires=["m2", "m3"])
        strip = gate.pin("X")
        x_out = snap(strip.cx)
        via(drawing, cell, x_out, strip.cy, "m1", "m2", wires=["m1"])
        stub(drawing, cell, x_out, strip.cy, enable_y[name])
        line(drawing, cell, "m3", min(xs + [x_out]) - 0.15, max(xs + [x_out]) + 0.15, enable_y[name], 0.24)
    a_y = gates["SAED"].pin("A").cy
    b_y = gates["SAED"].pin("B").cy
    for gate in gates.values():
        via(drawing, cell, snap(gate.pin("A").cx), a_y, "m1", "m3", wires=["m3"])
    line(drawing, cell, "m3", 0, snap(gates["SAER"].pin("A").cx) + 0.15, a_y, 0.24, "SAE")

    # READY on its own line below the B inputs, up to SAED and to the inverter, whose output
    # (CAL_EN) is SAER's other input
    ready_y = snap(flipped - 2.7)
    x_bd, x_in = snap(gates["SAED"].pin("B").cx), snap(inverter.pin("A").cx)
    for x, pin in ((x_bd, gates["SAED"].pin("B")), (x_in, inverter.pin("A"))):
        via(drawing, cell, x, pin.cy, "m1", "m2", wires=["m2"])
        stub(drawing, cell, x, pin.cy, ready_y)
    line(drawing, cell, "m3", 0, x_in + 0.15, ready_y, 0.24, "READY")
    out = inverter.pin("Y")
    x_out, x_b = snap(out.cx), snap(gates["SAER"].pin("B").cx)
    y_out = snap(out.cy - 0.4)
    via(drawing, cell, x_out, y_out, "m1", "m2", wires=["m1", "m2"])
    stub(drawing, cell, x_out, y_out, b_y)
    via(drawing, cell, x_b, b_y, "m1", "m3", wires=["m3"])
    line(drawing, cell, "m3", x_b - 0.15, x_out + 0.15, b_y, 0.24)
    return vdd_y - 0.22


def supplies(drawing, core, top, bottom):
    """Metal4 spines at both sides, every rail cut up to its own net's."""
    cell = core.cell
    for net, x in SPINES.items():
        drawing.box(cell, "m4", x - 0.2, bottom, x + 0.2, top)
        drawing.label(cell, "m4", net.split("_")[0], x, top - 0.3)
    for net, y, width in core.rails:
        drawing.box(cell, "m1", LEFT_END, y - width / 2, 0.05, y + width / 2)
        drawing.box(cell, "m1", CORE_WIDTH - 0.05, y - width / 2, max(SPINES.values()) + 0.3, y + width / 2)
        for side in ("left", "right"):
            via(drawing, cell, SPINES[f"{net}_{side}"], y, "m1", "m4", wires=["m1", "m4"])


def capacitors(drawing, core, bottom, lines):
    """The two MIM capacitors stacked over the periphery, their bottom plates on the left VSS spine and
    their top plates taken out at the left and down to their reference-tier lines."""
    cell = core.cell
    device = drawing.device("cmim", CAP_SIDE, CAP_SIDE)
    y = bottom + 0.6
    for name, x_island in (("VCAL", -3.6), ("VREF", -2.6)):
        drawing.place(cell, device, CAP_X, y)
        tab = y + CAP_SIDE / 2
        drawing.box(cell, "tm1", x_island - 0.7, tab - 1.0, CAP_X + 1.5, tab + 1.0)
        drawing.box(cell, "m5", x_island - 0.5, tab - 0.5, x_island + 0.5, tab + 0.5)
        drawing.box(cell, "topvia1", x_island - 0.21, tab - 0.21, x_island + 0.21, tab + 0.21)
        target = lines[name]
        via(drawing, cell, x_island, tab, "m4", "m5", wires=["m5", "m4"])
        via(drawing, cell, x_island, target, "m3", "m4", wires=["m3", "m4"])
        drawing.box(cell, "m4", x_island - 0.2, min(tab, target) - 0.2, x_island + 0.2, max(tab, target) + 0.2)
        drawing.box(cell, "m3", x_island - 0.15, target - 0.12, 0.3, target + 0.12)
        plate_y = (y - 0.6, y + CAP_SIDE + 0.6)
        steps = int((plate_y[1] - plate_y[0] - 1.0) / 1.0)
        for step in range(steps):
            via(drawing, cell, SPINES["VSS_left"], plate_y[0] + 0.6 + step, "m4", "m5", wires=["m4", "m5"])
        y += CAP_SIDE + CAP_GAP


def column_mux(drawing, core, tile, top, well_top):
    """The four rom_colmux, one pass tile under each bitline, and the replica's pass path under BLR
    with its three held-off inputs on the shields. Returns the tier's origin, its outputs and bottom."""
    y = top - (band_y(4, 1) + 0.15)
    slots = {4 * group + 1 + slot: (None, f"YB{slot}", f"Y{slot}") for group in range(4) for slot in range(4)}
    slots |= {17: (None, "VDD", "VSS"), 18: (None, "VDD", "VSS"), 19: (None, "YSB", "YS"), 20: (None, "VDD", "VSS")}
    bands = (["YB0", "YB1", "YB2", "YB3", "YSB"], ["Y0", "Y1", "Y2", "Y3", "YS"])
    outputs = {name: (range(4 * group + 1, 4 * group + 5), group_x(group) + COLUMN_PITCH)
               for group, name in enumerate(DATA_LINES)}
    found, bottom = pass_tier(drawing, core.cell, tile, y, slots, bands, outputs, well_top)
    for index, name in enumerate(bands[0]):
        drawing.label(core.cell, "m3", name, 0.1, y + band_y(index, 1))
    for index, name in enumerate(bands[1]):
        drawing.label(core.cell, "m3", name, 0.1, y + band_y(index, -1))
    core.rail("VDD", y + sum(PASS_RAILS[0]) / 2, RAIL)
    core.rail("VSS", y + sum(PASS_RAILS[1]) / 2, RAIL)
    return y, found, bottom


def reference_lines(drawing, core, tile, top, mux_y):
    """The six rom_refline copies but the replica's pass path: the same tiles as the mux, each group's
    third passing VREF (VCAL under the replica) on YS and the other three held off on VDD."""
    y = top - (band_y(2, 1) + 0.15)
    slots = {}
    for group in range(5):
        for slot in range(4):
            passing = ("VREF" if group < 4 else "VCAL", "YSB", "YS")
            slots[4 * group + 1 + slot] = passing if slot == 2 else ("VDD", "VDD", "VSS")
    bands = (["YSB", "VREF", "VCAL"], ["YS"])
    outputs = {name: (range(4 * group + 1, 4 * group + 5), group_x(group) + 3 * COLUMN_PITCH)
               for group, name in enumerate(REFERENCE_LINES)}
    found, bottom = pass_tier(drawing, core.cell, tile, y, slots, bands, outputs, y + PASS_RAILS[0][1] + 0.31)
    for index, name in enumerate(bands[0][1:], 1):
        drawing.label(core.cell, "m3", name, 0.1, y + band_y(index, 1))

    # YS and YSB of both tiers joined at the left
    for x, upper, lower in ((0.25, mux_y + band_y(4, -1), y + band_y(0, -1)), (0.95, mux_y + band_y(4, 1), y + band_y(0, 1))):
        drawing.box(core.cell, "m2", x - 0.1, lower - 0.15, x + 0.1, upper + 0.15)
        for level in (upper, lower):
            via(drawing, core.cell, x, level, "m2", "m3", wires=["m2", "m3"])
    core.rail("VDD", y + sum(PASS_RAILS[0]) / 2, RAIL)
    core.rail("VSS", y + sum(PASS_RAILS[1]) / 2, RAIL)
    return y, found, bottom


def shields(drawing, core, top, bottom):
    """The edge row's shields carried on down the bitlines from top to bottom, broken wherever another
    Metal3 line crosses, and pieces under 0.5 um left out. Metal4 straps to the VSS spines run through
    the middle of every piece of the first gap that the edge row does not reach, and every piece of
    every gap is cut up to each strap it crosses."""
    cell = core.cell

    # A strip is wide metal (over 0.39 um), so it keeps the wide-metal space of 0.24 um from other lines.
    taken = db.Region(cell.begin_shapes_rec(drawing.layer("m3")))
    pieces = []
    for gap in range(1, len(TRACKS)):
        x = gap_x(gap)
        window = db.Region(db.Box(nm(x - SHIELD_WIDTH / 2 - SHIELD_SPACE), nm(bottom - SHIELD_SPACE),
                                  nm(x + SHIELD_WIDTH / 2 + SHIELD_SPACE), nm(top)))
        blocked = sorted(((shape.bbox().bottom / 1000 - SHIELD_SPACE, shape.bbox().top / 1000 + SHIELD_SPACE)
                          for shape in (taken & window).each()), key=lambda span: -span[1])
        end = top
        for low, high in blocked + [(bottom - 1, bottom)]:
            length = end - max(high, bottom)
            if length > 0.5 or (length > 0 and end == top):
                pieces.append((gap, max(high, bottom), end))
            end = min(end, low)

    # straps, then the strips cut up to them
    straps = [(low + high) / 2 for gap, low, high in pieces if gap == 1 and high < top]
    for y in straps:
        line(drawing, cell, "m4", SPINES["VSS_left"] - 0.2, SPINES["VSS_right"] + 0.2, y, SHIELD_STRAP)
    for gap, low, high in pieces:
        x = gap_x(gap)
        drawing.box(cell, "m3", x - SHIELD_WIDTH / 2, low, x + SHIELD_WIDTH / 2, high)
        crossed = [y for y in straps if low + 0.2 < y < high - 0.2]
        for y in crossed:
            via(drawing, cell, x, y, "m3", "m4", wires=["m3", "m4"])
        if not crossed and high < top:
            raise ValueError(f"shield over gap {gap} from {low:.2f} to {high:.2f} um reaches no VSS strap")


def core_cell(drawing, edge, pins):
    core = Core(drawing)
    cell = core.cell

    # edge row, its bitlines the core's pins at the top
    drawing.place(cell, edge, 0, -ROW_PITCH)
    for track, net in enumerate(TRACKS):
        drawing.label(cell, "m2", net, track_x(track), -0.1)
    core.rail("VSS", -ROW_PITCH + 0.14, 0.24)

    # clamps, mux and reference lines
    clamps, clamp_rails = clamp_tiers(drawing, cell, -ROW_PITCH - 0.45)
    for y in clamp_rails:
        core.rail("VDD", y, CLAMP_RAIL[1] - CLAMP_RAIL[0])
    tile = pass_tile(drawing)
    mux_y, data, mux_bottom = column_mux(drawing, core, tile, clamps - 0.3, clamps)
    ref_y, references, ref_bottom = reference_lines(drawing, core, tile, mux_bottom - 0.3, mux_y)

    # bitlines and VDD tracks down to the mux
    for track in range(len(TRACKS)):
        x = track_x(track)
        end = clamps + 0.47 if track == 0 else mux_y + PASS_INPUT - 0.15
        drawing.box(cell, "m2", x - BITLINE_WIDTH / 2, end, x + BITLINE_WIDTH / 2, -ROW_PITCH)

    # precharge and amplifiers
    lines = data | references
    sense_top = precharge_row(drawing, core, ref_bottom - 0.5, sorted(x for x, _ in lines.values())) - 0.3
    amplifier, height, ports, rails = sense_amplifier(drawing, pins)
    sense_row(drawing, core, sense_top, amplifier, rails)

    # Each reference line starts level with its data line, so that both cross one tier of pass tiles
    # on their way down and meet alike loads.
    top = max(y for _, y in data.values())
    for group, pair in enumerate(zip(DATA_LINES, REFERENCE_LINES)):
        for name, port in zip(pair, ("INP", "INN")):
            x, target = lines[name][0], group_x(group) + ports[port]
            half = REFERENCE_HALF_WIDTH[name] if name in REFERENCE_HALF_WIDTH else 0.1
            drawing.box(cell, "m4", x - half, sense_top + 0.05, x + half, top + 0.1)
            drawing.box(cell, "m4", min(x, target) - 0.1, sense_top + 0.05, max(x, target) + 0.1, sense_top + 0.25)
            drawing.box(cell, "m4", target - 0.1, sense_top - 0.05, target + 0.1, sense_top + 0.25)
            drawing.label(cell, "m4", name, x, ref_bottom)

    # outputs, supplies and capacitors
    bottom = output_rows(drawing, core, sense_top + height + 0.22, ports, pins)
    supplies(drawing, core, -ROW_PITCH + 0.4, bottom)
    capacitors(drawing, core, bottom, {"VREF": ref_y + band_y(1, 1), "VCAL": ref_y + band_y(2, 1)})

    # VSS shields, drawn last so that they see every other Metal3 line. They stop for the clamp lines
    # (PRE_E_N, PRE_E, PRE_O, PRE_O_N, and PRE_R_N, PRE_R over the replica), for the mux's select
    # bands, and in gaps 2, 6, 10, 14 and 18 for the cuts of the mux outputs up to Metal4.
    shields(drawing, core, -ROW_PITCH, mux_y + PASS_INPUT - 0.15)
    return cell


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    drawing = Drawing()
    edge = edge_row(drawing)
    edge.write(str(folder / "rom_edge.gds"))
    pins = read_pins(STDCELLS / "lef/sg13g2_stdcell.lef", {OUTPUT_LATCH, ENABLE_GATE, REPLICA_ENABLE, DATA_BUFFER, REPLICA_BUFFER})
    core = core_cell(drawing, edge, pins)
    core.write(str(folder / "rom_core.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
