# Capacitance symmetry of differential nets

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal
from pathlib import Path

GM_CELL_PAIRS = (("outp", "outn"), ("inp", "inn"), ("f1", "f2"), ("g1", "g2"), ("s1", "s2"))

GROUND = frozenset({"0", "gnd"})

# longest first, so that meg and mil win over m
SCALES = (("meg", "1e6"), ("mil", "25.4e-6"), ("t", "1e12"), ("g", "1e9"), ("k", "1e3"), ("m", "1e-3"),
          ("u", "1e-6"), ("n", "1e-9"), ("p", "1e-12"), ("f", "1e-15"))

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?", re.IGNORECASE)

# element letters whose first terminals are fixed in number
FIXED_TERMINALS = {"m": 4, "d": 2, "v": 2, "i": 2}

# a figure is printed rounded up to this step in percent
STEP = Decimal("0.0001")

# digits kept before rounding up, which drops the noise of float sums
DIGITS = 9


# resistor models whose body Magic extracts as a node of its own
BODY_MODELS = frozenset({"rppd", "rhigh", "rsil"})


class SymmetryError(Exception):
    pass


@dataclass(frozen=True)
class Reading:
    totals: dict
    floating: tuple
    nets: frozenset
    capacitors: int
    bodies: tuple = ()


def parse_value(text, unit=""):
    """Value of a SPICE number with its scale suffix and, after a scale, the unit letter given"""
    lowered = text.lower()
    match = NUMBER.match(lowered)
    if match is None:
        raise SymmetryError(f"not a number: {text!r}")

    # scale in decimal, so that 10f and 0.01p give the same float
    value = Decimal(match.group(0))
    rest = lowered[match.end():]
    for suffix, scale in SCALES:
        if rest.startswith(suffix):
            value *= Decimal(scale)
            rest = rest[len(suffix):]

            # A bare F is femto, as in ngspice. Only after a scale (1pF, 1fF) is it the unit.
            if unit and rest == unit:
                rest = ""
            break
    if rest:
        raise SymmetryError(f"unknown suffix {text[len(text) - len(rest):]!r} in {text!r}")
    return float(value)


def net_of(node, ports=()):
    """Net of an extracted node: the pieces NET__* of an R+C extraction belong to NET"""
    node = node.lower()

    # a port keeps its whole name, even one that holds __
    for port in sorted(ports, key=len, reverse=True):
        if node == port or node.startswith(port + "__"):
            return port
    return node.split("__", 1)[0]


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments removed, numbered by their first line"""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        # drop inline comments
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise SymmetryError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def split_subcircuits(lines):
    """Top-level lines and the body and ports of each .subckt"""
    top = []
    subcircuits = {}
    current = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SymmetryError(f"line {number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise SymmetryError(f"line {number}: .subckt without a name")
            current = words[1].lower()
            if current in subcircuits:
                raise SymmetryError(f"line {number}: .subckt {current} defined twice")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise SymmetryError(f"line {number}: .ends without .subckt")
            current = None
        elif current is None:
            top.append((number, line))
        else:
            subcircuits[current][1].append((number, line))
    if current is not None:
        raise SymmetryError(f".subckt {current} has no .ends")
    return top, subcircuits


def choose(top, subcircuits, cell):
    """Ports and element lines of the cell to read"""
    stray = [number for number, line in top if line[0].lower() == "c"]
    if subcircuits and stray:
        raise SymmetryError(f"line {stray[0]}: capacitor outside the .subckt")
    if cell is not None:
        cell = cell.lower()
        if cell not in subcircuits:
            raise SymmetryError(f"no .subckt {cell} in the netlist")
        return subcircuits[cell]
    if len(subcircuits) > 1:
        names = ", ".join(sorted(subcircuits))
        raise SymmetryError(f"the netlist holds several subcircuits ({names}), name one with --cell")
    if subcircuits:
        return next(iter(subcircuits.values()))
    return [], top


def terminals(words, number, subcircuits):
    """Nodes of a device line"""
    letter = words[0][0].lower()
    if letter in FIXED_TERMINALS:
        count = FIXED_TERMINALS[letter]
        if len(words) < count + 2:
            raise SymmetryError(f"line {number}: {words[0]} needs {count} nodes and a model or value")
        return words[1:count + 1]

    # subcircuit instance: nodes up to the model name, which precedes the first parameter
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise SymmetryError(f"line {number}: {words[0]} has no node")
    model = words[end - 1].lower()
    if model in subcircuits:
        raise SymmetryError(f"line {number}: {words[0]} instantiates .subckt {model}, so the netlist is not flat")
    return words[1:end - 1]


def read_netlist(text, cell=None):
    """Total capacitance of every net and the nets that touch only capacitors"""
    top, subcircuits = split_subcircuits(logical_lines(text))
    ports, body = choose(top, subcircuits, cell)

    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        parent[find(first)] = find(second)

    anchored = set(ports)
    nodes = set(ports)
    totals = {}
    capacitors = 0
    coupled = {}
    resistors = []

    # read every element
    for number, line in body:
        words = line.split()
        letter = words[0][0].lower()
        if letter == ".":
            keyword = words[0].lower()
            if keyword in (".end", ".global", ".option", ".options"):
                continue
            raise SymmetryError(f"line {number}: {keyword} is not read here: {line}")
        if letter == "c":
            if len(words) not in (4, 5):
                raise SymmetryError(f"line {number}: capacitor not of the form 'Cname a b value': {line}")
            try:
                value = parse_value(words[3], unit="f")
                if len(words) == 5:
                    if not words[4].lower().startswith("m="):
                        raise SymmetryError("a parameter other than m")
                    value *= parse_value(words[4][2:])
            except SymmetryError as error:
                raise SymmetryError(f"line {number}: {error}: {line}") from None
            if value < 0:
                raise SymmetryError(f"line {number}: negative capacitance: {line}")
            first, second = words[1].lower(), words[2].lower()
            nodes.update((first, second))
            capacitors += 1
            coupled.setdefault(first, set()).add(net_of(second, ports))
            coupled.setdefault(second, set()).add(net_of(first, ports))

            # a capacitor within one net adds nothing to its total
            if net_of(first, ports) != net_of(second, ports):
                for node in (first, second):
                    totals.setdefault(net_of(node, ports), []).append(value)
        elif letter == "r":
            if len(words) < 4:
                raise SymmetryError(f"line {number}: resistor not of the form 'Rname a b value': {line}")
            first, second = words[1].lower(), words[2].lower()
            nodes.update((first, second))

            # Each floating net is tied to ground through 1e15 ohm (Rfloat) so that ngspice can solve.
            # Ground is no net of the cell, so such a resistor anchors nothing.
            if first not in GROUND and second not in GROUND:
                join(first, second)
        elif letter in "xmdvi":
            # Designed capacitors (cap_cmim) are devices here, so only the extracted wiring is summed.
            found = [node.lower() for node in terminals(words, number, subcircuits)]
            nodes.update(found)
            anchored.update(found)
            model = next((word for word in words if "=" in word), None)
            model = words[words.index(model) - 1].lower() if model else words[-1].lower()
            if letter == "x" and model in BODY_MODELS:
                resistors.append((words[0], net_of(found[0], ports), net_of(found[1], ports)))
        else:
            raise SymmetryError(f"line {number}: element {words[0]} is not read here: {line}")

    if capacitors == 0:
        raise SymmetryError("the netlist holds no capacitor")

    # join the pieces of each net
    nets = {}
    for node in nodes - GROUND:
        nets.setdefault(net_of(node, ports), []).append(node)
    for pieces in nets.values():
        for piece in pieces[1:]:
            join(pieces[0], piece)

    # find groups with no device terminal and no port
    groups = {}
    for node in nodes - GROUND:
        groups.setdefault(find(node), set()).add(node)
    floating = []
    for members in groups.values():
        if not members & anchored:
            neighbours = set().union(*(coupled.get(node, set()) for node in members))
            floating.append((tuple(sorted({net_of(node, ports) for node in members})), neighbours))
    floating.sort(key=lambda group: group[0])

    # Magic extracts a resistor's body as a node that touches only capacitors. A group that couples to
    # both terminals of a resistor is taken as that body, one body to a resistor.
    bodies = []
    for name, first, second in resistors:
        for index, (group, neighbours) in enumerate(floating):
            if first in neighbours and second in neighbours:
                bodies.append((name, group))
                del floating[index]
                break

    totals = {net: math.fsum(values) for net, values in totals.items() if net not in GROUND}
    return Reading(totals, tuple(group for group, _ in floating), frozenset(nets), capacitors, tuple(bodies))


def imbalance_pct(first, second):
    """|Ca - Cb| / mean(Ca, Cb) * 100"""
    mean = (first + second) / 2
    if mean <= 0:
        raise SymmetryError("a pair with no capacitance on either net has no imbalance")
    return abs(first - second) / mean * 100


def figure_name(first, second):
    return "sym_" + re.sub(r"[^a-z0-9_]", "_", f"{first}_{second}") + "_pct"


def measure(reading, pairs):
    """Imbalance of each pair in percent, by figure name, and the worst"""
    if not pairs:
        raise SymmetryError("no net pair to measure")
    figures = {}
    for first, second in pairs:
        first, second = first.lower(), second.lower()
        if first == second:
            raise SymmetryError(f"pair {first}/{second} names one net twice")
        for net in (first, second):
            if net not in reading.nets:
                raise SymmetryError(f"net {net} is not in the netlist")
        name = figure_name(first, second)
        if name in figures:
            raise SymmetryError(f"pair {first}/{second} is listed twice")
        try:
            figures[name] = imbalance_pct(reading.totals.get(first, 0.0), reading.totals.get(second, 0.0))
        except SymmetryError as error:
            raise SymmetryError(f"pair {first}/{second}: {error}") from None
    figures["sym_worst_pct"] = max(figures.values())
    return figures


def printed(value):
    # Round up, so that a figure just past a limit never prints at it.
    return str(Decimal(round(value, DIGITS)).quantize(STEP, rounding=ROUND_CEILING))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesta.measure.symmetry",
                                     description="Print the capacitance imbalance of differential net pairs.")
    parser.add_argument("netlist", nargs="?", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", help="the .subckt to read when the netlist holds several")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("NET_A", "NET_B"),
                        help="a differential pair; repeat for more (default: the pairs of gm_cell)")
    options = parser.parse_args(arguments)

    try:
        path = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise SymmetryError("no netlist given and SIGNOFF_NETLIST is not set")
        path = Path(path)
        if not path.is_file():
            raise SymmetryError(f"no netlist at {path}")
        reading = read_netlist(path.read_text(), options.cell)
        pairs = [tuple(pair) for pair in options.pair] if options.pair else list(GM_CELL_PAIRS)
        figures = measure(reading, pairs)
    except (SymmetryError, OSError, UnicodeDecodeError) as error:
        print(f"symmetry: error: {error}", file=sys.stderr)
        return 1

    # report the pairs
    print(f"symmetry: {path}: {reading.capacitors} capacitors on {len(reading.nets)} nets")
    for first, second in pairs:
        first, second = first.lower(), second.lower()
        totals = [reading.totals.get(net, 0.0) * 1e15 for net in (first, second)]
        print(f"symmetry: {first} {totals[0]:.3f} fF, {second} {totals[1]:.3f} fF")
    for name, group in reading.bodies:
        total = sum(reading.totals.get(net, 0.0) for net in group)
        print(f"symmetry: body of {name}: {' '.join(group)} {total * 1e15:.3f} fF")
    for group in reading.floating:
        total = sum(reading.totals.get(net, 0.0) for net in group)
        print(f"symmetry: floating: {' '.join(group)} {total * 1e15:.3f} fF")
    for name, value in figures.items():
        print(f"{name} = {printed(value)}")
    print(f"floating_nodes = {len(reading.floating)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
