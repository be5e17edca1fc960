# Bias reference floorplan

from __future__ import annotations

from mesta import sizing
from mesta.layout.blocks.gm_cell import Circuit, draw as draw_circuit

OUTPUTS = range(1, sizing.BIAS_OUTPUTS + 1)
PORTS = (*(f"ib{index}" for index in OUTPUTS), "vcm", "vdd", "vss")

# Drain, gate and source of each MOS device, as in the schematic
MOS_NETS = {
    "XM1": ("n1", "n1", "vss"),
    "XM2": ("nd", "n1", "nr"),
    "XM3": ("nc", "nc", "n1"),
    "XM4": ("pb", "nc", "nd"),
    "XM5": ("pa", "pg", "vdd"),
    "XM6": ("pd", "pg", "vdd"),
    "XMC5": ("nc", "pb", "pa"),
    "XMC6": ("pg", "pb", "pd"),
    **{f"XMO{index}": (f"o{index}", "pg", "vdd") for index in OUTPUTS},
    **{f"XMCO{index}": (f"ib{index}", "pb", f"o{index}") for index in OUTPUTS},
    "XS1": ("su", "vss", "vdd"),
    "XS2": ("su", "n1", "vss"),
    "XS3": ("pg", "su", "n1"),
}

PASSIVES = {
    "XR1": ("rsil", "nr", "vss"),
    "XRB": ("rppd", "pg", "pb"),
    "XRV1": ("rppd", "vdd", "vcm"),
    "XRV2": ("rppd", "vcm", "vss"),
}

BIAS = Circuit("bias", PORTS, MOS_NETS, PASSIVES, {}, differential=False)

# Shelf widths tried. Wider shelves than the transconductor's give the cell about the height of a
# transconductor, so that it stands in a row of the loop filter.
BUDGETS = range(20000, 100001, 2000)


def draw(devices=None):
    """Layout of bias from the sizing table (by default the one that mesta.sizing gives)."""
    devices = sizing.bias().devices if devices is None else devices
    return draw_circuit(devices, BIAS, budgets=BUDGETS)
