# Feed-in transconductor

import dataclasses

from mesta import sizing
from mesta.layout.blocks import gm_cell

CIRCUIT = dataclasses.replace(gm_cell.GM_CELL, name="gm_feed")


def draw(devices=None):
    """Layout of gm_feed, gm_cell's circuit drawn from the half-size table of mesta.sizing."""
    return gm_cell.draw(sizing.gm_feed().devices if devices is None else devices, CIRCUIT)
