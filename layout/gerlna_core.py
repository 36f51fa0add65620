import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from layout import netlist  # noqa: E402
from layout.placement import centroid, split  # noqa: E402
from layout.draw import Canvas, mos, resistor, mim, tap  # noqa: E402
from layout.route import Row, Plan  # noqa: E402

PORTS = ["vdd", "vss", "in", "fb", "cin", "y", "ain", "out", "vbs_drive", "vbs_load",
         "iref", "trim3", "trim2", "trim1", "trim0", "test_en", "test_in", "en"]
JOINS = [("in", "fb", "cin"), ("y", "ain"), ("vbs_drive", "vbs_load")]
TOP_PORTS = ["vdd", "vss", "in", "out", "iref", "trim3", "trim2", "trim1", "trim0", "test_en", "test_in", "en"]

# DEVICES
# Every kind, net and size comes from the schematic. Inner nets of the blocks keep their own names.
ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = [ROOT / "netlist/gerlna_core.spice"] + sorted((ROOT / "netlist").glob("lna_*.spice"))
DEVICES = netlist.read(SCHEMATIC, "gerlna_core")
MOS = {name: device for name, device in DEVICES.items() if device.kind in ("nmos", "pmos")}
PASSIVES = {name: device for name, device in DEVICES.items() if name not in MOS}


def matching(pattern, table=MOS):
    return [name for name in table if re.fullmatch(pattern, name)]


def whole(*names):
    return [(name, MOS[name].fingers) for name in names]


# PLACEMENT
# A transistor entry is (name, fingers) and takes that many of its fingers. ("dummy", name, fingers)
# draws a piece of the same finger geometry with every terminal on the rail, which LVS drops.
# Resistors and capacitors are entered by name. A group's ties are substrate taps (ptap1) or well taps
# (ntap1, ntap1:net for a well of its own); a transmission gate takes ptap1|ntap1, a substrate tap before
# its NMOS and a well tap after its PMOS.
UNITS = matching(r"xbias\.xunit\d+")
REFERENCE = ["xbias.xref", "xbias.xpbias_sink", "xbias.xfollower_sink"]
DAC_GROUPS = 4


def switch_of(unit):
    drain = MOS[unit].nets[0]
    found = [name for name, device in MOS.items() if device.nets[2] == drain and name != unit]
    if len(found) != 1:
        raise ValueError("%s has %d switches" % (unit, len(found)))
    return found[0]


def dac_groups():
    """Units and reference fingers spread over four groups, in pieces of one unit's fingers.

    Two reference pieces go with each unit, and a reference's odd fingers go to the last group.
    """
    piece = MOS[UNITS[0]].fingers
    if any(MOS[unit].fingers != piece for unit in UNITS):
        raise ValueError("the DAC units differ in fingers")
    refs, rest = [], []
    for name in REFERENCE:
        refs += [name] * (MOS[name].fingers // piece)
        rest += [(name, MOS[name].fingers % piece)] if MOS[name].fingers % piece else []
    pieces = []
    units = list(UNITS)
    while units or refs:
        for _ in range(2):
            if refs:
                pieces.append(refs.pop(0))
        if units:
            pieces.append(units.pop(0))
    groups = {}
    dummy = ("dummy", REFERENCE[0], piece)
    for k in range(DAC_GROUPS):
        share = pieces[k::DAC_GROUPS]
        entries = [dummy] + [(name, piece) for name in share] + (rest if k == DAC_GROUPS - 1 else []) + [dummy]
        switches = [(switch_of(name), 1) for name in share if name in UNITS]
        groups["dac%d" % k] = ("ptap1", entries + switches)
    return groups


def common_centroid(main, replicas):
    pieces = [(name, 1) for name in replicas for _ in range(MOS[name].fingers)]
    entries = [("dummy", main, 1)]
    if len(pieces) >= MOS[main].fingers:
        # a pair of like size: the main device's halves at both ends, the replica between them
        first, second = split(MOS[main].fingers, 2)
        return ("ptap1", entries + [(main, first)] + pieces + [(main, second), ("dummy", main, 1)])
    for part, piece in zip(centroid(MOS[main].fingers, len(pieces)), pieces + [None]):
        entries += [(main, part)] + ([piece] if piece else [])
    return ("ptap1", entries + [("dummy", main, 1)])


MB2_PIECE = 20


def of_kind(kind, names):
    return [name for name in names if MOS[name].kind == kind]


def trim_logic(*parts):
    return ["xbias.xtrim%d_%s" % (bit, part) for bit in range(4) for part in parts]


def mb2_rows():
    """Mb2 shared by two rows in pieces of at most MB2_PIECE fingers, and Mbs at the end of the second"""
    rows = []
    for share in split(MOS["xcancel.xmb2"].fingers, 2):
        rows.append([("xcancel.xmb2", part) for part in split(share, -(-share // MB2_PIECE))])
    return ("ntap1", rows[0]), ("ntap1", rows[1] + whole("xcancel.xmbs"))


# Power-down and wake switches of the bias and of the output devices' gates, beside the wake logic
SWITCHES = ["xbias.xref_switch", "xbias.xref_off", "xbias.xvbn2_off", "xbias.xvg3_off", "xbias.xpbias_off",
            "xbias.xvbp2_off", "xbias.xcascode_wake_n", "xbias.xcascode_wake_p", "xcancel.xvcas_off",
            "xbias.xservo_on_n", "xbias.xservo_on_p", "xbias.xpreset", "xbias.xpreset_idle", "xbias.xpreset_switch",
            "xbias.xpreset_sink", "xbias.xpreset_n", "xbias.xpreset_p", "xcancel.xgb2_off", "xcancel.xrfb_wake_n",
            "xcancel.xrfb_wake_p", "xcancel.xgbs_off", "xcancel.xrfs_wake_n", "xcancel.xrfs_wake_p"]
# The slow pull-up of off_late, with a well tie of its own, stands in the M3 row beside the g3 switch that off_late
# drives: its 20 um finger would have made the wake row the widest, and the core wider
LATE = ["xwake.xlate_pr", "xwake.xlate_p"]
WAKE = [name for name in matching(r"xwake\.\w+") if name not in LATE]

GROUPS = dac_groups()
GROUPS["mb2a"], GROUPS["mb2b"] = mb2_rows()
GROUPS.update({
    "m2": common_centroid("xcancel.xm2", matching(r"xbias\.xreplica\d*")),
    "m2b": common_centroid("xcancel.xm2b", matching(r"xbias\.xreplica_cascode\d*")),
    "m3": common_centroid("xadder.xm3", ["xbias.xfollower"]),
    "inverter_n": ("ptap1", whole("xmatch.xswitch_n", "xmatch.xmn")),
    "inverter_p": ("ntap1", whole("xmatch.xmp", "xmatch.xswitch_p")),
    "rf_wake": ("ptap1|ntap1", whole("xmatch.xrf_wake_n", "xmatch.xrf_wake_p")),
    # The gate switches in groups of their own, so that their 5 um fingers leave the wake gates' ties where
    # they were: centred on those fingers, the well tie grew a well wide enough to generate a buried layer.
    "g2_clamp": ("ptap1", whole("xcancel.xg2_off")),
    "g2_wake": ("ptap1|ntap1", whole("xcancel.xrb2_wake_n", "xcancel.xrb2_wake_p")),
    "g3_clamp": ("ptap1", whole("xadder.xg3_off")),
    "g3_wake": ("ptap1|ntap1", whole("xadder.xrb3_wake_n", "xadder.xrb3_wake_p")),
    "bias_n": ("ptap1", whole("xbias.xcascode_diode", "xbias.xlevel_diode", "xbias.xmirror_diode",
                              "xbias.xmirror_out")),
    "logic_n": ("ptap1", whole(*trim_logic("invn", "bufn"))),
    "logic_p": ("ntap1", whole(*trim_logic("invp", "bufp"))),
    "inject_n": ("ptap1", whole("xinject.xmni", "xinject.xmns")),
    "inject_p": ("ntap1", whole("xinject.xmpi", "xinject.xmps")),
    "bias_p": ("ntap1", whole("xbias.xpbias", "xbias.xload_diode", *matching(r"xbias\.xload_leg\d+"),
                              "xbias.xcascode_source", "xbias.xcascode_offset", "xbias.xlevel_source",
                              "xbias.xtail")),
    "servo": ("ntap1:tail", whole("xbias.xinput_sense", "xbias.xinput_ref")),
    "switch_n": ("ptap1", whole(*of_kind("nmos", SWITCHES))),
    "switch_p": ("ntap1", whole(*of_kind("pmos", SWITCHES))),
    "wake_n": ("ptap1", whole(*of_kind("nmos", WAKE))),
    "wake_p": ("ntap1", whole(*of_kind("pmos", WAKE))),
    "late_p": ("ntap1", whole(*LATE)),
    "divider": (None, ["xwake.xpor_upper", "xwake.xpor_lower"]),
    "res0": (None, ["xbias.xcascode_resistor", "xbias.xlevel_resistor", "xbias.xcascode_filter"]),
    "res1": (None, ["xcancel.xrfb", "xcancel.xrfs"]),
    "sense": (None, ["xbias.xsense_resistor"]),
    "rb2": (None, ["xcancel.xrb2a", "xcancel.xrb2b"]),
    "rb3": (None, ["xadder.xrb3a", "xadder.xrb3b"]),
    "feedback": (None, ["xmatch.xrf", "xmatch.xcf"]),
    "cc2": (None, matching(r"xcancel\.xcc2\w", PASSIVES)),
    "cc3": (None, matching(r"xadder\.xcc3\w", PASSIVES)),
    "comp": (None, matching(r"xcancel\.xcomp\d+", PASSIVES)),
    "caps": (None, ["xcancel.xcfba", "xcancel.xcfbb", "xbias.xcascode_cap0", "xbias.xcascode_cap1",
                    "xbias.xsense_cap", "xwake.xdelay_cap"]),
})

# Rows from the bottom. Groups in one row stand GROUP_GAP apart, which also keeps the servo's
# tail well and its buried layer clear of the NMOS and of the wells on vdd. The bias rows, the wake logic
# with the bias switches and the Mb2 row lie beneath the plates of the servo compensation and of the
# filter and delay capacitors, whose bottom plates are all on vdd or vss. The signal path takes the upper
# rows: M2 and the gates on g2 under its Cc2 units, then the inverter with its series switches and Rf with
# its gate between the X and Y halves, then M3 and the gates on g3 under its Cc3 units.
ROWS = [
    ["comp"],
    ["dac0"],
    ["dac1"],
    ["dac2"],
    ["dac3"],
    ["res1", "bias_n", "bias_p"],
    ["divider"],
    ["caps"],
    ["res0", "logic_n", "logic_p", "servo"],
    ["mb2a", "sense", "mb2b"],
    ["wake_n", "wake_p", "switch_n", "switch_p"],
    ["rb2", "g2_clamp", "g2_wake", "m2"],
    ["cc2"],
    ["inverter_n", "inverter_p", "inject_n", "inject_p", "feedback", "rf_wake"],
    ["late_p", "rb3", "g3_clamp", "g3_wake", "m3", "m2b"],
    ["cc3"],
]
GROUP_GAP = 6000

# Rows pushed to the right end, next to the trunks, so that their signal tracks stay short
RIGHT = ["rb2_g2_clamp_g2_wake_m2", "inverter_n_inverter_p_inject_n_inject_p_feedback_rf_wake",
         "late_p_rb3_g3_clamp_g3_wake_m3_m2b", "mb2a_sense_mb2b"]

# Bias rows whose channels run Metal4 tracks over the Metal2 ones. The signal rows keep one layer, so
# no bias track lies over a signal track, and the channels above the g2 and g3 buses stay clear of Metal4.
STACKED = ["dac0", "dac1", "dac2", "dac3", "res0_logic_n_logic_p_servo", "res1_bias_n_bias_p", "caps", "comp",
           "divider", "wake_n_wake_p_switch_n_switch_p"]

# The filter capacitor row is wider than the others: its last unit, whose pads are both at its left end,
# reaches over the first trunk columns, which below the signal rows carry only supply and bias nets.
REACH = ["caps"]
LEFT_LEAD = ["xwake.xdelay_cap"]

# Capacitor rows with device rows beneath their plates. The devices and their channels use Metal4 at
# most, and no capacitor pad lies under another capacitor's plate.
OVER = ["comp", "caps"]
UNDER = ["dac0", "dac1", "dac2", "dac3", "res1_bias_n_bias_p", "res0_logic_n_logic_p_servo", "mb2a_sense_mb2b",
         "divider", "wake_n_wake_p_switch_n_switch_p"]

# PRIVATE NETS
# g2 and g3 take no channel track or trunk. Each is one Metal4 bus just above its device row,
# reaching the gates and Rb ends below it and one Cc bottom-plate tab above it.
PRIVATE = {"g2": "rb2_g2_clamp_g2_wake_m2", "g3": "late_p_rb3_g3_clamp_g3_wake_m3_m2b"}
BUS = 400

# DRAWN END FOR END
# Drain and source, or a resistor's ends, exchanged, which LVS permutes. Each series switch has its source
# bar beside the inverter's, Rf has its fb end towards the trunks, so the fb track starts at its end, and the
# Rf gate has fb on the source stub, away from its gate stub.
FLIPPED = ["xmatch.xswitch_n", "xmatch.xswitch_p", "xmatch.xrf", "xmatch.xrf_wake_n", "xmatch.xrf_wake_p"]

# SERIES SWITCHES
# The source bars of the inverter and of its switch are joined on Metal2, so the inverter's sources take
# no track beside X and Y.
SERIES = ["source_n", "source_p"]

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
# Quiet trunks are 0.3 um wide, as they carry only gate charge; those that carry a current from row to row
# keep 0.4 um.
TRUNK.update({net: 400 for net in ("d2", "out_ref", "replica_drain", "vbn2", "vbp2", "level", "cascode_foot",
                                   "pbias", "iref", "iref_gate", "preset_foot")})
TRUNK_SPACE = {"y": 2400, "ain": 2400}
# A trunk on vss parts the X nets from the Y nets, and the test pins, the enable and its controls and vdd
# part Y from out.
TRUNK_ORDER = ["in", "fb", "cin", "vss", "y", "ain", "test_in", "test_en", "en", "on", "off", "off_late", "pulse",
               "pulse_b", "vdd", "out", "vbs_drive", "vbs_load", "iref", "trim3", "trim2", "trim1", "trim0"] + [
    "iref_gate", "preset_foot", "delay", "por_top", "por_mid",
    "gb2", "gbs", "d2", "vbn2", "vcas", "vbp2", "vg3", "pbias", "vcas_unfiltered", "replica_drain",
    "cascode_foot", "level", "out_ref", "sense_filtered", "tail", "mirror", "servo_out", "en_b",
    "trim0_b", "trim1_b", "trim2_b", "trim3_b", "trim0_on", "trim1_on", "trim2_on", "trim3_on",
] + [MOS[unit].nets[0] for unit in UNITS]


FINGERS = {}
PLACED = []


def items_of(canvas, row_name, tie, entries):
    drawn, count = [], [0]

    def name():
        count[0] += 1
        return "%s_%d" % (row_name, count[0])

    def add_tie(last=False):
        if tie:
            kind, _, net = tie.split("|")[-1 if last else 0].partition(":")
            drawn.append(tap(canvas, name(), kind, net or ("vss" if kind == "ptap1" else "vdd")))

    add_tie()
    since = 0
    for entry in entries:
        if isinstance(entry, str):
            device = PASSIVES[entry]
            PLACED.append(entry)
            if device.kind == "cmim":
                if device.width != device.length:
                    raise ValueError("%s is not square" % entry)
                lead = row_name not in FIELDS or entry == entries[-1]
                drawn.append(mim(canvas, name(), device.width, device.nets, lead=lead, left=entry in LEFT_LEAD))
            else:
                nets = device.nets[::-1] if entry in FLIPPED else device.nets
                drawn.append(resistor(canvas, name(), device.kind, device.width, device.length, nets))
            continue
        if entry[0] == "dummy":
            device = MOS[entry[1]]
            nets, fingers = [device.body] * 3, entry[2]
        else:
            device = MOS[entry[0]]
            nets, fingers = device.nets, entry[1]
            if entry[0] in FLIPPED:
                nets = nets[::-1]
            FINGERS[entry[0]] = FINGERS.get(entry[0], 0) + fingers
        gate_stubs = GATE_STUBS.get(entry[0]) if entry[0] != "dummy" else None
        item = mos(canvas, name(), device.kind, device.width, device.length, fingers, nets, body=device.body,
                   gate_stubs=gate_stubs)
        if since and since + item.bbox.width() > TAP_PITCH:
            add_tie()
            since = 0
        drawn.append(item)
        since += item.bbox.width()
    add_tie(last=True)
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
    widest = max(row.width for row in rows if row.name not in REACH)
    for row in rows:
        if row.name in RIGHT:
            shift = widest - row.width
            row.x = [(item, x + shift) for item, x in row.x]
            row.width = widest
    for name, device in MOS.items():
        if FINGERS.get(name) != device.fingers:
            raise ValueError("%s has %s of %d fingers drawn" % (name, FINGERS.get(name), device.fingers))
    for name in PASSIVES:
        if PLACED.count(name) != 1:
            raise ValueError("%s is drawn %d times" % (name, PLACED.count(name)))
    plan = Plan(canvas, core, TRACK, TRUNK, TRACK_SPACE, private=list(PRIVATE) + SERIES,
                trunk_space=TRUNK_SPACE, stacked=STACKED, over=OVER, under=UNDER, reach=REACH)
    plan.place(rows, PORTS, TRUNK_ORDER)
    for row in rows:
        if row.name in FIELDS:
            bridges(canvas, core, plan, row)
    for net, row in PRIVATE.items():
        bus(canvas, core, plan, net, plan.spans[row][1] + 400)
    for net in SERIES:
        bars = {(pin.bottom, pin.top) for _, pin, _, _ in plan.pins[net]}
        if len(bars) != 1:
            raise ValueError("the source bars of %s are not in line" % net)
        (y0, y1), = bars
        x0 = min(pin.left for _, pin, _, _ in plan.pins[net])
        x1 = max(pin.right for _, pin, _, _ in plan.pins[net])
        canvas.box(core, "M2", x0, y0, x1, y1)

    # NAMED INNER NETS
    # The DAC units of one group are interchangeable to LVS, so their drains are named here for the
    # headroom bench's probes.
    for unit in UNITS:
        drain = MOS[unit].nets[0]
        canvas.name(core, "M3", "%s_%s" % (unit.split(".")[0], drain), *plan.stubs[drain])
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
    folder = os.path.join(ROOT, "build", "gds")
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
