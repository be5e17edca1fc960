# Schematics of the primitive test cells

# Written from the parameter sets alone. This module must not import the placing code (mesta.layout.devices,
# mesta.layout.primitives, mesta.layout.tcl), so that a placing error cannot reach both sides of LVS.

from __future__ import annotations

import math
import sys
from pathlib import Path

from mesta.cli import over_cells
from mesta.layout.testcells import CELLS

ROOT = Path(__file__).resolve().parents[2]
MOS_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


class SchematicError(ValueError):
    pass


def length(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SchematicError(f"{name} must be a number of um, not {value!r}")
    if value <= 0:
        raise SchematicError(f"{name} must be positive, not {value}")
    return value


def count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SchematicError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return value


def needed(parameters, *names):
    missing = [name for name in names if parameters.get(name) is None]
    if missing:
        raise SchematicError(f"missing parameter {', '.join(missing)}")


def um(value):
    return f"{round(value, 4):g}u"


def mos(name, drain, gate, source, bulk, device, width, gate_length, fingers):
    if device not in MOS_DEVICES:
        raise SchematicError(f"unknown device {device!r}; use one of {', '.join(MOS_DEVICES)}")
    return f"X{name} {drain} {gate} {source} {bulk} {device} w={um(width)} l={um(gate_length)} ng={fingers} m=1"


def rppd(name, plus, minus, bulk, width, body_length):
    length("resistor w", width)
    length("resistor l", body_length)
    return f"X{name} {plus} {minus} {bulk} rppd w={um(width)} l={um(body_length)} b=0 m=1"


def port_of(ports, role):
    """The port that carries a terminal role."""
    for port, carried in ports.items():
        if carried == role:
            return port
    raise SchematicError(f"no port carries the terminal {role!r}")


def diffpair_devices(parameters, ports):
    needed(parameters, "device", "w", "l", "fingers")
    width, gate_length = length("w", parameters["w"]), length("l", parameters["l"])
    fingers = count("fingers", parameters["fingers"], 2)
    sources = parameters.get("sources", "shared")
    if sources not in ("shared", "separate"):
        raise SchematicError(f"sources must be 'shared' or 'separate', not {sources!r}")
    source = {"a": "s", "b": "s"} if sources == "shared" else {"a": "sa", "b": "sb"}
    gates = parameters.get("gates", "separate")
    if gates not in ("shared", "separate"):
        raise SchematicError(f"gates must be 'shared' or 'separate', not {gates!r}")
    gate = {"a": "g", "b": "g"} if gates == "shared" else {"a": "ga", "b": "gb"}
    bulk = port_of(ports, "bulk")
    lines = [mos(f"M{index}", port_of(ports, f"d{side}"), port_of(ports, gate[side]), port_of(ports, source[side]), bulk,
                 parameters["device"], fingers * width, gate_length, fingers)
             for index, side in enumerate("ab", 1)]
    if parameters.get("resistor") is not None:
        resistor_width, resistor_length = parameters["resistor"]
        lines.append(rppd("R1", port_of(ports, "sa"), port_of(ports, "sb"), bulk, resistor_width, resistor_length))
    return lines


def mirror_devices(parameters, ports):
    needed(parameters, "device", "w", "l", "reference", "outputs")
    width, gate_length = length("w", parameters["w"]), length("l", parameters["l"])
    outputs = parameters["outputs"]
    if not isinstance(outputs, (list, tuple)) or not outputs:
        raise SchematicError(f"outputs must be a list of unit counts, not {outputs!r}")
    units = {"ref": count("reference", parameters["reference"])}
    units.update({f"out{index}": count(f"output {index} ratio", ratio) for index, ratio in enumerate(outputs, 1)})
    diode = parameters.get("diode", True)
    gate = port_of(ports, "ref") if diode else port_of(ports, "g")
    bulk = port_of(ports, "bulk")
    source = bulk if parameters.get("source_to_bulk", True) else port_of(ports, "s")
    return [mos(f"M{index}", port_of(ports, drain), gate, source, bulk, parameters["device"],
                2 * unit * width, gate_length, 2 * unit)
            for index, (drain, unit) in enumerate(units.items(), 1)]


def ring_devices(parameters, ports, content):
    needed(parameters, "kind", "inner")
    if parameters["kind"] not in ("substrate", "nwell"):
        raise SchematicError(f"unknown ring kind {parameters['kind']!r}")
    bulk = port_of(ports, "bulk")
    needed(content, "device", "w", "l")
    if content["device"] == "rppd":
        return [rppd("R1", port_of(ports, "a"), port_of(ports, "b"), bulk, content["w"], content["l"])]
    return [mos("M1", port_of(ports, "d"), port_of(ports, "g"), port_of(ports, "s"), bulk, content["device"],
                length("w", content["w"]), length("l", content["l"]), 1)]


def strap_devices(parameters, ports, resistor):
    needed(parameters, "bottom", "top", "box")
    needed(resistor, "w", "l")
    return [rppd("R1", port_of(ports, "left.top"), port_of(ports, "right.top"), port_of(ports, "bulk"),
                 resistor["w"], resistor["l"])]


def cmim(name, top, bottom, side):
    return f"X{name} {top} {bottom} cap_cmim w={um(side)} l={um(side)} m=1"


def mim_array_devices(parameters, ports):
    """Half of each capacitor's units with the top plate on a, half on b, and the ring of dummies on their own net.

    The ring holds one unit on every place around the most nearly square grid of all the units. A dummy has
    both plates on one net, so LVS drops it on both sides; the layout tests check that the ring is closed.
    """
    needed(parameters, "unit", "units")
    side = length("unit", parameters["unit"])
    units = parameters["units"]
    if not isinstance(units, (list, tuple)) or not units:
        raise SchematicError(f"units must be a list of unit counts, not {units!r}")
    names = [("a", "b")] if len(units) == 1 else [(f"a{index}", f"b{index}") for index in range(1, len(units) + 1)]
    lines = []
    for index, ((a, b), capacitor_units) in enumerate(zip(names, units), 1):
        if count(f"unit count of capacitor {index}", capacitor_units, 2) % 2:
            raise SchematicError(f"capacitor {index} needs an even unit count to split its plates evenly, not {capacitor_units}")
        a, b = port_of(ports, a), port_of(ports, b)
        for unit in range(capacitor_units):
            top, bottom = (a, b) if unit < capacitor_units // 2 else (b, a)
            lines.append(cmim(f"C{index}_{unit + 1}", top, bottom, side))
    total = sum(units)
    rows = max(divisor for divisor in range(1, total + 1) if total % divisor == 0 and divisor * divisor <= total)
    ring = 2 * (rows + total // rows) + 4
    dummy = port_of(ports, "dummy")
    lines += [cmim(f"D{unit}", dummy, dummy, side) for unit in range(1, ring + 1)]
    return lines


def schematic(cell, cells=CELLS):
    """The .subckt of a test cell, as text."""
    if cell not in cells:
        raise SchematicError(f"unknown test cell {cell!r}")
    entry = cells[cell]
    ports, parameters = entry.get("ports"), entry.get("parameters")
    if not ports or parameters is None:
        raise SchematicError(f"{cell}: the parameter set needs ports and parameters")
    kind = entry.get("primitive")
    if kind == "diffpair_cc":
        lines = diffpair_devices(parameters, ports)
    elif kind == "mirror_ratio":
        lines = mirror_devices(parameters, ports)
    elif kind == "guard_ring":
        lines = ring_devices(parameters, ports, entry.get("content") or {})
    elif kind == "via_strap":
        lines = strap_devices(parameters, ports, entry.get("resistor") or {})
    elif kind == "mim_array_cc":
        lines = mim_array_devices(parameters, ports)
    else:
        raise SchematicError(f"{cell}: unknown primitive {kind!r}")
    return "\n".join([f"* {cell}: schematic written from its parameter set",
                      f".subckt {cell} {' '.join(ports)}", *lines, ".ends", ""])


def write(cell, root=None):
    folder = Path(ROOT if root is None else root) / "build" / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text(schematic(cell))
    return path


def main(argv=None):
    return over_cells(argv, "python3 -m mesta.netlist.primitives", "Write test cell schematics.", CELLS,
                      lambda cell: write(cell).relative_to(ROOT), (SchematicError,), verb=None)


if __name__ == "__main__":
    sys.exit(main())
