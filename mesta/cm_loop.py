# Common-mode loop gain of gm_cell

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from mesta import spice

REPOSITORY = Path(__file__).resolve().parents[1]
NETLIST = REPOSITORY / "build" / "netlist" / "gm_cell.spice"
BENCH = REPOSITORY / "benches" / "gm_cm.sp"
RUN_FOLDER = REPOSITORY / "build" / "cm_loop"
BREAK_NET = "vcmfb"
BREAK_DEVICES = ("XMQ1", "XMQ2")
BREAK_PORT = "cmbreak"
AGREEMENT_DEG = 6.0
PM_MIN_DEG = 60.0


class LoopError(Exception):
    pass


def broken_subckt(lines, devices=BREAK_DEVICES, net=BREAK_NET):
    """The cell with the named devices' pins on net moved to a new port, and net brought out as a port."""
    header, *body = lines
    moved = set()
    out = [f"{header} {net} {BREAK_PORT}"]
    for line in body:
        words = line.split()
        if words and words[0] in devices:
            if net not in words[1:]:
                raise LoopError(f"{words[0]} has no pin on {net}")
            words = [words[0]] + [BREAK_PORT if word == net else word for word in words[1:]]
            moved.add(words[0])
            line = " ".join(words)
        out.append(line)
    missing = sorted(set(devices) - moved)
    if missing:
        raise LoopError(f"devices not found in the cell: {' '.join(missing)}")
    return out


def bench_parameters():
    """Load of the common-mode bench: MIM width and length, the next stage and the rest of the node per side."""
    values = {}
    for line in BENCH.read_text().splitlines():
        if line.lower().startswith(".param"):
            for word in line.split()[1:]:
                key, _, value = word.partition("=")
                values[key] = value
    missing = [key for key in ("cmim_w", "cmim_l", "cnext", "crest") if key not in values]
    if missing:
        raise LoopError(f"{BENCH} sets no {' '.join(missing)}")
    return values


def loop_deck(corner, subckt, load):
    """Voltage and current injection at the break, one AC run each (Middlebrook's double injection)."""
    return "\n".join([
        f"gm_cell common-mode loop gain at {corner.name}", spice.header(corner), *subckt,
        f"vsup vdd 0 {corner.vdd:g}", "ib vdd ibias dc 10u", "vref vcm 0 0.6",
        "vip inp 0 0.6", "vin inn 0 0.6",
        f"xdut inp inn outp outn vcm ibias vdd 0 ret fwd gm_cell",
        "vinj fwdi ret dc 0 ac 1", "vamm fwdi fwd dc 0", "iinj 0 fwdi dc 0 ac 0",
        f"xcint outp outn cap_cmim w={load['cmim_w']} l={load['cmim_l']} m=1",
        f"cnp outp 0 {{{load['cnext']} + {load['crest']}}}", f"cnn outn 0 {{{load['cnext']} + {load['crest']}}}",
        "lhold outp outn 1g",
        ".control", "op",
        "ac dec 200 100k 3g", "let tv = -v(ret)/v(fwdi)",
        "alter vinj ac=0", "alter iinj ac=1",
        "ac dec 200 100k 3g", "let ti = i(vinj)/i(vamm)",
        "let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)",
        "wrdata loop.txt real(t) imag(t)",
        ".endc", ".end", ""])


def margin(frequency, loop):
    """Phase margin and crossover of a loop gain that is positive real at low frequency."""
    magnitude = np.abs(loop)
    if not magnitude[0] > 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz does not start above 1")
    crossings = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise LoopError("loop gain never falls through 1")
    index = crossings[0]
    phase = np.unwrap(np.angle(loop))
    fraction = -math.log(magnitude[index]) / (math.log(magnitude[index + 1]) - math.log(magnitude[index]))
    crossover = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
    at_crossover = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 180.0 + math.degrees(at_crossover), crossover


def read_loop(path):
    if not Path(path).is_file():
        raise LoopError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 4 or len(data) < 10:
        raise LoopError(f"{path} holds {data.shape} values, not a frequency sweep")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def loop_gain(corner, lines, folder, devices=BREAK_DEVICES, net=BREAK_NET):
    subckt = broken_subckt(lines, devices, net)
    folder = Path(folder)
    spice.run(loop_deck(corner, subckt, bench_parameters()), folder)
    return margin(*read_loop(folder / "loop.txt"))


def closed_loop(corner, lines, folder):
    """The common-mode bench itself, run on the same cell."""
    bench = BENCH.read_text().splitlines()
    deck = "\n".join([bench[0], spice.header(corner), *lines, *bench[1:], ""])
    found, _ = spice.run(deck, folder)
    return spice.need(found, "cm_pm_deg"), spice.need(found, "cm_fc_mhz") * 1e6


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesta.cm_loop",
                                     description="common-mode loop gain of gm_cell by double injection at the "
                                                 "CMFB gates, against the closed-loop estimate of the gm_cm bench")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--folder", type=Path, default=RUN_FOLDER)
    options = parser.parse_args(arguments)

    try:
        lines = spice.subcircuit_text(options.netlist)
        chosen = spice.corners()
        if options.corners:
            chosen = [corner for corner in chosen if corner.name in options.corners]
            if len(chosen) != len(options.corners):
                raise LoopError(f"unknown corner among {' '.join(options.corners)}")
        print(f"cm_loop: {options.netlist}, break at the {' and '.join(BREAK_DEVICES)} pins on {BREAK_NET}")
        print("corner    loop-gain PM (deg)  crossover (MHz)  bench PM (deg)  crossover (MHz)  difference (deg)")
        failed = False
        for corner in chosen:
            pm_loop, fc_loop = loop_gain(corner, lines, options.folder / f"{corner.name}_loop")
            pm_bench, fc_bench = closed_loop(corner, lines, options.folder / f"{corner.name}_bench")
            difference = pm_bench - pm_loop
            bad = abs(difference) > AGREEMENT_DEG or pm_loop < PM_MIN_DEG
            failed = failed or bad
            print(f"{corner.name:9s} {pm_loop:18.1f} {fc_loop / 1e6:16.1f} {pm_bench:15.1f} {fc_bench / 1e6:16.1f}"
                  f" {difference:+17.1f}{'  FAIL' if bad else ''}")
    except (LoopError, spice.SpiceError) as error:
        print(f"cm_loop: FAIL {error}")
        return 1
    print(f"cm_loop: {'FAIL' if failed else 'PASS'} (loop-gain PM at least {PM_MIN_DEG:g} deg, "
          f"bench within {AGREEMENT_DEG:g} deg of it)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
