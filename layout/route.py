import klayout.db as db

from .draw import GRID

TRACK_SPACE = 400
TRUNK_SPACE = 600
ROW_MARGIN = 800     # between a row's lowest shape and its channel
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
    def __init__(self, canvas, cell, track_width, trunk_width, track_space, private=(), trunk_space=None):
        self.canvas = canvas
        self.cell = cell
        self.track_width = track_width
        self.trunk_width = trunk_width
        self.track_space = track_space
        self.private = set(private)
        self.trunk_space = trunk_space or {}
        self.tracks = {}    # net: bottom and top of its track in each channel
        self.stubs = {}     # net: its first Metal3 stub, where an inner net is named
        self.trunks = {}
        self.pins = {net: [] for net in private}    # placed pins of the nets wired apart
        self.spans = {}     # row name: bottom and top of its items

    def tw(self, net):
        return self.track_width.get(net, 300)

    def ts(self, net):
        return self.track_space.get(net, TRACK_SPACE)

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

        x = max(row.width for row in rows) + 3000
        previous = None
        for net in self.global_nets:
            width = self.trunk_width.get(net, 400)
            if previous:
                x += max(self.trunk_space.get(previous, TRUNK_SPACE), self.trunk_space.get(net, TRUNK_SPACE))
            self.trunks[net] = [x, x + width]
            x += width
            previous = net

        y = 0
        for row in rows:
            y = self.row(row, y)
        self.top = y + 2000

        for net in self.global_nets:
            x0, x1 = self.trunks[net]
            ys = [y for track in self.tracks.get(net, []) for y in track]
            y0 = min(ys) if ys else self.top - 4000
            y1 = self.top if net in ports else max(ys)
            self.canvas.box(self.cell, "M3", x0, y0, x1, y1)
            for t0, t1 in self.tracks.get(net, []):
                self.canvas.via(self.cell, "M2", "M3", x0, t0, x1, t1)
        for net in ports:
            x0, x1 = self.trunks[net]
            self.canvas.label(self.cell, "M3", net, x0, self.top - 2000, x1, self.top)

    def row(self, row, y):
        canvas, cell = self.canvas, self.cell
        nets = [net for net in row.nets() if net not in self.private]
        # tracks from the top of the channel down, busiest nets nearest the row
        weight = {net: 0 for net in nets}
        for item, _ in row.x:
            for pin in item.pins:
                if pin[0] in weight:
                    weight[pin[0]] += 1
        nets.sort(key=lambda net: -weight[net])
        height = sum(self.tw(net) + self.ts(net) for net in nets)
        base = y + height + ROW_MARGIN
        track = {}
        t = base - ROW_MARGIN
        for net in nets:
            t -= self.ts(net) // 2
            track[net] = (t - self.tw(net), t)
            t -= self.tw(net) + self.ts(net) // 2

        spans = {net: [] for net in nets}
        wells = []
        top = base
        for item, dx in row.x:
            dy = base - item.bbox.bottom
            if item.centred:
                dy += (item.centred - item.bbox.height()) // 2 // GRID * GRID
            cell.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(dx, dy)))
            top = max(top, dy + item.bbox.top)
            if item.well:
                wells.append((item.well[0], item.well[1].moved(dx, dy)))
            for net, metal, pin, sx0, sx1 in item.pins:
                pin = pin.moved(dx, dy)
                sx0, sx1 = sx0 + dx, sx1 + dx
                if net in self.private:
                    self.pins[net].append((metal, pin, sx0, sx1))
                    continue
                t0, t1 = track[net]
                canvas.box(cell, "M3", sx0, t0, sx1, pin.top)
                self.stubs.setdefault(net, (sx0, t0, sx1, pin.top))
                if metal == "M2":
                    canvas.via(cell, "M2", "M3", sx0, pin.bottom, sx1, pin.top)
                canvas.via(cell, "M2", "M3", sx0, t0, sx1, t1)
                spans[net] += [sx0, sx1]

        self.spans[row.name] = (base, top)
        for net in nets:
            t0, t1 = track[net]
            x0, x1 = min(spans[net]), max(spans[net])
            if net in self.trunks:
                x1 = max(x1, self.trunks[net][1])
            canvas.box(cell, "M2", x0, t0, x1, t1)
            self.tracks.setdefault(net, []).append((t0, t1))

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
        return top + ROW_MARGIN
