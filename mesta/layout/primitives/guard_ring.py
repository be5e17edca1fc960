# Guard rings of taps

from __future__ import annotations

from mesta.layout.primitives import Primitive, box_from
from mesta.layout.tcl import Box, Layout

KINDS = {
    "substrate": {"tap": "psd", "contact": "psc", "well": None},
    "nwell": {"tap": "nsd", "contact": "nsc", "well": "nwell"},
}
RING = 300                # tap width: contact 0.16 with 0.07 of Activ each side (Cnt.c)
CONTACT = 160
CONTACT_INSET = 70
CONTACT_SPACE = 180       # Cnt.b, kept between the bars of two sides at a corner
WELL_ENCLOSURE = 310      # NW.e asks 0.24, NW.c 0.31
MIN_INNER = 300


def ring_sides(outer, inner):
    """The four sides of a ring: bottom and top across its whole width, left and right between them."""
    return {
        "bottom": Box(outer.x0, outer.y0, outer.x1, inner.y0),
        "top": Box(outer.x0, inner.y1, outer.x1, outer.y1),
        "left": Box(outer.x0, inner.y0, inner.x0, inner.y1),
        "right": Box(inner.x1, inner.y0, outer.x1, inner.y1),
    }


def is_closed(sides):
    """Whether four side boxes join into one closed ring."""
    bottom, top, left, right = (sides[key] for key in ("bottom", "top", "left", "right"))
    spans = bottom.x0 == top.x0 and bottom.x1 == top.x1
    joins = left.y0 <= bottom.y1 and left.y1 >= top.y0 and right.y0 <= bottom.y1 and right.y1 >= top.y0
    edges = left.x0 == bottom.x0 and right.x1 == bottom.x1
    hollow = left.x1 < right.x0 and bottom.y1 < top.y0
    return spans and joins and edges and hollow


def guard_ring(kind=None, inner=None, net="bulk", name="guard_ring"):
    """A closed ring of taps around inner (a Box or (x0, y0, x1, y1) in um), contacted on Metal1.

    kind 'substrate' gives p+ taps on the substrate, 'nwell' n+ taps in an n-well that covers the ring
    and all that it encloses. The terminal named net is the ring's four Metal1 sides.
    """
    if kind is None or inner is None:
        missing = [key for key, value in (("kind", kind), ("inner", inner)) if value is None]
        raise ValueError(f"missing parameter {', '.join(missing)}")
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind {kind!r}; use one of {', '.join(KINDS)}")
    inner = box_from(inner, "inner")
    if inner.width < MIN_INNER or inner.height < MIN_INNER:
        raise ValueError(f"inner box {inner.as_um()} um must be at least {MIN_INNER / 1000} um each way")
    layers = KINDS[kind]
    layout = Layout(name)
    outer = inner.grown(RING)

    # Paint the well under everything
    if layers["well"]:
        layout.paint(layers["well"], outer.grown(WELL_ENCLOSURE))

    # Paint taps and Metal1 on each side
    sides = ring_sides(outer, inner)
    for box in sides.values():
        layout.paint(layers["tap"], box)
        layout.paint("m1", box)
        layout.terminal(net, "m1", box)

    # Paint contact bars, kept apart at the corners
    corner = CONTACT_INSET + CONTACT + CONTACT_SPACE
    bars = [
        Box(outer.x0 + CONTACT_INSET, outer.y0 + CONTACT_INSET, outer.x1 - CONTACT_INSET, outer.y0 + CONTACT_INSET + CONTACT),
        Box(outer.x0 + CONTACT_INSET, outer.y1 - CONTACT_INSET - CONTACT, outer.x1 - CONTACT_INSET, outer.y1 - CONTACT_INSET),
    ]
    if outer.height - 2 * corner >= CONTACT:
        bars += [
            Box(outer.x0 + CONTACT_INSET, outer.y0 + corner, outer.x0 + CONTACT_INSET + CONTACT, outer.y1 - corner),
            Box(outer.x1 - CONTACT_INSET - CONTACT, outer.y0 + corner, outer.x1 - CONTACT_INSET, outer.y1 - corner),
        ]
    for bar in bars:
        layout.paint(layers["contact"], bar)

    primitive = Primitive(layout, {"kind": kind, "inner": inner.as_um(), "net": net})
    primitive.sides = sides
    primitive.inner = inner
    primitive.outer = outer
    return primitive
