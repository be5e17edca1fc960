# Transconductor floorplan and wiring

from __future__ import annotations

import dataclasses
import math

from mesta import sizing
from mesta.layout.devices import MIN_WIDTH, MOS, generated_cmim, generated_mos
from mesta.layout.primitives.diffpair_cc import diffpair_cc
from mesta.layout.primitives.guard_ring import RING, WELL_ENCLOSURE, guard_ring
from mesta.layout.primitives.mirror_ratio import mirror_ratio
from mesta.layout.primitives.via_strap import via_stack, via_strap
from mesta.layout.tcl import GRID_NM, Box, Layout, Transform, nm

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss")

# Drain, gate and source of each MOS device, as in the schematic; every NMOS bulk is vss, every PMOS bulk vdd
MOS_NETS = {
    "XMB": ("ibias", "ibias", "vss"),
    "XMT1": ("s1", "ibias", "vss"),
    "XMT2": ("s2", "ibias", "vss"),
    "XMBP": ("vbp", "ibias", "vss"),
    "XMBC": ("vbc", "ibias", "vss"),
    "XMCT1": ("t1", "ibias", "vss"),
    "XMCT2": ("t2", "ibias", "vss"),
    "XMN1": ("g1", "ibias", "vss"),
    "XMN2": ("g2", "ibias", "vss"),
    "XM1": ("f1", "inp", "s1"),
    "XM2": ("f2", "inn", "s2"),
    "XMPD": ("vbp", "vbp", "vdd"),
    "XMP1": ("f1", "vbp", "vdd"),
    "XMP2": ("f2", "vbp", "vdd"),
    "XMPN": ("vbn", "vbp", "vdd"),
    "XMD": ("vcmfb", "vcmfb", "vdd"),
    "XMQ1": ("f1", "vcmfb", "vdd"),
    "XMQ2": ("f2", "vcmfb", "vdd"),
    "XMC1": ("outn", "vbc", "f1"),
    "XMC2": ("outp", "vbc", "f2"),
    "XMK1": ("outn", "vbn", "g1"),
    "XMK2": ("outp", "vbn", "g2"),
    "XMS1": ("vdd", "outp", "t1"),
    "XMR1": ("vcmfb", "vcm", "t1"),
    "XMS2": ("vdd", "outn", "t2"),
    "XMR2": ("vcmfb", "vcm", "t2"),
    "XMPC": ("vbc", "vbc", "vdd"),
    "XMNB": ("vbn", "vbn", "vss"),
}

# Device groups and the model that the floorplan draws each of them in
MIRRORS = {
    "nmos_mirror": (NMOS, "XMB", ("XMCT1", "XMT1", "XMBP", "XMT2", "XMCT2", "XMBC", "XMN1", "XMN2")),
    "pmos_mirror": (PMOS, "XMPD", ("XMP1", "XMP2", "XMPN")),
    "cmfb_mirror": (PMOS, "XMD", ("XMQ1", "XMQ2")),
}
PAIRS = {
    "input_pair": (NMOS, "XM1", "XM2", "separate"),
    "pmos_cascode": (PMOS, "XMC1", "XMC2", "separate"),
    "nmos_cascode": (NMOS, "XMK1", "XMK2", "separate"),
    "cmfb_pair_1": (NMOS, "XMS1", "XMR1", "shared"),
    "cmfb_pair_2": (NMOS, "XMS2", "XMR2", "shared"),
}
DIODES = {"pmos_bias": (PMOS, "XMPC"), "nmos_bias": (NMOS, "XMNB")}

# Passives: model and the nets of their first and second terminals; the MIM's top plate comes first
RESISTOR, CAPACITOR = "XRD", "XCD"
PASSIVES = {RESISTOR: ("rppd", "s1", "s2"), CAPACITOR: ("cap_cmim", "s1", "s2")}

# Spacing of the floorplan, in nm
RING_GAP = 500            # rings of one kind; their n-wells overlap
MIXED_GAP = 600           # n-well ring to substrate ring: NW.f over the 0.31 um of well outside the ring
STRAP = 1000              # supply straps along the bottom and top edges
DIODE_MARGIN = 500        # generated device to the inner edge of its ring
BRIDGE = 1000             # Metal1 links between rings of one supply
MIRROR_OVERHANG = 500     # NMOS mirror past the input pair's ring
EDGE = WELL_ENCLOSURE     # rings to the cell's sides, which keeps n-wells and implants inside the straps' span
LABEL = 500

# Wiring on Metal2 to Metal4, in nm
WIRE = 300
SPACE = 240               # Mn.e, the space of wide Metal2 to Metal4, which covers Mn.b
CUT = 200                 # Magic's via area for one cut
STEP = 50
MIRROR_FINGERS = 2        # fingers of one mirror unit


class FloorplanError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Placed:
    """A device of the sizing table as drawn: fingers of one width, in the group that holds it."""

    model: str
    finger_width_um: float
    length_um: float
    fingers: int
    group: str

    @property
    def width_um(self):
        return round(self.finger_width_um * self.fingers, 6)


@dataclasses.dataclass
class Group:
    """A guarded group as placed in the cell: its ring, its painted rows and its diffusion."""

    name: str
    model: str
    kind: str
    outer: Box
    inner: Box
    rows: list
    diffusions: list
    primitive: str


# Sizing table

def check_table(devices):
    """Refuse a table that lacks a device, names one the floorplan has no place for, or uses another model."""
    expected = {**{name: model for model, reference, outputs in MIRRORS.values() for name in (reference, *outputs)},
                **{name: model for model, side_a, side_b, _ in PAIRS.values() for name in (side_a, side_b)},
                **{name: model for model, name in DIODES.values()},
                **{name: model for name, (model, *_) in PASSIVES.items()}}
    missing = [name for name in expected if name not in devices]
    if missing:
        raise FloorplanError(f"the sizing table lacks {', '.join(missing)}")
    extra = [name for name in devices if name not in expected]
    if extra:
        raise FloorplanError(f"the floorplan has no place for {', '.join(extra)}")
    for name, model in expected.items():
        given = devices[name].model
        if given not in (*MOS, *(model for model, *_ in PASSIVES.values())):
            raise FloorplanError(f"{name}: unknown model {given!r}")
        if given != model:
            raise FloorplanError(f"{name}: the floorplan draws it as {model}, not {given}")


def supply_of(model):
    return "vdd" if MOS[model]["well"] else "vss"


def check_nets():
    """Refuse a net table that the primitives cannot draw as it stands."""
    for group, (model, reference, outputs) in MIRRORS.items():
        diode = MOS_NETS[reference][0]
        for name in (reference, *outputs):
            drain, gate, source = MOS_NETS[name]
            if gate != diode or source != supply_of(model):
                raise FloorplanError(f"{name}: a {group} device needs its gate on {diode} and source on "
                                     f"{supply_of(model)}, not {gate} and {source}")
    for group, (model, side_a, side_b, sources) in PAIRS.items():
        shared = MOS_NETS[side_a][2] == MOS_NETS[side_b][2]
        if shared != (sources == "shared"):
            raise FloorplanError(f"{side_a} and {side_b}: the {group} row draws {sources} sources")
    for group, (model, name) in DIODES.items():
        drain, gate, source = MOS_NETS[name]
        if drain != gate or source != supply_of(model):
            raise FloorplanError(f"{name}: a bias diode needs drain and gate tied and its source on {supply_of(model)}")


def on_grid_um(name, value_um):
    value = nm(value_um)
    if not math.isclose(value, value_um * 1000, abs_tol=1e-6):
        raise FloorplanError(f"{name}: {value_um} um is off the {GRID_NM} nm grid")
    return value


def mirror_units(devices, reference, outputs):
    """Unit width of a mirror (the reference's finger) and the unit count of each device."""
    ref = devices[reference]
    unit = on_grid_um(reference, ref.w_um / ref.ng)
    if unit % (MIRROR_FINGERS * GRID_NM):
        raise FloorplanError(f"{reference}: a unit of {unit / 1000} um does not split into {MIRROR_FINGERS} fingers")
    counts = {}
    for name in (reference, *outputs):
        device = devices[name]
        if device.l_um != ref.l_um:
            raise FloorplanError(f"{name}: length {device.l_um} um differs from its reference's {ref.l_um} um")
        total = on_grid_um(name, device.w_um * device.m)
        if total % unit:
            raise FloorplanError(f"{name}: {device.w_um * device.m} um is no whole number of {unit / 1000} um units")
        counts[name] = total // unit
    return unit, counts


def pair_fingers(devices, side_a, side_b):
    """Fingers per side (a multiple of 4) and their width for a common-centroid pair."""
    a, b = devices[side_a], devices[side_b]
    if (a.w_um, a.l_um, a.ng, a.m) != (b.w_um, b.l_um, b.ng, b.m):
        raise FloorplanError(f"{side_a} and {side_b} differ in size, so they cannot share a common-centroid row")
    total = on_grid_um(side_a, a.w_um * a.m)
    fingers = 4 * math.ceil(a.ng * a.m / 4)
    if total % fingers or (total // fingers) % GRID_NM:
        raise FloorplanError(f"{side_a}: {a.w_um * a.m} um does not split into {fingers} fingers on the grid")
    if total // fingers < MIN_WIDTH:
        raise FloorplanError(f"{side_a}: {fingers} fingers of {total / fingers / 1000} um are narrower than a contact")
    return fingers, total // fingers


# Routing on Metal2 to Metal4

@dataclasses.dataclass(frozen=True)
class Access:
    """Where a Metal3 column can reach a terminal, and the x range that the column may take."""

    kind: str     # track (Metal2), above or below (a Metal1 gate strap), pad (Metal1), column (Metal3)
    box: Box
    net: str
    low: int
    high: int
    prefer: int

    @property
    def y(self):
        if self.kind == "above":
            return self.box.y1 + CUT // 2
        if self.kind == "below":
            return self.box.y0 - CUT // 2
        return (self.box.y0 + self.box.y1) // 2 // GRID_NM * GRID_NM

    def at(self, x):
        return dataclasses.replace(self, low=x, high=x, prefer=x)


ACCESS_MARGIN = {"track": WIRE // 2, "above": 400, "below": 400, "pad": 250, "column": 0}


def access(kind, box, net, prefer=None):
    if kind == "column":
        low = high = (box.x0 + box.x1) // 2 // GRID_NM * GRID_NM
    else:
        low, high = box.x0 + ACCESS_MARGIN[kind], box.x1 - ACCESS_MARGIN[kind]
    if low > high:
        raise FloorplanError(f"{net}: a {kind} terminal at {box.as_um()} um is too short to reach")
    prefer = (low + high) // 2 if prefer is None else min(max(prefer, low), high)
    return Access(kind, box, net, low, high, prefer // GRID_NM * GRID_NM)


class Wiring:
    """Metal3 columns and Metal4 trunks between terminals, each kept clear of every other net."""

    def __init__(self, top):
        self.top = top
        self.used = {"m2": [], "m3": [], "m4": []}

    def block(self, layer, box, net=None):
        self.used[layer].append((box, net))

    def clear(self, layer, box, net):
        """Whether box keeps its space from every other shape on layer; one of its own net may also touch it."""
        grown = box.grown(SPACE)
        for taken, other in self.used[layer]:
            if not grown.overlaps(taken):
                continue
            touching = box.x0 <= taken.x1 and taken.x0 <= box.x1 and box.y0 <= taken.y1 and taken.y0 <= box.y1
            if other != net or net is None or not touching:
                return False
        return True

    def paint(self, layer, box, net):
        if not self.clear(layer, box, net):
            raise FloorplanError(f"{net}: {layer} at {box.as_um()} um runs into another net")
        self.block(layer, box, net)
        self.top.paint(layer, box)

    def cut(self, via, x, y):
        self.top.paint(via, Box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2))

    def landing(self, point, x):
        """Metal2 and Metal3 that the terminal needs around (x, point.y)."""
        y = point.y
        if point.kind in ("above", "below"):
            return [("m2", Box(x - WIRE // 2, y - 250, x + WIRE // 2, y + 250))]
        if point.kind == "pad":
            return [(layer, Box(x - 250, y - WIRE // 2, x + 250, y + WIRE // 2)) for layer in ("m2", "m3")]
        return []

    @staticmethod
    def column(x, y0, y1):
        low, high = min(y0, y1) - WIRE // 2, max(y0, y1) + WIRE // 2
        if high - low < 500:
            middle = (low + high) // 2 // GRID_NM * GRID_NM
            low, high = middle - 250, middle + 250
        return Box(x - WIRE // 2, low, x + WIRE // 2, high)

    def fits(self, point, x, y_end, net):
        boxes = self.landing(point, x) + [("m3", self.column(x, point.y, y_end))]
        return all(self.clear(layer, box, net) for layer, box in boxes)

    def find_x(self, point, y_end, others=()):
        """The free x nearest to the preferred one for a column from point to y_end (and through others)."""
        reach = max(point.prefer - point.low, point.high - point.prefer)
        for offset in range(0, reach + STEP, STEP):
            for x in dict.fromkeys((point.prefer - offset, point.prefer + offset)):
                if not point.low <= x <= point.high:
                    continue
                if self.fits(point, x, y_end, point.net) and all(self.fits(other.at(x), x, point.y, point.net)
                                                                  for other in others):
                    return x
        return None

    def land(self, point, x):
        """Paint what joins the terminal to a column at x."""
        y = point.y
        if point.kind == "track":
            self.cut("via2", x, y)
        elif point.kind in ("above", "below"):
            strap = point.box
            if point.kind == "above":
                self.top.paint("m1", Box(x - WIRE // 2, strap.y0, x + WIRE // 2, y + WIRE // 2))
            else:
                self.top.paint("m1", Box(x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, strap.y1))
            self.cut("via1", x, y)
            self.cut("via2", x, y)
        elif point.kind == "pad":
            via_stack(self.top, x, y, "m1", "m3", along="x")
        for layer, box in self.landing(point, x):
            if point.kind != "pad":
                self.top.paint(layer, box)
            self.block(layer, box, point.net)

    @staticmethod
    def check_nets(net, points):
        strays = [point.net for point in points if point.net != net]
        if strays:
            raise FloorplanError(f"a route of {net} reaches terminals of {', '.join(strays)}")

    def direct(self, net, first, second):
        """One column from the first terminal to the second, at an x that both allow."""
        self.check_nets(net, (first, second))
        low, high = max(first.low, second.low), min(first.high, second.high)
        if low > high:
            raise FloorplanError(f"{net}: the terminals at {first.box.as_um()} and {second.box.as_um()} share no x")
        shared = dataclasses.replace(first, low=low, high=high, prefer=min(max(first.prefer, low), high))
        x = self.find_x(shared, second.y, [second])
        if x is None:
            raise FloorplanError(f"{net}: no free column between {first.box.as_um()} and {second.box.as_um()}")
        self.land(first, x)
        self.land(second, x)
        self.paint("m3", self.column(x, first.y, second.y), net)
        return x

    def connect(self, net, points, trunk, edge=None, port=None):
        """Join the terminals by columns to one Metal4 trunk at the free y nearest to trunk.

        edge, as ('left' or 'right', x), runs the trunk out to a side of the cell, where it is labelled as port.
        """
        self.check_nets(net, points)
        trunk = trunk // GRID_NM * GRID_NM
        for offset in range(0, 20000, STEP):
            for y in dict.fromkeys((trunk - offset, trunk + offset)):
                columns = self.plan(points, y, edge, net)
                if columns is not None:
                    return self.draw_trunk(net, points, columns, y, edge, port)
        blocked = [point.box.as_um() for point in points if self.find_x(point, trunk) is None]
        raise FloorplanError(f"{net}: no trunk fits near y = {trunk / 1000} um; "
                             f"terminals without a free column: {blocked or 'none, the trunk itself is blocked'}")

    @staticmethod
    def trunk(columns, y, edge):
        x0, x1 = min(columns) - WIRE // 2, max(columns) + WIRE // 2
        if edge is not None:
            side, edge_x = edge
            x0, x1 = (edge_x, x1) if side == "left" else (x0, edge_x)
        return Box(x0, y - WIRE // 2, x1, y + WIRE // 2)

    def plan(self, points, y, edge, net):
        """Columns for a trunk at y, each kept clear of the ones before it, or None."""
        columns, saved = [], {layer: list(items) for layer, items in self.used.items()}
        try:
            for point in points:
                x = self.find_x(point, y)
                if x is None:
                    return None
                columns.append(x)
                for layer, box in self.landing(point, x) + [("m3", self.column(x, point.y, y))]:
                    self.block(layer, box, net)
            return columns if self.clear("m4", self.trunk(columns, y, edge), net) else None
        finally:
            self.used = saved

    def draw_trunk(self, net, points, columns, y, edge, port):
        for point, x in zip(points, columns):
            self.land(point, x)
            self.paint("m3", self.column(x, point.y, y), net)
        # Columns that touch share one cut, as two would sit closer than V3.b
        last = None
        for x in sorted(set(columns)):
            if last is None or x - last > WIRE:
                self.cut("via3", x, y)
                last = x
        box = self.trunk(columns, y, edge)
        self.paint("m4", box, net)
        if port is not None:
            end = Box(box.x0, box.y0, box.x0 + LABEL, box.y1) if edge[0] == "left" else \
                Box(box.x1 - LABEL, box.y0, box.x1, box.y1)
            self.top.label(net, "m4", end, port=port)
        return y


# Floorplan

def outer_of(primitive):
    return primitive.ring.outer if primitive.ring is not None else primitive.outer


def inner_of(primitive):
    return primitive.ring.inner if primitive.ring is not None else primitive.inner


def sides_of(boxes):
    """Bottom, top, left and right Metal1 sides of a ring from its bulk terminal boxes."""
    flat = [box for box in boxes if box.width > box.height]
    tall = [box for box in boxes if box.height > box.width]
    if len(flat) != 2 or len(tall) != 2:
        raise FloorplanError("a ring needs two flat and two tall sides")
    bottom, top = sorted(flat, key=lambda box: box.y0)
    left, right = sorted(tall, key=lambda box: box.x0)
    return {"bottom": bottom, "top": top, "left": left, "right": right}


def size_parts(devices):
    """Primitives of every group, sized from the table, and the devices as they are drawn."""
    parts, placed, diodes = {}, {}, {}

    # Mirrors, a unit being two fingers of half the reference's width
    for group, (model, reference, outputs) in MIRRORS.items():
        unit, counts = mirror_units(devices, reference, outputs)
        finger = unit // MIRROR_FINGERS
        parts[group] = mirror_ratio(model, finger / 1000, devices[reference].l_um, counts[reference],
                                    [counts[name] for name in outputs], name=group)
        for name, count in counts.items():
            placed[name] = Placed(model, finger / 1000, devices[name].l_um, count * MIRROR_FINGERS, group)

    # Pairs; the input pair holds the degeneration resistor
    resistor = devices[RESISTOR]
    for group, (model, side_a, side_b, sources) in PAIRS.items():
        fingers, finger = pair_fingers(devices, side_a, side_b)
        degeneration = (resistor.w_um, resistor.l_um) if group == "input_pair" else None
        parts[group] = diffpair_cc(model, finger / 1000, devices[side_a].l_um, fingers, sources=sources,
                                   resistor=degeneration, name=group)
        for name in (side_a, side_b):
            placed[name] = Placed(model, finger / 1000, devices[name].l_um, fingers, group)
    placed[RESISTOR] = Placed("rppd", resistor.w_um, resistor.l_um, 1, "input_pair")

    # Bias diodes, each one device in a ring of its own
    for group, (model, name) in DIODES.items():
        device = devices[name]
        if device.ng != 1 or device.m != 1:
            raise FloorplanError(f"{name}: a bias diode is drawn as one finger, not ng={device.ng} m={device.m}")
        diodes[group] = generated_mos(model, device.w_um, device.l_um, name=group)
        kind = "nwell" if supply_of(model) == "vdd" else "substrate"
        parts[group] = guard_ring(kind, diodes[group].bbox.grown(DIODE_MARGIN), "bulk", name=f"{group}_ring")
        placed[name] = Placed(model, device.w_um, device.l_um, 1, group)

    capacitor = devices[CAPACITOR]
    placed[CAPACITOR] = Placed("cap_cmim", capacitor.w_um, capacitor.l_um, 1, "input_pair")
    return parts, placed, diodes


def floorplan(parts):
    """Lower-left corner of each group's ring, the cell's width and the top of its vdd strap, in nm.

    The NMOS mirror sits on the vss strap and the PMOS mirrors hang from the vdd strap. The band between
    them runs from the CMFB pairs through the cascodes to the input pair, so that each output and each
    folding node joins neighbours.
    """
    def size(group):
        return outer_of(parts[group])

    positions = {}
    y_mirror = STRAP - RING
    y_band = y_mirror + size("nmos_mirror").height + MIXED_GAP

    # Middle band from the left: CMFB pairs stacked, NMOS bias, NMOS cascodes, PMOS cascodes, input pair
    positions["cmfb_pair_1"] = (EDGE, y_band)
    positions["cmfb_pair_2"] = (EDGE, y_band + size("cmfb_pair_1").height + RING_GAP)
    x = EDGE + max(size("cmfb_pair_1").width, size("cmfb_pair_2").width) + RING_GAP
    for group in ("nmos_bias", "nmos_cascode"):
        positions[group] = (x, y_band)
        x += size(group).width + RING_GAP
    x_cascode = x - RING_GAP + MIXED_GAP
    positions["input_pair"] = (x_cascode + size("pmos_cascode").width + MIXED_GAP, y_band)
    right = positions["input_pair"][0] + size("input_pair").width
    band_top = max(positions["cmfb_pair_2"][1] + size("cmfb_pair_2").height,
                   *(y_band + size(group).height for group in ("nmos_bias", "nmos_cascode", "input_pair")),
                   y_band + size("pmos_cascode").height + RING_GAP - MIXED_GAP)

    # Top band hanging from the vdd strap; the PMOS cascodes rise to meet the PMOS mirror, so that their
    # n-wells overlap rather than leave a gap under NW.b
    y_top_band = band_top + MIXED_GAP
    positions["pmos_cascode"] = (x_cascode, y_top_band - RING_GAP - size("pmos_cascode").height)
    ring_top = y_top_band + max(size(group).height for group in ("pmos_mirror", "pmos_bias", "cmfb_mirror"))
    x = EDGE
    for group in ("pmos_mirror", "cmfb_mirror", "pmos_bias"):
        positions[group] = (x, ring_top - size(group).height)
        x += size(group).width + RING_GAP

    # The NMOS mirror reaches past the input pair, whose resistor links drop onto its tracks
    width = max(x - RING_GAP, right + MIRROR_OVERHANG, size("nmos_mirror").width + EDGE) + EDGE
    positions["nmos_mirror"] = (width - EDGE - size("nmos_mirror").width, y_mirror)
    return positions, width, ring_top - RING + STRAP


def draw(devices=None):
    """Layout of gm_cell from the sizing table (by default the one that mesta.sizing gives)."""
    devices = sizing.gm_cell().devices if devices is None else devices
    check_table(devices)
    check_nets()
    parts, placed, diodes = size_parts(devices)
    positions, width, height = floorplan(parts)
    top = Layout("gm_cell")

    # Place the groups with their rings' corners where the floorplan puts them
    terminals, shifts, groups = {}, {}, {}
    for group, (x, y) in positions.items():
        primitive = parts[group]
        outer = outer_of(primitive)
        shift = Transform(x - outer.x0, y - outer.y0)
        terminals[group] = top.place(primitive.layout, shift)
        shifts[group] = shift
        if group in diodes:
            model = DIODES[group][0]
            terminals[group].update(top.place(diodes[group], shift))
            rows, diffusion = [], [shift.box(diodes[group].bbox)]
            kind, name = primitive.parameters["kind"], "guard_ring"
        else:
            model = primitive.parameters["device"]
            rows = list(primitive.rows)
            diffusion = [shift.box(shape.box) for shape in primitive.layout.shapes
                         if shape.layer == MOS[model]["diffusion"]]
            kind, name = primitive.ring.parameters["kind"], "mirror_ratio" if group in MIRRORS else "diffpair_cc"
        groups[group] = Group(group, model, kind, shift.box(outer), shift.box(inner_of(primitive)), rows, diffusion,
                              name)

    wiring = Wiring(top)
    for group, primitive in parts.items():
        for shape in primitive.layout.shapes:
            if shape.layer in ("m2", "m3"):
                wiring.block(shape.layer, shifts[group].box(shape.box))

    # Supply straps along the bottom and top edges
    for net, y0 in (("vss", 0), ("vdd", height - STRAP)):
        strap = via_strap("m1", "m2", Box(0, y0, width, y0 + STRAP), name=f"{net}_strap")
        top.place(strap.layout)
        wiring.block("m2", strap.terminal("top").box, net)
        middle = y0 + STRAP // 2
        top.label(net, "m2", Box(0, middle - WIRE // 2, LABEL, middle + WIRE // 2), port=PORTS.index(net))

    route(top, wiring, devices, parts, terminals, shifts, width)
    top.placed = placed
    top.groups = groups
    top.extent = Box(0, 0, width, height)
    return top


def route(top, wiring, devices, parts, terminals, shifts, width):
    def box_of(group, role, layer):
        for terminal in terminals[group][role]:
            if terminal.layer == layer:
                return terminal.box
        raise FloorplanError(f"{group} has no {layer} terminal {role}")

    def net_of(group, role):
        if group in MIRRORS:
            model, reference, outputs = MIRRORS[group]
            names = {"ref": reference, **{f"out{index}": name for index, name in enumerate(outputs, 1)}}
            return MOS_NETS[names[role]][0]
        model, side_a, side_b, sources = PAIRS[group]
        device = side_a if role == "s" else {"a": side_a, "b": side_b}[role[-1]]
        return dict(zip("dgs", MOS_NETS[device]))[role[0]]

    supply = {group: supply_of(model) for group, (model, *_) in {**MIRRORS, **PAIRS}.items()}

    def role_on(group, net, roles=None):
        """The one role of a group that carries net, among the outputs of a mirror or the given pair roles."""
        roles = [role for role in terminals[group] if role.startswith("out")] if roles is None else roles
        found = [role for role in roles if net_of(group, role) == net]
        if len(found) != 1:
            raise FloorplanError(f"{group} has {len(found)} terminals on {net}")
        return found[0]

    def track(group, role, prefer=None):
        return access("track", box_of(group, role, "m2"), net_of(group, role), prefer)

    def strap(group, role, prefer=None):
        kind = "above" if role in ("ga", "g") else "below"
        return access(kind, box_of(group, role, "m1"), net_of(group, role), prefer)

    def side(group, which):
        return sides_of([terminal.box for terminal in terminals[group]["bulk"] if terminal.layer == "m1"])[which]

    # Name the nets of the primitives' tracks
    named = {}
    for group in parts:
        for role, items in terminals[group].items():
            for terminal in items:
                if terminal.layer == "m2" and role != "bulk":
                    named[terminal.box] = supply[group] if group in MIRRORS and role == "s" else net_of(group, role)
    wiring.used["m2"] = [(box, named.get(box, net)) for box, net in wiring.used["m2"]]

    # Tie each mirror's source track to the right side of its ring too
    for group in MIRRORS:
        source, right = box_of(group, "s", "m2"), side(group, "right")
        tie = Box(source.x1 - WIRE // 2, source.y0, right.x1, source.y1)
        wiring.paint("m2", tie, supply[group])
        wiring.cut("via1", (right.x0 + right.x1) // 2, (source.y0 + source.y1) // 2)

    # Join each ring to the ring below or above it on the same supply
    def bridge(lower, upper):
        low, high = side(lower, "top"), side(upper, "bottom")
        x0, x1 = max(low.x0, high.x0) + WIRE, min(low.x1, high.x1) - WIRE
        if x1 - x0 < BRIDGE:
            raise FloorplanError(f"the rings of {lower} and {upper} do not face each other")
        for x in dict.fromkeys((x0, x1 - BRIDGE)):
            top.paint("m1", Box(x, low.y0, x + BRIDGE, high.y1))

    for group in ("cmfb_pair_1", "nmos_bias", "nmos_cascode", "input_pair"):
        bridge("nmos_mirror", group)
    bridge("cmfb_pair_1", "cmfb_pair_2")
    bridge("pmos_cascode", "pmos_mirror")

    # Bias diodes: drain to gate, source to the ring
    diode_pads = {}
    for group in DIODES:
        drain, gate, source = (box_of(group, role, "m1") for role in ("d", "g", "s"))
        link = Box(drain.x0, gate.y0, gate.x1, gate.y1)
        top.paint("m1", link)
        top.paint("m1", Box(drain.x0, drain.y1 - WIRE, drain.x1, gate.y1))
        right = side(group, "right")
        top.paint("m1", Box(source.x0, source.y0, right.x1, source.y1))
        diode_pads[group] = link

    # Lead capacitor over the input pair, its plates dropped onto the resistor's links (sa left, sb right)
    shift = shifts["input_pair"]
    links = sorted((shift.box(shape.box) for shape in parts["input_pair"].layout.shapes if shape.layer == "m3"),
                   key=lambda box: box.height, reverse=True)[:2]
    left_link, right_link = sorted(links, key=lambda box: box.x0)
    sources = (net_of("input_pair", "sa"), net_of("input_pair", "sb"))
    for name, (model, *nets) in PASSIVES.items():
        if tuple(nets) != sources:
            raise FloorplanError(f"{name} must join the pair's sources {sources}, not {tuple(nets)}")
    wiring.used["m3"] = [(box, sources[0] if box.overlaps(left_link.grown(GRID_NM)) else
                          sources[1] if box.overlaps(right_link.grown(GRID_NM)) else net)
                         for box, net in wiring.used["m3"]]
    capacitor = devices[CAPACITOR]
    centre_x = (left_link.x0 + right_link.x1) // 2 // 10 * 10
    centre_y = (left_link.y0 + left_link.y1) // 2 // 10 * 10
    plates = top.place(generated_cmim(capacitor.w_um, capacitor.l_um), Transform(centre_x, centre_y))
    for plate, link, net in ((plates["top"][0].box, left_link, sources[0]),
                             (plates["bottom"][0].box, right_link, sources[1])):
        x = (link.x0 + link.x1) // 2 // GRID_NM * GRID_NM
        edge = plate.x0 if x < plate.x0 else plate.x1
        top.paint("m5", Box(min(x, edge) - 250, centre_y - 310, max(x, edge) + 250, centre_y + 310))
        via_stack(top, x, centre_y, "m3", "m5")
        for layer in ("m3", "m4"):
            wiring.block(layer, Box(x - WIRE // 2, centre_y - 250, x + WIRE // 2, centre_y + 250), net)

    # Sources of the input pair down to the tail mirror
    for link, net in zip((left_link, right_link), sources):
        end = access("column", link, net)
        wiring.direct(net, track("nmos_mirror", role_on("nmos_mirror", net), end.prefer), end)

    # Tails of the CMFB pairs and sinks of the output branch, straight up from the NMOS mirror
    for group, role, offset in (("cmfb_pair_1", "s", 1000), ("cmfb_pair_2", "s", -1000),
                                ("nmos_cascode", "sa", 1000), ("nmos_cascode", "sb", -1000)):
        target, net = box_of(group, role, "m2"), net_of(group, role)
        prefer = target.x0 + offset if offset > 0 else target.x1 + offset
        wiring.direct(net, track("nmos_mirror", role_on("nmos_mirror", net), prefer), track(group, role))

    # PMOS mirror bias from the NMOS mirror
    wiring.direct("vbp", track("nmos_mirror", role_on("nmos_mirror", "vbp"),
                               box_of("pmos_mirror", "ref", "m2").x0 + 3000), track("pmos_mirror", "ref"))

    # Drains of the CMFB sense devices up to the PMOS mirror's ring
    ring = side("pmos_mirror", "bottom")
    for group in ("cmfb_pair_1", "cmfb_pair_2"):
        drain = track(group, "da")
        wiring.direct("vdd", drain, access("pad", ring, "vdd", drain.prefer))

    def near(group, role, end, layer="m2"):
        box = box_of(group, role, layer)
        return box.x0 + 1000 if end == "left" else box.x1 - 1000

    # Cascode biases from their diodes
    cascode_top = box_of("pmos_cascode", "ga", "m1")
    points = [track("nmos_mirror", role_on("nmos_mirror", "vbc"), box_of("pmos_cascode", "gb", "m1").x1),
              strap("pmos_cascode", "ga"), strap("pmos_cascode", "gb"),
              access("pad", diode_pads["pmos_bias"], "vbc")]
    wiring.connect("vbc", points, (cascode_top.y1 + side("pmos_mirror", "bottom").y0) // 2)
    points = [track("pmos_mirror", role_on("pmos_mirror", "vbn"), box_of("nmos_cascode", "ga", "m1").x0),
              strap("nmos_cascode", "ga"), strap("nmos_cascode", "gb"),
              access("pad", diode_pads["nmos_bias"], "vbn")]
    wiring.connect("vbn", points, box_of("nmos_cascode", "ga", "m1").y1 + 600)

    # Folding nodes, on trunks between the cascodes and the PMOS mirror, with columns near the joins
    y_fold = (side("pmos_cascode", "top").y1 + side("pmos_mirror", "bottom").y0) // 2
    for net in ("f1", "f2"):
        drain, source = role_on("input_pair", net, ("da", "db")), role_on("pmos_cascode", net, ("sa", "sb"))
        top_source, feedback = role_on("pmos_mirror", net), role_on("cmfb_mirror", net)
        points = [track("input_pair", drain, near("input_pair", drain, "left")),
                  track("pmos_cascode", source, near("pmos_cascode", source, "right")),
                  track("pmos_mirror", top_source, near("pmos_mirror", top_source, "right")),
                  track("cmfb_mirror", feedback, near("cmfb_mirror", feedback, "left"))]
        wiring.connect(net, points, y_fold)

    # Outputs, out to the left side
    y_out = (side("nmos_cascode", "top").y1 + side("pmos_mirror", "bottom").y0) // 2
    for net in ("outn", "outp"):
        upper, lower = role_on("pmos_cascode", net, ("da", "db")), role_on("nmos_cascode", net, ("da", "db"))
        sense = next(group for group in ("cmfb_pair_1", "cmfb_pair_2") if net_of(group, "ga") == net)
        points = [track("pmos_cascode", upper, near("pmos_cascode", upper, "left")),
                  track("nmos_cascode", lower),
                  strap(sense, "ga", near(sense, "ga", "right", "m1"))]
        wiring.connect(net, points, y_out, ("left", 0), PORTS.index(net))

    # Common-mode feedback
    points = [track("cmfb_mirror", "ref", near("cmfb_mirror", "ref", "left")),
              track("cmfb_pair_1", "db", near("cmfb_pair_1", "db", "right")),
              track("cmfb_pair_2", "db", near("cmfb_pair_2", "db", "right"))]
    wiring.connect("vcmfb", points, side("cmfb_pair_2", "top").y1 + 300)
    points = [strap("cmfb_pair_1", "gb"), strap("cmfb_pair_2", "gb")]
    y_vcm = (side("cmfb_pair_1", "top").y1 + side("cmfb_pair_2", "bottom").y0) // 2
    wiring.connect("vcm", points, y_vcm, ("left", 0), PORTS.index("vcm"))

    # Bias current in from the left side
    point = track("nmos_mirror", "ref", box_of("nmos_mirror", "ref", "m2").x0)
    wiring.connect("ibias", [point], point.y + 600, ("left", 0), PORTS.index("ibias"))

    # Inputs out to the right side, mirrored about the pair's row
    ga, gb = strap("input_pair", "ga"), strap("input_pair", "gb")
    middle = (ga.y + gb.y) // 2
    reach = ga.y - middle + 900
    wiring.connect("inp", [ga], middle + reach, ("right", width), PORTS.index("inp"))
    wiring.connect("inn", [gb], middle - reach, ("right", width), PORTS.index("inn"))
