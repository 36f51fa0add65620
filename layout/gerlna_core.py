import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from layout.draw import Canvas, mos, resistor, mim, tap  # noqa: E402
from layout.route import Row, Plan  # noqa: E402

PORTS = ["vdd", "vss", "in", "fb", "cin", "y", "ain", "out", "vbs_drive", "vbs_load",
         "iref", "trim3", "trim2", "trim1", "trim0", "test_en", "test_in"]
JOINS = [("in", "fb", "cin"), ("y", "ain"), ("vbs_drive", "vbs_load")]
TOP_PORTS = ["vdd", "vss", "in", "out", "iref", "trim3", "trim2", "trim1", "trim0", "test_en", "test_in"]

# TRANSISTORS
# name: kind, drain gate source, body, finger width and length in um, fingers
MOS = {
    "xmatch.xmn": ("nmos", "y in vss", "vss", 2, 0.3, 4),
    "xmatch.xmp": ("pmos", "y in vdd", "vdd", 3, 0.3, 8),
    "xcancel.xm2": ("nmos", "d2 g2 vss", "vss", 5, 0.2, 32),
    "xcancel.xm2b": ("nmos", "out vcas d2", "vss", 5, 0.2, 32),
    "xcancel.xmb2": ("pmos", "out gb2 vdd", "vdd", 5, 1, 120),
    "xcancel.xmbs": ("pmos", "out gbs vdd", "vdd", 6, 0.5, 8),
    "xadder.xm3": ("nmos", "vdd g3 out", "vss", 12, 0.3, 2),
    "xbias.xref": ("nmos", "iref iref vss", "vss", 1, 4, 12),
    "xbias.xpbias_sink": ("nmos", "pbias iref vss", "vss", 1, 4, 6),
    "xbias.xpbias": ("pmos", "pbias pbias vdd", "vdd", 8, 2, 2),
    "xbias.xload_diode": ("pmos", "vbp2 vbp2 vdd", "vdd", 1.32, 1, 5),
    "xbias.xreplica_cascode": ("nmos", "vbn2 vcas_unfiltered replica_drain", "vss", 5, 0.2, 2),
    "xbias.xreplica": ("nmos", "replica_drain vbn2 vss", "vss", 5, 0.2, 2),
    "xbias.xcascode_source": ("pmos", "vcas_unfiltered vbp2 vdd", "vdd", 5.83, 1, 1),
    "xbias.xcascode_diode": ("nmos", "vcas_unfiltered vcas_unfiltered cascode_foot", "vss", 2.5, 0.2, 1),
    "xbias.xcascode_offset": ("pmos", "cascode_foot pbias vdd", "vdd", 8, 2, 2),
    "xbias.xlevel_source": ("pmos", "vg3 pbias vdd", "vdd", 8, 2, 8),
    "xbias.xlevel_diode": ("nmos", "vg3 vg3 level", "vss", 4, 0.3, 2),
    "xbias.xfollower": ("nmos", "vdd vg3 out_ref", "vss", 12, 0.3, 1),
    "xbias.xfollower_sink": ("nmos", "out_ref iref vss", "vss", 1, 4, 41),
    "xbias.xtail": ("pmos", "tail pbias vdd", "vdd", 2, 2, 1),
    "xbias.xinput_sense": ("pmos", "mirror sense_filtered tail", "tail", 10, 2, 2),
    "xbias.xinput_ref": ("pmos", "vbs_drive out_ref tail", "tail", 10, 2, 2),
    "xbias.xmirror_diode": ("nmos", "mirror mirror vss", "vss", 3, 16, 1),
    "xbias.xmirror_out": ("nmos", "vbs_drive mirror vss", "vss", 3, 16, 1),
    "xinject.xmpi": ("pmos", "en_b test_en vdd", "vdd", 1, 0.13, 1),
    "xinject.xmni": ("nmos", "en_b test_en vss", "vss", 0.5, 0.13, 1),
    "xinject.xmns": ("nmos", "y test_en test_in", "vss", 2, 0.13, 1),
    "xinject.xmps": ("pmos", "y en_b test_in", "vdd", 4, 0.13, 1),
}
for leg in range(4):
    MOS["xbias.xload_leg%d" % leg] = ("pmos", "vbn2 vbp2 vdd", "vdd", 5.75, 1, 2)
for bit in range(4):
    pin, inverted, on = "trim%d" % bit, "trim%d_b" % bit, "trim%d_on" % bit
    MOS["xbias.xtrim%d_invp" % bit] = ("pmos", "%s %s vdd" % (inverted, pin), "vdd", 1, 0.13, 1)
    MOS["xbias.xtrim%d_invn" % bit] = ("nmos", "%s %s vss" % (inverted, pin), "vss", 0.5, 0.13, 1)
    MOS["xbias.xtrim%d_bufp" % bit] = ("pmos", "%s %s vdd" % (on, inverted), "vdd", 1, 0.13, 1)
    MOS["xbias.xtrim%d_bufn" % bit] = ("nmos", "%s %s vss" % (on, inverted), "vss", 0.5, 0.13, 1)
UNITS = {0: "vdd", 1: "vdd", 2: "vdd"}
UNITS.update({unit: "trim3_on" for unit in range(12, 20)})
UNITS.update({unit: "trim2_on" for unit in range(20, 24)})
UNITS.update({24: "trim1_on", 25: "trim1_on", 26: "trim0_on"})
for unit, switch in UNITS.items():
    MOS["xbias.xunit%d" % unit] = ("nmos", "unit%d iref vss" % unit, "vss", 1, 4, 2)
    MOS["xbias.xswitch%d" % unit] = ("nmos", "vbp2 %s unit%d" % (switch, unit), "vss", 0.5, 0.13, 1)

# RESISTORS
# name: kind, ends, width and length in um
RES = {
    "xmatch.xrf": ("rppd", "fb y", 1, 23),
    "xcancel.xrb2a": ("rhigh", "g2 vbn2", 0.5, 30),
    "xcancel.xrb2b": ("rhigh", "g2 vbn2", 0.5, 30),
    "xcancel.xrfb": ("rhigh", "gb2 vbp2", 0.5, 30),
    "xcancel.xrfs": ("rhigh", "gbs vbs_load", 0.5, 30),
    "xadder.xrb3a": ("rhigh", "g3 vg3", 0.5, 30),
    "xadder.xrb3b": ("rhigh", "g3 vg3", 0.5, 30),
    "xbias.xcascode_resistor": ("rppd", "cascode_foot vss", 1, 29.5),
    "xbias.xcascode_filter": ("rhigh", "vcas_unfiltered vcas", 0.5, 73),
    "xbias.xlevel_resistor": ("rppd", "level vss", 1, 39.75),
    "xbias.xsense_resistor": ("rhigh", "out sense_filtered", 0.5, 60),
}

# MIM CAPACITORS
# name: top plate, bottom plate, side in um
CAP = {
    "xmatch.xcf": ("fb y", 6),
    "xcancel.xcfba": ("gb2 vdd", 50),
    "xcancel.xcfbb": ("gb2 vdd", 50),
    "xcancel.xcomp0": ("gbs vss", 60),
    "xcancel.xcomp1": ("gbs vss", 60),
    "xcancel.xcomp2": ("gbs vss", 60),
    "xcancel.xcomp3": ("gbs vdd", 60),
    "xbias.xcascode_cap0": ("vcas vss", 40),
    "xbias.xcascode_cap1": ("vcas vss", 40),
    "xbias.xsense_cap": ("sense_filtered vss", 20),
}
for unit in "abcd":
    CAP["xcancel.xcc2" + unit] = ("cin g2", 60)
    CAP["xadder.xcc3" + unit] = ("ain g3", 60)

# PLACEMENT
# A transistor entry is (name, fingers) and takes that many of its fingers. ("dummy", name, fingers)
# draws a piece of the same finger geometry with every terminal on the rail, which LVS drops.
# Resistors and capacitors are entered by name.
REFERENCE = ["xbias.xref"] * 6 + ["xbias.xpbias_sink"] * 3 + ["xbias.xfollower_sink"] * 20
DAC_UNITS = ["xbias.xunit%d" % unit for unit in UNITS]


def dac_groups():
    """Units and reference fingers spread over four groups of twelve two-finger pieces."""
    pieces = []
    units, refs = list(DAC_UNITS), list(REFERENCE)
    while units or refs:
        for _ in range(2):
            if refs:
                pieces.append(refs.pop(0))
        if units:
            pieces.append(units.pop(0))
    groups = {}
    for k in range(4):
        share = pieces[k::4]
        entries = [("dummy", "xbias.xref", 2)] + [(name, 2) for name in share] + [("dummy", "xbias.xref", 2)]
        if k == 3:
            entries.insert(-1, ("xbias.xfollower_sink", 1))
        switches = [(name.replace("xunit", "xswitch"), 1) for name in share if "xunit" in name]
        groups["dac%d" % k] = ("ptap1", entries + switches)
    return groups


def common_centroid(main, replica):
    return ("ptap1", [("dummy", main, 1), (main, 8), (replica, 1), (main, 16), (replica, 1), (main, 8),
                      ("dummy", main, 1)])


GROUPS = dac_groups()
GROUPS.update({
    "m2": common_centroid("xcancel.xm2", "xbias.xreplica"),
    "m2b": common_centroid("xcancel.xm2b", "xbias.xreplica_cascode"),
    "m3": ("ptap1", [("dummy", "xbias.xfollower", 1), ("xadder.xm3", 1), ("xbias.xfollower", 1), ("xadder.xm3", 1),
                     ("dummy", "xbias.xfollower", 1)]),
    "inverter_n": ("ptap1", [("xmatch.xmn", 4)]),
    "inverter_p": ("ntap1", [("xmatch.xmp", 8)]),
    "bias_n": ("ptap1", [("xbias.xcascode_diode", 1), ("xbias.xlevel_diode", 2), ("xbias.xmirror_diode", 1),
                         ("xbias.xmirror_out", 1)]),
    "logic_n": ("ptap1", [("xbias.xtrim%d_%s" % (bit, part), 1) for bit in range(4) for part in ("invn", "bufn")]),
    "logic_p": ("ntap1", [("xbias.xtrim%d_%s" % (bit, part), 1) for bit in range(4) for part in ("invp", "bufp")]),
    "inject_n": ("ptap1", [("xinject.xmni", 1), ("xinject.xmns", 1)]),
    "inject_p": ("ntap1", [("xinject.xmpi", 1), ("xinject.xmps", 1)]),
    "bias_p": ("ntap1", [("xbias.xpbias", 2), ("xbias.xload_diode", 5)]
               + [("xbias.xload_leg%d" % leg, 2) for leg in range(4)]
             + [("xbias.xcascode_source", 1), ("xbias.xcascode_offset", 2), ("xbias.xlevel_source", 8),
                ("xbias.xtail", 1)]),
    "servo": ("ntap1:tail", [("xbias.xinput_sense", 2), ("xbias.xinput_ref", 2)]),
    "mb2a": ("ntap1", [("xcancel.xmb2", 20)] * 3),
    "mb2b": ("ntap1", [("xcancel.xmb2", 20)] * 3 + [("xcancel.xmbs", 8)]),
    "res0": (None, ["xbias.xcascode_resistor", "xbias.xlevel_resistor", "xbias.xcascode_filter"]),
    "res1": (None, ["xcancel.xrfb", "xcancel.xrfs"]),
    "sense": (None, ["xbias.xsense_resistor"]),
    "rb2": (None, ["xcancel.xrb2a", "xcancel.xrb2b"]),
    "rb3": (None, ["xadder.xrb3a", "xadder.xrb3b"]),
    "feedback": (None, ["xmatch.xrf", "xmatch.xcf"]),
    "cc2": (None, ["xcancel.xcc2" + unit for unit in "abcd"]),
    "cc3": (None, ["xadder.xcc3" + unit for unit in "abcd"]),
    "comp": (None, ["xcancel.xcomp0", "xcancel.xcomp1", "xcancel.xcomp2", "xcancel.xcomp3"]),
    "caps": (None, ["xcancel.xcfba", "xcancel.xcfbb", "xbias.xcascode_cap0", "xbias.xcascode_cap1",
                    "xbias.xsense_cap"]),
})

# Rows from the bottom. Groups in one row stand GROUP_GAP apart, which also keeps the servo's
# tail well and its buried layer clear of the NMOS and of the wells on vdd. The signal path takes
# the upper rows: M2 under its Cc2 units, then the inverter and Rf between the X and Y halves, then
# M3 under its Cc3 units, and the rows on out last, next to the port.
ROWS = [
    ["dac0", "logic_n", "logic_p"],
    ["dac1", "bias_n"],
    ["dac2", "servo"],
    ["dac3", "bias_p"],
    ["res0"],
    ["res1"],
    ["caps"],
    ["comp"],
    ["rb2", "m2"],
    ["cc2"],
    ["inverter_n", "inverter_p", "inject_n", "inject_p", "feedback"],
    ["rb3", "m3", "m2b"],
    ["cc3"],
    ["mb2a", "sense"],
    ["mb2b"],
]
GROUP_GAP = 6000

# Rows pushed to the right end, next to the trunks, so that their signal tracks stay short
RIGHT = ["rb2_m2", "inverter_n_inverter_p_inject_n_inject_p_feedback", "rb3_m3_m2b", "mb2a_sense", "mb2b"]

# PRIVATE NETS
# g2 and g3 take no channel track or trunk. Each is one Metal4 bus just above its device row,
# reaching the gates and Rb ends below it and one Cc bottom-plate tab above it.
PRIVATE = {"g2": "rb2_m2", "g3": "rb3_m3_m2b"}
BUS = 400

# COUPLING FIELDS
# The units of Cc2 and of Cc3 are joined plate to plate: bottom plates on Metal5, top plates on
# TopMetal1. Only the unit next to the trunks keeps its top-plate lead, so cin and ain have no
# track along the field.
FIELDS = ["cc2", "cc3"]
BRIDGE = (20000, 40000)     # height of the plate bridges within a unit

# One gate stub a piece where the gate stubs would cross the out bar in numbers
GATE_STUBS = {"xcancel.xmb2": 1, "xcancel.xmbs": 1, "xcancel.xm2b": 1}

TAP_PITCH = 24000   # a tie at least this often keeps every diffusion within the latch-up distance

# NET WIDTHS
TRACK = {"vdd": 2000, "vss": 2000, "out": 1000, "d2": 1000}
TRACK_SPACE = {net: 2400 for net in ("in", "fb", "cin", "y", "ain", "out")}
TRUNK = {"vdd": 4000, "vss": 4000, "out": 1200}
TRUNK_SPACE = {"y": 2400, "ain": 2400}
# A trunk on vss parts the X nets from the Y nets, and the test pins and vdd part Y from out.
TRUNK_ORDER = ["in", "fb", "cin", "vss", "y", "ain", "test_in", "test_en", "vdd", "out", "vbs_drive", "vbs_load",
               "iref", "trim3", "trim2", "trim1", "trim0"] + [
    "gb2", "gbs", "d2", "vbn2", "vcas", "vbp2", "vg3", "pbias", "vcas_unfiltered", "replica_drain",
    "cascode_foot", "level", "out_ref", "sense_filtered", "tail", "mirror", "en_b",
    "trim0_b", "trim1_b", "trim2_b", "trim3_b", "trim0_on", "trim1_on", "trim2_on", "trim3_on",
] + ["unit%d" % unit for unit in UNITS]


FINGERS = {}


def items_of(canvas, row_name, tie, entries):
    drawn, count = [], [0]

    def name():
        count[0] += 1
        return "%s_%d" % (row_name, count[0])

    def add_tie():
        if tie:
            kind, _, net = tie.partition(":")
            drawn.append(tap(canvas, name(), kind, net or ("vss" if kind == "ptap1" else "vdd")))

    add_tie()
    since = 0
    for entry in entries:
        if isinstance(entry, str) and entry in RES:
            kind, ends, width, length = RES[entry]
            drawn.append(resistor(canvas, name(), kind, width, length, ends.split()))
            continue
        if isinstance(entry, str):
            nets, side = CAP[entry]
            lead = row_name not in FIELDS or entry == entries[-1]
            drawn.append(mim(canvas, name(), side, nets.split(), lead=lead))
            continue
        if entry[0] == "dummy":
            kind, _, body, finger, length, _ = MOS[entry[1]]
            nets, fingers = [body] * 3, entry[2]
        else:
            kind, nets, body, finger, length, _ = MOS[entry[0]]
            nets, fingers = nets.split(), entry[1]
            FINGERS[entry[0]] = FINGERS.get(entry[0], 0) + fingers
        gate_stubs = GATE_STUBS.get(entry[0]) if entry[0] != "dummy" else None
        item = mos(canvas, name(), kind, finger, length, fingers, nets, body=body, gate_stubs=gate_stubs)
        if since and since + item.bbox.width() > TAP_PITCH:
            add_tie()
            since = 0
        drawn.append(item)
        since += item.bbox.width()
    add_tie()
    tallest = max(item.bbox.height() for item in drawn if not item.centred)
    for item in drawn:
        if item.centred:
            item.centred = tallest
    return drawn


def draw(canvas):
    core = canvas.layout.create_cell("gerlna_core")
    rows = []
    for groups in ROWS:
        items = []
        for group in groups:
            tie, entries = GROUPS[group]
            items += [GROUP_GAP] if items else []
            items += items_of(canvas, group, tie, entries)
        rows.append(Row("_".join(groups), items))
    widest = max(row.width for row in rows)
    for row in rows:
        if row.name in RIGHT:
            shift = widest - row.width
            row.x = [(item, x + shift) for item, x in row.x]
            row.width = widest
    for device, (_, _, _, _, _, fingers) in MOS.items():
        if FINGERS.get(device) != fingers:
            raise ValueError("%s has %s of %d fingers drawn" % (device, FINGERS.get(device), fingers))
    plan = Plan(canvas, core, TRACK, TRUNK, TRACK_SPACE, private=PRIVATE, trunk_space=TRUNK_SPACE)
    plan.place(rows, PORTS, TRUNK_ORDER)
    for row in rows:
        if row.name in FIELDS:
            bridges(canvas, core, plan, row)
    for net, row in PRIVATE.items():
        bus(canvas, core, plan, net, plan.spans[row][1] + 400)

    # NAMED INNER NETS
    # The DAC units of one group are interchangeable to LVS, so their drains are named here for the
    # headroom bench's probes.
    for unit in UNITS:
        canvas.name(core, "M3", "xbias_unit%d" % unit, *plan.stubs["unit%d" % unit])
    return core, plan


def bridges(canvas, cell, plan, row):
    """Join the plates of neighbouring units of a coupling field."""
    base = plan.spans[row.name][0]
    units = sorted((x, base - item.bbox.bottom, item) for item, x in row.x)
    y0, y1 = BRIDGE
    for (xa, ya, a), (xb, _, b) in zip(units, units[1:]):
        for metal in ("M5", "TM1"):
            left, right = a.plates[metal], b.plates[metal]
            top = min(y1, left.top, right.top)
            canvas.box(cell, metal, xa + left.right, ya + y0, xb + right.left, ya + top)


def bus(canvas, cell, plan, net, y):
    """Metal4 bus at y with a riser to each device pin of the net and to the nearest plate tab."""
    devices = [pin for pin in plan.pins[net] if pin[0] == "M2"]
    middle = sum(pin[2] + pin[3] for pin in devices) // (2 * len(devices))
    tabs = [pin for pin in plan.pins[net] if pin[0] == "M3"]
    tab = min(tabs, key=lambda pin: abs(pin[2] - middle))
    x0, x1 = None, None
    for metal, pin, sx0, sx1 in devices + [tab]:
        # a capacitor tab already holds Metal4 in its via stack; the Metal3 landing is widened to its least area
        if metal == "M2":
            canvas.via(cell, "M2", "M4", sx0 - 50, pin.bottom, sx1 + 50, pin.top)
        canvas.box(cell, "M4", sx0, min(pin.center().y, y), sx1, max(pin.center().y, y + BUS))
        x0 = sx0 if x0 is None else min(x0, sx0)
        x1 = sx1 if x1 is None else max(x1, sx1)
    canvas.box(cell, "M4", x0, y, x1, y + BUS)


def top(canvas, core, plan):
    cell = canvas.layout.create_cell("gerlna")
    cell.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    y0, y1 = plan.top - 1800, plan.top - 200
    for group in JOINS:
        x0 = min(plan.trunks[net][0] for net in group)
        x1 = max(plan.trunks[net][1] for net in group)
        canvas.box(cell, "M4", x0, y0, x1, y1)
        for net in group:
            canvas.via(cell, "M3", "M4", plan.trunks[net][0], y0, plan.trunks[net][1], y1)
    for net in TOP_PORTS:
        x0, x1 = plan.trunks[net]
        canvas.label(cell, "M3", net, x0, plan.top - 2000, x1, plan.top)
    return cell


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "gds")
    os.makedirs(folder, exist_ok=True)

    canvas = Canvas()
    core, plan = draw(canvas)
    canvas.layout.write(os.path.join(folder, "gerlna_core.gds"), db.SaveLayoutOptions())

    gerlna = top(canvas, core, plan)
    options = db.SaveLayoutOptions()
    options.add_cell(gerlna.cell_index())
    canvas.layout.write(os.path.join(folder, "gerlna.gds"), options)
    box = core.dbbox()
    print("gerlna_core %.1f x %.1f um" % (box.width(), box.height()))


if __name__ == "__main__":
    main()
