"""Cascode gate windows of gm_cell

For each corner and bias current, the gates of the NMOS cascodes (XMK1, XMK2) and of the PMOS
cascodes (XMC1, XMC2) are driven from ideal sources and swept, with the outputs held 0.15 V above
and below the output common mode that the cell itself sets in unity feedback, and the study prints the range of each gate voltage over which the cascode and
the device under it keep vds - vdsat of at least the headroom limit in both swing states. It prints
beside it the voltage that the cell's own bias gives at that current, and how far inside the window
that lies (negative: outside). A bias voltage must move with the current no more than the window does.

Run: python3 -m benches.studies.cascode_window [--currents 8.5,10,11.5] [--corners tt ff_hot]
"""
import argparse
import re
import sys
from pathlib import Path

from mesta import headroom, spice

REPOSITORY = Path(__file__).resolve().parents[2]
NETLIST = REPOSITORY / "build" / "netlist" / "gm_cell.spice"
FOLDER = REPOSITORY / "build" / "studies" / "cascode_window"
STEP_V = 0.005
SWING_V = headroom.SWING_V   # differential; each output moves by half of it
SIDES = {
    # gate net of the cascodes, the cascodes, the devices under them, sweep range
    "n": ("vgk", ("XMK1", "XMK2"), ("XMN1", "XMN2"), (0.30, 0.80)),
    "p": ("vgc", ("XMC1", "XMC2"), ("XMP1", "XMP2"), (0.30, 0.80)),
}
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


class WindowError(Exception):
    pass


def window(points, limit=headroom.LIMIT_V):
    """(low, high) of the gate voltages whose margin is at least limit, from (voltage, margin) points,
    each edge found by linear interpolation between the points on either side of it.

    The points must be in rising order of voltage and finite; a window with a hole in it, or one that
    touches an end of the sweep, is refused, because its edge was not found.
    """
    if len(points) < 3:
        raise WindowError(f"{len(points)} points are too few for a window")
    voltages = [voltage for voltage, _ in points]
    if any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise WindowError("the gate voltages are not in rising order")
    if any(margin != margin or abs(margin) == float("inf") for _, margin in points):
        raise WindowError("a margin is not finite")
    inside = [index for index, (_, margin) in enumerate(points) if margin >= limit]
    if not inside:
        return None
    if inside != list(range(inside[0], inside[-1] + 1)):
        raise WindowError("the margin dips below the limit inside the window")
    if inside[0] == 0 or inside[-1] == len(points) - 1:
        raise WindowError("the window reaches an end of the sweep")

    def crossing(outside, within):
        (v0, m0), (v1, m1) = points[outside], points[within]
        return v0 + (limit - m0) / (m1 - m0) * (v1 - v0)

    return crossing(inside[0] - 1, inside[0]), crossing(inside[-1] + 1, inside[-1])


def depth(value, span):
    """How far value lies inside span (negative: outside), or None without a span."""
    if span is None:
        return None
    return min(value - span[0], span[1] - value)


def ideal_gates(lines):
    """The cell with the cascodes' gates on nets of their own, driven by ideal sources from ports."""
    ports = lines[0].split()
    header = " ".join(ports[:2] + ports[2:] + ["vgk", "vgc"])
    body = []
    found = {side: 0 for side in SIDES}
    for line in lines[1:-1]:
        words = line.split()
        for side, (net, cascodes, _, _) in SIDES.items():
            if words and words[0] in cascodes:
                words[2] = net
                found[side] += 1
        body.append(" ".join(words))
    missing = [SIDES[side][1] for side, count in found.items() if count != 2]
    if missing:
        raise WindowError(f"the netlist lacks the cascodes {missing}")
    return [header, *body, lines[-1]]


def deck(corner, lines, plain, current, side, bias_nets):
    net, cascodes, under, (low, high) = SIDES[side]
    count = int(round((high - low) / STEP_V)) + 1
    other = 0.48 if side == "p" else 0.52   # the other gate near its window's middle at tt
    text = [f"cascode window {side} at {corner.name}", spice.header(corner), *ideal_gates(lines), *plain,
            f"vsup vdd 0 {corner.vdd:g}", f"ib vdd ibias dc {current:g}", "vref vcm 0 0.6",
            "vic cmi 0 0.6", "vop outp 0 0.75", "von outn 0 0.45",
            f"vgate gate 0 {low:g}", f"vother other 0 {other:g}",
            "xdut cmi cmi outp outn vcm ibias vdd 0 " + ("gate other" if side == "n" else "other gate") + " gm_cell_ideal",
            # a copy with its own bias to read the voltages that the cell's bias gives
            f"ibb vdd ibiasb dc {current:g}",
            "xbias fbn fbp fbp fbn vcm ibiasb vdd 0 gm_cell",
            ".control", "op"]
    text += [f"let bias_{side} = v({bias_nets[side]})", f"print bias_{side}",
             "let vocm = (v(fbp) + v(fbn))/2", "print vocm", f"let high = vocm + {SWING_V / 2:g}",
             f"let low = vocm - {SWING_V / 2:g}", "set vhigh = $&high", "set vlow = $&low"]
    for index in range(count):
        text += [f"alter vgate dc={low + index * STEP_V:.4f}"]
        for state, (up, down) in {"a": ("vhigh", "vlow"), "b": ("vlow", "vhigh")}.items():
            text += [f"alter vop dc=${up}", f"alter von dc=${down}", "op"]
            for name in (*cascodes, *under):
                probe = f"@n.xdut.{name.lower()}.n{MODELS['n' if name in SIDES['n'][1] + SIDES['n'][2] else 'p']}"
                text += [f"let m_{name}_{index}_{state} = abs({probe}[vds]) - abs({probe}[vdss])",
                         f"print m_{name}_{index}_{state}"]
    text += [".endc", ".end", ""]
    return "\n".join(text), [low + index * STEP_V for index in range(count)]


def bias_nets(lines):
    """Nets of the cell that the cascodes' gates are tied to."""
    nets = {}
    for line in lines[1:-1]:
        words = line.split()
        for side, (_, cascodes, _, _) in SIDES.items():
            if words and words[0] == cascodes[0]:
                nets[side] = f"xbias.{words[2]}" if words[2] != "ibias" else "ibiasb"
    if set(nets) != set(SIDES):
        raise WindowError("the netlist lacks a cascode")
    return nets


def run(corner, lines, plain, current, side, folder):
    text, voltages = deck(corner, lines, plain, current, side, bias_nets(plain))
    found, _ = spice.run(text, folder)
    net, cascodes, under, _ = SIDES[side]
    points = []
    for index, voltage in enumerate(voltages):
        margins = [spice.need(found, f"m_{name}_{index}_{state}", f" at {corner.name}")
                   for name in (*cascodes, *under) for state in "ab"]
        points.append((voltage, min(margins)))
    return window(points), spice.need(found, f"bias_{side}", f" at {corner.name}")


def cell_lines(netlist):
    lines = spice.subcircuit_text(netlist, "gm_cell")
    lines[0] = re.sub(r"^\.subckt gm_cell", ".subckt gm_cell_ideal", lines[0])
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.cascode_window", description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--currents", default="8.5,10,11.5", help="bias currents in uA")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    options = parser.parse_args(arguments)
    try:
        currents = [float(value) * 1e-6 for value in options.currents.split(",")]
        lines = cell_lines(options.netlist)
        plain = spice.subcircuit_text(options.netlist, "gm_cell")
        corners = [corner for corner in spice.corners() if not options.corners or corner.name in options.corners]
        if not corners:
            raise WindowError(f"no corner named {' '.join(options.corners)}")
        print("gate windows in V where the cascodes and the devices under them keep "
              f"{headroom.LIMIT_V * 1e3:g} mV, and the cell's own bias")
        print("corner   I (uA)    NMOS window    bias   inside      PMOS window    bias   inside")
        for corner in corners:
            for current in currents:
                row = [f"{corner.name:8s} {current * 1e6:6.2f}"]
                for side in SIDES:
                    span, bias = run(corner, lines, plain, current, side,
                                     options.folder / f"{corner.name}_{current * 1e6:.2f}_{side}")
                    inside = depth(bias, span)
                    shown = f"{span[0]:.3f} to {span[1]:.3f}" if span else "      none      "
                    row.append(f"  {shown}  {bias:.3f}  " + (f"{inside * 1e3:+5.0f} mV" if inside is not None else "     -  "))
                print("".join(row), flush=True)
    except (WindowError, spice.SpiceError, ValueError) as error:
        print(f"cascode_window: FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
