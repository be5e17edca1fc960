# Common-centroid differential pair

from __future__ import annotations

from mesta.layout.devices import MOS, Finger, check_mos, generated_rppd, mos_row, positive_um
from mesta.layout.primitives import Primitive, whole
from mesta.layout.primitives.guard_ring import guard_ring
from mesta.layout.primitives.via_strap import via_stack
from mesta.layout.tcl import Box, Layout, Transform

RING_CLEARANCE = 500
RESISTOR_CLEARANCE = 1000
TRACK = 300


def unit_pattern(units):
    """ABBA order of units (two fingers each) for one row; units per side must be even."""
    if units % 2:
        raise ValueError(f"{2 * units} fingers per side give {units} units of two fingers, which cannot be common-centroid in one row; "
                         "use a multiple of 4 fingers per side")
    return "ABBA" * (units // 2)


def diffpair_cc(device=None, w=None, l=None, fingers=None, dummies=1, sources="shared", resistor=None,
                ring=True, name="diffpair_cc"):
    """A differential pair in one common-centroid ABBA row with dummy gates at both ends.

    w and l are per finger in um, fingers is per side (a multiple of 4). sources 'shared' gives one source
    net s, and the dummies are tied to it. 'separate' gives sa and sb, with a diffusion break between units
    of different sides, dummies tied to bulk, and resistor=(w, l) in um then places an rppd below the row
    from sa to sb. With ring=True the primitive draws its own guard ring (substrate for NMOS, n-well for
    PMOS) as terminal 'bulk'; without it, 'bulk' is the dummies' tie links, which the block must join to
    its own ring.

    Terminals: ga, gb (Metal1 gate straps, ga above the row and gb below), da, db and the source nets
    (Metal2 tracks across the row), bulk.
    """
    missing = [key for key, value in (("device", device), ("w", w), ("l", l), ("fingers", fingers)) if value is None]
    if missing:
        raise ValueError(f"missing parameter {', '.join(missing)}")
    w_nm, l_nm = positive_um("w", w), positive_um("l", l)
    check_mos(device, w_nm, l_nm)
    whole("fingers", fingers, 2)
    whole("dummies", dummies, 1)
    if fingers % 2:
        raise ValueError(f"fingers per side must be even, not {fingers}")
    if sources not in ("shared", "separate"):
        raise ValueError(f"sources must be 'shared' or 'separate', not {sources!r}")
    if resistor is not None and sources != "separate":
        raise ValueError("a degeneration resistor needs separate sources")
    pattern = unit_pattern(fingers // 2)

    # Build the finger list
    source = {"A": "s", "B": "s"} if sources == "shared" else {"A": "sa", "B": "sb"}
    drain = {"A": "da", "B": "db"}
    gate = {"A": "ga", "B": "gb"}
    pad = {"A": "top", "B": "bottom"}
    # Tie the dummies to the shared source, or with separate sources to bulk on their own diffusion,
    # because both ends of an ABBA row hold side A and would load sa alone.
    tie = "s" if sources == "shared" else "bulk"
    row_fingers = [Finger(tie, tie, tie, "top", dummy=True) for _ in range(dummies)]
    for side in pattern:
        row_fingers.append(Finger(gate[side], source[side], drain[side], pad[side], unit=side))
        row_fingers.append(Finger(gate[side], drain[side], source[side], pad[side], unit=side))
    row_fingers += [Finger(tie, tie, tie, "top", dummy=True) for _ in range(dummies)]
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
    ring_part = None
    if ring:
        kind = "nwell" if MOS[device]["well"] else "substrate"
        ring_part = guard_ring(kind, content.grown(RING_CLEARANCE), "bulk", name=f"{name}_ring")
        layout.place(ring_part.layout)
        for terminal in ring_part.terminals["bulk"]:
            layout.terminal("bulk", terminal.layer, terminal.box)
        if tie == "bulk":
            left, right = ring_part.sides["left"], ring_part.sides["right"]
            layout.paint("m1", Box(left.x0, row.ties["left"].y0, row.ties["left"].x1, row.ties["left"].y1))
            layout.paint("m1", Box(row.ties["right"].x0, row.ties["right"].y0, right.x1, row.ties["right"].y1))
    else:
        if MOS[device]["well"]:
            layout.paint("nwell", content.grown(RING_CLEARANCE))
        if tie == "bulk":
            for terminal in row.layout.terminals["bulk"]:
                layout.terminal("bulk", terminal.layer, terminal.box)

    for net in ("ga", "gb", "da", "db", *dict.fromkeys(source.values())):
        for terminal in row.layout.terminals[net]:
            layout.terminal(net, terminal.layer, terminal.box)

    parameters = {"device": device, "w": w, "l": l, "fingers": fingers, "dummies": dummies, "sources": sources,
                  "resistor": resistor, "ring": ring}
    return Primitive(layout, parameters, rows=[row], patterns=[pattern], ring=ring_part)
