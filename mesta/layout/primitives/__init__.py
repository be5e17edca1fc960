# Layout primitives

from __future__ import annotations

import dataclasses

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


def require(parameters, *names):
    missing = [name for name in names if parameters.get(name) is None]
    if missing:
        raise ValueError(f"missing parameter {', '.join(missing)}")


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
