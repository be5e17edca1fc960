# Loop filter floorplan and wiring

from __future__ import annotations

import dataclasses
import functools
import importlib

from mesta.blocks import BIQUAD, BIQUAD_PORTS
from mesta.layout.primitives.via_strap import paint_stack
from mesta.layout.tcl import Box, Layout, Transform
from mesta.layout.wiring import SPACE, WIRE

# Two rows of cells from left to right, the transconductors and the bias below and the capacitors and the Q
# cell above; every net runs on a bus in the band between the rows
ORDER = (("xgb0", "xgmf", "xgmx", "xgb1", "xbias"), ("xmim", "xgq"))

# Spacing, in nm
MARGIN = 1500             # cell to the nearest track of its channel
TRACK_PITCH = 900         # Metal3 tracks, wide enough apart for a via pad beside a track
SUPPLY_WIRE = 1000
SUPPLY_PITCH = 1600
BUS_PITCH = 700
SHIFT_STEP = 100          # steps of the upper row's search for a place whose tracks miss the lower row's
SHIFT_LIMIT = 60000
BAND_GAP = 2000           # tallest cell to the lowest bus
EDGE = 500                # a port box this close to a cell side lies on that side
STUB_CLEARANCE = 240      # M4.e: a stub passes the via pad of a nearer track this far above or below it
LABEL = 500

SUPPLIES = ("vss", "vdd")
PAIRS = (("xp", "xn"), ("wp", "wn"), ("up", "un"))


class FloorplanError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Port:
    instance: str
    pin: str
    net: str
    layer: str
    box: Box
    side: str          # "left", "right" or "spine" (a Metal3 spine that runs on to the band)


@functools.lru_cache(maxsize=None)
def subcell(cell):
    """The drawn layout of a subcell, from its own block module"""
    module = importlib.import_module(f"mesta.layout.blocks.{cell}")
    layout = module.draw()
    if layout.name != cell:
        raise FloorplanError(f"mesta.layout.blocks.{cell}.draw() returned {layout.name}")
    return layout


def ports_of(name, cell, nets, layout, origin):
    """Every port of a placed subcell, moved to its place, with the side it leaves the cell by"""
    outline = layout.bbox
    labels = {label.text: label for label in layout.labels if label.port is not None}
    missing = sorted(set(nets) - set(labels))
    if missing:
        raise FloorplanError(f"{name} ({cell}) has no port label for {' '.join(missing)}")
    found = []
    for pin, net in nets.items():
        label = labels[pin]
        box = label.box.moved(origin[0] - outline.x0, origin[1] - outline.y0)
        if label.layer == "m3" and label.box.height > label.box.width:
            side = "spine"
        elif label.box.x0 - outline.x0 <= EDGE:
            side = "left"
        elif outline.x1 - label.box.x1 <= EDGE:
            side = "right"
        else:
            raise FloorplanError(f"{name} ({cell}): port {pin} lies on neither side of the cell")
        if side != "spine" and label.layer not in ("m2", "m4"):
            raise FloorplanError(f"{name} ({cell}): port {pin} is on {label.layer}, not on Metal2 or Metal4")
        found.append(Port(name, pin, net, label.layer, box, side))
    return found


def channel_width(ports):
    """Width of the tracks that the ports of one side of a channel take"""
    return sum(SUPPLY_PITCH if port.net in SUPPLIES else TRACK_PITCH for port in ports)


def place_row(top, row, instances, y, above, start=0):
    """Place one row of cells from x = start with a channel on either side of each, bottoms on y, or tops on y
    when the row lies below the band; returns the cells' boxes and ports, their sides and the row's width"""
    sides = {name: {"left": [], "right": []} for name in row}
    placed = {}
    x = start
    for index, name in enumerate(row):
        cell, nets = instances[name]
        layout = subcell(cell)
        outline = layout.bbox
        probe = ports_of(name, cell, nets, layout, (0, 0))
        left = [port for port in probe if port.side == "left"]
        before = sides[row[index - 1]]["right"] if index else []
        x += MARGIN + channel_width(before) + channel_width(left) + MARGIN
        origin = (x, y if above else y - outline.height)
        top.instance(cell, name, Transform(origin[0] - outline.x0, origin[1] - outline.y0), outline=outline)
        ports = ports_of(name, cell, nets, layout, origin)
        sides[name]["left"] = [port for port in ports if port.side == "left"]
        sides[name]["right"] = [port for port in ports if port.side == "right"]
        placed[name] = (Box(origin[0], origin[1], origin[0] + outline.width, origin[1] + outline.height), ports)
        x += outline.width
    if not row:
        return placed, sides, 0
    width = x + MARGIN + channel_width(sides[row[-1]]["right"]) + MARGIN
    return placed, sides, width


def assign_tracks(placed, sides, order):
    """x of the track of every side port: each channel side fills outward from its cell"""
    tracks = {}
    for name in order:
        box, _ = placed[name]
        for side, ports in sides[name].items():
            # the port lowest in the cell takes the track nearest it, so that no stub passes a lower via
            ranked = sorted(ports, key=lambda port: port.box.y0)
            for first, second in zip(ranked, ranked[1:]):
                if second.box.y0 - first.box.y1 < STUB_CLEARANCE:
                    raise FloorplanError(f"{name}: ports {first.pin} and {second.pin} are too close in y for stubs")
            offset = MARGIN
            for port in ranked:
                pitch = SUPPLY_PITCH if port.net in SUPPLIES else TRACK_PITCH
                centre = offset + pitch // 2
                tracks[(name, port.pin)] = box.x0 - centre if side == "left" else box.x1 + centre
                offset += pitch
    return tracks


# Buses from the bottom of the band. X and W lie between quiet nets, so that neither couples into the
# other or into the input.
BUS_ORDER = ("vss", "xp", "xn", "vdd", "wp", "wn", "vcm", "up", "un")


def clear(lower, upper):
    """True when every track of one row lies a track pitch or more from every track of the other"""
    return all(abs(a - b) >= TRACK_PITCH for a in lower for b in upper)


def bus_order(nets):
    """The buses of the nets in band order, the nets that BUS_ORDER leaves out last by name"""
    ordered = [net for net in BUS_ORDER if net in nets]
    return ordered + sorted(net for net in nets if net not in ordered)


def draw(order=ORDER, instances=BIQUAD, ports=BIQUAD_PORTS):
    top = Layout("biquad")
    lower, upper = order
    heights = [subcell(instances[name][0]).bbox.height for name in lower]
    floor = max(heights)

    # stack the buses above the lower row
    nets = {net for name in (*lower, *upper) for net in instances[name][1].values()}
    buses, y = {}, floor + BAND_GAP
    for net in bus_order(nets):
        wire = SUPPLY_WIRE if net in SUPPLIES else WIRE
        pitch = SUPPLY_PITCH if net in SUPPLIES else BUS_PITCH
        buses[net] = (y + (pitch - wire) // 2, y + (pitch + wire) // 2)
        y += pitch

    # hang the lower row from the band and stand the upper row on it, moved along until no track of one
    # row runs beside a track of the other where both cross the band
    placed, sides, width = place_row(top, lower, instances, floor, above=False)
    tracks = assign_tracks(placed, sides, lower)
    for start in range(0, SHIFT_LIMIT, SHIFT_STEP):
        trial = Layout("trial")
        upper_placed, upper_sides, upper_width = place_row(trial, upper, instances, y + BAND_GAP, above=True,
                                                           start=start)
        upper_tracks = assign_tracks(upper_placed, upper_sides, upper)
        spines = [(port.box.x0 + port.box.x1) // 2 for _, found in upper_placed.values() for port in found
                  if port.side == "spine"]
        if clear(tracks.values(), [*upper_tracks.values(), *spines]):
            break
    else:
        raise FloorplanError(f"no shift of the upper row within {SHIFT_LIMIT / 1000:g} um keeps its tracks apart")
    top.instances += trial.instances
    top.outlines += trial.outlines
    placed.update(upper_placed)
    sides.update(upper_sides)
    tracks.update(upper_tracks)

    # run each port to the band and note where its bus must reach
    reach = {}
    for name in (*lower, *upper):
        _, found = placed[name]
        for port in found:
            x = drop(top, port, tracks.get((name, port.pin)), buses[port.net])
            low, high = reach.get(port.net, (x, x))
            reach[port.net] = (min(low, x), max(high, x))

    # pairs reach equally far, so that both sides of X and W carry the same bus
    for pair in PAIRS:
        if all(net in reach for net in pair):
            low = min(reach[net][0] for net in pair)
            high = max(reach[net][1] for net in pair)
            for net in pair:
                reach[net] = (low, high)

    # draw the buses and label the ports at their left ends
    index = list(ports)
    for net, (y0, y1) in buses.items():
        low, high = reach[net]
        bus = Box(low - 300, y0, high + 300, y1)
        top.paint("m4", bus)
        if net in ports:
            top.label(net, "m4", Box(bus.x0, y0, bus.x0 + LABEL, y1), port=index.index(net))
    missing = sorted(set(ports) - set(buses))
    if missing:
        raise FloorplanError(f"ports {' '.join(missing)} reach no cell")
    top.extent = Box(0, 0, max(width, upper_width), max(box.y1 for box, _ in placed.values()))
    return top


def drop(top, port, x, bus):
    """A stub from the port to its track, the track up to its bus and the vias; returns the track's x"""
    y0, y1 = bus
    supply = port.net in SUPPLIES
    wire = SUPPLY_WIRE if supply else WIRE
    if port.side == "spine":
        # a Metal3 spine runs straight on to its bus
        x = (port.box.x0 + port.box.x1) // 2
        top.paint("m3", Box(port.box.x0, min(port.box.y0, y0), port.box.x1, max(port.box.y1, y1)))
        paint_stack(top, Box(port.box.x0, y0, port.box.x1, y1), "m3", "m4")
        return x

    # the stub leaves the cell on the port's own metal
    middle = (port.box.y0 + port.box.y1) // 2
    half = max(port.box.height, WIRE) // 2
    pad = max(wire, 500) // 2
    if port.side == "left":
        stub = Box(x - pad, middle - half, port.box.x1, middle + half)
    else:
        stub = Box(port.box.x0, middle - half, x + pad, middle + half)
    top.paint(port.layer, stub)

    # via to Metal3, the track, and the via to the bus
    via = Box(x - pad, middle - half, x + pad, middle + half)
    if port.layer == "m2":
        paint_stack(top, via, "m2", "m3")
    else:
        paint_stack(top, via, "m3", "m4")
    top.paint("m3", Box(x - wire // 2, min(middle - half, y0), x + wire // 2, max(middle + half, y1)))
    paint_stack(top, Box(x - pad, y0, x + pad, y1), "m3", "m4")
    return x
