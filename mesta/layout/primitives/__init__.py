# Layout primitives

from __future__ import annotations

import dataclasses

from mesta.layout.devices import MOS, check_mos, positive_um
from mesta.layout.tcl import Box, Layout, Transform


@dataclasses.dataclass
class Primitive:
    """A drawn primitive: its layout, with terminals by role, and what was placed where."""

    layout: Layout
    parameters: dict
    rows: list = dataclasses.field(default_factory=list)
    patterns: list = dataclasses.field(default_factory=list)
    ring: object = None

    @property
    def name(self):
        return self.layout.name

    @property
    def bbox(self):
        return self.layout.bbox

    @property
    def terminals(self):
        return self.layout.terminals

    def terminal(self, role):
        """The first box of a terminal role, such as 'da' or 'bulk'."""
        if role not in self.layout.terminals:
            raise KeyError(f"{self.name} has no terminal {role!r}; it has {', '.join(sorted(self.layout.terminals))}")
        return self.layout.terminals[role][0]

    def place_into(self, block, x_um=0.0, y_um=0.0, flip_x=False, flip_y=False, prefix=""):
        """Copy this primitive into block at (x_um, y_um), mirrored as asked; returns its terminals there."""
        return block.place(self.layout, Transform.placed(x_um, y_um, flip_x, flip_y), prefix)

    def tcl(self, mag_folder, gds_file):
        return self.layout.tcl(mag_folder, gds_file)


def enclose(layout, device, content, clearance, name, ring=True, well=True):
    """Draw a guard ring around content and take its bulk terminals, or only an n-well where there is no ring.

    Returns the ring's Primitive, or None.
    """
    # guard_ring imports this module, so it is loaded here
    from mesta.layout.primitives.guard_ring import guard_ring

    if ring:
        kind = "nwell" if MOS[device]["well"] else "substrate"
        ring_part = guard_ring(kind, content.grown(clearance), "bulk", name=f"{name}_ring")
        layout.place(ring_part.layout)
        for terminal in ring_part.terminals["bulk"]:
            layout.terminal("bulk", terminal.layer, terminal.box)
        return ring_part
    if MOS[device]["well"] and well:
        layout.paint("nwell", content.grown(clearance))
    return None


def require(parameters, *names):
    missing = [name for name in names if parameters.get(name) is None]
    if missing:
        raise ValueError(f"missing parameter {', '.join(missing)}")


def mos_size(device, w, l, **required):
    """Check that the device, its size and the other required parameters are given; returns w and l in nm."""
    require(dict(device=device, w=w, l=l, **required), "device", "w", "l", *required)
    w_nm, l_nm = positive_um("w", w), positive_um("l", l)
    check_mos(device, w_nm, l_nm)
    return w_nm, l_nm


def whole(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value}")
    return value


def box_from(value, name="box"):
    if isinstance(value, Box):
        return value
    if isinstance(value, (tuple, list)) and len(value) == 4:
        return Box.from_um(*value)
    raise ValueError(f"{name} must be a Box or (x0, y0, x1, y1) in um, not {value!r}")
