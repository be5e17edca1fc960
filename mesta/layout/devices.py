# Kit devices and painted MOS rows

from __future__ import annotations

import dataclasses

from mesta.layout.tcl import GRID_NM, Box, Layout, Transform, nm, snap_down, snap_up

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
RSIL_CONTACT = 200           # the same for rsil, whose generator keeps its contacts closer
RSIL_HEAD = 350
RESISTOR_ENDS = {"rppd": (RPPD_CONTACT, RPPD_HEAD), "rsil": (RSIL_CONTACT, RSIL_HEAD)}
# Outline around a resistor body and heads. Magic draws the EXTBlock of an rsil itself, 180 nm out,
# so its outline keeps EXTB.b and EXTB.c (0.31 um) to a neighbour one block gap away.
RESISTOR_MARGIN = {"rppd": 180, "rsil": 300}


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
    tracks: dict         # net -> its first Metal2 box
    straps: dict         # gate net -> Metal1 box
    bridges: list        # Metal1 links that tie each dummy's gate to its diffusion
    width: int
    length: int
    levels: list = dataclasses.field(default_factory=list)     # nets of each track level, bottom up
    track_boxes: list = dataclasses.field(default_factory=list)  # (net, Metal2 box) of every track
    cuts: dict = dataclasses.field(default_factory=dict)        # (strip index, net) -> Via1 cuts to its track


# Two Via1 cuts side by side at a strip, with the Metal1 pad around them
DOUBLE_PITCH = VIA + 210                     # V1.b
DOUBLE_PAD = VIA + DOUBLE_PITCH + 2 * METAL_ENDCAP
DOUBLE_MIN_PITCH = DOUBLE_PAD // 2 + BAR // 2 + M1_SPACE


def track_levels(track_order):
    """Track levels as lists of nets; a bare net is a level of its own."""
    levels = []
    for entry in track_order:
        nets = [entry] if isinstance(entry, str) else list(entry)
        if not nets or not all(isinstance(net, str) and net for net in nets) or len(set(nets)) != len(nets):
            raise ValueError(f"track level {entry!r} must name one or more distinct nets")
        levels.append(nets)
    return levels


def mos_row(device, w_nm, l_nm, fingers, track_order=None, name="row"):
    """Paint a row of fingers on one diffusion line, broken where neighbours differ in net.

    Each source or drain net gets Metal2 tracks over the row, at the levels that track_order gives (a level
    may hold several nets over parts of the row that do not overlap, and a net may take several levels), and
    each gate net a Metal1 strap on the side of its contacts. A strip whose net is a strapped gate net (a
    diode) is joined to that strap and needs no track. A dummy has its gate and both sides on one net; its
    gate contact sits just off the diffusion on its pad side, where a Metal1 bridge ties it to the strips
    beside it.
    """
    check_mos(device, w_nm, l_nm)
    if not fingers:
        raise ValueError("a row needs at least one finger")
    for finger in fingers:
        if finger.pad not in ("top", "bottom"):
            raise ValueError(f"gate contact side {finger.pad!r} must be top or bottom")
        tied = finger.gate == finger.left == finger.right
        if finger.dummy and not tied:
            raise ValueError(f"a dummy must have its gate and both sides on one net, not {finger.gate}, "
                             f"{finger.left} and {finger.right}")
        if tied and not finger.dummy:
            raise ValueError(f"a finger with gate and both sides on {finger.gate} is a dummy and must say so")
    if all(finger.dummy for finger in fingers):
        raise ValueError("every finger of the row is a dummy")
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

    # Strips beside a working finger carry current and get vias; a dummy's outer strip hangs on its bridge
    active = set()
    for index, finger in enumerate(fingers):
        if not finger.dummy:
            active.update(sides_of[index])
    nets = list(dict.fromkeys(net for _, net in strips))

    # Group the working gates into straps
    straps = {}
    for index, finger in enumerate(fingers):
        if finger.dummy:
            continue
        centre = (gates[index][0] + gates[index][1]) // 2
        side, low, high = straps.get(finger.gate, (finger.pad, centre, centre))
        if side != finger.pad:
            raise ValueError(f"gate net {finger.gate} has contacts on both sides of the row")
        straps[finger.gate] = (side, min(low, centre), max(high, centre))
    # A diode's strap runs over every strip of its net, which joins it
    diode = {net: straps[net][0] for net in straps if net in nets}
    for net in diode:
        side, low, high = straps[net]
        centres = [centre for centre, strip_net in strips if strip_net == net]
        straps[net] = (side, min(low, *centres), max(high, *centres))

    # Check the track levels against the nets that need them
    levels = track_levels(track_order if track_order is not None else
                          [net for net in nets if net not in diode])
    tracked = {net for level in levels for net in level}
    unknown = sorted(tracked - set(nets))
    if unknown:
        raise ValueError(f"track order names {', '.join(unknown)}, which no strip of the row carries")
    carried = {net for position, (_, net) in enumerate(strips) if position in active}
    untracked = [net for net in nets if net not in tracked and net not in diode]
    if untracked:
        raise ValueError(f"track order {levels} must give every strip net a track: {', '.join(untracked)} has none")
    floating = [net for net in nets if net not in carried and net not in diode]
    if floating:
        raise ValueError(f"{', '.join(floating)} lies only under dummies and would float")

    # Vias: two cuts side by side where the strips are far enough apart, else every level twice, in mirror
    # order, so that each strip still reaches its net through two cuts
    double = all(b - a >= DOUBLE_MIN_PITCH for position, ((a, _), (b, _)) in enumerate(zip(strips, strips[1:]))
                 if {position, position + 1} & active)
    half_pad = DOUBLE_PAD // 2 if double else VIA // 2 + METAL_ENDCAP
    if not double:
        levels = levels + levels[::-1]

    # Span each track over the row, or over its own strips on a shared level
    spans = []
    row_low, row_high = strips[0][0] - TRACK // 2, strips[-1][0] + TRACK // 2
    for level in levels:
        if len(level) == 1:
            spans.append({level[0]: (min(row_low, strips[0][0] - half_pad), max(row_high, strips[-1][0] + half_pad))})
            continue
        found = {}
        for net in level:
            centres = [centre for position, (centre, strip_net) in enumerate(strips) if strip_net == net and position in active]
            found[net] = (min(centres) - half_pad, max(centres) + half_pad)
        ordered = sorted(found.items(), key=lambda item: item[1])
        for (net_a, (_, high_a)), (net_b, (low_b, _)) in zip(ordered, ordered[1:]):
            if low_b - high_a < TRACK_SPACE:
                raise ValueError(f"tracks of {net_a} and {net_b} share a level but overlap along the row")

        # Stretch each track along its level, up to the row's ends and halfway to its neighbours
        stretched = {}
        for index, (net, (low, high)) in enumerate(ordered):
            if index == 0:
                low = min(low, row_low)
            else:
                low = snap_down((ordered[index - 1][1][1] + low + TRACK_SPACE) // 2)
            if index == len(ordered) - 1:
                high = max(high, row_high)
            else:
                high = snap_down((high + ordered[index + 1][1][0] - TRACK_SPACE) // 2)
            stretched[net] = (low, high)
        spans.append(stretched)

    # Stack the track levels on the middle of the diffusion
    pitch_y = TRACK + TRACK_SPACE
    zone = len(levels) * TRACK + (len(levels) - 1) * TRACK_SPACE
    first = snap_down((w_nm - zone) // 2) + TRACK // 2
    centres = [first + index * pitch_y for index in range(len(levels))]
    reach = VIA // 2 + METAL_ENDCAP - 5
    bar_low = min(ACTIVE_AROUND - METAL_ENDCAP, first - reach)
    bar_high = max(w_nm - ACTIVE_AROUND + METAL_ENDCAP, centres[-1] + reach if levels else 0)

    # Bridges sit just off the diffusion, where the kit's generator puts a gate contact, or past the via pads
    # of tracks that reach beyond it
    pad_reach = STRAP // 2 + M1_SPACE + STRAP // 2 if double and levels else 0
    bridge_y = {"top": max(w_nm + GATE_TO_POLY_CONTACT, centres[-1] + pad_reach if levels else 0),
                "bottom": min(-GATE_TO_POLY_CONTACT, centres[0] - pad_reach if levels else 0)}
    sides = {finger.pad for finger in fingers if finger.dummy}
    top_edge = max([bar_high] + [bridge_y["top"] + STRAP // 2] * ("top" in sides))
    bottom_edge = min([bar_low] + [bridge_y["bottom"] - STRAP // 2] * ("bottom" in sides))
    pad_y = {"top": top_edge + M1_SPACE + STRAP // 2, "bottom": bottom_edge - M1_SPACE - STRAP // 2}

    # Metal1 straps on each side must keep apart
    spans_m1 = {"top": [], "bottom": []}
    for net, (side, low, high) in straps.items():
        spans_m1[side].append((low - HALF, high + HALF, net))
    for side, items in spans_m1.items():
        items.sort()
        for (low_a, high_a, net_a), (low_b, high_b, net_b) in zip(items, items[1:]):
            if low_b - high_a < M1_SPACE:
                raise ValueError(f"Metal1 of {net_a} and {net_b} on the {side} side would be {(low_b - high_a) / 1000} um apart")

    # Paint diffusion
    island_boxes = [layout.paint(kind["diffusion"], Box(x0, 0, x1, w_nm)) for x0, x1 in islands]

    # Paint gates, their pads and contacts; a dummy's contact goes to its bridge
    for finger, (x0, x1) in zip(fingers, gates):
        centre = (x0 + x1) // 2
        y = bridge_y[finger.pad] if finger.dummy else pad_y[finger.pad]
        pad_half = max(l_nm, PAD) // 2
        if finger.pad == "top":
            layout.paint("poly", Box(x0, -POLY_ENDCAP, x1, y))
        else:
            layout.paint("poly", Box(x0, y, x1, w_nm + POLY_ENDCAP))
        layout.paint("poly", Box(snap_down(centre - pad_half), y - PAD // 2, snap_up(centre + pad_half), y + PAD // 2))
        layout.paint("pc", Box(centre - HALF, y - HALF, centre + HALF, y + HALF))

    # Paint bridges from each dummy's contact to the strips on both sides
    reach_to = {}
    bridges = []
    for index, finger in enumerate(fingers):
        if not finger.dummy:
            continue
        left, right = sides_of[index]
        y = bridge_y[finger.pad]
        bridges.append(layout.paint("m1", Box(strips[left][0] - BAR // 2, y - STRAP // 2,
                                              strips[right][0] + BAR // 2, y + STRAP // 2)))
        for position in (left, right):
            reach_to.setdefault(position, set()).add(finger.pad)

    # Paint source and drain contacts, bars and vias
    cuts = {}
    for position, (centre, net) in enumerate(strips):
        layout.paint(kind["contact"], Box(centre - HALF, ACTIVE_AROUND, centre + HALF, w_nm - ACTIVE_AROUND))
        low, high = bar_low, bar_high
        if net in diode:
            low, high = (low, pad_y["top"] + STRAP // 2) if diode[net] == "top" else (pad_y["bottom"] - STRAP // 2, high)
        if "top" in reach_to.get(position, ()):
            high = max(high, bridge_y["top"] + STRAP // 2)
        if "bottom" in reach_to.get(position, ()):
            low = min(low, bridge_y["bottom"] - STRAP // 2)
        layout.paint("m1", Box(centre - BAR // 2, low, centre + BAR // 2, high))
        if position not in active:
            continue
        for level, y in zip(levels, centres):
            if net not in level:
                continue
            if double:
                layout.paint("m1", Box(centre - DOUBLE_PAD // 2, y - STRAP // 2, centre + DOUBLE_PAD // 2, y + STRAP // 2))
                for x in (centre - DOUBLE_PITCH // 2, centre + DOUBLE_PITCH // 2):
                    layout.paint("via1", Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
            else:
                layout.paint("via1", Box(centre - VIA // 2, y - VIA // 2, centre + VIA // 2, y + VIA // 2))
            cuts[(position, net)] = cuts.get((position, net), 0) + (2 if double else 1)

    # Stretch each gate strap over the row, up to its neighbours on the same side
    row_span = (gates[0][0] + l_nm // 2, gates[-1][0] + l_nm // 2)
    for side in ("top", "bottom"):
        ordered = sorted((low, high, net) for net, (strap_side, low, high) in straps.items() if strap_side == side)
        for index, (low, high, net) in enumerate(ordered):
            new_low = row_span[0] if index == 0 else \
                max(low, snap_up((ordered[index - 1][1] + low) // 2 + HALF + M1_SPACE // 2 + GRID_NM))
            new_high = row_span[1] if index == len(ordered) - 1 else \
                min(high, snap_down((high + ordered[index + 1][0]) // 2 - HALF - M1_SPACE // 2 - GRID_NM))
            straps[net] = (side, min(low, new_low), max(high, new_high))

    # Paint gate straps
    strap_boxes = {}
    for net, (side, low, high) in straps.items():
        y = pad_y[side]
        x0, x1 = low - HALF, high + HALF
        if x1 - x0 < 350:
            x0, x1 = low - 175, high + 175
        strap_boxes[net] = layout.paint("m1", Box(x0, y - STRAP // 2, x1, y + STRAP // 2))
        layout.terminal(net, "m1", strap_boxes[net])

    # Paint tracks
    track_boxes, first_box = [], {}
    for found, y in zip(spans, centres):
        for net, (x0, x1) in found.items():
            box = layout.paint("m2", Box(snap_down(x0), y - TRACK // 2, snap_up(x1), y + TRACK // 2))
            layout.terminal(net, "m2", box)
            track_boxes.append((net, box))
            first_box.setdefault(net, box)

    # Name the row and its dummies for the own layout check
    layout.note(f"row={name}", snap_down((gates[0][0] + gates[-1][1]) // 2), snap_down(w_nm // 2))
    for finger, (x0, x1) in zip(fingers, gates):
        if finger.dummy:
            layout.note(f"dummy={name}", snap_down((x0 + x1) // 2), snap_down(w_nm // 2))

    return Row(layout, list(fingers), gates, strips, island_boxes, first_box, strap_boxes, bridges, w_nm, l_nm,
               levels, track_boxes, cuts)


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


def generated_rppd(w, l, name="rppd", orientation="0"):
    """One rppd from Magic's generator, body along y before orientation, centred on the origin.

    'bar 0' keeps square contacts (CntB.h1) and 'vias 0' leaves out the generator's Metal2 pads, which are
    under M2.d. Metal1 pads a (top end) and b (bottom end) are added over the contacts for M1.d.
    """
    return generated_resistor("rppd", w, l, name, orientation)


def generated_rsil(w, l, name="rsil", orientation="0"):
    """One rsil from Magic's generator, drawn like generated_rppd."""
    return generated_resistor("rsil", w, l, name, orientation)


def generated_resistor(model, w, l, name, orientation="0"):
    if model not in RESISTOR_ENDS:
        raise ValueError(f"unknown resistor {model!r}; the generated ones are {', '.join(RESISTOR_ENDS)}")
    w_nm, l_nm = positive_um("w", w), positive_um("l", l)
    if w_nm < MIN_RPPD_WIDTH:
        raise ValueError(f"{model} width {w} um is below {MIN_RPPD_WIDTH / 1000} um (Rppd.a, Rsil.a)")
    if l_nm < 500:
        raise ValueError(f"{model} length {l} um is below 0.5 um")
    parameters = {"w": w_nm / 1000, "l": l_nm / 1000, "m": 1, "nx": 1, "guard": 0, "bar": 0, "vias": 0,
                  "snake": 0, "doports": 0}
    layout = Layout(name)
    transform = Transform(0, 0, orientation)
    layout.generate(model, parameters, transform)
    contact, head = RESISTOR_ENDS[model]
    end = l_nm // 2 + contact
    half = max(w_nm // 2 - 20, 200)
    for terminal, y in (("a", end), ("b", -end)):
        pad = transform.box(Box(-half, y - 130, half, y + 130))
        layout.paint("m1", pad)
        layout.terminal(terminal, "m1", pad)
    head = l_nm // 2 + head
    margin = RESISTOR_MARGIN[model]
    layout.outline(transform.box(Box(-w_nm // 2 - margin, -head - margin, w_nm // 2 + margin, head + margin)))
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
