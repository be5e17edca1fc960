# Kit devices and painted MOS rows

from __future__ import annotations

import dataclasses

from mesta.layout.tcl import Box, Layout, Transform, nm, snap_down, snap_up

# Painted MOS devices of the kit: diffusion and contact types in Magic
MOS = {
    "sg13_lv_nmos": {"diffusion": "ndiff", "contact": "ndc", "well": None},
    "sg13_lv_pmos": {"diffusion": "pdiff", "contact": "pdc", "well": "nwell"},
}

# Rules of the kit's KLayout deck, in nm
CONTACT = 160            # Cnt.a
CONTACT_TO_GATE = 110    # Cnt.f
ACTIVE_AROUND = 70       # Cnt.c
ACTIVE_SPACE = 210       # Act.b
POLY_ENDCAP = 180        # Gat.c
POLY_AROUND = 70         # Cnt.d
METAL_ENDCAP = 50        # M1.c1, V1.c1, M2.c1
M1_SPACE = 180           # M1.b
MIN_LENGTH = 130         # Gat.a
MIN_RPPD_WIDTH = 500     # Rppd.a
MIN_WIDTH = CONTACT + 2 * ACTIVE_AROUND

# Drawn sizes of the row, in nm
BAR = 260                # Metal1 over a source or drain contact column
STRAP = CONTACT + 2 * METAL_ENDCAP
PAD = CONTACT + 2 * POLY_AROUND
VIA = 200                # Magic's via1 area, which gives one 190 nm cut
TRACK = 300
TRACK_SPACE = 240
STRIP_PITCH = 2 * CONTACT_TO_GATE + CONTACT
END_STRIP = CONTACT_TO_GATE + CONTACT + ACTIVE_AROUND
HALF = CONTACT // 2

# Offsets that the kit's generators draw with, in nm
GATE_TO_POLY_CONTACT = 220   # diffusion edge to gate contact centre
RPPD_CONTACT = 280           # rppd body end to contact centre
RPPD_HEAD = 430              # rppd body end to the end of its contact head

# rppd sheet resistance, ohm per square
RPPD_SHEET = 260.0


def check_mos(device, w_nm, l_nm):
    if device not in MOS:
        raise ValueError(f"unknown device {device!r}; the painted devices are {', '.join(MOS)}")
    if w_nm < MIN_WIDTH:
        raise ValueError(f"{device}: finger width {w_nm / 1000} um is below {MIN_WIDTH / 1000} um, where a contact fits")
    if l_nm < MIN_LENGTH:
        raise ValueError(f"{device}: length {l_nm / 1000} um is below {MIN_LENGTH / 1000} um")
    if l_nm % 10:
        raise ValueError(f"{device}: length {l_nm / 1000} um must be a multiple of 10 nm")


def positive_um(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number of um, not {value!r}")
    if not value > 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return nm(value)


@dataclasses.dataclass(frozen=True)
class Finger:
    """One gate of a row: the nets of its gate and of the diffusion on each side, and where its gate contact goes."""

    gate: str
    left: str
    right: str
    pad: str = "top"
    dummy: bool = False
    unit: str = ""


@dataclasses.dataclass
class Row:
    """A painted row: its layout and where each finger, strip and track lies."""

    layout: Layout
    fingers: list
    gates: list          # (x0, x1) of each gate, nm
    strips: list         # (x centre, net) of each contact column
    islands: list        # diffusion boxes
    tracks: dict         # net -> Metal2 box
    straps: dict         # gate net -> Metal1 box
    ties: dict           # end -> Metal1 tie link
    width: int
    length: int


def mos_row(device, w_nm, l_nm, fingers, track_order=None, name="row"):
    """Paint a row of fingers on one diffusion line, broken where neighbours differ in net.

    Each source or drain net gets a Metal2 track over the row, each gate net a Metal1 strap on the side of
    its contacts. End fingers whose gate and diffusion share the outer strip's net are tied by a Metal1
    link; a net found only under them gets no track, and its link is its terminal. A strip whose net is
    a strapped gate net (a diode) is joined to that strap.
    """
    check_mos(device, w_nm, l_nm)
    if not fingers:
        raise ValueError("a row needs at least one finger")
    for finger in fingers:
        if finger.pad not in ("top", "bottom"):
            raise ValueError(f"gate contact side {finger.pad!r} must be top or bottom")
    kind = MOS[device]
    layout = Layout(name)

    # Place gates and contact strips from left to right
    gates, strips, islands, sides_of = [], [], [], []
    island_start = 0
    strips.append((ACTIVE_AROUND + HALF, fingers[0].left))
    x = END_STRIP
    for index, finger in enumerate(fingers):
        gates.append((x, x + l_nm))
        after = x + l_nm
        sides_of.append((len(strips) - 1, len(strips)))
        strips.append((after + CONTACT_TO_GATE + HALF, finger.right))
        if index == len(fingers) - 1:
            islands.append((island_start, after + END_STRIP))
            break
        following = fingers[index + 1]
        if finger.right == following.left:
            x = after + STRIP_PITCH
        else:
            islands.append((island_start, after + END_STRIP))
            island_start = after + END_STRIP + ACTIVE_SPACE
            strips.append((island_start + ACTIVE_AROUND + HALF, following.left))
            x = island_start + END_STRIP

    # Find the tied fingers at each end and the strips that they cover
    tied = {"left": [], "right": []}
    for end, indices, outer in (("left", range(len(fingers)), fingers[0].left),
                                ("right", range(len(fingers) - 1, -1, -1), fingers[-1].right)):
        for index in indices:
            finger = fingers[index]
            if not finger.gate == finger.left == finger.right == outer:
                break
            tied[end].append(index)
    if set(tied["left"]) & set(tied["right"]):
        raise ValueError("every finger of the row is tied off")
    tied_all = set(tied["left"]) | set(tied["right"])
    tied_strips = {end: {strip for index in indices for strip in sides_of[index]} for end, indices in tied.items()}

    # Nets found only under tied fingers need no track: their tie link joins them
    nets = list(dict.fromkeys(net for _, net in strips))
    covered = tied_strips["left"] | tied_strips["right"]
    tie_only = {net for net in nets if all(position in covered for position, (_, strip_net) in enumerate(strips) if strip_net == net)}
    tracked = [net for net in nets if net not in tie_only]

    # Order the tracks
    order = list(track_order) if track_order is not None else tracked
    if sorted(order) != sorted(tracked):
        raise ValueError(f"track order {order} must name each strip net once: {tracked}")

    # Stack the tracks on the middle of the diffusion
    pitch = TRACK + TRACK_SPACE
    zone = len(order) * TRACK + (len(order) - 1) * TRACK_SPACE
    first = snap_down((w_nm - zone) // 2) + TRACK // 2
    centres = {net: first + index * pitch for index, net in enumerate(order)}
    reach = VIA // 2 + METAL_ENDCAP - 5
    bar_low = min(ACTIVE_AROUND - METAL_ENDCAP, first - reach)
    bar_high = max(w_nm - ACTIVE_AROUND + METAL_ENDCAP, centres[order[-1]] + reach if order else 0)
    pad_y = {"top": bar_high + M1_SPACE + STRAP // 2, "bottom": bar_low - M1_SPACE - STRAP // 2}

    # Group the other gates into straps
    straps = {}
    for index, finger in enumerate(fingers):
        if index in tied_all:
            continue
        centre = (gates[index][0] + gates[index][1]) // 2
        side, low, high = straps.get(finger.gate, (finger.pad, centre, centre))
        if side != finger.pad:
            raise ValueError(f"gate net {finger.gate} has contacts on both sides of the row")
        straps[finger.gate] = (side, min(low, centre), max(high, centre))
    for net in set(straps) & set(nets):
        side, low, high = straps[net]
        for centre, strip_net in strips:
            if strip_net == net and not low < centre < high:
                raise ValueError(f"strip of {net} at {centre / 1000} um lies outside its gate strap")

    # Span each tie link from the outer strip over its pads and its own strips
    ends, linked = {}, set()
    for end, indices in tied.items():
        if not indices:
            continue
        sides = {fingers[index].pad for index in indices}
        if len(sides) > 1:
            raise ValueError(f"the tied fingers at the {end} end have gate contacts on both sides")
        own = {position for position in tied_strips[end] if strips[position][1] in tie_only}
        own.add(0 if end == "left" else len(strips) - 1)
        linked |= own
        centres_x = [strips[position][0] for position in own]
        pads = [(gates[index][0] + gates[index][1]) // 2 for index in indices]
        low = min(min(centres_x) - BAR // 2, min(pads) - HALF)
        high = max(max(centres_x) + BAR // 2, max(pads) + HALF)
        ends[(end, sides.pop())] = (low, high)

    # Metal1 spans on each side must keep apart
    spans = {"top": [], "bottom": []}
    for net, (side, low, high) in straps.items():
        spans[side].append((low - HALF, high + HALF, net))
    for (end, side), (low, high) in ends.items():
        spans[side].append((low, high, f"tie {end}"))
    for side, items in spans.items():
        items.sort()
        for (low_a, high_a, net_a), (low_b, high_b, net_b) in zip(items, items[1:]):
            if low_b - high_a < M1_SPACE:
                raise ValueError(f"Metal1 of {net_a} and {net_b} on the {side} side would be {(low_b - high_a) / 1000} um apart")

    # Paint diffusion
    island_boxes = [layout.paint(kind["diffusion"], Box(x0, 0, x1, w_nm)) for x0, x1 in islands]

    # Paint gates, their pads and contacts
    for index, (finger, (x0, x1)) in enumerate(zip(fingers, gates)):
        centre = (x0 + x1) // 2
        y = pad_y[finger.pad]
        pad_half = max(l_nm, PAD) // 2
        if finger.pad == "top":
            layout.paint("poly", Box(x0, -POLY_ENDCAP, x1, y))
        else:
            layout.paint("poly", Box(x0, y, x1, w_nm + POLY_ENDCAP))
        layout.paint("poly", Box(snap_down(centre - pad_half), y - PAD // 2, snap_up(centre + pad_half), y + PAD // 2))
        layout.paint("pc", Box(centre - HALF, y - HALF, centre + HALF, y + HALF))

    # Paint source and drain contacts, bars and vias
    diode = {net: straps[net][0] for net in straps if net in nets}
    for position, (centre, net) in enumerate(strips):
        layout.paint(kind["contact"], Box(centre - HALF, ACTIVE_AROUND, centre + HALF, w_nm - ACTIVE_AROUND))
        low, high = bar_low, bar_high
        if net in diode:
            side = diode[net]
            low, high = (low, pad_y["top"] + STRAP // 2) if side == "top" else (pad_y["bottom"] - STRAP // 2, high)
        for (end, side) in ends:
            if position in linked and position in tied_strips[end] | {0 if end == "left" else len(strips) - 1}:
                low, high = (low, pad_y["top"] + STRAP // 2) if side == "top" else (pad_y["bottom"] - STRAP // 2, high)
        layout.paint("m1", Box(centre - BAR // 2, low, centre + BAR // 2, high))
        if net in centres:
            track = centres[net]
            layout.paint("via1", Box(centre - VIA // 2, track - VIA // 2, centre + VIA // 2, track + VIA // 2))

    # Paint gate straps and tie links
    strap_boxes = {}
    for net, (side, low, high) in straps.items():
        y = pad_y[side]
        x0, x1 = low - HALF, high + HALF
        if x1 - x0 < 350:
            x0, x1 = low - 175, high + 175
        strap_boxes[net] = layout.paint("m1", Box(x0, y - STRAP // 2, x1, y + STRAP // 2))
        layout.terminal(net, "m1", strap_boxes[net])
    ties = {}
    for (end, side), (low, high) in ends.items():
        y = pad_y[side]
        ties[end] = layout.paint("m1", Box(low, y - STRAP // 2, high, y + STRAP // 2))
        for net in tie_only:
            if any(strips[position][1] == net for position in tied_strips[end]):
                layout.terminal(net, "m1", ties[end])

    # Paint tracks
    track_boxes = {}
    for net in order:
        y = centres[net]
        box = Box(strips[0][0] - TRACK // 2, y - TRACK // 2, strips[-1][0] + TRACK // 2, y + TRACK // 2)
        track_boxes[net] = layout.paint("m2", box)
        layout.terminal(net, "m2", box)

    return Row(layout, list(fingers), gates, strips, island_boxes, track_boxes, strap_boxes, ties, w_nm, l_nm)


def generated_mos(device, w, l, name="mos"):
    """One kit MOS from Magic's generator, centred on the origin, with Metal1 pads for d, g and s.

    The generator's vias are turned off: its gate via leaves a Metal2 stub under M2.d (0.144 um2)
    and its source and drain vias do the same on narrow devices. Its gate contact, and on narrow devices its
    source and drain contacts, are under M1.d (0.09 um2), so Metal1 pads are added over them; the source and
    drain pads grow downwards, away from the gate contact.
    """
    w_nm, l_nm = positive_um("w", w), positive_um("l", l)
    check_mos(device, w_nm, l_nm)
    if w_nm % 10:
        raise ValueError(f"{device}: width {w} um must be a multiple of 10 nm for the generator")
    parameters = {
        "w": w_nm / 1000, "l": l_nm / 1000, "nf": 1, "m": 1, "guard": 0, "topc": 1, "botc": 0,
        "viasrc": 0, "viadrn": 0, "viagate": 0, "doports": 0,
    }
    layout = Layout(name)
    layout.generate(device, parameters)

    # Metal1 pads over the generator's contacts. The generator centres its whole outline on the origin,
    # so with the gate contact on top only the diffusion sits below the origin.
    shift = -(GATE_TO_POLY_CONTACT + PAD // 2 - POLY_ENDCAP) // 2
    column = l_nm // 2 + CONTACT_TO_GATE + HALF
    contact_top = w_nm // 2 - ACTIVE_AROUND
    gate_y = w_nm // 2 + GATE_TO_POLY_CONTACT + shift
    pad_bottom = min(-contact_top, contact_top - 350) + shift
    for terminal, x in (("d", -column), ("s", column)):
        pad = layout.paint("m1", Box(x - BAR // 2, pad_bottom, x + BAR // 2, contact_top + shift))
        layout.terminal(terminal, "m1", pad)
    gate = Box(-150, gate_y - HALF, 150, gate_y + HALF + 170)
    layout.paint("m1", gate)
    layout.terminal("g", "m1", gate)

    # Outline of what the generator draws
    diffusion_half = column + HALF + ACTIVE_AROUND
    well = 310 if MOS[device]["well"] else 0
    layout.outline(Box(-diffusion_half - well, min(-w_nm // 2 + shift - max(POLY_ENDCAP, well), pad_bottom),
                       diffusion_half + well, max(gate.y1, w_nm // 2 + shift + well)))
    return layout


def rppd_length(ohms, w):
    """Body length in um of an rppd of the given width that gives ohms, from the sheet resistance alone."""
    if not ohms > 0:
        raise ValueError(f"resistance must be positive, not {ohms}")
    positive_um("w", w)
    return round(ohms / RPPD_SHEET * w, 2)


def generated_rppd(w, l, name="rppd", orientation="0"):
    """One rppd from Magic's generator, body along y before orientation, centred on the origin.

    'bar 0' keeps square contacts (CntB.h1) and 'vias 0' leaves out the generator's Metal2 pads, which are
    under M2.d. Metal1 pads a (top end) and b (bottom end) are added over the contacts for M1.d.
    """
    w_nm, l_nm = positive_um("w", w), positive_um("l", l)
    if w_nm < MIN_RPPD_WIDTH:
        raise ValueError(f"rppd width {w} um is below {MIN_RPPD_WIDTH / 1000} um (Rppd.a)")
    if l_nm < 500:
        raise ValueError(f"rppd length {l} um is below 0.5 um")
    parameters = {"w": w_nm / 1000, "l": l_nm / 1000, "m": 1, "nx": 1, "guard": 0, "bar": 0, "vias": 0,
                  "snake": 0, "doports": 0}
    layout = Layout(name)
    transform = Transform(0, 0, orientation)
    layout.generate("rppd", parameters, transform)
    end = l_nm // 2 + RPPD_CONTACT
    half = max(w_nm // 2 - 20, 200)
    for terminal, y in (("a", end), ("b", -end)):
        pad = transform.box(Box(-half, y - 130, half, y + 130))
        layout.paint("m1", pad)
        layout.terminal(terminal, "m1", pad)
    head = l_nm // 2 + RPPD_HEAD
    layout.outline(transform.box(Box(-w_nm // 2 - 180, -head - 180, w_nm // 2 + 180, head + 180)))
    return layout


# Offsets of the kit's cap_cmim and via generators, in nm
CMIM_CONTACT_INSET = 200     # cap_surround: MIM edge to the edge of its TopVia1 field
CMIM_BOTTOM_AROUND = 600     # bot_surround: Metal5 plate around the MIM (MIM.c)
CMIM_MIN = 2000              # lmin and wmin of the generator
CMIM_MAX = 30000             # lmax and wmax
TOP_VIA_METAL5 = 620         # Metal5 square under one TopVia1 from sg13g2::via_draw
TOP_VIA_METAL6 = 1640        # TopMetal1 square over it (TM1.a)
PLATE_TO_ISLAND = 600        # bottom plate to the TopVia1 island on Metal5: Mn.f, as a plate may pass 10 um
TOP_PLATE_OVERLAP = 300      # TopMetal1 of the top plate over the island's TopMetal1


def generated_cmim(w, l, name="cmim"):
    """One cap_cmim from Magic's generator, MIM centred on the origin, with both plates reachable on Metal5.

    The top plate (TopMetal1) is grown past the bottom plate on every side through the generator's
    top_surround, and a TopVia1 from the kit's via generator takes it down to a Metal5 island left of the
    bottom plate. Terminals: 'top' (the island) and 'bottom' (the Metal5 bottom plate), both on m5.
    """
    w_nm, l_nm = positive_um("w", w), positive_um("l", l)
    for label, value in (("w", w_nm), ("l", l_nm)):
        if not CMIM_MIN <= value <= CMIM_MAX:
            raise ValueError(f"cap_cmim {label} of {value / 1000} um is outside {CMIM_MIN / 1000} to {CMIM_MAX / 1000} um")
        if value % 10:
            raise ValueError(f"cap_cmim {label} of {value / 1000} um must be a multiple of 10 nm")
    plate_x, plate_y = w_nm // 2 + CMIM_BOTTOM_AROUND, l_nm // 2 + CMIM_BOTTOM_AROUND
    island_x = -(plate_x + PLATE_TO_ISLAND + TOP_VIA_METAL5 // 2)
    reach = -island_x - w_nm // 2 + CMIM_CONTACT_INSET - TOP_VIA_METAL6 // 2 + TOP_PLATE_OVERLAP
    parameters = {"w": w_nm / 1000, "l": l_nm / 1000, "nx": 1, "ny": 1, "dummy": 0, "square": 0, "upcontact": 0,
                  "bconnect": 0, "tconnect": 0, "ccov": 100, "doports": 0, "top_surround": reach / 1000}
    layout = Layout(name)
    layout.generate("cap_cmim", parameters)
    layout.generate("via", {"metalbot": "metal5", "metaltop": "metal6", "nxcuts": 1, "nycuts": 1},
                    Transform(island_x, 0))

    # Terminals on Metal5
    half = TOP_VIA_METAL5 // 2
    layout.terminal("top", "m5", Box(island_x - half, -half, island_x + half, half))
    layout.terminal("bottom", "m5", Box(-plate_x, -plate_y, plate_x, plate_y))

    # Outline of what the generators draw
    top_x = w_nm // 2 - CMIM_CONTACT_INSET + reach
    top_y = l_nm // 2 - CMIM_CONTACT_INSET + reach
    layout.outline(Box(-max(top_x, -island_x + TOP_VIA_METAL6 // 2), -max(top_y, plate_y), max(top_x, plate_x),
                       max(top_y, plate_y)))
    return layout
