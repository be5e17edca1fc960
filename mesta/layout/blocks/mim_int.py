# Integrating capacitors of the loop filter

from mesta import sizing
from mesta.layout.primitives.mim_array_cc import mim_array_cc
from mesta.layout.tcl import Layout

# ports in .subckt order and the array terminal each one is labelled on
PORTS = {"xp": "a1", "xn": "b1", "wp": "a2", "wn": "b2", "vss": "dummy"}


def draw(block=None):
    block = sizing.mim_int() if block is None else block
    capacitor = block.devices["XCX1"]
    units = [2 * block.devices[name].m for name in ("XCX1", "XCW1")]
    for first, second in (("XCX1", "XCX2"), ("XCW1", "XCW2")):
        if block.devices[first] != block.devices[second]:
            raise ValueError(f"{first} and {second} must be equal, each holds one plate orientation of its capacitor")
    top = Layout("mim_int")
    terminals = mim_array_cc(unit=capacitor.w_um, units=units, name="mim_int_array").place_into(top)

    # label the ports on the left spines
    for index, (port, role) in enumerate(PORTS.items()):
        terminal = terminals[role][0]
        top.label(port, terminal.layer, terminal.box, port=index)
    return top
