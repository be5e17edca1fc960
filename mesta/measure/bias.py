# Bias bench on a netlist of the cell

import math
from pathlib import Path

from mesta import spice

REPOSITORY = Path(__file__).resolve().parents[2]
DECK = REPOSITORY / "benches" / "bias.sp"
NETLIST = REPOSITORY / "build" / "netlist" / "bias.spice"
OUTPUTS = tuple(f"ib{index}_ua" for index in range(1, 7))
TOLERANCE_UA = 1e-3


class BenchError(Exception):
    pass


def deck(corner, netlist=NETLIST, deck_path=DECK):
    """The bias bench with the corner's models and the cell's netlist, as signoff would run it."""
    netlist, deck_path = Path(netlist), Path(deck_path)
    for path in (netlist, deck_path):
        if not path.is_file():
            raise BenchError(f"{path} not found")
    title, *body = deck_path.read_text().splitlines()
    return "\n".join([title, spice.header(corner), f".include {netlist.resolve()}", *body, ""])


def currents(found):
    """The six output currents in uA from the printed figures; the least and greatest must agree with them."""
    values = {}
    for name in OUTPUTS:
        value = found.get(name)
        if value is None:
            raise BenchError(f"{name} not printed")
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        values[name] = value
    for name, expected in (("ib_min_ua", min(values.values())), ("ib_max_ua", max(values.values()))):
        value = found.get(name)
        if value is None or not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        if abs(value - expected) > TOLERANCE_UA:
            raise BenchError(f"{name} = {value} disagrees with the outputs ({expected})")
    return values


def run(corner, folder, netlist=NETLIST):
    """Output currents and the other printed figures of one run."""
    found, _ = spice.run(deck(corner, netlist), folder)
    return currents(found), found
