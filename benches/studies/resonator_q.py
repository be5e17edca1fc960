"""Resonator Q of two gm_cells

Two gm_cell copies (gmx from X to W, gmf from W back to X with its sign) with the node MIM of the sizing
floating across X and across W, no Q cell, run in AC at every corner; f0 and Q are fitted to W over an AC
current into X. The second case puts one more full-size cell on each node, its inputs at the common mode,
which stands for the feed-in cells. Bench-only 1 GH inductors hold X and W at balance at DC.

Run: python3 -m benches.studies.resonator_q [--netlist build/signoff/bpdsm/netlists/gm_cell.spice] [--corners tt]
"""
import argparse
import sys
from pathlib import Path

from mesta import sizing, spice
from mesta.measure import resonance

REPOSITORY = Path(__file__).resolve().parents[2]
NETLIST = REPOSITORY / "build" / "signoff" / "bpdsm" / "netlists" / "gm_cell.spice"
FOLDER = REPOSITORY / "build" / "studies" / "resonator_q"
CASES = {"two cells": False, "with a cell on each node": True}


class StudyError(Exception):
    pass


def deck(corner, subckt, loaded, mim_um, folder):
    lines = [f"resonator at {corner.name}", spice.header(corner), *subckt,
             f"vsup vdd 0 {corner.vdd:g}", "vref vcm 0 0.6",
             "ibx vdd ibx dc 10u", "ibf vdd ibf dc 10u",
             "xgmx xp xn wp wn vcm ibx vdd 0 gm_cell",
             "xgmf wn wp xp xn vcm ibf vdd 0 gm_cell",
             f"xcx xp xn cap_cmim w={mim_um:g}u l={mim_um:g}u m=1",
             f"xcw wp wn cap_cmim w={mim_um:g}u l={mim_um:g}u m=1",
             # bench-only DC holds and drive
             "lhx xp xn 1g", "lhw wp wn 1g",
             "iin xn xp dc 0 ac 1u"]
    if loaded:
        lines += ["vcmi cmi 0 0.6",
                  "ibl1 vdd ibl1 dc 10u", "xload1 cmi cmi xp xn vcm ibl1 vdd 0 gm_cell",
                  "ibl2 vdd ibl2 dc 10u", "xload2 cmi cmi wp wn vcm ibl2 vdd 0 gm_cell"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", "ac lin 401 15meg 35meg",
              "let w = v(wp) - v(wn)", f"wrdata {folder / 'response.txt'} w", ".endc", ".end", ""]
    return "\n".join(lines)


def read_response(path):
    """Frequencies and complex W from the wrdata file of the AC run"""
    try:
        return resonance.read_ac(path, "w")
    except resonance.ResonanceError as error:
        raise StudyError(str(error)) from None


def run(corner, subckt, loaded, mim_um, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "response.txt").unlink(missing_ok=True)
    spice.run(deck(corner, subckt, loaded, mim_um, folder), folder)
    try:
        return resonance.fit(*read_response(folder / "response.txt"))
    except resonance.ResonanceError as error:
        raise StudyError(f"{corner.name}: {error}") from error


def table(results, corners):
    rows = ["| case | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for case, found in results.items():
        rows.append(f"| Q, {case} | " + " | ".join(f"{found[name].q:.1f}" for name in corners) + " |")
        rows.append(f"| f0 (MHz), {case} | " + " | ".join(f"{found[name].f0_hz / 1e6:.2f}" for name in corners) + " |")
    return "\n".join(rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.resonator_q", description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    options = parser.parse_args(arguments)
    try:
        subckt = spice.subcircuit_text(options.netlist, "gm_cell")
        corners = [corner for corner in spice.corners() if not options.corners or corner.name in options.corners]
        if not corners:
            raise StudyError(f"no corner named {' '.join(options.corners)}")
        mim_um = sizing.gm_cell().hand["w_mim"]
        print(f"resonator_q: {options.netlist}, node MIM {mim_um:g} um square", flush=True)
        results = {}
        for case, loaded in CASES.items():
            results[case] = {}
            for corner in corners:
                found = run(corner, subckt, loaded, mim_um, options.folder / f"{'loaded' if loaded else 'plain'}_{corner.name}")
                print(f"resonator_q: {case} at {corner.name}: f0 {found.f0_hz / 1e6:.3f} MHz, Q {found.q:.1f}", flush=True)
                results[case][corner.name] = found
        print(table(results, [corner.name for corner in corners]))
    except (StudyError, spice.SpiceError) as error:
        print(f"resonator_q: FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
