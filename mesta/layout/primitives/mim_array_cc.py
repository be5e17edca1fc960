# Common-centroid MIM array

from __future__ import annotations

import dataclasses
import math

from mesta.layout.devices import generated_cmim, positive_um
from mesta.layout.primitives import Primitive, whole
from mesta.layout.primitives.via_strap import paint_stack
from mesta.layout.tcl import Box, Layout, Transform

MAX_CAPACITORS = 2
MAX_UNITS = 64
TOP_METAL_SPACE = 1640    # TM1.b, between the top plates of neighbouring units
TRACK = 300
TRACK_SPACE = 240
INNER_TRACK = 600         # row centre to the nearest track, clear of the Metal4 pad under the island
PAD = 800                 # via pads, long enough for two cuts side by side
SPINE = PAD
SPINE_SPACE = 600
SPINE_GAP = 1000          # outline of the ring to the first spine


@dataclasses.dataclass(frozen=True)
class Unit:
    """One placed MIM: its grid place, capacitor index (None for a dummy), orientation, the nets of its top and
    bottom plates, its centre and the Metal5 pads where each plate is reached."""

    row: int
    column: int
    capacitor: int | None
    orientation: int
    top: str
    bottom: str
    x: int
    y: int
    top_pad: Box
    bottom_pad: Box

    @property
    def dummy(self):
        return self.capacitor is None


def grid_shape(total):
    """Rows and columns of the core: the most nearly square grid that holds exactly total units, rows <= columns."""
    rows = max(divisor for divisor in range(1, math.isqrt(total) + 1) if total % divisor == 0)
    return rows, total // rows


def net_names(count):
    if count == 1:
        return [("a", "b")]
    return [(f"a{index}", f"b{index}") for index in range(1, count + 1)]


def centroid_plan(units, rows, columns):
    """(capacitor, orientation) of every core cell, row by row from the bottom.

    Cells are taken in pairs that map onto each other by a half turn about the array centre, and both cells of
    a pair get the same capacitor and orientation, so that every (capacitor, orientation) class has its
    centroid at the centre. Each class gets a quarter of its capacitor's units. One capacitor prefers a
    checkerboard of orientations. Two prefer a checkerboard of capacitors with the orientation alternating
    from row to row. A cell whose preferred class is used up takes the class with the most pairs left.
    """
    total = rows * columns
    left = {(capacitor, orientation): count // 4 for capacitor, count in enumerate(units) for orientation in (0, 1)}
    plan = [None] * total
    for index in range(total // 2):
        row, column = divmod(index, columns)
        parity = row + column
        preferred = (0, parity % 2) if len(units) == 1 else (parity % 2, row % 2)
        chosen = preferred if left[preferred] else max(left, key=lambda key: (left[key], key[0] == preferred[0], -key[0], -key[1]))
        left[chosen] -= 1
        plan[index] = plan[total - 1 - index] = chosen
    return [plan[row * columns:(row + 1) * columns] for row in range(rows)]


def check_units(units):
    if not isinstance(units, (list, tuple)) or not units:
        raise ValueError(f"units must be a list of unit counts, one for each capacitor, not {units!r}")
    if len(units) > MAX_CAPACITORS:
        raise ValueError(f"an array holds at most {MAX_CAPACITORS} capacitors, not {len(units)}")
    for index, count in enumerate(units, 1):
        whole(f"unit count of capacitor {index}", count, 4)
        if count % 4:
            raise ValueError(f"capacitor {index} has {count} units; it needs a multiple of 4, so that each "
                             f"plate orientation has an even count and its centroid at the centre")
    if sum(units) > MAX_UNITS:
        raise ValueError(f"{sum(units)} units in all is more than the {MAX_UNITS} that one array holds")


def mim_array_cc(unit=None, units=None, name="mim_array_cc"):
    """cap_cmim units of unit by unit um in a common-centroid grid with a ring of dummy units.

    units gives the unit count of each capacitor, one or two counts, each a multiple of 4. Every capacitor
    floats between its nets a and b (a1, b1 and a2, b2 for two): half its units have the top plate on a
    and half on b, so both nets carry the same bottom-plate capacitance. Each core row has a Metal4 track
    for every net, and the rows meet at Metal3 spines outside the ring, on both sides, where a and b swap places. The dummies have
    both plates on their own net, which runs on Metal4 along the dummy rows and on Metal3 up the dummy
    columns.

    Terminals: a and b, or a1, b1, a2 and b2 (Metal3 spines, left first), dummy (Metal3 spines).
    """
    if unit is None or units is None:
        missing = [key for key, value in (("unit", unit), ("units", units)) if value is None]
        raise ValueError(f"missing parameter {', '.join(missing)}")
    positive_um("unit", unit)
    check_units(units)
    mim = generated_cmim(unit, unit, name=f"{name}_unit")
    outline = mim.bbox
    island = mim.terminals["top"][0].box
    pitch_x = -(-(outline.width + TOP_METAL_SPACE) // 10) * 10
    pitch_y = -(-(outline.height + TOP_METAL_SPACE) // 10) * 10
    rows, columns = grid_shape(sum(units))
    plan = centroid_plan(units, rows, columns)
    nets = net_names(len(units))
    layout = Layout(name)

    # Stack the tracks of every core row, the a nets above its centre and the b nets mirrored below
    order = [a for a, _ in nets] + [b for _, b in reversed(nets)]
    half = len(order) // 2
    offsets = [INNER_TRACK + (half - 1 - index) * (TRACK + TRACK_SPACE) for index in range(half)]
    offsets += [-offset for offset in reversed(offsets)]
    tracks = dict(zip(order, offsets))

    # Place every unit of the grid, core and ring
    placed = []
    for grid_row in range(rows + 2):
        for grid_column in range(columns + 2):
            x, y = grid_column * pitch_x, grid_row * pitch_y
            layout.place(mim, Transform(x, y))
            top_pad = Box(island.x1 - PAD, -TRACK // 2, island.x1, TRACK // 2).moved(x, y)
            if 1 <= grid_row <= rows and 1 <= grid_column <= columns:
                capacitor, orientation = plan[grid_row - 1][grid_column - 1]
                a, b = nets[capacitor]
                top, bottom = (a, b) if orientation == 0 else (b, a)
                bottom_y = y + tracks[bottom]
            else:
                capacitor, orientation, top, bottom, bottom_y = None, 0, "dummy", "dummy", y
            bottom_pad = Box(x - PAD // 2, bottom_y - TRACK // 2, x + PAD // 2, bottom_y + TRACK // 2)
            placed.append(Unit(grid_row, grid_column, capacitor, orientation, top, bottom, x, y, top_pad, bottom_pad))

    # Drop each plate to Metal4: the island through a Metal3 pad, the bottom plate straight down
    for item in placed:
        paint_stack(layout, item.top_pad, "m3", "m5")
        paint_stack(layout, item.bottom_pad, "m4", "m5")
        if item.dummy:
            layout.paint("m4", Box(item.top_pad.x0, item.y - TRACK // 2, item.bottom_pad.x1, item.y + TRACK // 2))
            continue
        top_y = item.y + tracks[item.top]
        middle = (item.top_pad.x0 + item.top_pad.x1) // 2
        layout.paint("m3", Box(middle - TRACK // 2, min(item.y, top_y), middle + TRACK // 2, max(item.y, top_y)))
        paint_stack(layout, Box(middle - PAD // 2, top_y - TRACK // 2, middle + PAD // 2, top_y + TRACK // 2), "m3", "m4")

    # Lay the spines outside the ring, all of one length, with a and b swapped between the two sides
    spine_nets = [net for pair in nets for net in pair]
    right_nets = [net for a, b in nets for net in (b, a)]
    ring_left = outline.x0
    ring_right = (columns + 1) * pitch_x + outline.x1
    heights = [row * pitch_y + offset for row in range(1, rows + 1) for offset in offsets]
    low, high = min(heights) - TRACK // 2, max(heights) + TRACK // 2
    spines = {net: [None, None] for net in spine_nets}
    for index in range(len(spine_nets)):
        step = SPINE_GAP + index * (SPINE + SPINE_SPACE)
        spines[spine_nets[index]][0] = Box(ring_left - step - SPINE, low, ring_left - step, high)
        spines[right_nets[index]][1] = Box(ring_right + step, low, ring_right + step + SPINE, high)
    reach = (min(box.x0 for boxes in spines.values() for box in boxes),
             max(box.x1 for boxes in spines.values() for box in boxes))

    # Run the tracks of each core row between the spines and drop them onto their own spines
    for row in range(1, rows + 1):
        for net, offset in tracks.items():
            y = row * pitch_y + offset
            layout.paint("m4", Box(reach[0], y - TRACK // 2, reach[1], y + TRACK // 2))
            for spine in spines[net]:
                paint_stack(layout, Box(spine.x0, y - TRACK // 2, spine.x1, y + TRACK // 2), "m3", "m4")
    for net in spine_nets:
        for spine in spines[net]:
            layout.paint("m3", spine)
            layout.terminal(net, "m3", spine)

    # Tie the dummies: a track along each dummy row, a spine up each dummy column
    for grid_row in (0, rows + 1):
        ends = [item for item in placed if item.row == grid_row]
        y = grid_row * pitch_y
        layout.paint("m4", Box(ends[0].top_pad.x0, y - TRACK // 2, ends[-1].bottom_pad.x1, y + TRACK // 2))
    for grid_column in (0, columns + 1):
        pad = placed[grid_column].top_pad
        spine = Box(pad.x0, pad.y0, pad.x1, pad.y1 + (rows + 1) * pitch_y)
        layout.paint("m3", spine)
        layout.terminal("dummy", "m3", spine)

    parameters = {"unit": unit, "units": list(units)}
    primitive = Primitive(layout, parameters, patterns=[plan])
    primitive.units = placed
    primitive.grid = (rows, columns)
    primitive.pitch = (pitch_x, pitch_y)
    primitive.nets = nets
    return primitive


def centre_of(primitive):
    """Centre of the whole grid, dummies included, in nm."""
    rows, columns = primitive.grid
    pitch_x, pitch_y = primitive.pitch
    return (columns + 1) * pitch_x / 2, (rows + 1) * pitch_y / 2


def ring_gaps(primitive):
    """Places of the outer ring of the grid that hold no dummy unit, as (row, column)."""
    rows, columns = primitive.grid
    ring = {(row, column) for row in range(rows + 2) for column in range(columns + 2)
            if row in (0, rows + 1) or column in (0, columns + 1)}
    dummies = {(item.row, item.column) for item in primitive.units if item.dummy}
    return sorted(ring - dummies)


def picture(primitive):
    """The grid as text, top row first: A or B for the net of the top plate (1 or 2 after it for two capacitors), d for a dummy."""
    rows, columns = primitive.grid
    cells = {(item.row, item.column): item for item in primitive.units}
    lines = []
    for row in reversed(range(rows + 2)):
        words = []
        for column in range(columns + 2):
            item = cells.get((row, column))
            if item is None:
                words.append(".")
            elif item.dummy:
                words.append("d")
            else:
                words.append(item.top.upper())
        lines.append(" ".join(word.ljust(2) for word in words).rstrip())
    return "\n".join(lines)
