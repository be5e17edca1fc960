# Q cell floorplan

import functools
import importlib.util
import sys

from mesta import sizing
from mesta.layout.blocks import gm_cell
from mesta.layout.primitives import Primitive
from mesta.layout.primitives.mirror_ratio import tie_to_sides
from mesta.layout.tcl import Box, Layout, Transform

CELL = "gm_q"
PORTS = ("inp", "inn", "outp", "outn", "ibias", "qtrim0", "qtrim1", "qtrim2", "vdd", "vss")
BITS = 3

# shelf widths tried, and the widest finger of a pair row, in nm
BUDGETS = range(24000, 60001, 2000)
MAX_FINGER = 7000

# Drain, gate and source of each MOS device, as in the schematic; every NMOS bulk is vss, every PMOS bulk vdd
MOS_NETS = {
    "XMB": ("nb", "nb", "vss"),
    "XMT1": ("s1", "nb", "vss"),
    "XMT2": ("s2", "nb", "vss"),
    "XMN1": ("k1", "nb", "vss"),
    "XMN2": ("k2", "nb", "vss"),
    "XMK1": ("outp", "ibias", "k1"),
    "XMK2": ("outn", "ibias", "k2"),
    "XM1": ("d1", "inp", "s1"),
    "XM2": ("d2", "inn", "s2"),
    "XMPD1": ("d1", "d1", "vdd"),
    "XMPD2": ("d2", "d2", "vdd"),
    "XMO1": ("outp", "d1", "vdd"),
    "XMO2": ("outn", "d2", "vdd"),
    "XMZ": ("kz", "nb", "vss"),
    "XMKZ": ("dz", "ibias", "kz"),
    "XMPZ": ("dz", "dz", "vdd"),
}
for bit in range(BITS):
    MOS_NETS |= {
        f"XMS{bit}1": ("outp", f"g{bit}1", "vdd"),
        f"XMS{bit}2": ("outn", f"g{bit}2", "vdd"),
        f"XMW{bit}a": (f"g{bit}1", f"qb{bit}", "d1"),
        f"XMW{bit}b": (f"g{bit}1", f"qtrim{bit}", "dz"),
        f"XMW{bit}c": (f"g{bit}2", f"qb{bit}", "d2"),
        f"XMW{bit}d": (f"g{bit}2", f"qtrim{bit}", "dz"),
        f"XMI{bit}N": (f"qb{bit}", f"qtrim{bit}", "vss"),
        f"XMI{bit}P": (f"qb{bit}", f"qtrim{bit}", "vdd"),
    }

PASSIVES = {
    "XRD": ("rppd", "s1", "s2"),
    "XRN": ("rppd", "ibias", "nb"),
}

PAIRS = {
    "input_pair": ("XM1", "XM2", "ABBABAAB"),
    "nmos_cascode": ("XMK1", "XMK2", "AB"),
}

# the differential nets; qtrim1 and qtrim2 end in 1 and 2 but are no pair
PARTNERS = {"inp": "inn", "outp": "outn", "d1": "d2", "s1": "s2", "k1": "k2"}
PARTNERS |= {f"g{bit}1": f"g{bit}2" for bit in range(BITS)}
PARTNERS |= {second: first for first, second in PARTNERS.items()}


def partner(net, nets):
    other = PARTNERS.get(net)
    return other if other in nets else None


# Small blocks that are drawn side by side as one block, by the devices that they hold: per bit, the slice
# and its switch to the diode on each side, the right side the mirror image of the left, about the two
# switches to the replica diode, which share a row; then the three inverters of each kind
PART_GAP = 600
RESISTOR_MARGIN = 600


def groups_of_parts():
    found = {}
    for bit in range(BITS):
        found[f"trim{bit}"] = ((f"XMS{bit}1", f"XMW{bit}a"), (f"XMW{bit}b", f"XMW{bit}d"), (f"XMS{bit}2", f"XMW{bit}c"))
    for kind in ("P", "N"):
        found[f"{'pmos' if kind == 'P' else 'nmos'}_inverters"] = (tuple(f"XMI{bit}{kind}" for bit in range(BITS)),)
    return found


def joined(module, name, parts, tied=False):
    """One block of several small blocks in a row, centred on one line, with their roles renamed by place.

    A part's two tracks of one net are joined through its strips, so only one of them is given to the
    router: on a block this narrow the supply columns of a second track would leave no room for the others.
    With tied, the parts' source tracks are joined into bars along the block, which are tied to the band's
    ring once the block is placed, and the router does not see them.
    """
    layout = Layout(name)
    roles, devices, x, bars = {}, {}, 0, {}
    for index, block in enumerate(parts):
        box = block.outline
        prefix = f"p{index}_"
        moved = layout.place(block.layout, Transform(x - box.x0, -(box.y0 + box.y1) // 2 // 10 * 10), prefix=prefix)
        for role, terminals in moved.items():
            if tied and role == prefix + "s":
                for terminal in terminals:
                    bars.setdefault((terminal.box.y0, terminal.box.y1), []).append(terminal.box)
                continue
            terminal = terminals[0]
            layout.terminal(role, terminal.layer, terminal.box)
        roles |= {prefix + role: net for role, net in block.roles.items() if not (tied and role == "s")}
        devices |= block.devices
        x += box.width + PART_GAP
    for (y0, y1), boxes in bars.items():
        bar = Box(0, y0, max(box.x1 for box in boxes), y1)
        layout.paint("m2", bar)
        layout.terminal("tie", "m2", bar)
    part = Primitive(layout, {"parts": [block.name for block in parts]})
    return module.Block(name, name, "mirror", parts[0].model, part, roles, devices)


def mirrored_pair(module, name, left, centre, right):
    """A symmetric block: the left parts in a row, a symmetric block on the axis, and the right parts in the
    same order turned about the axis."""
    layout = Layout(name)
    roles, devices = {}, {}
    middle = centre.outline
    half = (middle.x1 - middle.x0) // 2 // 10 * 10 + PART_GAP
    places = (("l_", left, Transform(-half - left.outline.x1, 0)),
              ("c_", centre, Transform(-(middle.x0 + middle.x1) // 2 // 10 * 10, -(middle.y0 + middle.y1) // 2 // 10 * 10)),
              ("r_", right, Transform(half + right.outline.x1, 0, "h")))
    for prefix, block, transform in places:
        moved = layout.place(block.layout, transform, prefix=prefix)
        for role, terminals in moved.items():
            for terminal in terminals:
                layout.terminal(role, terminal.layer, terminal.box)
        roles |= {prefix + role: net for role, net in block.roles.items()}
        devices |= block.devices
    part = Primitive(layout, {"parts": [left.name, centre.name, right.name]})
    return module.Block(name, name, "mirror", left.model, part, roles, devices, symmetric=True)


def join_small_blocks(module, build_blocks):
    def build(devices, budget, *circuit):
        blocks, placed = build_blocks(devices, budget, *circuit)
        by_device = {device: block for block in blocks for device in block.devices}
        merged, taken = {}, set()
        for name, sections in groups_of_parts().items():
            rows = []
            for members in sections:
                parts = []
                for device in members:
                    if all(block is not by_device[device] for block in parts):
                        parts.append(by_device[device])
                held = {device for block in parts for device in block.devices}
                if held != set(members):
                    raise module.FloorplanError(f"{name}: the blocks of {', '.join(members)} hold {', '.join(sorted(held))}")
                rows.append(parts)
                taken |= held
            if name.endswith("_inverters"):
                merged[name] = joined(module, name, rows[0], tied=True)
                continue
            (centre,) = rows[1]
            merged[name] = mirrored_pair(module, name, joined(module, f"{name}_left", rows[0]), centre,
                                         joined(module, f"{name}_right", rows[2]))
        kept = [block for block in blocks if not set(block.devices) & taken]
        return kept + list(merged.values()), placed
    return build


def inverters_aside(place_frees):
    """Put the inverters on shelves of their own where the bands meet, at the left edge, out of the way of
    the columns that run between the bands near the axis."""
    def place(shelves, bands, budget):
        kept = {name: [block for block in items if not block.name.endswith("_inverters")] for name, items in bands.items()}
        shelves = place_frees(shelves, kept, budget)
        for band, index in (("nmos", None), ("pmos", 0)):
            block = next(item for item in bands[band] if item.name == f"{band}_inverters")
            shelf = {"centre": None, "twins": None, "left": [[block]], "right": []}
            shelves[band].insert(len(shelves[band]) if index is None else index, shelf)
        return shelves
    return place


def tie_inverters(place):
    """Run the inverters' source bars out to the left side of their band's ring, which is their supply."""
    def placed(top, shelves, width):
        bands, axis, height = place(top, shelves, width)
        for band in bands:
            for block in band.blocks:
                if not block.name.endswith("_inverters"):
                    continue
                side = band.ring.sides["left"]
                for terminal in block.terminals.get("tie", []):
                    tie_to_sides(top, terminal.box, side)
        return bands, axis, height
    return placed


def table_units(module, mirror_units):
    """Units of the sizing table's own width where a mirror's devices share one. A device alone would
    otherwise be drawn as two fingers of its whole width, and a slice of wide fingers does not carry its
    ratio of the diode's narrow ones."""
    def units(devices, names):
        unit, counts = mirror_units(devices, names)
        widths = {module.on_grid_um(name, devices[name].w_um) for name in names}
        if len(widths) == 1:
            width = widths.pop()
            if unit % width == 0 and width % (module.MIRROR_FINGERS * module.GRID_NM) == 0:
                return width, {name: count * (unit // width) for name, count in counts.items()}
        return unit, counts
    return units


def spaced_resistors(resistor_row):
    """Resistors with room above and below, so that the EXTBlock grown over two stacked resistors does not
    meet in a notch."""
    @functools.lru_cache(maxsize=None)
    def row(name, w, l, symmetric, segments=1, model="rppd"):
        inner = resistor_row(name, w, l, symmetric, segments, model)
        layout = Layout(inner.name)
        for role, terminals in layout.place(inner).items():
            for terminal in terminals:
                layout.terminal(role, terminal.layer, terminal.box)
        layout.outlines.append(inner.bbox.grown(0, RESISTOR_MARGIN))
        return layout
    return row


def floorplanner():
    """gm_cell's floorplanner and router with this cell's tables.

    They read the net tables from their module's globals, so a second instance of that module is loaded
    and given the tables of gm_q; gm_cell's own instance is left as it is.
    """
    name = f"{__name__}_floorplan"
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, gm_cell.__file__)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    module.PORTS, module.MOS_NETS, module.PASSIVES, module.PAIRS = PORTS, MOS_NETS, PASSIVES, PAIRS
    module.partner = partner
    module.mirror_units = table_units(module, module.mirror_units)
    module.resistor_row = spaced_resistors(module.resistor_row)
    module.build_blocks = join_small_blocks(module, module.build_blocks)
    module.place_frees = inverters_aside(module.place_frees)
    module.place = tie_inverters(module.place)
    module.BUDGETS, module.MAX_FINGER = BUDGETS, MAX_FINGER
    module.GM_Q = module.Circuit(CELL, PORTS, MOS_NETS, PASSIVES, PAIRS)
    return module


def draw(devices=None):
    """Layout of gm_q from the sizing table (by default the one that mesta.sizing gives)."""
    devices = sizing.gm_q().devices if devices is None else devices
    module = floorplanner()
    return module.draw(devices, module.GM_Q, budgets=BUDGETS)
