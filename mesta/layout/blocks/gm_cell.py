# Transconductor floorplan and wiring

from __future__ import annotations

import dataclasses
import functools
import itertools
import math
import re

from mesta import sizing
from mesta.layout.devices import MIN_WIDTH, MOS, STRIP_PITCH, generated_cmim, generated_resistor, generated_rppd
from mesta.layout.primitives.diffpair_cc import PATTERNS, SPLIT_STRAPS, diffpair_cc
from mesta.layout.primitives.guard_ring import RING, WELL_ENCLOSURE, guard_ring
from mesta.layout.primitives.mirror_ratio import fingers_of, interleave, mirror_ratio
from mesta.layout.primitives.via_strap import paint_stack, via_strap
from mesta.layout.tcl import GRID_NM, Box, Layout, Transform, nm
from mesta.layout.checks import shorts
from mesta.layout.wiring import PAD, WIRE, RoutingError, Wiring, access, cuts

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss")
SUPPLIES = ("vss", "vdd")

# Drain, gate and source of each MOS device, as in the schematic; every NMOS bulk is vss, every PMOS bulk vdd
MOS_NETS = {
    "XMB": ("nb", "nb", "vss"),
    "XMBP": ("xbp", "nb", "vss"),
    "XMT1": ("s1", "nb", "vss"),
    "XMT2": ("s2", "nb", "vss"),
    "XMCT1": ("t1", "nb", "vss"),
    "XMCT2": ("t2", "nb", "vss"),
    "XMN1": ("g1", "nb", "vss"),
    "XMN2": ("g2", "nb", "vss"),
    "XMKB": ("vbc", "ibias", "xbp"),
    "XM1": ("f1", "inp", "s1"),
    "XM2": ("f2", "inn", "s2"),
    "XMPD": ("vbp", "vbp", "vdd"),
    "XMP1": ("f1", "vbp", "vdd"),
    "XMP2": ("f2", "vbp", "vdd"),
    "XMD": ("vcmfb", "vcmfb", "vdd"),
    "XMQ1": ("f1", "vcmfb", "vdd"),
    "XMQ2": ("f2", "vcmfb", "vdd"),
    "XMC1": ("outn", "vbc", "f1"),
    "XMC2": ("outp", "vbc", "f2"),
    "XMK1": ("outn", "ibias", "g1"),
    "XMK2": ("outp", "ibias", "g2"),
    "XMS1": ("vcms", "outp", "t1"),
    "XMR1": ("vcmfb", "vcm", "t1"),
    "XMS2": ("vcms", "outn", "t2"),
    "XMR2": ("vcmfb", "vcm", "t2"),
    "XMDS": ("vcms", "vcms", "vdd"),
    "XMDL": ("vcmfb", "vcms", "vdd"),
}

# Passives: model and the nets of their first and second terminals; the MIM's top plate comes first
PASSIVES = {
    "XRD": ("rppd", "s1", "s2"),
    "XCD": ("cap_cmim", "s1", "s2"),
    "XRN": ("rppd", "ibias", "nb"),
    "XRC": ("rppd", "vbp", "vbc"),
}

# Devices drawn as pair rows, side A and side B, and the order of their units. Every other MOS device
# joins the mirror of its model, gate, source and length, and a device alone is a mirror of one.
PAIRS = {
    "input_pair": ("XM1", "XM2", "ABBABAAB"),
    "pmos_cascode": ("XMC1", "XMC2", "AB"),
    "nmos_cascode": ("XMK1", "XMK2", "AB"),
}


@dataclasses.dataclass(frozen=True)
class Circuit:
    """What the generator draws: the cell's name, its ports in order and its net tables."""

    name: str
    ports: tuple
    mos_nets: dict
    passives: dict
    pairs: dict
    chains: dict = dataclasses.field(default_factory=dict)   # block -> rppd devices in series, left to right
    sequence: tuple = ()      # blocks whose shelves the search keeps next to each other, bottom to top, where it can
    differential: bool = True  # nets pair up by name (see partner)

    def partner(self, net, nets):
        return partner(net, nets) if self.differential else None


GM_CELL = Circuit("gm_cell", PORTS, MOS_NETS, PASSIVES, PAIRS)

RESISTORS = ("rppd", "rsil")

# Bits of a control bus (trim0 to trim3) are no differential pair, whatever their last digit
BUS_BIT = re.compile(r"q?trim\d+$")

# Spacing of the floorplan, in nm
STRAP = 620               # supply straps along the bottom and top edges; each band's ring runs under one
EDGE = WELL_ENCLOSURE     # rings to the cell's sides, which keeps n-wells and implants inside the straps' span
BAND_GAP = 600            # n-well ring to substrate ring: NW.f over the 0.31 um of well outside the ring
RING_CLEARANCE = 300
SHELF_GAP = 250
BLOCK_GAP = 300
MAX_FINGER = 5000
RESISTOR_SPACE = 700
M1_GAP = 250
STRAP_M1 = 260
TRACK_GAP = 240
SHIELD = 300
SHIELD_GAP = 250
BUDGETS = range(20000, 46001, 1000)   # shelf widths tried
LABEL = 500
INPUT_OFFSET = 600        # input trunks to the middle line of their row
TRUNK_KEEP = 700          # Metal4 kept clear beside the trunks of a differential pair
OUTER_PENALTY = 10 ** 7   # keeps a pair whose inputs leave above and below off the cell's outer shelves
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
class Block:
    """One row or passive of the floorplan, with the nets of its terminals."""

    name: str
    group: str
    kind: str                  # mirror, pair or resistor
    model: str | None
    part: object               # a Primitive, or a Layout for the resistor
    roles: dict                # terminal role -> net
    devices: dict              # device -> fingers drawn here
    symmetric: bool = False    # its own mirror image with every net swapped for its partner
    twin: str | None = None    # the block that is its mirror image
    left: bool = True          # of twins, the one on the left
    transform: Transform | None = None
    terminals: dict = dataclasses.field(default_factory=dict)

    @property
    def layout(self):
        return self.part.layout if hasattr(self.part, "layout") else self.part

    @property
    def outline(self):
        return self.layout.bbox

    @property
    def rows(self):
        return list(getattr(self.part, "rows", []))


@dataclasses.dataclass
class Band:
    """A guarded band of one device kind: its ring and the blocks inside it."""

    name: str
    model: str
    kind: str
    outer: Box
    inner: Box
    blocks: list
    ring: object = None

    @property
    def rows(self):
        return [row for block in self.blocks for row in block.rows]

    @property
    def diffusions(self):
        found = []
        for block in self.blocks:
            if block.model is None:
                continue
            layer = MOS[block.model]["diffusion"]
            found += [block.transform.box(shape.box) for shape in block.layout.shapes if shape.layer == layer]
        return found


# Nets

def partner(net, nets):
    """The other net of a differential pair (inp and inn, outp and outn, x1 and x2), if nets hold it."""
    if BUS_BIT.match(net):
        return None
    for a, b in (("inp", "inn"), ("outp", "outn")):
        if net in (a, b):
            other = b if net == a else a
            return other if other in nets else None
    if len(net) > 1 and net[-1] in "12":
        other = net[:-1] + ("2" if net[-1] == "1" else "1")
        return other if other in nets else None
    return None


def all_nets(circuit=GM_CELL):
    return ({net for nets in circuit.mos_nets.values() for net in nets}
            | {net for _, *nets in circuit.passives.values() for net in nets})


def supply_of(model):
    return "vdd" if MOS[model]["well"] else "vss"


# Sizing table

def check_table(devices, circuit=GM_CELL):
    """Refuse a table that lacks a device, names one the floorplan has no place for, or uses another model."""
    expected = {name: None for name in circuit.mos_nets} | {name: model for name, (model, *_) in circuit.passives.items()}
    missing = [name for name in expected if name not in devices]
    if missing:
        raise FloorplanError(f"the sizing table lacks {', '.join(missing)}")
    extra = [name for name in devices if name not in expected]
    if extra:
        raise FloorplanError(f"the floorplan has no place for {', '.join(extra)}")
    known = (*MOS, *(model for model, *_ in circuit.passives.values()))
    for name, model in expected.items():
        given = devices[name].model
        if given not in known:
            raise FloorplanError(f"{name}: unknown model {given!r}")
        wanted = model or (given if given in MOS else None)
        if wanted is None:
            raise FloorplanError(f"{name}: the floorplan draws it as a MOS device, not {given}")
        if given != wanted:
            raise FloorplanError(f"{name}: the floorplan draws it as {wanted}, not {given}")
    for group, (side_a, side_b, _) in circuit.pairs.items():
        if devices[side_a].model != devices[side_b].model:
            raise FloorplanError(f"{side_a} and {side_b} of {group} are of different kinds")


def check_nets(circuit=GM_CELL):
    """Refuse a net table that the primitives cannot draw as it stands."""
    for name, nets in circuit.mos_nets.items():
        if len(nets) != 3 or not all(isinstance(net, str) and net for net in nets):
            raise FloorplanError(f"{name}: give its drain, gate and source nets")
    for group, (side_a, side_b, pattern) in circuit.pairs.items():
        for name in (side_a, side_b):
            if name not in circuit.mos_nets:
                raise FloorplanError(f"{group} names {name}, which the net table lacks")
        if pattern not in PATTERNS:
            raise FloorplanError(f"{group}: unknown pattern {pattern!r}")
    for name, (model, *nets) in circuit.passives.items():
        if len(nets) != 2:
            raise FloorplanError(f"{name}: give the nets of both terminals")
    for block, names in circuit.chains.items():
        unknown = [name for name in names if circuit.passives.get(name, ("",))[0] != "rppd"]
        if unknown:
            raise FloorplanError(f"{block}: {', '.join(unknown)} is no rppd of the net table")
        joints = [circuit.passives[name][2] == circuit.passives[after][1] for name, after in zip(names, names[1:])]
        if not all(joints):
            raise FloorplanError(f"{block}: its resistors do not run in series from left to right")
    missing = [port for port in circuit.ports if port not in all_nets(circuit)]
    if missing:
        raise FloorplanError(f"{circuit.name}: no device reaches the ports {' '.join(missing)}")


def on_grid_um(name, value_um):
    value = nm(value_um)
    if not math.isclose(value, value_um * 1000, abs_tol=1e-6):
        raise FloorplanError(f"{name}: {value_um} um is off the {GRID_NM} nm grid")
    return value


def total_nm(name, device):
    return on_grid_um(name, device.w_um * device.m)


def pair_fingers(devices, side_a, side_b, pattern="ABBA"):
    """Fingers per side and their width in nm: a multiple of 4 (ABBA), 8 (ABBABAAB) or 2 (AB), each at most
    MAX_FINGER."""
    a, b = devices[side_a], devices[side_b]
    if (a.w_um, a.l_um, a.ng, a.m) != (b.w_um, b.l_um, b.ng, b.m):
        raise FloorplanError(f"{side_a} and {side_b} differ in size, so they cannot share a pair row")
    total = total_nm(side_a, a)
    step = {"ABBA": 4, "ABBABAAB": 8}.get(pattern, 2)
    least = step * math.ceil(a.ng * a.m / step)
    for fingers in range(least, least + 20 * step, step):
        if total % fingers == 0 and (total // fingers) % GRID_NM == 0 and total // fingers <= MAX_FINGER:
            break
    else:
        raise FloorplanError(f"{side_a}: {a.w_um * a.m} um does not split into {least} or more fingers of at most "
                             f"{MAX_FINGER / 1000} um on the grid")
    if total // fingers < MIN_WIDTH:
        raise FloorplanError(f"{side_a}: {fingers} fingers of {total / fingers / 1000} um are narrower than a contact")
    return fingers, total // fingers


def mirror_groups(circuit=GM_CELL):
    """Devices of each mirror: the same model, gate, source and length, outside the pair rows."""
    paired = {name for side_a, side_b, _ in circuit.pairs.values() for name in (side_a, side_b)}
    return [name for name in circuit.mos_nets if name not in paired]


def group_mirrors(devices, circuit=GM_CELL):
    groups = {}
    for name in mirror_groups(circuit):
        drain, gate, source = circuit.mos_nets[name]
        model = devices[name].model
        key = (model, gate, source, devices[name].l_um)
        groups.setdefault(key, []).append(name)
    named = {}
    for (model, gate, source, length), names in groups.items():
        base = f"{'pmos' if MOS[model]['well'] else 'nmos'}_{gate}"
        label = base if base not in named else f"{base}_{source}"
        named[label] = (model, gate, source, names)
    return named


def mirror_units(devices, names):
    """Unit width of a mirror in nm (two fingers of at most MAX_FINGER) and the unit count of each device."""
    totals = {name: total_nm(name, devices[name]) for name in names}
    unit = math.gcd(*totals.values())
    lengths = {devices[name].l_um for name in names}
    if len(lengths) > 1:
        raise FloorplanError(f"{', '.join(names)}: lengths {sorted(lengths)} differ")
    while unit // MIRROR_FINGERS > MAX_FINGER:
        for parts in range(2, unit):
            if unit % parts == 0 and (unit // parts) % (MIRROR_FINGERS * GRID_NM) == 0:
                unit //= parts
                break
        else:
            break
    if unit % (MIRROR_FINGERS * GRID_NM) or unit // MIRROR_FINGERS < MIN_WIDTH:
        raise FloorplanError(f"{', '.join(names)}: their widths share no unit of {MIRROR_FINGERS} fingers "
                             f"at least {MIN_WIDTH / 1000} um wide on the grid (a unit of {unit / 1000} um)")
    return unit, {name: totals[name] // unit for name in names}


# Blocks

@functools.lru_cache(maxsize=None)
def mirror_row(name, model, finger, length, counts, diode, pairs):
    """A mirror row of counts ((device, units), the first being its reference) without a ring of its own."""
    names = [device for device, _ in counts]
    units = dict(counts)
    indices = {device: index for index, device in enumerate(names)}
    row_pairs = [(indices[a], indices[b]) for a, b in pairs if a in indices and b in indices]
    return mirror_ratio(model, finger / 1000, length, units[names[0]], [units[device] for device in names[1:]],
                        diode=diode, source_to_bulk=False, ring=False, name=name, pairs=row_pairs, well=False)


@functools.lru_cache(maxsize=None)
def resistor_row(name, w, l, symmetric, segments=1, model="rppd"):
    return resistor_block(name, w, l, symmetric, segments, model)


@functools.lru_cache(maxsize=None)
def chain_row(name, segments):
    return chain_block(name, segments)


@functools.lru_cache(maxsize=None)
def pair_row(name, model, finger, length, fingers, sources, pattern, gates, unit):
    return diffpair_cc(model, finger / 1000, length, fingers, sources=sources, ring=False, name=name,
                       pattern=pattern, gates=gates, unit=unit, well=False)


def row_length(model, finger, length, counts, pairs):
    """Length in nm of a mirror row of these counts, from its finger list."""
    tokens = interleave(counts, [(a, b) for a, b in pairs if a in counts and b in counts])
    fingers = fingers_of(tokens, "g")
    breaks = sum(1 for left, right in zip(fingers, fingers[1:]) if left.right != right.left)
    return len(fingers) * (nm(length) + STRIP_PITCH) + breaks * 500


def split_mirror(model, finger, length, counts, pairs, reference, budget):
    """Rows of a mirror, each within budget where splitting allows: pairs stay together in every row."""
    items = []
    done = set()
    for a, b in pairs:
        items.append(((a, b), counts[a]))
        done |= {a, b}
    items += [((name,), counts[name]) for name in counts if name not in done]

    def fits(row):
        return row_length(model, finger, length, row, pairs) <= budget

    for rows_count in range(1, 9):
        rows = [dict() for _ in range(rows_count)]
        queue = sorted(items, key=lambda item: (-item[1] * len(item[0]), item[0]))
        failed = False
        while queue:
            names, count = queue.pop(0)
            order = sorted(range(rows_count), key=lambda index: (row_length(model, finger, length, rows[index], pairs)
                                                                 if rows[index] else 0, index))
            for index in order:
                trial = dict(rows[index])
                for device in names:
                    trial[device] = trial.get(device, 0) + count
                if fits(trial):
                    rows[index] = trial
                    break
            else:
                if count < 2:
                    failed = True
                    break
                queue += [(names, count - count // 2), (names, count // 2)]
                queue.sort(key=lambda item: (-item[1] * len(item[0]), item[0]))
        if not failed and all(rows):
            break
    else:
        rows = [{name: count for names, count in items for name in names}]
    ordered = []
    for row in rows:
        first = reference if reference in row else sorted(row)[0]
        ordered.append({first: row[first], **{name: row[name] for name in sorted(row) if name != first}})
    return ordered


def build_blocks(devices, budget, circuit=GM_CELL):
    """Every block of the floorplan, sized from the table, and the devices as they are drawn."""
    partner = circuit.partner
    mos_nets, passives, pair_rows = circuit.mos_nets, circuit.passives, circuit.pairs
    nets = all_nets(circuit)
    blocks, placed = [], {}

    # Draw the pair rows
    for group, (side_a, side_b, pattern) in pair_rows.items():
        fingers, finger = pair_fingers(devices, side_a, side_b, pattern)
        (drain_a, gate_a, source_a), (drain_b, gate_b, source_b) = mos_nets[side_a], mos_nets[side_b]
        sources = "shared" if source_a == source_b else "separate"
        gates = "shared" if gate_a == gate_b else "separate"
        unit = fingers // 2 if pattern == "ABBA" and (fingers // 2) % 2 == 0 else 2
        part = pair_row(group, devices[side_a].model, finger, devices[side_a].l_um, fingers, sources, pattern, gates, unit)
        roles = {"da": drain_a, "db": drain_b}
        roles |= {"g": gate_a} if gates == "shared" else {"ga": gate_a, "gb": gate_b}
        roles |= {"s": source_a} if sources == "shared" else {"sa": source_a, "sb": source_b}
        symmetric = all(partner(net, nets) == other for net, other in ((drain_a, drain_b), (gate_a, gate_b), (source_a, source_b))
                        if net != other)
        block = Block(group, group, "pair", devices[side_a].model, part, roles, {side_a: fingers, side_b: fingers},
                      symmetric=symmetric)
        if reflected(block, circuit.ports):
            block.part = shielded(part, supply_of(devices[side_a].model))
            block.roles["shield"] = supply_of(devices[side_a].model)
        blocks.append(block)
        for name in (side_a, side_b):
            placed[name] = Placed(devices[name].model, finger / 1000, devices[name].l_um, fingers, group)

    # Split each mirror into rows
    for group, (model, gate, source, names) in group_mirrors(devices, circuit).items():
        unit, counts = mirror_units(devices, names)
        finger = unit // MIRROR_FINGERS
        diodes = [name for name in names if mos_nets[name][0] == gate]
        reference = min(diodes, key=lambda name: (counts[name], name)) if diodes else None
        drains = {name: mos_nets[name][0] for name in names}
        pairs = []
        for a in sorted(names):
            for b in sorted(names):
                if a < b and partner(drains[a], nets) == drains[b] and counts[a] == counts[b]:
                    pairs.append((a, b))
        length = devices[names[0]].l_um
        rows = split_mirror(model, finger, length, counts, pairs, reference, budget)
        for index, row in enumerate(rows, 1):
            name = group if len(rows) == 1 else f"{group}_{index}"
            first = list(row)[0]
            diode = first == reference or mos_nets[first][0] == gate
            part = mirror_row(name, model, finger, length, tuple(row.items()), diode, tuple(pairs))
            roles = {"g": gate, "s": source, "ref": mos_nets[first][0]}
            roles |= {f"out{k}": mos_nets[device][0] for k, device in enumerate(list(row)[1:], 1)}
            row_pairs = [(a, b) for a, b in pairs if a in row and b in row]
            blocks.append(Block(name, group, "mirror", model, part, roles,
                                {device: MIRROR_FINGERS * count for device, count in row.items()},
                                symmetric=bool(row_pairs)))
        for name in names:
            placed[name] = Placed(model, finger / 1000, length, MIRROR_FINGERS * counts[name], group)

    # Draw each series chain as one block, mirror-symmetric about its middle
    chained = {name for names in circuit.chains.values() for name in names}
    for group, names in circuit.chains.items():
        segments = []
        for name in names:
            device = devices[name]
            if device.ng != 1:
                raise FloorplanError(f"{name}: a chained resistor is drawn in one segment, not {device.ng}")
            segments.append((device.w_um, device.l_um))
        nodes = (passives[names[0]][1], *(passives[name][2] for name in names))
        if segments != segments[::-1] or any(partner(net, nets) != other and net != other
                                            for net, other in zip(nodes, nodes[::-1])):
            raise FloorplanError(f"{group}: its resistors and nodes are not mirror images about its middle")
        part = chain_row(group, tuple(segments))
        roles = {f"n{index}": net for index, net in enumerate(nodes)} | {"shield": "vss"}
        blocks.append(Block(group, group, "resistor", None, part, roles, {name: 1 for name in names}, symmetric=True))
        for name, (w, l) in zip(names, segments):
            placed[name] = Placed("rppd", w, l, 1, group)

    # Fold the resistors
    for name, (model, first, second) in passives.items():
        device = devices[name]
        if name in chained:
            continue
        if model in RESISTORS:
            symmetric = partner(first, nets) == second
            part = resistor_row(name, device.w_um, device.l_um, symmetric, device.ng, model)
            blocks.append(Block(name, name, "resistor", None, part, {"a": first, "b": second, "shield": "vss"},
                                {name: 1}, symmetric=symmetric))
        placed[name] = Placed(model, device.w_um, device.l_um, 1, name)

    # Pair up twins, blocks whose nets are each other's partners
    for block in blocks:
        if block.symmetric or block.twin:
            continue
        mapped = {role: partner(net, nets) or net for role, net in block.roles.items()}
        if mapped == block.roles:
            continue
        for other in blocks:
            if other is not block and other.kind == block.kind and other.roles == mapped and not other.twin:
                block.twin, other.twin = other.name, block.name
                break
    return blocks, placed


SHIELDED = {}


def shielded(part, supply):
    """A pair row between two Metal1 lines of its supply, so that the gate straps above and below it see the
    same neighbour whatever lies beyond."""
    key = (id(part), supply)
    if key in SHIELDED:
        return SHIELDED[key][1]
    layout = Layout(part.layout.name)
    for role, items in layout.place(part.layout).items():
        for terminal in items:
            layout.terminal(role, terminal.layer, terminal.box)
    box = part.layout.bbox
    for y0 in (box.y1 + SHIELD_GAP, box.y0 - SHIELD_GAP - SHIELD):
        line = Box(box.x0, y0, box.x1, y0 + SHIELD)
        layout.paint("m1", line)
        layout.terminal("shield", "m1", line)
    SHIELDED[key] = (part, dataclasses.replace(part, layout=layout))
    return SHIELDED[key][1]


def resistor_block(name, w, l, symmetric, segments=1, model="rppd"):
    """An rppd or rsil folded into segments in series, standing side by side, under a Metal1 shield.

    Ends a (left) and b (right) are taken up to Metal3. An rppd folds into the segments that
    sizing.rppd_segments gives, or into segments (the ng of the sizing table) where that is more; an
    rsil, whose heads are a few ohms, into exactly segments. A
    symmetric resistor gets an even number of segments, so that its two ends are mirror images about
    its middle. The body of an rppd is a node of
    its own in Magic's extraction, joined to nothing but by capacitance; the shield ties to vss and gives
    that node one neighbour, the ground, instead of the wires that would otherwise pass over it.
    """
    total = nm(l)
    count = max(sizing.rppd_segments(l, symmetric), segments) if model == "rppd" else segments
    if symmetric and count % 2:
        raise FloorplanError(f"{name}: a symmetric resistor needs an even number of segments, not {count}")
    step = 10
    base = total // count // step * step
    lengths = [base] * count
    for index in range(round((total - base * count) / step)):
        lengths[index] += step
    if sum(lengths) != total:
        raise FloorplanError(f"{name}: {l} um does not split into {count} segments on a {step} nm grid")

    layout = Layout(name)
    pitch = nm(w) + RESISTOR_SPACE
    ends = []
    for index, length in enumerate(lengths):
        part = generated_resistor(model, w, length / 1000, model)
        placed = layout.place(part, Transform(index * pitch, 0), prefix="r_")
        ends.append((placed["r_a"][0].box, placed["r_b"][0].box))

    # Join the segments top, bottom, top in turn
    for index in range(count - 1):
        end = 0 if index % 2 == 0 else 1
        first, second = ends[index][end], ends[index + 1][end]
        layout.paint("m1", Box(first.x0, first.y0, second.x1, second.y1))
    # Take the two free ends up to Metal2 bars along the block, each over half of it when they meet
    free = [ends[0][1], ends[-1][1 if count % 2 == 0 else 0]]
    left, right = ends[0][0].x0 - PAD // 2, ends[-1][0].x1 + PAD // 2
    middle = (left + right) // 2 // GRID_NM * GRID_NM
    shared = count % 2 == 0
    for role, box in zip("ab", free):
        x, y = (box.x0 + box.x1) // 2 // GRID_NM * GRID_NM, (box.y0 + box.y1) // 2 // GRID_NM * GRID_NM
        pad = Box(x - PAD // 2, y - STRAP_M1 // 2, x + PAD // 2, y + STRAP_M1 // 2)
        layout.paint("m1", pad)
        for cut in cuts(x, y):
            layout.paint("via1", cut)
        x0, x1 = left, right
        if shared:
            x0, x1 = (left, middle - TRACK_GAP // 2) if role == "a" else (middle + TRACK_GAP // 2, right)
        bar = Box(x0, y - WIRE // 2, x1, y + WIRE // 2)
        layout.paint("m2", bar)
        layout.terminal(role, "m2", bar)

    # Shield the bodies
    top = min(box.y0 for pair in ends for box in pair if box.y0 > 0) - M1_GAP
    bottom = max(box.y1 for pair in ends for box in pair if box.y1 < 0) + M1_GAP
    shield = Box(ends[0][0].x0, bottom, ends[-1][0].x1, top)
    layout.paint("m1", shield)
    layout.terminal("shield", "m1", shield)
    return layout


def chain_block(name, segments):
    """rppd bars of segments ((w, l) in um) in series, standing side by side and centred on one line.

    The joints alternate between the bottom and the top ends, and every node of the chain, the two free
    ends included, gets a Metal2 bar over its joint: terminal n0 at the left end to nK at the right end.
    A joint of two bars of unequal length runs out at the level of the longer one. The bodies lie under
    a Metal1 shield as in resistor_block.
    """
    layout = Layout(name)
    ends, x = [], 0
    for index, (w, l) in enumerate(segments):
        if index:
            x += (nm(segments[index - 1][0]) + nm(w)) // 2 + RESISTOR_SPACE
        placed = layout.place(generated_rppd(w, l), Transform(x, 0), prefix="r_")
        ends.append({"top": placed["r_a"][0].box, "bottom": placed["r_b"][0].box})

    # Join neighbours at the bottom, then the top, in turn; the free ends stand at the top
    joints = [("top", [ends[0]["top"]])]
    for index in range(len(segments) - 1):
        side = "bottom" if index % 2 == 0 else "top"
        first, second = ends[index][side], ends[index + 1][side]
        outer = max((first, second), key=lambda box: abs(box.y0 + box.y1))
        for box in (first, second):
            if box is not outer:
                layout.paint("m1", Box(box.x0, min(box.y0, outer.y0), box.x1, max(box.y1, outer.y1)))
        layout.paint("m1", Box(first.x0, outer.y0, second.x1, outer.y1))
        joints.append((side, [Box(first.x0, outer.y0, second.x1, outer.y1)]))
    last = "top" if len(segments) % 2 == 0 else "bottom"
    if last != "top":
        raise FloorplanError(f"{name}: a chain of {len(segments)} bars ends at the bottom; give it an even count")
    joints.append(("top", [ends[-1]["top"]]))

    # Take every node up to a Metal2 bar over its joint
    for index, (side, (box,)) in enumerate(joints):
        middle = (box.x0 + box.x1) // 2 // GRID_NM * GRID_NM
        y = (box.y0 + box.y1) // 2 // GRID_NM * GRID_NM
        half = max(PAD // 2, (box.x1 - box.x0) // 2 // GRID_NM * GRID_NM)
        layout.paint("m1", Box(middle - PAD // 2, y - STRAP_M1 // 2, middle + PAD // 2, y + STRAP_M1 // 2))
        for cut in cuts(middle, y):
            layout.paint("via1", cut)
        bar = Box(middle - half, y - WIRE // 2, middle + half, y + WIRE // 2)
        layout.paint("m2", bar)
        layout.terminal(f"n{index}", "m2", bar)

    # Shield the bodies
    top = min(pair["top"].y0 for pair in ends) - M1_GAP
    bottom = max(pair["bottom"].y1 for pair in ends) + M1_GAP
    if top - bottom < STRAP_M1:
        raise FloorplanError(f"{name}: the shortest bar leaves no room for the shield over the bodies")
    shield = Box(ends[0]["top"].x0, bottom, ends[-1]["top"].x1, top)
    layout.paint("m1", shield)
    layout.terminal("shield", "m1", shield)
    return layout


# Floorplan

def size(block):
    box = block.outline
    return box.width, box.height


def stack_size(stack):
    """Width and height of blocks stacked one above another."""
    return max(size(block)[0] for block in stack), sum(size(block)[1] for block in stack) + SHELF_GAP * (len(stack) - 1)


def shelf_half(shelf):
    """Half the width that a shelf takes about the axis."""
    twin = size(shelf["twins"][0])[0] + BLOCK_GAP if shelf["twins"] else 0
    widths = {side: sum(stack_size(stack)[0] + BLOCK_GAP for stack in shelf[side]) for side in ("left", "right")}
    if shelf["centre"] is None:
        return (2 * twin + widths["left"] + 1) // 2
    return size(shelf["centre"])[0] // 2 + max(widths.values()) + twin


def shelf_height(shelf):
    heights = [size(block)[1] for block in ([shelf["centre"]] if shelf["centre"] else []) +
               (list(shelf["twins"]) if shelf["twins"] else [])]
    heights += [stack_size(stack)[1] for side in ("left", "right") for stack in shelf[side]]
    return max(heights)


def shelf_blocks(shelf):
    found = ([shelf["centre"]] if shelf["centre"] else [])
    found += [block for side in ("left", "right") for stack in shelf[side] for block in stack]
    return found + (list(shelf["twins"]) if shelf["twins"] else [])


def pack_band(blocks, budget):
    """Shelves of at most budget nm: a symmetric block in the middle of each and twins at the two ends.
    The single-ended blocks are left for place_frees."""
    centre = sorted((block for block in blocks if block.symmetric), key=lambda block: (-size(block)[0], block.name))
    twins, seen = [], set()
    for block in sorted(blocks, key=lambda block: block.name):
        if block.twin and block.name not in seen:
            other = next(item for item in blocks if item.name == block.twin)
            twins.append((block, other))
            seen |= {block.name, other.name}
    shelves = [{"centre": block, "twins": None, "left": [], "right": []} for block in centre]

    # Put twins where they add the least height
    for pair in twins:
        options = []
        for index, shelf in enumerate(shelves):
            trial = dict(shelf, twins=pair)
            if shelf["twins"] is None and shelf_half(trial) <= budget // 2:
                options.append((shelf_height(trial) - shelf_height(shelf), index))
        if options:
            shelves[min(options)[1]]["twins"] = pair
        else:
            shelves.append({"centre": None, "twins": pair, "left": [], "right": []})

    return shelves


def order_shelves(bands, ports=PORTS, sequence=()):
    """Order the shelves of each band to shorten the vertical spans of the nets, one band at a time. Each pair of
    neighbours in the sequence whose shelves do not stand next to each other in that order costs as much as a
    reflected pair on an outer shelf."""
    def broken(orders):
        where = {block.name: (band, index) for band, order in enumerate(orders) for index, shelf in enumerate(order)
                 for block in shelf_blocks(shelf)}
        count = 0
        for below, above in zip(sequence, sequence[1:]):
            (band, index), (other_band, other_index) = where[below], where[above]
            count += band != other_band or other_index != index + 1
        return count

    def cost(orders):
        y, places = 0, {}
        for order in orders:
            for shelf in order:
                height = shelf_height(shelf)
                for block in shelf_blocks(shelf):
                    for net in block.roles.values():
                        places.setdefault(net, []).append(y + height / 2)
                y += height + SHELF_GAP
            y += 2 * BAND_GAP
        spans = sum(max(values) - min(values) for net, values in places.items() if net not in SUPPLIES)
        return spans + OUTER_PENALTY * (sum(any(reflected(block, ports) for block in shelf_blocks(shelf))
                                            for shelf in orders[0][:1] + orders[-1][-1:]) + broken(orders))

    # Swap and move shelves while that shortens the nets
    orders = [list(band) for band in bands]
    best = cost(orders)
    improved = True
    while improved:
        improved = False
        for index in range(len(orders)):
            count = len(orders[index])
            for first, second in itertools.permutations(range(count), 2):
                for move in ("swap", "insert"):
                    trial = list(orders[index])
                    if move == "swap":
                        trial[first], trial[second] = trial[second], trial[first]
                    else:
                        trial.insert(second, trial.pop(first))
                    candidate = orders[:index] + [trial] + orders[index + 1:]
                    value = cost(candidate)
                    if value < best:
                        orders, best, improved = candidate, value, True
    return orders


def reflected(block, ports=PORTS):
    """Whether a block has gate straps above and below that lead to ports, which route away on both sides."""
    return block.kind == "pair" and "ga" in block.roles and "gb" in block.roles and \
        block.part.parameters["pattern"] in SPLIT_STRAPS and block.roles["ga"] in ports


def band_of(block):
    return "pmos" if block.model == PMOS else "nmos"


def band_height(shelves):
    return sum(shelf_height(shelf) for shelf in shelves) + SHELF_GAP * (len(shelves) - 1) + 2 * (RING + RING_CLEARANCE)


def cell_height(shelves):
    return 2 * (STRAP - RING) + band_height(shelves["nmos"]) + BAND_GAP + band_height(shelves["pmos"])


def choose(devices, circuit=GM_CELL, budgets=None):
    """Every shelf width that fits the blocks, smallest cell first: (area, budget), blocks, placed, shelves, width."""
    found = []
    budgets = BUDGETS if budgets is None else budgets
    for budget in budgets:
        blocks, placed = build_blocks(devices, budget, circuit)
        if max(size(block)[0] for block in blocks) > budget:
            continue

        # Order the matched shelves, then set each single-ended block near the blocks it joins
        bands = {name: [block for block in blocks if band_of(block) == name] for name in ("nmos", "pmos")}
        shelves = {name: pack_band(items, budget) for name, items in bands.items()}
        nmos, pmos = order_shelves([shelves["nmos"], shelves["pmos"]], circuit.ports, circuit.sequence)
        shelves = place_frees({"nmos": nmos, "pmos": pmos}, bands, budget)
        content = 2 * max(shelf_half(shelf) for shelf in shelves["nmos"] + shelves["pmos"])
        width = -(-(content + 2 * (EDGE + RING + RING_CLEARANCE)) // (2 * GRID_NM)) * 2 * GRID_NM
        area = width * cell_height(shelves)
        found.append(((area, budget), blocks, placed, shelves, width))
    if not found:
        raise FloorplanError(f"a block is wider than the widest shelf of {budgets[-1] / 1000} um")
    return sorted(found, key=lambda item: item[0])


def shelf_places(shelves):
    """Middle height of every shelf, bottom up through both bands, in nm."""
    places, y = {}, 0
    for name in ("nmos", "pmos"):
        for index, shelf in enumerate(shelves[name]):
            height = shelf_height(shelf) if shelf_blocks(shelf) else 0
            places[(name, index)] = y + height // 2
            y += height + SHELF_GAP
        y += 2 * BAND_GAP
    return places


def place_frees(shelves, bands, budget):
    """Put each single-ended block into the shelf of its band that grows least and lies nearest the blocks
    it joins; a block that fits nowhere gets a new shelf at that height."""
    free = sorted((block for items in bands.values() for block in items if not block.symmetric and not block.twin),
                  key=lambda block: (-size(block)[1], -size(block)[0], block.name))
    for block in free:
        band = band_of(block)
        places = shelf_places(shelves)
        wanted = [places[(name, index)] for (name, index) in places for other in shelf_blocks(shelves[name][index])
                  if set(other.roles.values()) & (set(block.roles.values()) - set(SUPPLIES))]
        target = sum(wanted) // len(wanted) if wanted else places.get((band, 0), 0)
        options = []
        for index, shelf in enumerate(shelves[band]):
            sides = ("left", "right") if shelf["centre"] else ("left",)
            for side in sides:
                for position in range(len(shelf[side]) + 1):
                    stacks = [list(stack) for stack in shelf[side]]
                    if position == len(stacks):
                        stacks.append([block])
                    else:
                        stacks[position].append(block)
                    trial = dict(shelf, **{side: stacks})
                    if shelf_half(trial) <= budget // 2:
                        grow = shelf_height(trial) - (shelf_height(shelf) if shelf_blocks(shelf) else 0)
                        distance = abs(places[(band, index)] - target)
                        options.append((grow * 8 + distance, index, side, position))
        for index in range(len(shelves[band]) + 1):
            below = places.get((band, index - 1), places.get((band, index), 0) - size(block)[1])
            distance = abs(below + size(block)[1] // 2 - target)
            options.append((size(block)[1] * 8 + distance + 1, index, "new", 0))
        _, index, side, position = min(options, key=lambda option: (option[0], option[1], option[2]))
        if side == "new":
            shelves[band].insert(index, {"centre": None, "twins": None, "left": [[block]], "right": []})
            continue
        stacks = shelves[band][index][side]
        if position == len(stacks):
            stacks.append([block])
        else:
            stacks[position].append(block)
    return shelves


def place(top, shelves, width):
    """Place every block, draw the band rings, and return the bands, the axis and the cell's height."""
    axis = width // 2
    edge = EDGE + RING + RING_CLEARANCE
    bands = []
    y = STRAP - RING
    for name, model in (("nmos", NMOS), ("pmos", PMOS)):
        inner_y0 = y + RING
        cursor = inner_y0 + RING_CLEARANCE
        members = []
        for shelf in shelves[name]:
            middle = cursor + shelf_height(shelf) // 2

            def put(block, x_left, flip=False):
                box = block.outline
                y_shift = (middle - (box.y0 + box.y1) // 2) // GRID_NM * GRID_NM
                block.transform = Transform(x_left + box.x1, y_shift, "h") if flip else Transform(x_left - box.x0, y_shift)
                block.terminals = top.place(block.layout, block.transform)
                members.append(block)

            # Centre the middle block on the axis and stack the others outwards from it
            def put_stack(stack, x_left):
                y_bottom = cursor
                for block in stack:
                    box = block.outline
                    block.transform = Transform(x_left - box.x0, (y_bottom - box.y0) // GRID_NM * GRID_NM)
                    block.terminals = top.place(block.layout, block.transform)
                    members.append(block)
                    y_bottom += box.height + SHELF_GAP

            if shelf["centre"]:
                half = size(shelf["centre"])[0] // 2
                put(shelf["centre"], axis - half)
                x = axis - half
                for stack in shelf["left"]:
                    x -= BLOCK_GAP + stack_size(stack)[0]
                    put_stack(stack, x)
                x = axis + half
                for stack in shelf["right"]:
                    put_stack(stack, x + BLOCK_GAP)
                    x += BLOCK_GAP + stack_size(stack)[0]
            else:
                # Keep single-ended blocks to the side, clear of the columns that cross the middle
                x = edge + (size(shelf["twins"][0])[0] + BLOCK_GAP if shelf["twins"] else 0)
                for stack in shelf["left"]:
                    put_stack(stack, x)
                    x += stack_size(stack)[0] + BLOCK_GAP

            # Put twins at the two ends, the right one mirrored
            if shelf["twins"]:
                first, second = shelf["twins"]
                left_block, right_block = (first, second) if first.left else (second, first)
                put(left_block, edge)
                put(right_block, width - edge - size(right_block)[0], flip=True)
            cursor += shelf_height(shelf) + SHELF_GAP
        inner = Box(EDGE + RING, inner_y0, width - EDGE - RING, cursor - SHELF_GAP + RING_CLEARANCE)
        kind = "nwell" if MOS[model]["well"] else "substrate"
        ring = guard_ring(kind, inner, "bulk", name=f"{name}_ring")
        top.place(ring.layout)
        bands.append(Band(name, model, kind, ring.outer, inner, members, ring))
        y = ring.outer.y1 + BAND_GAP
    height = bands[-1].outer.y1 + STRAP - RING
    return bands, axis, height


def orient_twins(blocks, nets, circuit=GM_CELL):
    """Put on the left the twin whose nets also sit on the left of the pair rows (side A); returns the nets
    that lie on the left."""
    partner = circuit.partner
    left_nets = set()
    for group, (side_a, side_b, _) in circuit.pairs.items():
        for net_a, net_b in zip(circuit.mos_nets[side_a], circuit.mos_nets[side_b]):
            if net_a != net_b and partner(net_a, nets) == net_b:
                left_nets.add(net_a)
    by_name = {block.name: block for block in blocks}
    pairs = [(block, by_name[block.twin]) for block in blocks if block.twin and block.name < block.twin]

    # Settle the twins that lean most clearly first, and let their nets decide the rest
    while pairs:
        def lean(pair):
            block, other = pair
            return len(set(block.roles.values()) & left_nets) - len(set(other.roles.values()) & left_nets)

        pair = max(pairs, key=lambda pair: (abs(lean(pair)), pair[0].name))
        pairs.remove(pair)
        block, other = pair
        block.left, other.left = lean(pair) >= 0, lean(pair) < 0
        chosen = block if block.left else other
        left_nets |= {net for net in chosen.roles.values() if partner(net, nets)}
    return left_nets


# Drawing

def draw(devices=None, circuit=GM_CELL, budgets=None):
    """Layout of a cell of the circuit from its sizing table (by default gm_cell and the table that mesta.sizing
    gives), trying the shelf widths of budgets (by default BUDGETS)."""
    devices = sizing.gm_cell().devices if devices is None else devices
    check_nets(circuit)
    check_table(devices, circuit)
    # The smallest floorplan that routes; a floorplan whose wiring fails gives way to the next in size
    failures = []
    for (_, budget), blocks, placed, shelves, width in choose(devices, circuit, budgets):
        try:
            return draw_floorplan(devices, budget, blocks, placed, shelves, width, circuit)
        except (FloorplanError, RoutingError) as error:
            failures.append(f"{budget / 1000:g} um: {error}")
    raise FloorplanError(f"no floorplan routes ({len(failures)} tried); the smallest: {failures[0]}")


def draw_floorplan(devices, budget, blocks, placed, shelves, width, circuit=GM_CELL):
    """The cell drawn on one floorplan: placed, strapped, routed and checked for shorts."""
    nets = all_nets(circuit)
    left_nets = orient_twins(blocks, nets, circuit)
    top = Layout(circuit.name)
    bands, axis, height = place(top, shelves, width)

    # Draw the supply straps along the bottom and top edges
    wiring = Wiring(top, 0, width, 0, height)
    straps = {}
    for net, y0 in (("vss", 0), ("vdd", height - STRAP)):
        strap = via_strap("m1", "m2", Box(0, y0, width, y0 + STRAP), name=f"{net}_strap")
        top.place(strap.layout)
        straps[net] = strap.terminal("top").box
        wiring.block("m2", straps[net], net)
        middle = y0 + STRAP // 2
        top.label(net, "m2", Box(0, middle - WIRE // 2, LABEL, middle + WIRE // 2), port=circuit.ports.index(net))

    route(top, wiring, devices, blocks, bands, straps, axis, left_nets, circuit)

    # Check that no two nets meet, grown from the blocks' terminals
    seeds = {}
    for block in blocks:
        for role, net in block.roles.items():
            seeds.setdefault(net, []).extend((terminal.layer, terminal.box) for terminal in block.terminals.get(role, []))
    for net, box in straps.items():
        seeds.setdefault(net, []).append(("m2", box))
    met = shorts(top, seeds)
    if met:
        first, second, where = met[0]
        raise FloorplanError(f"{first} and {second} meet on {where}" + (f", and {len(met) - 1} more pairs" if len(met) > 1 else ""))
    top.placed = placed
    top.routes = wiring.drawn
    top.blocks = blocks
    top.bands = bands
    top.groups = {band.name: band for band in bands}
    top.extent = Box(0, 0, width, height)
    top.axis = axis
    top.budget = budget
    return top


def route(top, wiring, devices, blocks, bands, straps, axis, left_nets, circuit=GM_CELL):
    partner = circuit.partner
    nets = all_nets(circuit)
    ports = circuit.ports

    # Register the blocks' Metal2 and Metal3 under their nets
    for block in blocks:
        owned = [(terminal.box, block.roles.get(role)) for role, items in block.terminals.items() for terminal in items]
        for shape in block.layout.shapes:
            if shape.layer in ("m2", "m3"):
                box = block.transform.box(shape.box)
                net = next((net for owner, net in owned if owner.overlaps(box) or owner == box), None)
                wiring.block(shape.layer, box, net)

    # Gather every terminal by net
    points = {}
    for block in blocks:
        seen = set()
        for role, net in block.roles.items():
            for terminal in block.terminals.get(role, []):
                if terminal.box in seen:
                    continue
                seen.add(terminal.box)
                kind = {"m2": "track", "m3": "stack"}.get(terminal.layer, "side" if role == "shield" else "strap")
                points.setdefault(net, []).append((block, role, terminal, kind))

    # Place the lead capacitor over the block that holds both its nets' tracks
    mim_stacks(top, wiring, devices, blocks, axis, nets, circuit.passives)

    def point(entry, prefer=None):
        block, role, terminal, kind = entry
        return access(kind, terminal.box, block.roles[role], prefer)

    def mean_y(entries):
        ys = [(entry[2].box.y0 + entry[2].box.y1) // 2 for entry in entries]
        return sum(ys) // len(ys)

    def freedom(net):
        return min(point(entry).high - point(entry).low for entry in points[net])

    # Drop each source track to the nearest strap or ring side of its net, near both its ends
    targets = {"vss": [access("track", straps["vss"], "vss")], "vdd": [access("track", straps["vdd"], "vdd")]}
    for band in bands:
        net = supply_of(band.model)
        side = band.ring.sides["top" if net == "vss" else "bottom"]
        targets[net].append(access("side", side, net))

    def supply(chosen):
        for net in SUPPLIES:
            for entry in points.get(net, []):
                block, role, terminal, kind = entry
                if not chosen(block):
                    continue
                if kind == "side":
                    prefers = [(terminal.box.x0 + terminal.box.x1) // 2]
                else:
                    prefers = [terminal.box.x0 + PAD, terminal.box.x1 - PAD]
                    # a wide terminal may also drop from its quarters, where a column beside it is in the way
                    quarter = (terminal.box.x1 - terminal.box.x0) // 4 // GRID_NM * GRID_NM
                    prefers += [terminal.box.x0 + quarter, terminal.box.x1 - quarter]
                joined = 0
                for prefer in prefers:
                    here = access(kind, terminal.box, net, prefer)
                    ranked = sorted(targets[net], key=lambda target: abs(target.y - here.y))
                    for target in ranked:
                        try:
                            wiring.direct(net, here, target)
                            joined += 1
                            break
                        except RoutingError:
                            pass
                        try:
                            wiring.connect(net, [here, target], (here.y + target.y) // 2)
                            joined += 1
                            break
                        except RoutingError:
                            pass
                if not joined:
                    raise FloorplanError(f"{block.name}: its {net} terminal {role} reaches no strap or ring side")

    # Tie small single-ended blocks first, as the middle fills with other columns later
    supply(lambda block: not block.symmetric and not block.twin)

    # Route pairs as mirror images about the axis, then single nets near the axis, each in order of the
    # least room that a terminal leaves
    tasks = []
    for net in sorted(points):
        other = partner(net, nets)
        if net in SUPPLIES or any(net in task[1] for task in tasks):
            continue
        if other in points:
            first, second = (net, other) if net in left_nets or (other not in left_nets and net < other) else (other, net)
            tasks.append((min(freedom(first), freedom(second)), (first, second)))
        else:
            tasks.append((freedom(net), (net,)))
    for _, task in sorted(tasks, key=lambda item: (len(item[1]) == 1, item[0], item[1])):
        try:
            if len(task) == 2:
                route_pair(wiring, task, points, point, mean_y, axis, ports)
            else:
                net = task[0]
                entries = points[net]
                port = ports.index(net) if net in ports else None
                edges = ("left", "right") if port is not None else ()
                wiring.connect(net, [point(entry, axis) for entry in entries], mean_y(entries), edges, port)
        except RoutingError as error:
            raise FloorplanError(str(error)) from None
    supply(lambda block: block.symmetric or block.twin)


def route_pair(wiring, nets, points, point, mean_y, axis, ports=PORTS):
    """Route two partner nets as mirror images; inputs that leave a row above and below also mirror in y."""
    first, second = nets
    pairs = match(points[first], points[second], axis)
    ports = [ports.index(item) if item in ports else None for item in (first, second)]
    edges = (("left",), ("right",)) if ports[0] is not None else ((), ())
    centre = None
    trunk = mean_y([entry for entry, _ in pairs])
    left_points = [point(entry, axis - 3000) for entry, _ in pairs]
    right_points = [point(entry, axis + 3000) for _, entry in pairs]

    # Inputs that leave one row above and below run out over the row's own outer ends, just off its
    # middle line, where each sees what the other sees turned about the row's centre
    if len(pairs) == 1 and pairs[0][0][3] == pairs[0][1][3] == "strap":
        (entry, other_entry), = pairs
        centre = (mean_y([entry]) + mean_y([other_entry])) // 2
        trunk = centre + (INPUT_OFFSET if trunk > centre else -INPUT_OFFSET)
        left_points = [point(entry, entry[2].box.x0)]
        right_points = [point(other_entry, other_entry[2].box.x1)]
    wiring.connect_pair(nets, (left_points, right_points), axis, trunk, edges, ports, centre, keep=TRUNK_KEEP)


def match(first, second, axis):
    """Pair each terminal of one net with the terminal of its partner that lies at its mirror image."""
    pairs = []
    left = list(second)
    for entry in first:
        block, role, terminal, kind = entry
        box = terminal.box
        mirror = Box(2 * axis - box.x1, box.y0, 2 * axis - box.x0, box.y1)
        candidates = [other for other in left if other[3] == kind and other[0] in (block, twin_of(block, second))]
        best = max(candidates, key=lambda other: overlap(other[2].box, mirror), default=None)
        if best is None:
            raise FloorplanError(f"{block.roles[role]}: no partner terminal mirrors {block.name}.{role}")
        left.remove(best)
        pairs.append((entry, best))
    if left:
        raise FloorplanError(f"{second[0][0].roles[second[0][1]]} has terminals that mirror none of its partner's")
    return pairs


def twin_of(block, entries):
    for other, *_ in entries:
        if other.name == block.twin:
            return other
    return None


def overlap(a, b):
    return max(0, min(a.x1, b.x1) - max(a.x0, b.x0))


def mim_stacks(top, wiring, devices, blocks, axis, nets, passives=PASSIVES):
    """Place each MIM centred over a symmetric block that carries both its nets on tracks, and drop its plates
    onto those tracks at mirror-image places."""
    for name, (model, top_net, bottom_net) in passives.items():
        if model != "cap_cmim":
            continue
        device = devices[name]
        mim = generated_cmim(device.w_um, device.l_um)
        island = mim.terminals["top"][0].box
        plate = mim.terminals["bottom"][0].box
        hosts = []
        for block in blocks:
            tracks = {block.roles[role]: items for role, items in block.terminals.items()
                      if role in block.roles and any(item.layer == "m2" for item in items)}
            if block.symmetric and top_net in tracks and bottom_net in tracks:
                hosts.append((block, tracks))
        if not hosts:
            raise FloorplanError(f"{name}: no symmetric block carries both {top_net} and {bottom_net} on tracks")
        block, tracks = max(hosts, key=lambda item: (item[0].kind == "pair", item[0].outline.width))
        placed = block.transform.box(block.outline)
        centre_y = (placed.y0 + placed.y1) // 2 // 10 * 10
        left_net = top_net if top_net < bottom_net else bottom_net
        flip = left_net != top_net
        transform = Transform(axis, centre_y, "h" if flip else "0")
        top.place(mim, transform)
        island = transform.box(island)
        plate = transform.box(plate)
        reach = abs((island.x0 + island.x1) // 2 - axis)
        for net, x in ((top_net, (island.x0 + island.x1) // 2), (bottom_net, 2 * axis - (island.x0 + island.x1) // 2)):
            track = next(item for item in tracks[net] if item.layer == "m2")
            y = (track.box.y0 + track.box.y1) // 2
            stack = Box(x - PAD // 2, y - WIRE // 2, x + PAD // 2, y + WIRE // 2)
            half = PAD // 2
            if net == bottom_net:
                top.paint("m5", Box(plate.x1 - half, centre_y - half, x + half, centre_y + half) if x > axis else
                          Box(x - half, centre_y - half, plate.x0 + half, centre_y + half))
            top.paint("m5", Box(x - half, min(y, centre_y) - half, x + half, max(y, centre_y) + half))
            paint_stack(top, stack, "m2", "m5")
            for layer in ("m3", "m4"):
                wiring.block(layer, stack, net)
            wiring.columns.append((x, y - WIRE, y + WIRE, net))
        outline = Box(axis - reach - 1000, centre_y - (plate.y1 - plate.y0) // 2 - 1000,
                      axis + reach + 1000, centre_y + (plate.y1 - plate.y0) // 2 + 1000)
        wiring.block("m4", outline)
