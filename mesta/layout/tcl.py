# Magic Tcl writer

from __future__ import annotations

import dataclasses
import hashlib
import math
from pathlib import Path

GRID_NM = 5

# Magic types that the writer paints, by plane
WELLS = ("nwell",)
DIFFUSIONS = ("ndiff", "pdiff", "psd", "nsd")
DIFFUSION_CONTACTS = ("ndc", "pdc", "psc", "nsc")
POLYS = ("poly", "pc")
METALS = ("m1", "m2", "m3", "m4", "m5")
VIAS = ("via1", "via2", "via3", "via4")
PAINT_ORDER = WELLS + DIFFUSIONS + POLYS + DIFFUSION_CONTACTS + METALS + VIAS
LABEL_LAYERS = METALS

# Via between a metal and the one above it
VIA_ABOVE = dict(zip(METALS, VIAS))

# Orientation matrices in Magic's names: (a, b, c, d) maps (x, y) to (a x + b y, c x + d y)
ORIENTATIONS = {
    "0": (1, 0, 0, 1),
    "90": (0, 1, -1, 0),
    "180": (-1, 0, 0, -1),
    "270": (0, -1, 1, 0),
    "h": (-1, 0, 0, 1),
    "v": (1, 0, 0, -1),
    "90h": (0, -1, -1, 0),
    "90v": (0, 1, 1, 0),
}
ORIENTATION_NAMES = {matrix: name for name, matrix in ORIENTATIONS.items()}


def nm(value_um):
    """A length in um as an integer number of nm on the 5 nm grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)) or not math.isfinite(value_um):
        raise ValueError(f"not a length in um: {value_um!r}")
    return int(round(value_um * 1000 / GRID_NM)) * GRID_NM


def on_grid(value_nm, name="length"):
    if isinstance(value_nm, bool) or not isinstance(value_nm, int):
        raise ValueError(f"{name} must be an integer number of nm, not {value_nm!r}")
    if value_nm % GRID_NM:
        raise ValueError(f"{name} of {value_nm} nm is off the {GRID_NM} nm grid")
    return value_nm


def snap_down(value_nm):
    return value_nm // GRID_NM * GRID_NM


def snap_up(value_nm):
    return -(-value_nm // GRID_NM) * GRID_NM


def um_text(value_nm):
    return f"{value_nm / 1000:.3f}um"


@dataclasses.dataclass(frozen=True)
class Box:
    """A rectangle in nm."""

    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for name in ("x0", "y0", "x1", "y1"):
            on_grid(getattr(self, name), name)
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"box {self.as_um()} has its corners swapped")

    @classmethod
    def from_um(cls, x0, y0, x1, y1):
        return cls(nm(x0), nm(y0), nm(x1), nm(y1))

    @classmethod
    def around(cls, boxes):
        boxes = list(boxes)
        if not boxes:
            raise ValueError("no boxes to enclose")
        return cls(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def area_um2(self):
        return self.width * self.height / 1e6

    def is_empty(self):
        return self.width == 0 or self.height == 0

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box.around([self, other])

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def contains(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and other.x1 <= self.x1 and other.y1 <= self.y1

    def as_um(self):
        return tuple(value / 1000 for value in (self.x0, self.y0, self.x1, self.y1))

    def tcl(self):
        return "box values " + " ".join(um_text(value) for value in (self.x0, self.y0, self.x1, self.y1))


@dataclasses.dataclass(frozen=True)
class Transform:
    """Orientation in Magic's names, then a shift in nm."""

    dx: int = 0
    dy: int = 0
    orientation: str = "0"

    def __post_init__(self):
        if self.orientation not in ORIENTATIONS:
            raise ValueError(f"unknown orientation {self.orientation!r}; use one of {', '.join(ORIENTATIONS)}")
        on_grid(self.dx, "dx")
        on_grid(self.dy, "dy")

    @classmethod
    def placed(cls, x_um=0.0, y_um=0.0, flip_x=False, flip_y=False):
        """Mirror left to right (flip_x) and or top to bottom (flip_y), then move by x_um, y_um."""
        name = {(False, False): "0", (True, False): "h", (False, True): "v", (True, True): "180"}[(bool(flip_x), bool(flip_y))]
        return cls(nm(x_um), nm(y_um), name)

    def point(self, x, y):
        a, b, c, d = ORIENTATIONS[self.orientation]
        return a * x + b * y + self.dx, c * x + d * y + self.dy

    def box(self, box):
        xa, ya = self.point(box.x0, box.y0)
        xb, yb = self.point(box.x1, box.y1)
        return Box(min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))

    def then(self, outer):
        """This transform followed by outer."""
        a, b, c, d = ORIENTATIONS[self.orientation]
        e, f, g, h = ORIENTATIONS[outer.orientation]
        matrix = (e * a + f * c, e * b + f * d, g * a + h * c, g * b + h * d)
        dx, dy = outer.point(self.dx, self.dy)
        return Transform(dx, dy, ORIENTATION_NAMES[matrix])


@dataclasses.dataclass(frozen=True)
class Shape:
    layer: str
    box: Box


@dataclasses.dataclass(frozen=True)
class Label:
    text: str
    layer: str
    box: Box
    port: int | None = None


@dataclasses.dataclass(frozen=True)
class Note:
    """A text on no mask layer, for the project's own checks (for example a matched row and its dummies)."""

    text: str
    x: int
    y: int


@dataclasses.dataclass(frozen=True)
class Terminal:
    """A place where a net of a primitive can be reached: role (such as 'ga'), layer and box."""

    name: str
    layer: str
    box: Box


@dataclasses.dataclass(frozen=True)
class Generated:
    """A device that one of the kit's Magic generators draws, as a subcell of its own."""

    device: str
    parameters: tuple
    transform: Transform

    @property
    def cell(self):
        text = " ".join(f"{key}={value}" for key, value in self.parameters)
        return f"mesta_{self.device}_{hashlib.sha1(text.encode()).hexdigest()[:8]}"


@dataclasses.dataclass(frozen=True)
class Instance:
    """A subcell written by its own Tcl, placed with its origin moved by the transform."""

    cell: str
    name: str
    transform: Transform


class Layout:
    """Shapes, labels, generated devices and subcells of one Magic cell, with named terminals."""

    def __init__(self, name):
        if not name or not name.replace("_", "").isalnum():
            raise ValueError(f"cell name {name!r} must be letters, digits and underscores")
        self.name = name
        self.shapes = []
        self.labels = []
        self.generated = []
        self.instances = []
        self.outlines = []
        self.terminals = {}
        self.notes = []

    def paint(self, layer, box):
        if layer not in PAINT_ORDER:
            raise ValueError(f"layer {layer!r} is not one that the writer paints")
        if box.is_empty():
            raise ValueError(f"empty {layer} box at {box.as_um()}")
        self.shapes.append(Shape(layer, box))
        return box

    def label(self, text, layer, box, port=None):
        """A label on metal, painted under it as well; port is its index when it is a port."""
        if layer not in LABEL_LAYERS:
            raise ValueError(f"labels go on metal, not on {layer!r}")
        if not text or any(character.isspace() for character in text):
            raise ValueError(f"label text {text!r} must be one word")
        self.paint(layer, box)
        self.labels.append(Label(text, layer, box, port))

    def note(self, text, x, y):
        """A text that the build writes to the GDS after Magic, on a layer that names no net."""
        if not text or any(character.isspace() for character in text):
            raise ValueError(f"note text {text!r} must be one word")
        self.notes.append(Note(text, on_grid(x, "x"), on_grid(y, "y")))

    def terminal(self, name, layer, box):
        self.terminals.setdefault(name, []).append(Terminal(name, layer, box))

    def generate(self, device, parameters, transform=Transform()):
        self.generated.append(Generated(device, tuple(sorted(parameters.items())), transform))

    def instance(self, cell, name, transform=Transform(), outline=None):
        self.instances.append(Instance(cell, name, transform))
        if outline is not None:
            self.outline(transform.box(outline))

    def outline(self, box):
        """Extent of something that Magic draws and this cell does not paint (a generated device, a subcell)."""
        self.outlines.append(box)

    @property
    def bbox(self):
        boxes = [shape.box for shape in self.shapes] + self.outlines
        if not boxes:
            raise ValueError(f"cell {self.name} holds no shape")
        return Box.around(boxes)

    def place(self, other, transform=Transform(), prefix=""):
        """Copy other into this cell through transform; returns its terminals, moved and renamed with prefix."""
        for shape in other.shapes:
            self.shapes.append(Shape(shape.layer, transform.box(shape.box)))
        for label in other.labels:
            self.labels.append(Label(label.text, label.layer, transform.box(label.box), label.port))
        for device in other.generated:
            self.generated.append(Generated(device.device, device.parameters, device.transform.then(transform)))
        for instance in other.instances:
            self.instances.append(Instance(instance.cell, prefix + instance.name, instance.transform.then(transform)))
        for box in other.outlines:
            self.outlines.append(transform.box(box))
        for note in other.notes:
            self.notes.append(Note(note.text, *transform.point(note.x, note.y)))
        moved = {}
        for name, terminals in other.terminals.items():
            moved[prefix + name] = [Terminal(prefix + name, t.layer, transform.box(t.box)) for t in terminals]
        return moved

    def count(self, layer):
        return sum(1 for shape in self.shapes if shape.layer == layer)

    def tcl(self, mag_folder, gds_file):
        """The Magic script that draws this cell, saves it to mag_folder and writes gds_file."""
        mag_folder, gds_file = Path(mag_folder).resolve(), Path(gds_file).resolve()
        lines = ["drc off", "snap internal", "crashbackups stop", f"cd {{{mag_folder}}}"]

        # Draw each generated device once, as a cell of its own
        for device in dict((d.cell, d) for d in self.generated).values():
            parameters = " ".join(f"{key} {value}" for key, value in device.parameters)
            lines += [
                f"load {device.cell} -silent",
                "box values 0 0 0 0",
                f"set parameters [dict merge [sg13g2::{device.device}_defaults] {{{parameters}}}]",
                f"sg13g2::{device.device}_draw $parameters",
                "property parameters $parameters",
                f"save {device.cell}",
            ]
        lines.append(f"load {self.name} -silent")

        # Paint plane by plane
        for layer in PAINT_ORDER:
            for shape in self.shapes:
                if shape.layer == layer:
                    lines += [shape.box.tcl(), f"paint {layer}"]

        # Place subcells
        for device in self.generated:
            t = device.transform
            lines.append(f"getcell {device.cell} child 0 0 parent {um_text(t.dx)} {um_text(t.dy)} {t.orientation}")
        for instance in self.instances:
            t = instance.transform
            lines.append(f"getcell {instance.cell} child 0 0 parent {um_text(t.dx)} {um_text(t.dy)} {t.orientation}")
            lines.append(f"identify {instance.name}")

        # Label nets and ports
        for label in self.labels:
            lines += [label.box.tcl(), f"label {label.text} c {label.layer}"]
            if label.port is not None:
                lines += ["select area label", f"port make {label.port}", "select clear"]

        lines += [
            "select top cell",
            f"save {self.name}",
            f"gds write {{{gds_file}}}",
        ]
        body = "\n".join("    " + line for line in lines)
        return (
            f"# {self.name}: drawn by mesta.layout\n"
            f"if {{[catch {{\n{body}\n}} problem]}} {{\n"
            f'    puts "MESTA ERROR: $problem"\n'
            f"    quit -noprompt\n"
            f"}}\n"
            f'puts "MESTA DONE {self.name}"\n'
            f"quit -noprompt\n"
        )
