# Block wiring on Metal2 to Metal4

from __future__ import annotations

import dataclasses

from mesta.layout.tcl import GRID_NM, Box

WIRE = 300                # Metal3 columns and Metal4 trunks
PAD = 720                 # long side of a pad under two cuts; 720 by 200 meets M2.d
CUT = 200                 # Magic's via area for one cut
CUT_OFFSET = 205          # two cuts side by side keep V1.b to V3.b
STEP = 100
SPACE = {"m1": 180, "m2": 210, "m3": 240, "m4": 240}   # M3.e and M4.e: lines over 0.195 um
WIDE = 390                # lines wider than this keep Mn.e from long neighbours
WIDE_SPACE = 240
TRUNK_REACH = 20000
CUT_SPAN_MARGIN = 10      # a track this much shorter than a pad still holds both cuts with their endcaps


BIN = 2000                # width of the strips that index the shapes taken


class RoutingError(ValueError):
    pass


class Taken:
    """Shapes taken on one layer, each with its net, indexed by strips along x."""

    def __init__(self):
        self.items = []
        self.bins = {}

    def __len__(self):
        return len(self.items)

    def __iter__(self):
        return ((Box(*item[:4]), item[4]) for item in self.items)

    def add(self, box, net):
        index = len(self.items)
        self.items.append((box.x0, box.y0, box.x1, box.y1, net, min(box.width, box.height) > WIDE))
        for strip in range(box.x0 // BIN, box.x1 // BIN + 1):
            self.bins.setdefault(strip, []).append(index)

    def truncate(self, count):
        """Forget the shapes added after the first count, last first."""
        while len(self.items) > count:
            index = len(self.items) - 1
            x0, _, x1, _, _, _ = self.items.pop()
            for strip in range(x0 // BIN, x1 // BIN + 1):
                self.bins[strip].pop()

    def near(self, x0, x1):
        found = set()
        for strip in range(x0 // BIN, x1 // BIN + 1):
            found.update(self.bins.get(strip, ()))
        return (self.items[index] for index in found)


@dataclasses.dataclass(frozen=True)
class Access:
    """Where a Metal3 column can reach a terminal, and the x range that the column may take.

    kind 'track' lands on Metal2, 'strap' on a Metal1 gate strap (its pad keeps clear of the track below),
    'side' on a wide Metal1 ring side, and 'stack' is a Metal3 pad that is already drawn.
    """

    kind: str
    box: Box
    net: str
    low: int
    high: int
    prefer: int

    @property
    def y(self):
        middle = (self.box.y0 + self.box.y1) // 2 // GRID_NM * GRID_NM
        return middle + 10 if self.kind == "strap" else middle

    def at(self, x):
        return dataclasses.replace(self, low=x, high=x, prefer=x)


def access(kind, box, net, prefer=None):
    margin = 0 if kind == "stack" else PAD // 2
    low, high = box.x0 + margin, box.x1 - margin
    if kind == "stack" or (kind == "track" and box.width >= PAD - 2 * CUT_SPAN_MARGIN and low > high):
        low = high = (box.x0 + box.x1) // 2 // GRID_NM * GRID_NM
    low, high = -(-low // GRID_NM) * GRID_NM, high // GRID_NM * GRID_NM
    if low > high:
        raise RoutingError(f"{net}: a {kind} terminal at {box.as_um()} um is too short to reach")
    prefer = (low + high) // 2 if prefer is None else min(max(prefer, low), high)
    return Access(kind, box, net, low, high, prefer // GRID_NM * GRID_NM)


def cuts(x, y):
    """Two cut squares side by side along x, centred on (x, y)."""
    return [Box(x + offset - CUT // 2, y - CUT // 2, x + offset + CUT // 2, y + CUT // 2) for offset in (-CUT_OFFSET, CUT_OFFSET)]


class Wiring:
    """Metal3 columns and Metal4 trunks between terminals, each kept clear of every other net."""

    def __init__(self, top, left, right, bottom=None, ceiling=None):
        self.top = top
        self.left, self.right = left, right
        self.bottom, self.ceiling = bottom, ceiling
        self.used = {layer: Taken() for layer in SPACE}
        self.columns = []         # (x, low, high, net) of every column
        self.drawn = []           # (layer, box, net) of every wire painted

    def inside(self, *ys):
        """Whether trunks at ys stay between the bottom and the ceiling."""
        low = -10 ** 12 if self.bottom is None else self.bottom + WIRE // 2
        high = 10 ** 12 if self.ceiling is None else self.ceiling - WIRE // 2
        return all(low <= y <= high for y in ys)

    def block(self, layer, box, net=None):
        self.used[layer].add(box, net)

    def clear(self, layer, box, net):
        """Whether box keeps its space from every shape of another net on layer."""
        x0, y0, x1, y1 = box.x0, box.y0, box.x1, box.y1
        box_wide = min(x1 - x0, y1 - y0) > WIDE
        reach = WIDE_SPACE
        base = SPACE[layer]
        for left, bottom, right, top, other, wide in self.used[layer].near(x0 - reach, x1 + reach):
            if other is not None and net is not None and other == net:
                continue
            space = WIDE_SPACE if box_wide or wide else base
            if x0 - space < right and left < x1 + space and y0 - space < top and bottom < y1 + space:
                return False
        return True

    def mark(self):
        return {layer: len(items) for layer, items in self.used.items()}, len(self.columns)

    def restore(self, marked):
        counts, columns = marked
        for layer, count in counts.items():
            self.used[layer].truncate(count)
        del self.columns[columns:]

    def paint(self, layer, box, net):
        if not self.clear(layer, box, net):
            raise RoutingError(f"{net}: {layer} at {box.as_um()} um runs into another net")
        self.block(layer, box, net)
        self.top.paint(layer, box)
        self.drawn.append((layer, box, net))

    # Build the pieces of a route

    @staticmethod
    def landing(point, x):
        """Metal that joins a terminal to a column at x, by layer."""
        y = point.y
        pad3 = Box(x - PAD // 2, y - WIRE // 2, x + PAD // 2, y + WIRE // 2)
        if point.kind in ("strap", "side"):
            return [("m2", Box(x - PAD // 2, y - 105, x + PAD // 2, y + 105)), ("m3", pad3)]
        if point.kind == "track":
            return [("m3", pad3)]
        return []

    @staticmethod
    def column(x, y0, y1):
        """A Metal3 column; a short one takes the width of its pads, which would leave notches beside it."""
        low, high = min(y0, y1) - WIRE // 2, max(y0, y1) + WIRE // 2
        half = PAD // 2 if high - low < 2 * WIRE + SPACE["m3"] else WIRE // 2
        return Box(x - half, low, x + half, high)

    @staticmethod
    def joint(x, y):
        return Box(x - PAD // 2, y - WIRE // 2, x + PAD // 2, y + WIRE // 2)

    def pieces(self, point, x, y_end):
        """Everything a column from point to y_end at x takes, by layer."""
        return self.landing(point, x) + [("m3", self.column(x, point.y, y_end)), ("m3", self.joint(x, y_end))]

    def apart(self, x, y0, y1, net):
        """Whether a column at x keeps from the columns of its own net beside it: they share an x, or their
        pads and cuts keep their spaces, or their heights do not meet. Its ends must also keep from the
        cuts at the ends of a column that it shares an x with."""
        low, high = min(y0, y1) - WIRE, max(y0, y1) + WIRE
        for other_x, other_low, other_high, other_net in self.columns:
            if other_net != net or other_low > high or low > other_high:
                continue
            if other_x != x and abs(other_x - x) < PAD + SPACE["m3"]:
                return False
            if other_x == x:
                for end in (y0, y1):
                    for other_end in (other_low + WIRE, other_high - WIRE):
                        if end != other_end and abs(end - other_end) < WIRE + SPACE["m3"]:
                            return False
        return True

    def fits(self, point, x, y_end, net):
        return self.apart(x, point.y, y_end, net) and \
            all(self.clear(layer, box, net) for layer, box in self.pieces(point, x, y_end))

    def land(self, point, x):
        y = point.y
        if point.kind in ("strap", "side"):
            for box in cuts(x, y):
                self.top.paint("via1", box)
        if point.kind in ("strap", "side", "track"):
            for box in cuts(x, y):
                self.top.paint("via2", box)
        for layer, box in self.landing(point, x):
            self.paint(layer, box, point.net)

    def drop(self, point, x, y_end):
        """A column from a terminal to y_end, with its landing and the joint at the far end."""
        self.land(point, x)
        self.paint("m3", self.column(x, point.y, y_end), point.net)
        self.paint("m3", self.joint(x, y_end), point.net)
        self.columns.append((x, min(point.y, y_end) - WIRE, max(point.y, y_end) + WIRE, point.net))

    def candidates(self, point, reach=None):
        reach = max(point.prefer - point.low, point.high - point.prefer) if reach is None else reach
        for offset in range(0, reach + STEP, STEP):
            for x in dict.fromkeys((point.prefer - offset, point.prefer + offset)):
                if point.low <= x <= point.high:
                    yield x

    def find_x(self, point, y_end, net):
        return next((x for x in self.candidates(point) if self.fits(point, x, y_end, net)), None)

    # Route whole nets

    def direct(self, net, first, second):
        """One column from the first terminal to the second, at an x that both allow."""
        low, high = max(first.low, second.low), min(first.high, second.high)
        if low > high:
            raise RoutingError(f"{net}: the terminals at {first.box.as_um()} and {second.box.as_um()} share no x")
        shared = dataclasses.replace(first, low=low, high=high, prefer=min(max(first.prefer, low), high))
        for x in self.candidates(shared):
            if self.fits(shared, x, second.y, net) and self.fits(second.at(x), x, first.y, net):
                self.land(second.at(x), x)
                self.drop(shared, x, second.y)
                return x
        raise RoutingError(f"{net}: no free column between {first.box.as_um()} and {second.box.as_um()}")

    def trunk(self, columns, y, edges):
        x0, x1 = min(columns) - PAD // 2, max(columns) + PAD // 2
        if "left" in edges:
            x0 = self.left
        if "right" in edges:
            x1 = self.right
        return Box(x0, y - WIRE // 2, x1, y + WIRE // 2)

    def plan(self, routes):
        """Columns for routes [(net, points, y, edges)], each x chosen in turn, or None if one does not fit.

        Columns of one net are tried together with their mirror images when the route names a mirror.
        """
        marked = self.mark()
        chosen = []
        try:
            for net, points, y, edges in routes:
                columns = []
                for point in points:
                    x = self.find_x(point, y, net)
                    if x is None:
                        return None
                    columns.append(x)
                    for layer, box in self.pieces(point, x, y):
                        self.block(layer, box, net)
                    self.columns.append((x, min(point.y, y) - WIRE, max(point.y, y) + WIRE, net))
                box = self.trunk(columns, y, edges)
                if not self.clear("m4", box, net):
                    return None
                self.block("m4", box, net)
                chosen.append(columns)
            return chosen
        finally:
            self.restore(marked)

    def draw(self, net, points, columns, y, edges, port=None, label_edge=None):
        for point, x in zip(points, columns):
            self.drop(point, x, y)
        for x in columns:
            for box in cuts(x, y):
                self.top.paint("via3", box)
        box = self.trunk(columns, y, edges)
        self.paint("m4", box, net)
        if port is not None:
            side = label_edge or (edges[0] if edges else "left")
            end = Box(box.x0, box.y0, box.x0 + 500, box.y1) if side == "left" else Box(box.x1 - 500, box.y0, box.x1, box.y1)
            self.top.label(net, "m4", end, port=port)
        return box

    def connect(self, net, points, trunk, edges=(), port=None):
        """Join the terminals by columns to one Metal4 trunk at the free y nearest to trunk, or, where no
        trunk fits, by a chain of short routes between terminals next to each other in y."""
        strays = [point.net for point in points if point.net != net]
        if strays:
            raise RoutingError(f"a route of {net} reaches terminals of {', '.join(strays)}")
        try:
            return self.trunk_route(net, points, trunk, edges, port)
        except RoutingError:
            if len(points) < 2 and not edges:
                raise
        chain = sorted(points, key=lambda point: point.y)
        for first, second in zip(chain, chain[1:]):
            self.trunk_route(net, [first, second], (first.y + second.y) // 2)
        if edges:
            anchor = min(chain, key=lambda point: abs(point.y - trunk))
            return self.trunk_route(net, [anchor], trunk, edges, port)
        return None

    def trunk_route(self, net, points, trunk, edges=(), port=None):
        trunk = trunk // GRID_NM * GRID_NM
        for offset in range(0, TRUNK_REACH, STEP):
            for y in dict.fromkeys((trunk - offset, trunk + offset)):
                if not self.inside(y):
                    continue
                columns = self.plan([(net, points, y, edges)])
                if columns is not None:
                    return self.draw(net, points, columns[0], y, edges, port)
        blocked = [point.box.as_um() for point in points if self.find_x(point, trunk, net) is None]
        raise RoutingError(f"{net}: no trunk fits near y = {trunk / 1000} um; "
                           f"terminals without a free column: {blocked or 'none, the trunk itself is blocked'}")

    def connect_pair(self, nets, points, axis, trunk, edges=((), ()), ports=(None, None), centre=None, keep=0):
        """Route two nets as mirror images about x = axis: every column of the second sits where the first's
        mirror image falls, on the matching terminal. With centre, the second trunk is also reflected about
        y = centre.
        """
        first, second = points
        if len(first) != len(second):
            raise RoutingError(f"{nets[0]} and {nets[1]} have {len(first)} and {len(second)} terminals")
        try:
            boxes = self.pair_trunks(nets, first, second, axis, trunk, edges, ports, centre)
            self.keep_clear(boxes, keep)
            return boxes
        except RoutingError:
            if len(first) < 2:
                raise

        # Chain terminals next to each other in y, each link mirrored, and take the ports out from one
        order = sorted(range(len(first)), key=lambda index: first[index].y)
        for one, other in zip(order, order[1:]):
            self.pair_trunks(nets, [first[one], first[other]], [second[one], second[other]], axis,
                             (first[one].y + first[other].y) // 2)
        if any(edges):
            anchor = min(order, key=lambda index: abs(first[index].y - trunk))
            return self.pair_trunks(nets, [first[anchor]], [second[anchor]], axis, trunk, edges, ports, centre)
        return None

    def keep_clear(self, boxes, keep):
        """Keep other trunks off both sides of mirrored trunks, so that both nets see the same neighbours."""
        if not keep:
            return
        for box in boxes:
            self.block("m4", Box(box.x0, box.y0 - keep, box.x1, box.y1 + keep))

    def pair_trunks(self, nets, first, second, axis, trunk, edges=((), ()), ports=(None, None), centre=None):
        trunk = trunk // GRID_NM * GRID_NM
        for offset in range(0, TRUNK_REACH, STEP):
            for y in dict.fromkeys((trunk - offset, trunk + offset)):
                y_second = y if centre is None else 2 * centre - y
                if not self.inside(y, y_second):
                    continue
                found = self.plan_pair(nets, first, second, axis, y, y_second, edges)
                if found is not None:
                    boxes = [self.draw(nets[0], first, found[0], y, edges[0], ports[0]),
                             self.draw(nets[1], second, found[1], y_second, edges[1], ports[1])]
                    return boxes
        raise RoutingError(f"{nets[0]} and {nets[1]}: no mirrored routes fit near y = {trunk / 1000} um")

    def plan_pair(self, nets, first, second, axis, y, y_second, edges):
        marked = self.mark()
        try:
            columns = ([], [])
            for point, partner in zip(first, second):
                chosen = None
                for x in self.candidates(point):
                    mirror = 2 * axis - x
                    if not partner.low <= mirror <= partner.high:
                        continue
                    if not self.fits(point, x, y, nets[0]):
                        continue
                    step = self.mark()
                    for layer, box in self.pieces(point, x, y):
                        self.block(layer, box, nets[0])
                    self.columns.append((x, min(point.y, y) - WIRE, max(point.y, y) + WIRE, nets[0]))
                    if self.fits(partner.at(mirror), mirror, y_second, nets[1]):
                        chosen = x
                        break
                    self.restore(step)
                if chosen is None:
                    return None
                for layer, box in self.pieces(partner.at(2 * axis - chosen), 2 * axis - chosen, y_second):
                    self.block(layer, box, nets[1])
                self.columns.append((2 * axis - chosen, min(partner.y, y_second) - WIRE, max(partner.y, y_second) + WIRE, nets[1]))
                columns[0].append(chosen)
                columns[1].append(2 * axis - chosen)
            boxes = (self.trunk(columns[0], y, edges[0]), self.trunk(columns[1], y_second, edges[1]))
            if boxes[0].grown(SPACE["m4"]).overlaps(boxes[1]):
                return None
            for net, box in zip(nets, boxes):
                if not self.clear("m4", box, net):
                    return None
            return columns
        finally:
            self.restore(marked)
