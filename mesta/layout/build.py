# Build the primitive test cells with Magic

from __future__ import annotations

import importlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from mesta.cli import over_cells
from mesta.layout.devices import generated_mos, generated_rppd
from mesta.layout.primitives import box_from
from mesta.layout.primitives.diffpair_cc import diffpair_cc
from mesta.layout.primitives.guard_ring import guard_ring
from mesta.layout.primitives.mim_array_cc import mim_array_cc
from mesta.layout.primitives.mirror_ratio import mirror_ratio
from mesta.layout.primitives.via_strap import via_stack, via_strap
from mesta.layout.tcl import Box, Layout, Transform
from mesta.layout.testcells import CELLS

ROOT = Path(__file__).resolve().parents[2]
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC_MINUTES = 5
CONTENT_MARGIN = 500
STRAP_TO_RESISTOR = 1000
RING_CLEARANCE = 500

# GDS layers of the EXTBlock step
POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
RSIL_MARK = (24, 0)        # RES over an rsil body, whose EXTBlock Magic draws itself
TEXT = (63, 0)             # LVSTEXT: names no net
EXTBLOCK_ENCLOSURE = 180   # Rppd.d
EXTBLOCK_SPACE = 310       # EXTB.b; gaps between the blocks of folded segments are filled

# Magic output that means a command failed even though the script went on
MAGIC_ERRORS = re.compile(r"^(MESTA ERROR.*|.*[Ee]rror:.*|Unrecognized layer.*|.*Unknown (layer|command|option).*|"
                          r"Cell .* couldn't be read.*|.*not found.*)$", re.M)


class BuildError(Exception):
    pass


def draw(cell):
    """The cell's layout: a test cell from its parameter set, with its ports labelled on metal, or a block.

    A block is a module mesta.layout.blocks.CELL whose draw() returns the Layout of CELL.
    """
    if cell not in CELLS:
        return draw_block(cell)
    entry = CELLS[cell]
    kind, parameters = entry["primitive"], dict(entry["parameters"])
    top = Layout(cell)
    if kind == "diffpair_cc":
        terminals = diffpair_cc(**parameters, name=cell).place_into(top)
    elif kind == "mirror_ratio":
        terminals = mirror_ratio(**parameters, name=cell).place_into(top)
    elif kind == "mim_array_cc":
        terminals = mim_array_cc(**parameters, name=cell).place_into(top)
    elif kind == "guard_ring":
        terminals = draw_ring_cell(top, entry)
    elif kind == "via_strap":
        terminals = draw_strap_cell(top, entry)
    else:
        raise BuildError(f"{cell}: unknown primitive {kind!r}")

    # Label the ports in .subckt order
    for index, (port, role) in enumerate(entry["ports"].items()):
        if role not in terminals:
            raise BuildError(f"{cell}: port {port} names terminal {role!r}, which the layout lacks")
        terminal = terminals[role][0]
        top.label(port, terminal.layer, terminal.box, port=index)
    return top


def draw_block(cell):
    if not cell.replace("_", "").isalnum():
        raise BuildError(f"unknown cell {cell!r}")
    try:
        module = importlib.import_module(f"mesta.layout.blocks.{cell}")
    except ModuleNotFoundError as error:
        if error.name not in ("mesta.layout.blocks", f"mesta.layout.blocks.{cell}"):
            raise
        raise BuildError(f"unknown cell {cell!r}: it is no test cell ({', '.join(CELLS)}) "
                         f"and there is no block module mesta.layout.blocks.{cell}") from None
    layout = module.draw()
    if not isinstance(layout, Layout) or layout.name != cell:
        raise BuildError(f"mesta.layout.blocks.{cell}.draw() must return the Layout of {cell}")
    return layout


def draw_ring_cell(top, entry):
    """A guard ring with one generated device in the middle of its inner box."""
    inner = box_from(entry["parameters"]["inner"], "inner")
    content = entry["content"]
    if content["device"] == "rppd":
        device = generated_rppd(content["w"], content["l"])
    else:
        device = generated_mos(content["device"], content["w"], content["l"])
    outline = device.bbox
    x = ((inner.x0 + inner.x1) - (outline.x0 + outline.x1)) // 2 // 10 * 10
    y = ((inner.y0 + inner.y1) - (outline.y0 + outline.y1)) // 2 // 10 * 10
    if not inner.grown(-CONTENT_MARGIN).contains(outline.moved(x, y)):
        raise BuildError(f"{top.name}: the device ({outline.width / 1000} by {outline.height / 1000} um) needs "
                         f"{CONTENT_MARGIN / 1000} um of room inside the inner box {inner.as_um()}")
    terminals = top.place(device, Transform(x, y))
    ring = guard_ring(**entry["parameters"], net="bulk", name=f"{top.name}_ring")
    terminals.update(top.place(ring.layout))
    return terminals


def draw_strap_cell(top, entry):
    """Two via straps joined through an rppd between their bottom metals, in a substrate ring."""
    parameters = entry["parameters"]
    left = via_strap(**parameters, name=f"{top.name}_left")
    box = left.terminal("bottom").box
    resistor = generated_rppd(entry["resistor"]["w"], entry["resistor"]["l"], orientation="90")
    outline = resistor.bbox
    centre_y = (box.y0 + box.y1) // 2 // 10 * 10
    resistor_x = box.x1 + STRAP_TO_RESISTOR - outline.x0
    ends = top.place(resistor, Transform(resistor_x, centre_y))
    right_x = resistor_x + outline.x1 + STRAP_TO_RESISTOR - box.x0
    terminals = {f"left.{role}": items for role, items in top.place(left.layout).items()}
    right = top.place(left.layout, Transform(right_x, 0))
    terminals.update({f"right.{role}": items for role, items in right.items()})

    # Join each resistor end to the bottom metal of its strap
    bottom = parameters["bottom"]
    for end, strap in (("b", box), ("a", right["bottom"][0].box)):
        pad = ends[end][0].box
        x = (pad.x0 + pad.x1) // 2 // 5 * 5
        wire_x0, wire_x1 = (strap.x1 - 150, x) if strap.x1 < x else (x, strap.x0 + 150)
        top.paint(bottom, Box(wire_x0, centre_y - 150, wire_x1, centre_y + 150))
        via_stack(top, x, centre_y, "m1", bottom, along="x")

    content = top.bbox
    ring = guard_ring("substrate", content.grown(RING_CLEARANCE), "bulk", name=f"{top.name}_ring")
    terminals.update(top.place(ring.layout))
    return terminals


def holds_rppd(layout):
    return any(device.device == "rppd" for device in layout.generated)


def read_top(gds_file, cell):
    """The GDS as a KLayout layout, with its cell of the given name."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds_file))
    except RuntimeError as error:
        raise BuildError(f"{gds_file} could not be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise BuildError(f"{gds_file} holds no cell {cell}")
    return layout, top


def add_extblock(gds_file, cell, required=True):
    """Draw EXTBlock over each rppd body and its contact heads, which Magic leaves out, in the top cell over
    its subcells' bodies as well. Returns the body count; a cell that must hold an rppd and has none fails."""
    import klayout.db as db

    layout, top = read_top(gds_file, cell)
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged()
    # Leave out the rsil bodies: an EXTBlock grown over their heads puts their contacts under Rppd.c
    bodies -= bodies.interacting(db.Region(top.begin_shapes_rec(layout.layer(*RSIL_MARK))))
    if bodies.is_empty() and not required:
        return 0
    if bodies.is_empty():
        raise BuildError(f"{gds_file}: {cell} should hold an rppd, but has no PolyRes ({POLYRES[0]}/{POLYRES[1]})")
    heads = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY))).interacting(bodies.sized(5))
    grow = round(EXTBLOCK_ENCLOSURE / 1000 / layout.dbu)
    close = round(EXTBLOCK_SPACE / 2 / 1000 / layout.dbu)
    block = (bodies + heads).merged().sized(grow).sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
    layout.write(str(gds_file))
    return bodies.count()


def add_notes(gds_file, cell, notes):
    """Write the layout's notes as texts on the kit's text layer, which Magic neither reads nor writes."""
    import klayout.db as db

    layout, top = read_top(gds_file, cell)
    shapes = top.shapes(layout.layer(*TEXT))
    scale = 0.001 / layout.dbu
    for note in notes:
        shapes.insert(db.Text(note.text, db.Trans(round(note.x * scale), round(note.y * scale))))
    layout.write(str(gds_file))
    return len(notes)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError("PDK_ROOT is not set, it must name the folder that holds ihp-sg13g2")
    if not (Path(root) / "ihp-sg13g2").is_dir():
        raise BuildError(f"PDK_ROOT {root} holds no ihp-sg13g2")
    magicrc = Path(root) / MAGICRC
    if not magicrc.is_file():
        raise BuildError(f"the kit's magicrc is missing: {magicrc}")
    return magicrc


def run_magic(script, log, magicrc, cell):
    magic = shutil.which("magic")
    if magic is None:
        raise BuildError("magic is not on PATH")
    try:
        result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                                cwd=script.parent, capture_output=True, text=True, timeout=MAGIC_MINUTES * 60,
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise BuildError(f"{cell}: magic ran past {MAGIC_MINUTES} minutes") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    errors = [line for line in MAGIC_ERRORS.findall(text) if line]
    if errors:
        raise BuildError(f"{cell}: magic reported: {errors[0]} (log {log})")
    if f"MESTA DONE {cell}" not in text:
        raise BuildError(f"{cell}: magic stopped before the end of its script (exit {result.returncode}, log {log})")


def build(cell, root=None):
    """Write the cell's Tcl, run Magic on it and finish its GDS under root (the project). Returns the GDS path."""
    magicrc = pdk_root()
    layout = draw(cell)
    folders = {name: Path(ROOT if root is None else root) / "build" / name for name in ("layout", "mag", "gds")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    script = folders["layout"] / f"{cell}.tcl"
    gds = folders["gds"] / f"{cell}.gds"
    gds.unlink(missing_ok=True)

    # Remove old views: Magic would load them and paint over them
    for name in {cell, *(device.cell for device in layout.generated)}:
        (folders["mag"] / f"{name}.mag").unlink(missing_ok=True)
    script.write_text(layout.tcl(folders["mag"], gds))
    run_magic(script, folders["layout"] / f"{cell}.log", magicrc, cell)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise BuildError(f"{cell}: magic wrote no GDS at {gds}")
    # Subcells come from Magic's own views, which lack the EXTBlock of their GDS
    if holds_rppd(layout) or layout.instances:
        count = add_extblock(gds, cell, required=holds_rppd(layout))
        print(f"{cell}: EXTBlock over {count} rppd bodies")
    if layout.notes:
        count = add_notes(gds, cell, layout.notes)
        print(f"{cell}: {count} row and dummy texts")
    return gds


def main(argv=None):
    return over_cells(argv, "python3 -m mesta.layout.build", "Build primitive test cells with Magic.", CELLS,
                      lambda cell: build(cell).relative_to(ROOT), (BuildError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
