# xschem schematics, sizes and netlists

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from mesta import sizing

REPOSITORY = Path(__file__).resolve().parents[1]
SCHEMATIC_FOLDER = REPOSITORY / "xschem"
NETLIST_FOLDER = REPOSITORY / "build" / "netlist"
XSCHEM_HOME = REPOSITORY / "build" / "xschem" / "home"
KIT = "ihp-sg13g2"
XSCHEM_TIMEOUT_S = 300

# text on the sheet that names the generator of the sizes
SIZES_NOTE = "Device sizes are written by make sizes (python3 -m mesta.schematic sizes) from mesta/sizing.py"
SIZES_RECORD = f"T {{{SIZES_NOTE}}} -20 -680 0 0 0.4 0.4 {{}}\n"
HEADER_TAGS = set("vGKVSE")

# sizing function of each cell
CELLS = {"gm_cell": sizing.gm_cell, "mim_int": sizing.mim_int, "bias": sizing.bias, "gm_q": sizing.gm_q,
         "gm_feed": sizing.gm_feed, "gm_trim": sizing.gm_trim}

# kit symbols and the attributes that carry their sizes
KIT_LIBRARY = "sg13g2_pr"
SIZED_ATTRIBUTES = {
    "sg13_lv_nmos": ("w", "l", "ng", "m"),
    "sg13_lv_pmos": ("w", "l", "ng", "m"),
    "rppd": ("w", "l", "m"),
    "rsil": ("w", "l", "m"),
    "cap_cmim": ("w", "l", "m"),
}
LENGTHS = ("w", "l")

# table fields that only the layout reads: the ng of a resistor is the number of segments its bar is drawn in
LAYOUT_ONLY = {"rppd": ("ng",), "rsil": ("ng",)}

# xschem symbols that only name nets or decorate the sheet
WIRING_SYMBOLS = {"devices/ipin.sym", "devices/opin.sym", "devices/iopin.sym",
                  "devices/lab_pin.sym", "devices/lab_wire.sym", "devices/title.sym"}

RECORD_TAGS = set("vGKVSEFLBPANTC")
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
WORD = re.compile(r"[^\s{}]+")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)")
ATTRIBUTE = re.compile(r'([A-Za-z_][\w.]*)=("(?:[^"\\]|\\.)*"|(?:[^\s"\\]|\\.)*)', re.S)
RELATIVE_TOLERANCE = 1e-9


class SchematicError(Exception):
    pass


@dataclass
class Attribute:
    value: str
    start: int
    end: int


@dataclass
class Instance:
    symbol: str
    line: int
    block_start: int
    block_end: int
    attributes: dict = field(default_factory=dict)

    @property
    def name(self):
        return self.attributes["name"].value

    @property
    def kind(self):
        return Path(self.symbol).stem

    @property
    def model(self):
        found = self.attributes.get("model")
        return found.value.strip('"') if found else self.kind


@dataclass
class Schematic:
    path: Path
    text: str
    devices: dict
    subcells: dict = field(default_factory=dict)


# reading

def line_of(text, position):
    return text.count("\n", 0, position) + 1


def closing_brace(text, start, path):
    depth, position = 0, start
    while position < len(text):
        character = text[position]
        if character == "\\":
            position += 2
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position
        position += 1
    raise SchematicError(f"{path}:{line_of(text, start)}: brace opened here is never closed")


def records(text, path):
    """(tag, line, fields) per record, a field being ('block', start, end) or ('word', text)."""
    found, position = [], 0
    while True:
        while position < len(text) and text[position] in " \t\r\n":
            position += 1
        if position >= len(text):
            return found
        tag, line = text[position], line_of(text, position)
        if tag not in RECORD_TAGS:
            raise SchematicError(f"{path}:{line}: cannot read a record starting with {tag!r}")
        position += 1
        fields = []
        while position < len(text) and text[position] != "\n":
            character = text[position]
            if character in " \t\r":
                position += 1
            elif character == "{":
                end = closing_brace(text, position, path)
                fields.append(("block", position + 1, end))
                position = end + 1
            elif character == "}":
                raise SchematicError(f"{path}:{line_of(text, position)}: closing brace with no opening one")
            else:
                match = WORD.match(text, position)
                fields.append(("word", match[0]))
                position = match.end()
        found.append((tag, line, fields))


def read_attributes(text, start, end, path, line):
    attributes, position = {}, start
    while True:
        while position < end and text[position] in " \t\r\n":
            position += 1
        if position >= end:
            return attributes
        match = ATTRIBUTE.match(text, position, end)
        if not match:
            raise SchematicError(f"{path}:{line}: cannot read the attributes at {text[position:position + 20]!r}")
        key = match[1].lower()
        if key in attributes:
            raise SchematicError(f"{path}:{line}: attribute {key} is given twice")
        attributes[key] = Attribute(match[2], match.start(2), match.end(2))
        position = match.end()


def project_symbol(symbol, folder):
    """True for the symbol of one of the project's own cells, which a block schematic places"""
    return Path(symbol).parent == Path(".") and (Path(folder) / symbol).is_file() and symbol.endswith(".sym")


def parse(text, path="schematic", subcells=None):
    """Sized kit devices of a schematic by name; subcells, where given, collects the instances of the project's
    own cells, whose symbols lie beside the schematic."""
    devices = {}
    folder = Path(path).parent
    for tag, line, fields in records(text, path):
        if tag != "C":
            continue
        shape = [kind for kind, *_ in fields]
        if shape != ["block", "word", "word", "word", "word", "block"]:
            raise SchematicError(f"{path}:{line}: instance is not 'C {{symbol}} x y rotation flip {{attributes}}'")
        symbol = text[fields[0][1]:fields[0][2]].strip()
        _, block_start, block_end = fields[5]
        instance = Instance(symbol, line, block_start, block_end,
                            read_attributes(text, block_start, block_end, path, line))
        if symbol in WIRING_SYMBOLS:
            continue
        if subcells is not None and project_symbol(symbol, folder):
            if "name" not in instance.attributes:
                raise SchematicError(f"{path}:{line}: {symbol} instance has no name")
            if instance.name in subcells or instance.name in devices:
                raise SchematicError(f"{path}:{line}: instance {instance.name} appears twice")
            subcells[instance.name] = instance
            continue
        if Path(symbol).parent.name != KIT_LIBRARY or instance.kind not in SIZED_ATTRIBUTES:
            raise SchematicError(f"{path}:{line}: symbol {symbol} is neither a sized kit device nor a pin or label")
        if "name" not in instance.attributes:
            raise SchematicError(f"{path}:{line}: {symbol} instance has no name")
        if instance.name in devices or (subcells and instance.name in subcells):
            raise SchematicError(f"{path}:{line}: device {instance.name} appears twice")
        devices[instance.name] = instance
    if not devices and not subcells:
        raise SchematicError(f"{path}: no kit device found")
    return devices


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"schematic {path} not found")
    text = path.read_text()
    subcells = {}
    devices = parse(text, path, subcells)
    return Schematic(path, text, devices, subcells)


def symbol_pins(path):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"symbol {path} not found")
    text = path.read_text()
    pins = []
    for tag, line, fields in records(text, path):
        if tag == "B" and len(fields) == 6 and fields[0] == ("word", "5"):
            attributes = read_attributes(text, fields[5][1], fields[5][2], path, line)
            if "name" in attributes:
                pins.append(attributes["name"].value)
    if not pins:
        raise SchematicError(f"symbol {path} has no pins")
    return pins


# sizes

def spice_number(text):
    match = NUMBER.fullmatch(text.strip('"').lower())
    if not match:
        raise SchematicError(f"{text!r} is not a number")
    return float(match[1]) * SCALES[match[2]]


def table_values(name, device):
    """Attribute text of each sized attribute, from one row of the sizing table."""
    if device.model not in SIZED_ATTRIBUTES:
        raise SchematicError(f"{name}: model {device.model} has no kit symbol here")
    wanted = SIZED_ATTRIBUTES[device.model]
    values = {}
    for key, size in (("w", device.w_um), ("l", device.l_um)):
        if not (isinstance(size, (int, float)) and math.isfinite(size) and size > 0):
            raise SchematicError(f"{name}: {key} = {size!r} um is not a positive size")
        values[key] = f"{float(size):.10g}u"
    for key, count in (("ng", device.ng), ("m", device.m)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SchematicError(f"{name}: {key} = {count!r} is not a positive integer")
        if key in wanted:
            values[key] = str(count)
        elif count != 1 and key not in LAYOUT_ONLY.get(device.model, ()):
            raise SchematicError(f"{name}: {device.model} has no {key}, but the table gives {count}")
    return values


def same_value(key, written, wanted):
    if key in LENGTHS:
        return math.isclose(spice_number(written), spice_number(wanted), rel_tol=RELATIVE_TOLERANCE)
    return written.strip('"') == wanted


def compare_names(schematic, table):
    problems = [f"{name}: in the sizing table, missing from {schematic.path}"
                for name in table if name not in schematic.devices]
    problems += [f"{name}: in {schematic.path}, missing from the sizing table"
                 for name in schematic.devices if name not in table]
    for name, device in table.items():
        instance = schematic.devices.get(name)
        if instance and not instance.kind == instance.model == device.model:
            problems.append(f"{name}: {instance.kind} symbol with model {instance.model}"
                            f" in the schematic, {device.model} in the sizing table")
    return problems


def differences(schematic, table):
    problems = compare_names(schematic, table)
    if SIZES_RECORD not in schematic.text:
        problems.append(f"the note on the generator of the sizes is missing ({SIZES_NOTE})")
    if problems:
        return problems
    for name, device in table.items():
        attributes = schematic.devices[name].attributes
        for key, wanted in table_values(name, device).items():
            if key not in attributes:
                problems.append(f"{name}: {key} missing in the schematic, {wanted} in the sizing table")
                continue
            try:
                equal = same_value(key, attributes[key].value, wanted)
            except SchematicError as error:
                problems.append(f"{name}: {key}: {error}")
                continue
            if not equal:
                problems.append(f"{name}: {key} is {attributes[key].value} in the schematic,"
                                f" {wanted} in the sizing table")
    return problems


def write_sizes(path, table):
    """Rewrite the sized attributes in place. Returns the changes made."""
    schematic = read(path)
    problems = compare_names(schematic, table)
    if problems:
        raise SchematicError("; ".join(problems))

    # collect edits, last first so offsets stay valid
    edits, changes = [], []
    for name, device in table.items():
        instance = schematic.devices[name]
        for key, wanted in table_values(name, device).items():
            found = instance.attributes.get(key)
            if found is None:
                edits.append((instance.block_end, instance.block_end, f" {key}={wanted}"))
                changes.append(f"{name}: {key} = {wanted} (added)")
            elif found.value != wanted:
                edits.append((found.start, found.end, wanted))
                changes.append(f"{name}: {key} {found.value} -> {wanted}")
    text = schematic.text
    for start, end, replacement in sorted(edits, reverse=True):
        text = text[:start] + replacement + text[end:]

    # put the sizes note after the header records
    if SIZES_RECORD not in text:
        body = [line for tag, line, _ in records(text, path) if tag not in HEADER_TAGS]
        lines = text.splitlines(keepends=True)
        place = body[0] - 1 if body else len(lines)
        text = "".join(lines[:place] + [SIZES_RECORD] + lines[place:])
        changes.append("sizes note (added)")

    # read back before replacing the file
    parse(text, path)
    if changes:
        temporary = Path(f"{path}.tmp")
        temporary.write_text(text)
        temporary.replace(path)
    return changes


# netlist

def kit_root():
    setting = os.environ.get("PDK_ROOT")
    if not setting:
        raise SchematicError(f"PDK_ROOT is not set, it must name the folder that holds {KIT}")
    root = Path(setting)
    if not (root / KIT).is_dir():
        raise SchematicError(f"PDK_ROOT {setting} holds no {KIT}")
    if not (root / KIT / "libs.tech" / "xschem" / "xschemrc").is_file():
        raise SchematicError(f"xschemrc of {KIT} not found under {root}")
    return root


def subcircuit(text, cell):
    """(ports, element lines) of .subckt CELL in a netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, elements = None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            elements = []
        elif ports is not None and words[0].lower() == ".ends":
            return ports, elements
        elif ports is not None and not words[0].startswith(("*", ".")):
            elements.append(words)
    if ports is None:
        raise SchematicError(f"no .subckt {cell} in the netlist (a commented one does not count)")
    raise SchematicError(f".subckt {cell} has no .ends")


def netlist(cell="gm_cell", schematic_folder=SCHEMATIC_FOLDER, output_folder=NETLIST_FOLDER, home=XSCHEM_HOME):
    schematic_folder, output_folder, home = Path(schematic_folder), Path(output_folder), Path(home)
    executable = shutil.which("xschem")
    if executable is None:
        raise SchematicError("xschem not found on PATH")
    root = kit_root()
    schematic = read(schematic_folder / f"{cell}.sch")
    ports = symbol_pins(schematic_folder / f"{cell}.sym")

    # start from an empty output and a private start-up folder
    output_folder.mkdir(parents=True, exist_ok=True)
    output = output_folder / f"{cell}.spice"
    output.unlink(missing_ok=True)
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    # xschem keeps only the last --tcl option, so both settings go in one
    command = [executable, "-n", "-s", "-q", "-x",
               "--rcfile", str(root / KIT / "libs.tech" / "xschem" / "xschemrc"),
               "--tcl", f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{schematic_folder.resolve()}",
               "-o", str(output_folder), "--netlist_filename", output.name,
               str(schematic.path.resolve())]
    environment = dict(os.environ, HOME=str(home.resolve()), PDK_ROOT=str(root), PDK=KIT,
                       PWD=str(output_folder.resolve()))
    print(f"schematic: xschem netlists {schematic.path}")
    try:
        result = subprocess.run(command, cwd=output_folder, env=environment, capture_output=True,
                                text=True, timeout=XSCHEM_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise SchematicError(f"xschem did not finish within {XSCHEM_TIMEOUT_S} s") from error
    (output_folder / f"{cell}.xschem.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SchematicError(f"xschem exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    if not output.is_file() or not output.read_text().strip():
        raise SchematicError(f"xschem wrote no netlist {output}")

    # judge what xschem wrote
    text = output.read_text()
    missing = re.findall(r"(?m)^\*\s*(\S+) - +(\S+) +IS MISSING", text)
    if missing:
        raise SchematicError("symbols not found: " + ", ".join(f"{name} ({symbol})" for name, symbol in missing))
    found_ports, elements = subcircuit(text, cell)
    if found_ports != ports:
        raise SchematicError(f".subckt {cell} has ports {' '.join(found_ports)}, the symbol {' '.join(ports)}")
    if not elements:
        raise SchematicError(f".subckt {cell} is empty")
    names = {words[0] for words in elements}
    absent = sorted((set(schematic.devices) | set(schematic.subcells)) - names)
    if absent:
        raise SchematicError(f"devices missing from the netlist: {' '.join(absent)}")
    print(f"schematic: wrote {output} with {len(elements)} elements")
    return output


# block schematics

BLOCK_NOTE = "Written by python3 -m mesta.schematic block {cell} from the connection table in mesta/blocks.py"
PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
INSTANCE_PITCH = 600


def symbol_pin_places(path):
    """{pin: (x, y)} of a symbol, the centre of each pin box"""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"symbol {path} not found")
    text = path.read_text()
    places = {}
    for tag, line, fields in records(text, path):
        if tag == "B" and len(fields) == 6 and fields[0] == ("word", "5"):
            attributes = read_attributes(text, fields[5][1], fields[5][2], path, line)
            if "name" in attributes:
                x0, y0, x1, y1 = (float(word) for _, word in fields[1:5])
                places[attributes["name"].value] = ((x0 + x1) / 2, (y0 + y1) / 2)
    if not places:
        raise SchematicError(f"symbol {path} has no pins")
    return places


def block_symbol(cell, ports):
    """A box symbol with the ports ({name: direction}) down its two sides in .subckt order"""
    half = (len(ports) + 1) // 2
    height = 40 * half + 40
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 -100 -20 100 -20 {{}}", f"L 4 100 -20 100 {height} {{}}", f"L 4 100 {height} -100 {height} {{}}",
             f"L 4 -100 {height} -100 -20 {{}}"]
    for index, port in enumerate(ports):
        left = index < half
        y = 40 * (index if left else index - half) + 20
        x = -140 if left else 140
        lines += [f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={port} dir={ports[port]}}}",
                  f"L 4 {x} {y} {x + 40 if left else x - 40} {y} {{}}",
                  f"T {{{port}}} {-95 if left else 95} {y - 6} 0 {0 if left else 1} 0.2 0.2 {{}}"]
    lines += [f"T {{@symname}} -95 {height + 4} 0 0 0.25 0.25 {{}}", "T {@name} -95 -42 0 0 0.25 0.25 {}"]
    return "\n".join(lines) + "\n"


def block_schematic(cell, ports, instances, folder=SCHEMATIC_FOLDER):
    """The block's schematic: each instance with a net label on every pin, and the ports"""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{BLOCK_NOTE.format(cell=cell)}}} -20 -680 0 0 0.4 0.4 {{}}"]
    label = 0
    for index, (name, (subcell, nets)) in enumerate(instances.items()):
        pins = symbol_pin_places(Path(folder) / f"{subcell}.sym")
        if list(pins) != symbol_pins(Path(folder) / f"{subcell}.sym"):
            raise SchematicError(f"{subcell}.sym names a pin twice")
        if set(pins) != set(nets):
            raise SchematicError(f"{name}: the table connects {' '.join(sorted(nets))}, "
                                 f"{subcell}.sym has {' '.join(sorted(pins))}")
        x, y = INSTANCE_PITCH * (index % 4), INSTANCE_PITCH * (index // 4)
        lines.append(f"C {{{subcell}.sym}} {x} {y} 0 0 {{name={name}}}")
        for pin, (px, py) in pins.items():
            label += 1
            flip = 1 if px > 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} "
                         f"{{name=l{label} sig_type=std_logic lab={nets[pin]}}}")
    for index, port in enumerate(ports):
        lines.append(f"C {{{PORT_SYMBOLS[ports[port]]}}} -400 {-600 + 50 * index} 0 0 "
                     f"{{name=p{index + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


def write_block(cell, folder=SCHEMATIC_FOLDER):
    from mesta.blocks import BLOCKS
    if cell not in BLOCKS:
        raise SchematicError(f"no connection table for block {cell}")
    ports, instances = BLOCKS[cell]
    used = {net for _, nets in instances.values() for net in nets.values()}
    unused = sorted(set(ports) - used)
    if unused:
        raise SchematicError(f"{cell}: ports {' '.join(unused)} reach no instance")
    folder = Path(folder)
    (folder / f"{cell}.sym").write_text(block_symbol(cell, ports))
    (folder / f"{cell}.sch").write_text(block_schematic(cell, ports, instances, folder))
    return folder / f"{cell}.sch"


# command line

def table_of(cell):
    if cell not in CELLS:
        raise SchematicError(f"no sizing for cell {cell}")
    return CELLS[cell]().devices


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesta.schematic")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("sizes", "write the sizing table into the schematics"),
                       ("check", "compare the schematics with the sizing table")):
        command = commands.add_parser(name, help=text)
        command.add_argument("cells", nargs="*", default=sorted(CELLS))
        command.add_argument("--folder", type=Path, default=SCHEMATIC_FOLDER)
    writer = commands.add_parser("block", help="write a block's schematic and symbol from its connection table")
    writer.add_argument("cell")
    writer.add_argument("--folder", type=Path, default=SCHEMATIC_FOLDER)
    netlister = commands.add_parser("netlist", help="netlist a schematic with xschem")
    netlister.add_argument("cell", nargs="?", default="gm_cell")
    netlister.add_argument("--folder", type=Path, default=SCHEMATIC_FOLDER)
    netlister.add_argument("--output", type=Path, default=NETLIST_FOLDER)
    netlister.add_argument("--home", type=Path, default=XSCHEM_HOME)
    options = parser.parse_args(arguments)

    try:
        if options.command == "netlist":
            netlist(options.cell, options.folder, options.output, options.home)
            return 0
        if options.command == "block":
            print(f"schematic: wrote {write_block(options.cell, options.folder)}")
            return 0
        failed = False
        for cell in options.cells:
            path = options.folder / f"{cell}.sch"
            table = table_of(cell)
            if options.command == "sizes":
                changes = write_sizes(path, table)
                for change in changes:
                    print(f"schematic: {cell} {change}")
                print(f"schematic: {path} holds the sizes of {len(table)} devices ({len(changes)} changed)")
            else:
                problems = differences(read(path), table)
                for problem in problems:
                    print(f"schematic: FAIL {cell} {problem}")
                failed = failed or bool(problems)
                if not problems:
                    print(f"schematic: {path} matches the sizing table ({len(table)} devices)")
        return 1 if failed else 0
    except SchematicError as error:
        print(f"schematic: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
