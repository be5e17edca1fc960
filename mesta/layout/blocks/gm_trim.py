# Trimmed transconductor

from mesta import sizing
from mesta.layout.blocks import gm_cell

PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "trim0", "trim1", "trim2", "trim3", "vdd", "vss")

# Each side's chain runs from its source node inwards to the centre node rm, the most significant bit
# outside, so that the largest switches sit where the differential swing is smallest
CHAIN = {side: (f"s{side}", f"ra{side}", f"rb{side}", f"rc{side}", f"rd{side}", "rm") for side in "12"}
BIT_ORDER = (3, 2, 1, 0)

# The shelf search is asked to keep these shelves next to each other in this order, bottom to top. It
# stops with bits 1 and 0 below the chain and bits 3 and 2 above it, which routes with every differential
# pair within 3 % of capacitance; the full order, forced, leaves rd1 and rd2 no mirrored routes.
SEQUENCE = ("switch3", "switch2", "switch1", "switch0", "degeneration")


def chain_tables():
    """MOS nets of the switches, passive nets of the fixed and switched halves, the switches' pair rows, and
    the order of the halves in the drawn chain, left to right."""
    mos, passives, pairs = {}, {}, {}
    for side, nodes in CHAIN.items():
        left = side == "1"
        outer_first = (lambda outer, inner: (outer, inner)) if left else (lambda outer, inner: (inner, outer))
        passives[f"XRF{side}"] = ("rppd", *outer_first(nodes[0], nodes[1]))
        for position, bit in enumerate(BIT_ORDER):
            outer, inner = nodes[position + 1], nodes[position + 2]
            passives[f"XRT{bit}{side}"] = ("rppd", *outer_first(outer, inner))
            mos[f"XMW{bit}{side}"] = (outer, f"trim{bit}", inner)
    for bit in BIT_ORDER:
        pairs[f"switch{bit}"] = (f"XMW{bit}1", f"XMW{bit}2", "AB")
    left = ["XRF1", *(f"XRT{bit}1" for bit in BIT_ORDER)]
    right = [name[:-1] + "2" for name in reversed(left)]
    return mos, passives, pairs, {"degeneration": tuple(left + right)}


def circuit():
    mos, passives, pairs, chains = chain_tables()
    fixed = {name: nets for name, nets in gm_cell.PASSIVES.items() if name != "XRD"}
    return gm_cell.Circuit("gm_trim", PORTS, {**gm_cell.MOS_NETS, **mos}, {**fixed, **passives},
                           {**gm_cell.PAIRS, **pairs}, chains, SEQUENCE)


def draw(devices=None):
    """Layout of gm_trim from the table of mesta.sizing."""
    return gm_cell.draw(sizing.gm_trim().devices if devices is None else devices, circuit())
