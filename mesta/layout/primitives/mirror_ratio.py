# Ratioed current mirror

from __future__ import annotations

from mesta.layout.devices import Finger, mos_row
from mesta.layout.primitives import Primitive, enclose, mos_size, whole
from mesta.layout.tcl import Box, Layout

RING_CLEARANCE = 500
TIE = 710                 # Metal2 pad over a ring side for two Via1 cuts stacked along it
BREAK = "|"


def spread(halves):
    """Units of the left half of a row, each device spread evenly by largest remainder."""
    names = sorted(halves)
    total = sum(halves.values())
    order, given = [], {name: 0 for name in names}
    for step in range(1, total + 1):
        name = max((name for name in names if given[name] < halves[name]),
                   key=lambda key: (halves[key] * step / total - given[key], halves[key], key))
        given[name] += 1
        order.append(name)
    return order


def mirrored(tokens):
    """The same tokens read from the other end of the row: half units keep their drain on the outside."""
    swap = {"L": "R", "R": "L", "U": "U"}
    return [token if token == BREAK else (swap[token[0]], token[1]) for token in reversed(tokens)]


def interleave(counts, pairs=()):
    """A row of units that reads the same from both ends, for any unit counts.

    The result is a list of tokens: ('U', name) for a unit of two fingers around its drain, ('L', name) and
    ('R', name) for one finger whose drain is the left or right end of its diffusion, and BREAK for a break
    in the diffusion. Each device puts half of its pairs of units in each half of the row. A device with an
    odd count has its last unit at the middle, or split into two single fingers at the two row ends, at
    the two sides of a break in the middle, or at two breaks placed alike in both halves. Of a pair of
    outputs that both have odd counts, one takes the row ends and the other the middle break, so that
    both keep the same number of dummies. The result does not depend on the order of counts.
    """
    for name, count in counts.items():
        whole(f"unit count of {name}", count, 1)
    for pair in pairs:
        if len(pair) != 2 or not set(pair) <= set(counts) or pair[0] == pair[1]:
            raise ValueError(f"pair {pair!r} must name two of {', '.join(counts)}")
    odd = sorted((name for name, count in counts.items() if count % 2), key=lambda name: (-counts[name], name))

    # Give the odd units their places
    ends = centre = middle_break = None
    outer_breaks = []
    for first, second in sorted(tuple(sorted(pair)) for pair in pairs):
        if first in odd and second in odd:
            if ends is None:
                ends, middle_break = first, second
            else:
                outer_breaks.append((first, second))
            odd.remove(first)
            odd.remove(second)
    for name in odd:
        if centre is None and middle_break is None:
            centre = name
        elif ends is None:
            ends = name
        elif outer_breaks and outer_breaks[-1][1] is None:
            outer_breaks[-1] = (outer_breaks[-1][0], name)
        else:
            outer_breaks.append((name, None))

    # Build the left half, then mirror it
    left = [("L", ends)] if ends else []
    left += [("U", name) for name in spread({name: count // 2 for name, count in counts.items() if count >= 2})]
    for first, second in outer_breaks:
        left += [("R", first), BREAK] + ([("L", second)] if second else [])
    middle = [("U", centre)] if centre else [("R", middle_break), BREAK, ("L", middle_break)] if middle_break else []
    return left + middle + mirrored(left)


def islands_of(tokens):
    """Split tokens at the breaks."""
    islands, current = [], []
    for token in tokens:
        if token == BREAK:
            islands.append(current)
            current = []
        else:
            current.append(token)
    islands.append(current)
    if any(not island for island in islands):
        raise ValueError("two breaks follow each other with no unit between them")
    return islands


def fingers_of(tokens, gate, source="s", dummies=1, dummy_pad="bottom", pad="top"):
    """Fingers of a row of tokens, with dummies at both ends of each island tied to the strip beside them."""
    row = []
    for island in islands_of(tokens):
        fingers = []
        for kind, name in island:
            if kind in ("U", "R"):
                fingers.append(Finger(gate, source, name, pad, unit=name))
            if kind in ("U", "L"):
                fingers.append(Finger(gate, name, source, pad, unit=name))
        left, right = fingers[0].left, fingers[-1].right
        row += [Finger(left, left, left, dummy_pad, dummy=True) for _ in range(dummies)]
        row += fingers
        row += [Finger(right, right, right, dummy_pad, dummy=True) for _ in range(dummies)]
    return row


def symmetric_levels(nets, pairs, source):
    """Track levels with each pair at mirrored places about the source, and other nets between two source tracks."""
    paired = [(a, b) for a, b in pairs if a in nets and b in nets]
    taken = {net for pair in paired for net in pair} | {source}
    singles = [net for net in nets if net not in taken]
    middle = [source, *singles, source] if singles and paired else [source, *singles]
    return [a for a, _ in paired] + middle + [b for _, b in reversed(paired)]


def mirror_ratio(device=None, w=None, l=None, reference=None, outputs=None, dummies=1, diode=True,
                 source_to_bulk=True, ring=True, name="mirror_ratio", pairs=(), tracks=None, well=True):
    """A current mirror in one row: a reference of 'reference' units and outputs of the given unit counts.

    A unit is two fingers of w by l (um) that share their drain. Units are interleaved so that the row reads
    the same from both ends (see interleave), with dummy gates at both ends of every diffusion island, each
    tied to the strip beside it. The gates are strapped above the row; with diode=True the reference drain
    joins that strap and needs no track. pairs names outputs by number, such as (1, 2), whose tracks go to
    mirrored places about the source track (0 is the reference, when it is no diode); tracks gives the track levels outright. With ring=True the
    primitive draws its own guard ring ('bulk'), and source_to_bulk ties both ends of every source track to
    it through two cuts; without a ring a PMOS row gets an n-well of its own unless well=False, for a block
    that draws one well over many rows.

    Terminals: g (gate strap, which is also ref when diode), s (source tracks), ref and out1, out2, ...
    (drain tracks), bulk.
    """
    w_nm, l_nm = mos_size(device, w, l, reference=reference, outputs=outputs)
    whole("reference", reference, 1)
    whole("dummies", dummies, 1)
    if not isinstance(outputs, (list, tuple)):
        raise ValueError(f"outputs must be a list of unit counts, not {outputs!r}")
    for index, count in enumerate(outputs, 1):
        whole(f"output {index} ratio", count, 1)
    if source_to_bulk and not ring:
        raise ValueError("source_to_bulk needs the guard ring")
    named_pairs = []
    first = 1 if diode else 0
    for pair in pairs:
        if len(pair) != 2 or not all(isinstance(index, int) and first <= index <= len(outputs) for index in pair):
            raise ValueError(f"pair {pair!r} must name two outputs between {first} and {len(outputs)}")
        named_pairs.append(tuple(f"out{index}" if index else "ref" for index in pair))

    # Interleave the units
    counts = {"ref": reference, **{f"out{index}": count for index, count in enumerate(outputs, 1)}}
    units = interleave(counts, named_pairs)

    # Build the finger list; a diode's gate net is the reference drain
    gate = "ref" if diode else "g"
    row_fingers = fingers_of(units, gate, dummies=dummies)
    drains = list(counts)
    if tracks is None:
        tracks = symmetric_levels([net for net in drains if not (diode and net == "ref")], named_pairs, "s")
    row = mos_row(device, w_nm, l_nm, row_fingers, tracks, name=f"{name}_row")

    layout = Layout(name)
    layout.place(row.layout)
    content = row.layout.bbox

    # Draw the guard ring and tie the source to it
    ring_part = enclose(layout, device, content, RING_CLEARANCE, name, ring, well)
    if source_to_bulk:
        for net, track in row.track_boxes:
            if net == "s":
                tie_to_sides(layout, track, ring_part.sides["left"], ring_part.sides["right"])

    for net in ("s", *drains):
        for terminal in row.layout.terminals.get(net, []):
            layout.terminal(net, terminal.layer, terminal.box)
    for terminal in row.layout.terminals[gate]:
        if terminal.layer == "m1":
            layout.terminal("g", terminal.layer, terminal.box)

    parameters = {"device": device, "w": w, "l": l, "reference": reference, "outputs": list(outputs),
                  "dummies": dummies, "diode": diode, "source_to_bulk": source_to_bulk, "ring": ring,
                  "pairs": [tuple(pair) for pair in pairs], "tracks": tracks}
    return Primitive(layout, parameters, rows=[row], patterns=[units], ring=ring_part)


def tie_to_sides(layout, track, *sides):
    """Run a Metal2 track out over ring sides and drop it onto each through two cuts stacked along the side."""
    middle = (track.y0 + track.y1) // 2
    for side in sides:
        layout.paint("m2", Box(min(track.x0, side.x0), track.y0, max(track.x1, side.x1), track.y1))
        pad = Box(side.x0, middle - TIE // 2, side.x1, middle + TIE // 2)
        layout.paint("m2", pad)
        x = (side.x0 + side.x1) // 2 // 5 * 5
        for y in (middle - 205, middle + 205):
            layout.paint("via1", Box(x - 100, y - 100, x + 100, y + 100))
