import klayout.db as db

from .draw import GRID

TRACK_SPACE = 300     # between quiet tracks, above the 0.24 um of wide Metal2 and Metal4
TRUNK_SPACE = 600
INNER_TRUNK_SPACE = 300     # between two columns of quiet nets, above the 0.24 um of wide Metal3
ROW_MARGIN = 500     # between a row's lowest shape and its channel
WELL_MERGE = 3000    # wells of one net closer than this are drawn as one


class Row:
    """Items placed left to right above a channel of Metal2 tracks, one track a net."""

    def __init__(self, name, items, gap=1000):
        self.name = name
        self.x = []
        x = 0
        for item in items:
            if isinstance(item, int):
                x += item
                continue
            self.x.append((item, x - item.bbox.left))
            x += item.bbox.width() + gap
        self.width = x - gap

    def nets(self):
        found = []
        for item, _ in self.x:
            for pin in item.pins:
                if pin[0] not in found:
                    found.append(pin[0])
        return found


class Plan:
    def __init__(self, canvas, cell, track_width, trunk_width, track_space, private=(), trunk_space=None,
                 stacked=(), over=(), under=(), reach=()):
        self.canvas = canvas
        self.cell = cell
        self.track_width = track_width
        self.trunk_width = trunk_width
        self.track_space = track_space
        self.private = set(private)
        self.trunk_space = trunk_space or {}
        self.stacked = set(stacked)     # rows whose channel holds Metal4 tracks over the Metal2 ones
        self.over = set(over)           # capacitor rows whose plates reach over the rows after them
        self.under = set(under)         # rows that may lie under those plates
        self.reach = set(reach)         # capacitor rows whose plates may reach over the trunk columns
        self.ceiling = 0                # top of the plates laid so far
        self.tracks = {}    # net: bottom, top and metal of its track in each channel
        self.stubs = {}     # net: its first Metal3 stub, where an inner net is named
        self.trunks = {}
        self.pins = {net: [] for net in private}    # placed pins of the nets wired apart
        self.spans = {}     # row name: bottom and top of its items

    def tw(self, net):
        return self.track_width.get(net, 300)

    def ts(self, net):
        return self.track_space.get(net, TRACK_SPACE)

    def wide(self, net):
        return net in self.track_space or net in self.trunk_space

    def place(self, rows, ports, order):
        """Stack the rows from the bottom, then run a Metal3 trunk for every net in two channels or on a port."""
        count = {}
        for row in rows:
            for net in row.nets():
                if net in self.private:
                    continue
                count[net] = count.get(net, 0) + 1
        self.global_nets = [net for net in order if count.get(net, 0) > 1 or net in ports]
        missing = [net for net in count if (count[net] > 1 or net in ports) and net not in order]
        if missing:
            raise ValueError("no trunk place for %s" % missing)

        # TRUNK COLUMNS
        # Nets whose rows don't overlap share a column, one above the other. A port runs to the top, and
        # the signal nets, which have wide spacing, keep columns of their own.
        first, last = {}, {}
        for index, row in enumerate(rows):
            for net in row.nets():
                first.setdefault(net, index)
                last[net] = index
        for net in ports:
            first.setdefault(net, len(rows))
            last[net] = len(rows)
        columns = []
        for net in self.global_nets:
            free = None
            if not self.wide(net):
                for column in columns:
                    if all(not self.wide(other) and (last[other] < first[net] or last[net] < first[other])
                           for other in column):
                        free = column
                        break
            if free is None:
                columns.append([net])
            else:
                free.append(net)

        x = max(row.width for row in rows if row.name not in self.reach) + 3000
        previous = None
        for column in columns:
            width = max(self.trunk_width.get(net, 300) for net in column)
            quiet = not any(self.wide(net) for net in column)
            space = max(self.trunk_space.get(net, INNER_TRUNK_SPACE if quiet else TRUNK_SPACE) for net in column)
            if previous:
                x += max(previous, space)
            for net in column:
                self.trunks[net] = [x, x + self.trunk_width.get(net, 300)]
            x += width
            previous = space

        y = 0
        for row in rows:
            y = self.row(row, y)
        self.top = y + 2000

        for net in self.global_nets:
            x0, x1 = self.trunks[net]
            ys = [y for t0, t1, _ in self.tracks.get(net, []) for y in (t0, t1)]
            y0 = min(ys) if ys else self.top - 4000
            y1 = self.top if net in ports else max(ys)
            self.canvas.box(self.cell, "M3", x0, y0, x1, y1)
            for t0, t1, metal in self.tracks.get(net, []):
                self.canvas.via(self.cell, *sorted((metal, "M3")), x0, t0, x1, t1)
        for net in ports:
            x0, x1 = self.trunks[net]
            self.canvas.label(self.cell, "M3", net, x0, self.top - 2000, x1, self.top)

    def row(self, row, y):
        canvas, cell = self.canvas, self.cell
        if row.name not in self.under:
            y = max(y, self.ceiling + ROW_MARGIN)
        nets = [net for net in row.nets() if net not in self.private]
        # tracks from the top of the channel down, busiest nets nearest the row
        weight = {net: 0 for net in nets}
        for item, _ in row.x:
            for pin in item.pins:
                if pin[0] in weight:
                    weight[pin[0]] += 1
        nets.sort(key=lambda net: -weight[net])
        # A net that reaches only ties in this row carries no current there and takes a plain track
        tied = {net for net in nets
                if all(item.centred for item, _ in row.x for pin in item.pins if pin[0] == net)}

        def tw(net):
            return 300 if net in tied else self.tw(net)

        # TRACKS
        # In a stacked channel each net goes to the shallower of the Metal2 and Metal4 stacks. The
        # stubs stay on Metal3, which crosses both without contact.
        metals = ["M2", "M4"] if row.name in self.stacked else ["M2"]
        depth = {metal: 0 for metal in metals}
        offset = {}
        for net in nets:
            metal = min(metals, key=lambda m: depth[m])
            offset[net] = (metal, depth[metal])
            depth[metal] += tw(net) + self.ts(net)
        base = y + max(depth.values()) + ROW_MARGIN
        track = {}
        for net, (metal, down) in offset.items():
            t = base - ROW_MARGIN - down - self.ts(net) // 2
            track[net] = (t - tw(net), t, metal)

        spans = {net: [] for net in nets}
        wells = []
        lows = []
        top = base
        for item, dx in row.x:
            dy = base - item.bbox.bottom
            if item.centred:
                dy += (item.centred - item.bbox.height()) // 2 // GRID * GRID
            cell.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(dx, dy)))
            lows.append((item, dy))
            top = max(top, dy + item.bbox.top)
            if item.well:
                wells.append((item.well[0], item.well[1].moved(dx, dy)))
            for net, metal, pin, sx0, sx1 in item.pins:
                pin = pin.moved(dx, dy)
                sx0, sx1 = sx0 + dx, sx1 + dx
                if net in self.private:
                    self.pins[net].append((metal, pin, sx0, sx1))
                    continue
                t0, t1, layer = track[net]
                canvas.box(cell, "M3", sx0, t0, sx1, pin.top)
                self.stubs.setdefault(net, (sx0, t0, sx1, pin.top))
                if metal == "M2":
                    canvas.via(cell, "M2", "M3", sx0, pin.bottom, sx1, pin.top)
                canvas.via(cell, *sorted((layer, "M3")), sx0, t0, sx1, t1)
                spans[net] += [sx0, sx1]

        self.spans[row.name] = (base, top)
        for net in nets:
            t0, t1, layer = track[net]
            x0, x1 = min(spans[net]), max(spans[net])
            if net in self.trunks:
                x1 = max(x1, self.trunks[net][1])
            canvas.box(cell, layer, x0, t0, x1, t1)
            self.tracks.setdefault(net, []).append((t0, t1, layer))

        # WELLS
        wells.sort(key=lambda w: w[1].left)
        merged = []
        for net, box in wells:
            if merged and merged[-1][0] == net and box.left - merged[-1][1].right < WELL_MERGE:
                merged[-1] = (net, merged[-1][1] + box)
            else:
                merged.append((net, box))
        for net, box in merged:
            canvas.box(cell, "NWell", box.left, box.bottom, box.right, box.top)
        if row.name in self.over:
            # Only Metal5 and TopMetal1 stand above the capacitors' pads, so the next row starts there
            self.ceiling = max(self.ceiling, top)
            top = max(dy + pin.top for item, dy in lows for _, _, pin, _, _ in item.pins)
        return top + ROW_MARGIN
