# Via arrays and metal straps

from __future__ import annotations

from mesta.layout.primitives import Primitive, box_from
from mesta.layout.tcl import METALS, VIA_ABOVE, Box, Layout

# Each via is painted as its own 200 nm square, which Magic turns into one 190 nm cut
VIA = 200
VIA_GAP = 210             # cut space 0.22 um (V1.b, Vn.b)
VIA_GAP_LARGE = 280       # cut space 0.29 um in arrays over 3 by 3 (V1.b1, Vn.b1)
ENCLOSURE = 50            # endcap on every side (V1.c1, Vn.c1)
MIN_AREA = {"m1": 90_000, "m2": 144_000, "m3": 144_000, "m4": 144_000, "m5": 144_000}  # nm2, M1.d, Mn.d
MIN_WIDTH = {"m1": 160, "m2": 200, "m3": 200, "m4": 200, "m5": 200}


def metals_between(bottom, top):
    for metal in (bottom, top):
        if metal not in METALS:
            raise ValueError(f"unknown metal {metal!r}; use one of {', '.join(METALS)}")
    low, high = METALS.index(bottom), METALS.index(top)
    if high <= low:
        raise ValueError(f"top metal {top} must lie above bottom metal {bottom}")
    return METALS[low:high + 1]


def array_size(length):
    """Vias along one side of a via area of this length, at the normal and at the large-array gap."""
    usable = length - 2 * ENCLOSURE
    return tuple(max(0, (usable + gap) // (VIA + gap)) for gap in (VIA_GAP, VIA_GAP_LARGE))


def via_positions(box):
    """Lower-left corners of the via squares in box, centred, with the large-array gap where it applies."""
    (columns, columns_large), (rows, rows_large) = array_size(box.width), array_size(box.height)
    if columns == 0 or rows == 0:
        raise ValueError(f"box {box.as_um()} um is too small for one via: it needs {(VIA + 2 * ENCLOSURE) / 1000} um a side")
    gap = VIA_GAP
    if columns > 3 and rows > 3:
        columns, rows, gap = columns_large, rows_large, VIA_GAP_LARGE
    x_span = columns * VIA + (columns - 1) * gap
    y_span = rows * VIA + (rows - 1) * gap
    x0 = box.x0 + (box.width - x_span) // 2 // 5 * 5
    y0 = box.y0 + (box.height - y_span) // 2 // 5 * 5
    return [(x0 + i * (VIA + gap), y0 + j * (VIA + gap)) for j in range(rows) for i in range(columns)]


def paint_stack(layout, box, bottom, top):
    """Paint every metal from bottom to top over box and the via arrays between them; returns via counts."""
    metals = metals_between(bottom, top)
    for metal in metals:
        if box.width < MIN_WIDTH[metal] or box.height < MIN_WIDTH[metal]:
            raise ValueError(f"{metal} box {box.as_um()} um is narrower than {MIN_WIDTH[metal] / 1000} um")
        if box.width * box.height < MIN_AREA[metal]:
            raise ValueError(f"{metal} box {box.as_um()} um is under the least area of {MIN_AREA[metal] / 1e6} um2")
        layout.paint(metal, box)
    positions = via_positions(box)
    counts = {}
    for metal in metals[:-1]:
        via = VIA_ABOVE[metal]
        for x, y in positions:
            layout.paint(via, Box(x, y, x + VIA, y + VIA))
        counts[via] = len(positions)
    return counts


def via_stack(layout, x, y, bottom, top, along="y"):
    """A single via stack centred on (x, y) nm, with 0.3 by 0.5 um metal pads (long along x or y) for least areas."""
    if bottom == top:
        return {}
    if along not in ("x", "y"):
        raise ValueError(f"along must be 'x' or 'y', not {along!r}")
    half_x, half_y = (150, 250) if along == "y" else (250, 150)
    return paint_stack(layout, Box(x - half_x, y - half_y, x + half_x, y + half_y), bottom, top)


def via_strap(bottom=None, top=None, box=None, name="via_strap"):
    """Metals from bottom to top over box (a Box or (x0, y0, x1, y1) in um) with via arrays between them.

    Terminals 'bottom' and 'top' are the box on the lowest and highest metal.
    """
    if bottom is None or top is None or box is None:
        missing = [key for key, value in (("bottom", bottom), ("top", top), ("box", box)) if value is None]
        raise ValueError(f"missing parameter {', '.join(missing)}")
    box = box_from(box)
    if box.is_empty():
        raise ValueError(f"box {box.as_um()} um has no area")
    layout = Layout(name)
    counts = paint_stack(layout, box, bottom, top)
    layout.terminal("bottom", bottom, box)
    layout.terminal("top", top, box)
    primitive = Primitive(layout, {"bottom": bottom, "top": top, "box": box.as_um()})
    primitive.via_counts = counts
    return primitive
