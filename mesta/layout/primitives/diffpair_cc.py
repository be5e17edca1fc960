# Common-centroid differential pair

from __future__ import annotations

from mesta.layout.devices import Finger, generated_rppd, mos_row
from mesta.layout.primitives import Primitive, enclose, mos_size, whole
from mesta.layout.primitives.via_strap import via_stack
from mesta.layout.tcl import Box, Layout, Transform

RING_CLEARANCE = 500
RESISTOR_CLEARANCE = 1000
PATTERNS = ("ABBA", "ABBABAAB", "AB")
# patterns that put the gate strap of side A above the row and that of side B below it
SPLIT_STRAPS = ("ABBA", "ABBABAAB")


def unit_pattern(units, pattern="ABBA"):
    """Order of units for one row.

    ABBA repeats A B B A, which puts both sides' centroids at the middle; units per side must be even.
    ABBABAAB repeats A B B A B A A B, which also puts both centroids at the middle and gives each side
    one row end and as many islands as the other, so that with separate sources neither side's source
    alone faces the ends; units per side must be a multiple of four.
    AB puts side A in the left half and side B in the right half, so that the row is the mirror image of
    itself with the sides swapped.
    """
    if pattern == "AB":
        return "A" * units + "B" * units
    if pattern not in PATTERNS:
        raise ValueError(f"pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")
    group = len(pattern) // 2
    if units % group:
        raise ValueError(f"{units} units per side cannot be common-centroid in one row as {pattern}; "
                         f"use a multiple of {group} units per side")
    return pattern * (units // group)


def island_dummies(islands, dummies):
    """Dummies at the (left, right) end of each island, with extra ones on side B's islands where side A has more.

    Side A holds both row ends of an ABBA row, so it has one island more. The extra dummies go to the B
    islands nearest the middle, on the ends that face it, which keeps the row symmetric.
    """
    ends = [[dummies, dummies] for _ in islands]
    sides = [island[0] for island in islands]
    extra = 2 * dummies * (sides.count("A") - sides.count("B"))
    if extra <= 0:
        return ends
    middle = (len(islands) - 1) / 2
    b_islands = sorted((index for index, side in enumerate(sides) if side == "B"), key=lambda index: abs(index - middle))
    if b_islands and b_islands[0] == middle:
        ends[b_islands[0]] = [dummies + extra // 2, dummies + extra // 2]
    else:
        for index in b_islands[:2]:
            ends[index][0 if index > middle else 1] += extra // 2
    return ends


def diffpair_cc(device=None, w=None, l=None, fingers=None, dummies=1, sources="shared", resistor=None,
                ring=True, name="diffpair_cc", pattern="ABBA", gates="separate", unit=2, well=True):
    """A differential pair in one row with dummy gates at both ends of every diffusion island.

    w and l are per finger in um, fingers is per side, and a unit is an even number of fingers of one side
    (fingers per side must be a multiple of two units for ABBA). sources 'shared' gives one
    source net s on one diffusion. 'separate' gives sa and sb, with a diffusion break between units of
    different sides; every island then ends in dummies tied to the source beside them, and side B gets
    extra dummies so that sa and sb carry the same number. resistor=(w, l) in um places an rppd below the
    row from sa to sb. gates 'shared' joins both sides' gates on one strap g. With ring=True the primitive
    draws its own guard ring (substrate for NMOS, n-well for PMOS) as terminal 'bulk'; without it a PMOS
    row gets an n-well of its own unless well=False.

    ABBA and ABBABAAB put gate strap ga above the row and gb below it, and stack the tracks da, sa, sb, db (or da, s,
    db), so that the row is its own mirror image about its middle line with the sides swapped. AB puts
    both straps above, and the tracks of each side over its own half at the same heights.

    Terminals: ga, gb or g (Metal1 gate straps), da, db and the source nets (Metal2 tracks), bulk.
    """
    w_nm, l_nm = mos_size(device, w, l, fingers=fingers)
    whole("fingers", fingers, 2)
    whole("dummies", dummies, 1)
    whole("unit", unit, 2)
    if fingers % 2:
        raise ValueError(f"fingers per side must be even, not {fingers}")
    if unit % 2 or fingers % unit:
        raise ValueError(f"a unit of {unit} fingers must be even and divide the {fingers} fingers per side")
    if sources not in ("shared", "separate"):
        raise ValueError(f"sources must be 'shared' or 'separate', not {sources!r}")
    if gates not in ("shared", "separate"):
        raise ValueError(f"gates must be 'shared' or 'separate', not {gates!r}")
    if resistor is not None and sources != "separate":
        raise ValueError("a degeneration resistor needs separate sources")
    units = unit_pattern(fingers // unit, pattern)

    # Build the finger list, island by island
    source = {"A": "s", "B": "s"} if sources == "shared" else {"A": "sa", "B": "sb"}
    drain = {"A": "da", "B": "db"}
    gate = {"A": "g", "B": "g"} if gates == "shared" else {"A": "ga", "B": "gb"}
    pad = {"A": "top", "B": "top" if pattern not in SPLIT_STRAPS or gates == "shared" else "bottom"}
    dummy_pad = {"s": "bottom", "sa": "top" if pattern in SPLIT_STRAPS else "bottom", "sb": "bottom"}
    islands = [units] if sources == "shared" else [part for part in _runs(units)]
    row_fingers = []
    for island, (left_count, right_count) in zip(islands, island_dummies(islands, dummies)):
        body = []
        for side in island:
            for _ in range(unit // 2):
                body.append(Finger(gate[side], source[side], drain[side], pad[side], unit=side))
                body.append(Finger(gate[side], drain[side], source[side], pad[side], unit=side))
        left, right = body[0].left, body[-1].right
        row_fingers += [Finger(left, left, left, dummy_pad[left], dummy=True) for _ in range(left_count)]
        row_fingers += body
        row_fingers += [Finger(right, right, right, dummy_pad[right], dummy=True) for _ in range(right_count)]

    # Stack the tracks
    if pattern == "AB":
        order = [("da", "db"), "s"] if sources == "shared" else [("da", "db"), ("sa", "sb")]
    else:
        order = ["da", "s", "db"] if sources == "shared" else ["da", "sa", "sb", "db"]
    row = mos_row(device, w_nm, l_nm, row_fingers, order, name=f"{name}_row")

    layout = Layout(name)
    layout.place(row.layout)
    content = row.layout.bbox

    # Place the degeneration resistor below the row and join its ends to the sources
    if resistor is not None:
        if not isinstance(resistor, (tuple, list)) or len(resistor) != 2:
            raise ValueError(f"resistor must be (w, l) in um, not {resistor!r}")
        part = generated_rppd(*resistor, orientation="90")
        outline = part.bbox
        shift_y = content.y0 - RESISTOR_CLEARANCE - outline.y1
        shift_x = (content.x0 + content.x1) // 2 // 10 * 10
        ends = layout.place(part, Transform(shift_x, shift_y, "0"), prefix="r_")
        for end, net in (("r_b", "sa"), ("r_a", "sb")):
            box = ends[end][0].box
            x, y = (box.x0 + box.x1) // 2 // 5 * 5, (box.y0 + box.y1) // 2 // 5 * 5
            track = row.tracks[net]
            track_y = (track.y0 + track.y1) // 2
            via_stack(layout, x, y, "m1", "m3")
            via_stack(layout, x, track_y, "m2", "m3", along="x")
            layout.paint("m3", Box(x - 150, y, x + 150, track_y))
            if not track.x0 + 150 <= x <= track.x1 - 150:
                layout.paint("m2", Box(min(x - 150, track.x0), track.y0, max(x + 150, track.x1), track.y1))
        content = layout.bbox

    # Draw the guard ring
    ring_part = enclose(layout, device, content, RING_CLEARANCE, name, ring, well)

    for net in (*dict.fromkeys(gate.values()), "da", "db", *dict.fromkeys(source.values())):
        for terminal in row.layout.terminals[net]:
            layout.terminal(net, terminal.layer, terminal.box)

    parameters = {"device": device, "w": w, "l": l, "fingers": fingers, "dummies": dummies, "sources": sources,
                  "resistor": resistor, "ring": ring, "pattern": pattern, "gates": gates, "unit": unit}
    return Primitive(layout, parameters, rows=[row], patterns=[units], ring=ring_part)


def _runs(units):
    """Runs of one side in a unit order, such as ABBA into A, BB, A."""
    runs = []
    for side in units:
        if runs and runs[-1][0] == side:
            runs[-1] += side
        else:
            runs.append(side)
    return runs
