# ngspice runs at the sign-off corners

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
LIMITS = REPOSITORY / "signoff" / "bpdsm.limits.toml"
KIT = "ihp-sg13g2"
TIMEOUT_S = 300

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    cap: str = "typ"
    res: str = "typ"


def limits_table(path=LIMITS):
    """The locked limits file, read."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"limits file {path} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from error


def corners(path=LIMITS):
    """The sign-off corners of the locked limits file, in its order."""
    path = Path(path)
    table = limits_table(path)
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                entry.get("cap", "typ"), entry.get("res", "typ")))
        except KeyError as error:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from error
    if not found:
        raise SpiceError(f"{path} names no corner")
    return found


def corner_named(name, path=LIMITS):
    for corner in corners(path):
        if corner.name == name:
            return corner
    raise SpiceError(f"no corner {name!r} in {path}")


def kit_ngspice_folder():
    setting = os.environ.get("PDK_ROOT")
    if not setting:
        raise SpiceError(f"PDK_ROOT is not set, it must name the folder that holds {KIT}")
    if not (Path(setting) / KIT).is_dir():
        raise SpiceError(f"PDK_ROOT {setting} holds no {KIT}")
    folder = Path(setting) / KIT / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise SpiceError(f"kit models not found under {folder / 'models'}")
    return folder


def header(corner):
    """Model libraries, temperature and supply of one corner, as the sign-off runs write them."""
    models = kit_ngspice_folder() / "models"
    return "\n".join([
        f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ""])


def run(deck, folder, timeout=TIMEOUT_S, name="run"):
    """Run a deck in batch in its own folder as NAME.sp; returns the printed 'name = value' figures and the log."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice not found on PATH")
    kit = kit_ngspice_folder()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.log").unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")

    # one thread, and the kit named here whatever the shell says
    environment = dict(os.environ, PDK_ROOT=str(kit.parents[2]), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([executable, "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice did not finish within {timeout} s in {folder}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}")
    errors = [line for line in log.splitlines() if re.match(r"(?i)\s*error", line)]
    if errors:
        raise SpiceError(f"ngspice reported in {folder}: {errors[0].strip()}")
    return figures(result.stdout), log


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            continue
        if name.lower() in found:
            raise SpiceError(f"{name} printed twice")
        found[name.lower()] = number
    return found


def need(found, name, where=""):
    """A printed figure that must be there and finite."""
    value = found.get(name.lower())
    if value is None:
        raise SpiceError(f"{name} not printed{where}")
    if not math.isfinite(value):
        raise SpiceError(f"{name} is {value}{where}")
    return value


def subcircuit_text(netlist, cell="gm_cell"):
    """The .subckt block of one cell in a netlist file, continuation lines joined."""
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"netlist {path} not found")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", cell] or line.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if start is None:
        raise SpiceError(f"no .subckt {cell} in {path}")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise SpiceError(f".subckt {cell} in {path} has no .ends")
    return lines[start:end + 1]
