import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db

# The kit's PCell library writes each module, preprocessed, to a fixed name in the temporary folder and
# removes it after loading, so two layouts drawn at once (the fault builds of a sign-off run) delete each
# other's files. Each load gets a folder of its own.
_SHARED_TEMP = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="gerlna_pycells_")
try:
    import sg13g2_pycell_lib  # noqa: F401, E402  registers SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = _SHARED_TEMP

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = {  # via layer below each metal: size, space, enclosure by either metal
    "M2": ("V1", 190, 290, 50),
    "M3": ("V2", 190, 290, 50),
    "M4": ("V3", 190, 290, 50),
    "M5": ("V4", 190, 290, 50),
    "TM1": ("TV1", 420, 420, 420),
}
GRID = 5


def um(value):
    return int(round(value * 1000 / GRID)) * GRID


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}
        self.pcells = {}

    def layer(self, name, purpose=0):
        if purpose == 0:
            return self.index[name]
        return self.layout.layer(LAYERS[name][0], purpose)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            values = {k: v for k, v in params.items()}
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", values)
        return self.pcells[key]

    def box(self, cell, name, x0, y0, x1, y1):
        cell.shapes(self.layer(name)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, cell, via, x0, y0, x1, y1, size, space):
        """Fill a box with an array of cuts centred in it."""
        pitch = size + space
        nx = max(0, (x1 - x0 + space) // pitch)
        ny = max(0, (y1 - y0 + space) // pitch)
        if nx == 0 or ny == 0:
            raise ValueError("no room for %s in %s" % (via, (x0, y0, x1, y1)))
        sx = x0 + ((x1 - x0) - (nx * pitch - space)) // 2 // GRID * GRID
        sy = y0 + ((y1 - y0) - (ny * pitch - space)) // 2 // GRID * GRID
        for i in range(nx):
            for j in range(ny):
                self.box(cell, via, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def via(self, cell, low, high, x0, y0, x1, y1):
        """Vias from metal low up to metal high over a box, with the metal between drawn."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first + 1, last + 1):
            upper = METALS[level]
            name, size, space, enclosure = VIAS[upper]
            self.cuts(cell, name, x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure, size, space)
        for level in range(first, last + 1):
            self.box(cell, METALS[level], x0, y0, x1, y1)

    def label(self, cell, metal, net, x0, y0, x1, y1):
        number = LAYERS[metal][0]
        cell.shapes(self.layout.layer(number, 0)).insert(db.Box(x0, y0, x1, y1))
        cell.shapes(self.layout.layer(number, 2)).insert(db.Box(x0, y0, x1, y1))
        self.name(cell, metal, net, x0, y0, x1, y1)

    def name(self, cell, metal, net, x0, y0, x1, y1):
        """Text alone on an inner net, so the extraction keeps its schematic name for probes."""
        text = db.Text(net, db.Trans((x0 + x1) // 2, (y0 + y1) // 2))
        cell.shapes(self.layout.layer(LAYERS[metal][0], 25)).insert(text)


def shapes_of(canvas, cell, name):
    boxes = []
    layer = canvas.layer(name)
    iterator = cell.begin_shapes_rec(layer)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon():
            boxes.append(shape.bbox().transformed(iterator.trans()))
        iterator.next()
    return boxes


class Item:
    """A drawn device or tap with its pins, placed by its lower left corner."""

    def __init__(self, name, cell, pins, well=None, centred=False):
        self.name = name
        self.centred = centred
        self.cell = cell
        self.pins = pins  # net, metal, box, left and right of its stub
        self.well = well
        bbox = cell.bbox()
        for net, metal, pin, sx0, sx1 in pins:
            bbox = bbox + pin
        self.bbox = bbox


# DEVICES
BAR = 400       # height of the Metal2 bars of a transistor
STUB = 300      # width of a Metal3 stub
STUB_SPACE = 400


def mos(canvas, name, kind, finger, length, fingers, nets, body=None, gate_stubs=None):
    """Transistor with its gates, sources and drains joined on Metal2 bars.

    nets is (drain, gate, source). Source columns are the even ones of the PCell. gate_stubs limits
    the gate's stubs, which cross the drain bar, to that many spread over the width.
    """
    wf, lg = um(finger), um(length)
    pitch = lg + 380
    pcell = canvas.pcell(kind, w="%gu" % (finger * fingers), l="%gu" % length, ng=str(fingers))
    cell = canvas.layout.create_cell(name)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    right = fingers * pitch + 300

    # GATE STRAP
    gx0, gx1 = 340, 340 + (fingers - 1) * pitch + lg
    if gx1 - gx0 < 400:
        middle = (gx0 + gx1) // 2
        gx0, gx1 = middle - 200, middle + 200
    for k in range(fingers):
        canvas.box(cell, "GatPoly", 340 + k * pitch, wf, 340 + k * pitch + lg, wf + 180)
    canvas.box(cell, "GatPoly", gx0, wf + 180, gx1, wf + 520)
    canvas.cuts(cell, "Cont", gx0 + 70, wf + 270, gx1 - 70, wf + 430, 160, 200)
    canvas.box(cell, "M1", gx0, wf + 220, gx1, wf + 480)
    canvas.cuts(cell, "V1", gx0 + 50, wf + 255, gx1 - 50, wf + 445, 190, 290)

    # SOURCE STRAP
    for i in range(0, fingers + 1, 2):
        canvas.box(cell, "M1", i * pitch + 70, -200, i * pitch + 230, 0)
    canvas.box(cell, "M1", 70, -200 - BAR, max(right - 70, 470), -200)
    canvas.cuts(cell, "V1", 120, -150 - BAR, max(right - 70, 470) - 50, -250, 190, 290)

    # DRAIN PADS
    height = min(wf - 200, 2000)
    dy0 = (wf - height) // 2 // GRID * GRID
    dy1 = dy0 + height
    for i in range(1, fingers + 1, 2):
        x = i * pitch + 150
        canvas.box(cell, "M1", x - 105, dy0, x + 105, dy1)
        canvas.cuts(cell, "V1", x - 95, dy0 + 50, x + 95, dy1 - 50, 190, 290)

    # METAL2 BARS AND STUB PLACES
    count = 3
    need = count * STUB + (count - 1) * STUB_SPACE
    x0, x1 = 0, max(right, need)
    bars = {
        "g": (x0, wf + 220, x1, wf + 620),
        "d": (x0, dy0, x1, dy1),
        "s": (x0, -200 - BAR, x1, -200),
    }
    for bx0, by0, bx1, by1 in bars.values():
        canvas.box(cell, "M2", bx0, by0, bx1, by1)
    order = ["g", "d", "s"]
    repeats = max(1, (x1 - x0 + STUB_SPACE) // (count * (STUB + STUB_SPACE)))
    total = count * repeats
    keys = [order[k % count] for k in range(total)]
    if gate_stubs is not None:
        keep = {round((j + 0.5) * repeats / gate_stubs - 0.5) for j in range(gate_stubs)}
        keys = [key if key != "g" or k // count in keep else None for k, key in enumerate(keys)]
    span = (x1 - x0 - total * STUB) // (total - 1) // GRID * GRID
    pins = []
    drain, gate, source = nets
    netmap = {"d": drain, "g": gate, "s": source}
    for k, key in enumerate(keys):
        if key is None:
            continue
        sx = x0 + k * (STUB + span)
        pins.append((netmap[key], "M2", db.Box(*bars[key]), sx, sx + STUB))
    well = None
    if kind == "pmos":
        well = (body, db.Box(-310, -310, right + 310, wf + 310))
    return Item(name, cell, pins, well)


def resistor(canvas, name, kind, width, length, nets):
    """Poly resistor turned to lie along x, with Metal2 pads on its heads."""
    pcell = canvas.pcell(kind, w="%gu" % width, l="%gu" % length, b="0", ps="0.18u")
    cell = canvas.layout.create_cell(name)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    heads = sorted(box.transformed(db.Trans(db.Trans.R90, 0, 0)) for box in shapes_of(canvas, pcell, "M1"))
    heads = sorted(heads, key=lambda box: box.left)
    pins = []
    for side, head, net in zip((-1, 1), heads, nets):
        cy = head.center().y
        if side < 0:
            px0, px1 = head.left - 400, head.right
        else:
            px0, px1 = head.left, head.right + 400
        canvas.box(cell, "M1", px0, cy - 300, px1, cy + 300)
        canvas.via(cell, "M1", "M2", px0, cy - 300, px1, cy + 300)
        pins.append((net, "M2", db.Box(px0, cy - 300, px1, cy + 300), (px0 + px1) // 2 - STUB // 2,
                     (px0 + px1) // 2 + STUB // 2))
    return Item(name, cell, pins)


def mim(canvas, name, side, nets, lead=True, left=False):
    """MIM capacitor with both plates brought down to Metal3 pads below it. nets is (top, bottom).

    Without lead, the top plate has no pad and is reached through a neighbour's plate. With left, the
    top-plate lead is at the left edge beside the bottom-plate tab, so both pads lie at the left end.
    """
    s = um(side)
    pcell = canvas.pcell("cmim", w="%gu" % side, l="%gu" % side)
    cell = canvas.layout.create_cell(name)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    top, bottom = nets
    pad = 1600
    # bottom plate tab on Metal5
    bx0 = 3000 if left else 0
    canvas.box(cell, "M5", bx0, -600, bx0 + pad, -2000 - pad)
    canvas.via(cell, "M3", "M5", bx0, -2000 - pad, bx0 + pad, -2000)
    pins = [(bottom, "M3", db.Box(bx0, -2000 - pad, bx0 + pad, -2000), bx0 + pad // 2 - STUB // 2,
             bx0 + pad // 2 + STUB // 2)]
    if lead:
        # top plate lead on TopMetal1, down to a Metal5 island
        tx1 = 2480 if left else s - 480
        tx0 = tx1 - 2000
        canvas.box(cell, "TM1", tx0, 1480, tx1, -2000 - pad - 200)
        canvas.box(cell, "M5", tx0, -2000 - pad - 200, tx1, -1800)
        canvas.cuts(cell, "TV1", tx0 + 420, -2000 - pad - 200 + 420, tx1 - 420, -1800 - 420, 420, 420)
        canvas.via(cell, "M3", "M5", tx0, -2000 - pad - 200, tx1, -1800)
        pins.insert(0, (top, "M3", db.Box(tx0, -2000 - pad - 200, tx1, -1800), (tx0 + tx1) // 2 - STUB // 2,
                        (tx0 + tx1) // 2 + STUB // 2))
    item = Item(name, cell, pins)
    # The kit's top-plate margin follows its via grid and changes with the side, so the drawn
    # plates are kept for the bridges.
    item.plates = {metal: pcell.bbox_per_layer(canvas.layer(metal)) for metal in ("M5", "TM1")}
    return item


def tap(canvas, name, kind, net):
    """One-micron substrate or well tie with a Metal2 pad."""
    pcell = canvas.pcell(kind, w="1u", l="1u")
    cell = canvas.layout.create_cell(name)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    canvas.via(cell, "M1", "M2", 80, 80, 920, 920)
    pins = [(net, "M2", db.Box(80, 80, 920, 920), 350, 650)]
    well = (net, db.Box(-240, -240, 1240, 1240)) if kind == "ntap1" else None
    return Item(name, cell, pins, well, centred=True)
