# Ratioed current mirror

from __future__ import annotations

from mesta.layout.devices import MOS, Finger, check_mos, mos_row, positive_um
from mesta.layout.primitives import Primitive, whole
from mesta.layout.primitives.guard_ring import guard_ring
from mesta.layout.tcl import Box, Layout

RING_CLEARANCE = 500


def interleave(counts):
    """Order of units in a row, symmetric about its middle as far as the counts allow.

    Pairs of units go to mirrored places from the ends inwards, spread by largest remainder;
    the odd units of each device fill the middle.
    """
    pairs = {name: count // 2 for name, count in counts.items()}
    singles = [name for name, count in counts.items() if count % 2]
    total_pairs = sum(pairs.values())
    order, given = [], {name: 0 for name in counts}
    for step in range(1, total_pairs + 1):
        name = max(pairs, key=lambda key: (pairs[key] * step / total_pairs - given[key], pairs[key]) if pairs[key] > given[key] else (-1, 0))
        given[name] += 1
        order.append(name)
    return order + singles + order[::-1]


def mirror_ratio(device=None, w=None, l=None, reference=None, outputs=None, dummies=1, diode=True,
                 source_to_bulk=True, ring=True, name="mirror_ratio"):
    """A current mirror in one row: a reference of 'reference' units and outputs of the given unit counts.

    A unit is two fingers of w by l (um) that share their drain. Units are interleaved symmetrically, with
    dummy gates tied to the source at both ends. The gates are strapped above the row; with diode=True the
    reference drain joins that strap. With ring=True the primitive draws its own guard ring ('bulk'), and
    source_to_bulk ties the source track to it.

    Terminals: g (gate strap, which is also ref when diode), s (source track), ref and out1, out2, ...
    (drain tracks), bulk.
    """
    missing = [key for key, value in (("device", device), ("w", w), ("l", l), ("reference", reference),
                                      ("outputs", outputs)) if value is None]
    if missing:
        raise ValueError(f"missing parameter {', '.join(missing)}")
    w_nm, l_nm = positive_um("w", w), positive_um("l", l)
    check_mos(device, w_nm, l_nm)
    whole("reference", reference, 1)
    whole("dummies", dummies, 1)
    if not isinstance(outputs, (list, tuple)) or not outputs:
        raise ValueError(f"outputs must be a list of unit counts, not {outputs!r}")
    for index, count in enumerate(outputs, 1):
        whole(f"output {index} ratio", count, 1)
    if source_to_bulk and not ring:
        raise ValueError("source_to_bulk needs the guard ring")

    # Interleave the units
    counts = {"ref": reference, **{f"out{index}": count for index, count in enumerate(outputs, 1)}}
    units = interleave(counts)

    # Build the finger list; a diode's gate net is the reference drain
    gate = "ref" if diode else "g"
    row_fingers = [Finger("s", "s", "s", "top", dummy=True) for _ in range(dummies)]
    for unit in units:
        row_fingers.append(Finger(gate, "s", unit, "top", unit=unit))
        row_fingers.append(Finger(gate, unit, "s", "top", unit=unit))
    row_fingers += [Finger("s", "s", "s", "top", dummy=True) for _ in range(dummies)]
    drains = list(counts)
    order = [drains[0], "s", *drains[1:]]
    row = mos_row(device, w_nm, l_nm, row_fingers, order, name=f"{name}_row")

    layout = Layout(name)
    layout.place(row.layout)
    content = row.layout.bbox

    # Draw the guard ring and tie the source to it
    ring_part = None
    if ring:
        kind = "nwell" if MOS[device]["well"] else "substrate"
        ring_part = guard_ring(kind, content.grown(RING_CLEARANCE), "bulk", name=f"{name}_ring")
        layout.place(ring_part.layout)
        for terminal in ring_part.terminals["bulk"]:
            layout.terminal("bulk", terminal.layer, terminal.box)
        if source_to_bulk:
            track = row.tracks["s"]
            left = ring_part.sides["left"]
            x = (left.x0 + left.x1) // 2
            layout.paint("m2", Box(left.x0, track.y0, track.x0 + 150, track.y1))
            layout.paint("via1", Box(x - 100, (track.y0 + track.y1) // 2 - 100, x + 100, (track.y0 + track.y1) // 2 + 100))
    elif MOS[device]["well"]:
        layout.paint("nwell", content.grown(RING_CLEARANCE))

    for net in ("s", *drains):
        for terminal in row.layout.terminals[net]:
            layout.terminal(net, terminal.layer, terminal.box)
    for terminal in row.layout.terminals[gate]:
        if terminal.layer == "m1":
            layout.terminal("g", terminal.layer, terminal.box)

    parameters = {"device": device, "w": w, "l": l, "reference": reference, "outputs": list(outputs),
                  "dummies": dummies, "diode": diode, "source_to_bulk": source_to_bulk, "ring": ring}
    return Primitive(layout, parameters, rows=[row], patterns=[units], ring=ring_part)
