# Floating metal and lone cuts

from __future__ import annotations

import dataclasses

from mesta.layout.tcl import METALS, VIA_ABOVE, Box

CONTACTS = ("ndc", "pdc", "psc", "nsc", "pc")
# Metals that a generated device of the kit joins on its own
DEVICE_METALS = {"rppd": ("m1",), "rsil": ("m1",), "cap_cmim": ("m5",), "via": ("m5",), "sg13_lv_nmos": ("m1",), "sg13_lv_pmos": ("m1",)}
CLUSTER = 300             # cuts closer than this to each other form one group
PASSES = 50


class CheckError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Island:
    layer: str
    box: Box

    def __str__(self):
        return f"{self.layer} at {self.box.as_um()} um"


def regions(layout):
    """KLayout regions of the layout's painted shapes, by layer, in nm."""
    import klayout.db as db

    found = {}
    for shape in layout.shapes:
        box = shape.box
        found.setdefault(shape.layer, db.Region()).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return {layer: region.merged() for layer, region in found.items()}


def anchors(layout):
    """Regions by metal that join a device or a port: contacts, kit devices' outlines and port labels."""
    import klayout.db as db

    found = {metal: db.Region() for metal in METALS}
    for shape in layout.shapes:
        if shape.layer in CONTACTS:
            box = shape.box
            found["m1"].insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    outlines = list(layout.outlines)
    devices = [device.device for device in layout.generated]
    if devices and not outlines:
        raise CheckError(f"{layout.name} draws {len(devices)} kit devices but records no outline")
    for device in layout.generated:
        if device.device not in DEVICE_METALS:
            raise CheckError(f"{layout.name}: no rule says which metal a {device.device} joins")
    joined = {metal for device in devices for metal in DEVICE_METALS[device]}
    for box in outlines:
        for metal in joined:
            found[metal].insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    for label in layout.labels:
        if label.port is not None:
            box = label.box
            found[label.layer].insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return found


def floating_metal(layout):
    """Metal islands that reach no contact, no kit device and no port label, through any number of vias."""
    import klayout.db as db

    shapes = regions(layout)
    if not shapes:
        raise CheckError(f"{layout.name} holds no shape")
    metal = {name: shapes.get(name, db.Region()) for name in METALS}
    vias = {VIA_ABOVE[name]: shapes.get(VIA_ABOVE[name], db.Region()) for name in METALS[:-1]}
    seeds = anchors(layout)
    joined = {name: metal[name].interacting(seeds[name]) for name in METALS}

    # Spread through the vias, up and down, until nothing more joins
    for _ in range(PASSES):
        grown = False
        for lower, upper in zip(METALS, METALS[1:]):
            cuts = vias[VIA_ABOVE[lower]]
            reached = cuts.interacting(joined[lower]) + cuts.interacting(joined[upper])
            for name in (lower, upper):
                more = metal[name].interacting(reached + joined[name])
                if more.count() > joined[name].count():
                    joined[name] = more
                    grown = True
        if not grown:
            break
    else:
        raise CheckError(f"{layout.name}: floating metal did not settle in {PASSES} passes")

    islands = []
    for name in METALS:
        for polygon in metal[name].not_interacting(joined[name]).each():
            box = polygon.bbox()
            islands.append(Island(name, Box(box.left, box.bottom, box.right, box.top)))
    return islands


def lone_cuts(layout, layers=("via1", "via2", "via3", "via4"), outside=()):
    """Cuts that have no other cut of their layer within CLUSTER nm, except inside the boxes of outside."""
    import klayout.db as db

    lone = []
    shapes = regions(layout)
    skip = db.Region()
    for box in outside:
        skip.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    for layer in layers:
        cuts = db.Region()
        for shape in layout.shapes:
            if shape.layer == layer:
                box = shape.box
                cuts.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        if layer not in shapes:
            continue
        groups = cuts.sized(CLUSTER // 2).merged()
        for group in groups.each():
            members = cuts.interacting(db.Region(group))
            if members.count() < 2 and db.Region(group).not_interacting(skip).count():
                box = group.bbox()
                lone.append(Island(layer, Box(box.left + CLUSTER // 2, box.bottom + CLUSTER // 2,
                                              box.right - CLUSTER // 2, box.top - CLUSTER // 2)))
    return lone


def grown_nets(layout, seeds):
    """Each net's metal by layer, grown from its seed boxes through metals and vias.

    seeds maps a net to (layer, Box) pairs that are known to carry it, such as the terminals of rows.
    """
    import klayout.db as db

    shapes = regions(layout)
    metal = {name: shapes.get(name, db.Region()) for name in METALS}
    vias = {VIA_ABOVE[name]: shapes.get(VIA_ABOVE[name], db.Region()) for name in METALS[:-1]}
    grown = {}
    for net, boxes in seeds.items():
        joined = {name: db.Region() for name in METALS}
        for layer, box in boxes:
            if layer not in METALS:
                raise CheckError(f"{net}: seed on {layer!r}, which is no metal")
            joined[layer] += metal[layer].interacting(db.Region(db.Box(box.x0, box.y0, box.x1, box.y1)))
        for _ in range(PASSES):
            more = False
            for lower, upper in zip(METALS, METALS[1:]):
                reached = vias[VIA_ABOVE[lower]].interacting(joined[lower]) + vias[VIA_ABOVE[lower]].interacting(joined[upper])
                for name in (lower, upper):
                    found = metal[name].interacting(reached + joined[name])
                    if found.count() > joined[name].count():
                        joined[name], more = found, True
            if not more:
                break
        grown[net] = joined
    return grown


def shorts(layout, seeds):
    """Pairs of nets whose metal meets, each net grown from its seed boxes (see grown_nets)."""
    grown = grown_nets(layout, seeds)
    found = []
    nets = sorted(grown)
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            for name in METALS:
                if not (grown[first][name] & grown[second][name]).is_empty():
                    box = (grown[first][name] & grown[second][name]).bbox()
                    found.append((first, second, Island(name, Box(box.left, box.bottom, box.right, box.top))))
                    break
    return found
