# Saturation margins of gm_cell and its variants

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from mesta import spice

REPOSITORY = Path(__file__).resolve().parents[1]
NETLIST_FOLDER = REPOSITORY / "build" / "netlist"
NETLIST = NETLIST_FOLDER / "gm_cell.spice"
RUN_FOLDER = REPOSITORY / "build" / "headroom"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
LIMIT_V = 0.050
SWING_V = 0.3
BIAS_A = 10e-6
GM_CELL_PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss")

# differential input and output of each operating point, in volts
JUDGED = {"balance": (0.0, 0.0), "out+": (0.0, SWING_V), "out-": (0.0, -SWING_V)}
INPUT_SWING = {"in+": (SWING_V, 0.0), "in-": (-SWING_V, 0.0),
               "in+out+": (SWING_V, SWING_V), "in+out-": (SWING_V, -SWING_V),
               "in-out+": (-SWING_V, SWING_V), "in-out-": (-SWING_V, -SWING_V)}
FREE_SWING = {"free+": SWING_V, "free-": -SWING_V}


class HeadroomError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    model: str

    @property
    def diode(self):
        return self.drain == self.gate

    def probe(self, parameter, instance="xdut"):
        return f"@n.{instance}.{self.name.lower()}.n{self.model}[{parameter}]"


@dataclass
class CornerResult:
    corner: str
    vocm: float
    margins: dict = field(default_factory=dict)
    free_cm: dict = field(default_factory=dict)


# netlist

def read_devices(netlist, cell="gm_cell"):
    lines = spice.subcircuit_text(netlist, cell)
    ports = [word for word in lines[0].split()[2:] if "=" not in word]
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        positional = [word for word in words if "=" not in word]
        if len(positional) >= 6 and positional[5] in MOS_MODELS:
            devices.append(Mos(words[0], positional[1], positional[2], positional[3], positional[5]))
    if not devices:
        raise HeadroomError(f"no {' or '.join(MOS_MODELS)} device in .subckt {cell} of {netlist}")
    return ports, lines, devices


# decks

def testbench_lines(corner):
    return [f"vsup vdd 0 {corner.vdd:g}", f"ib vdd ibias dc {BIAS_A:g}", "vref vcm 0 0.6"]


def vocm_deck(corner, subckt, cell="gm_cell"):
    return "\n".join([f"{cell} output common mode at {corner.name}", spice.header(corner), *subckt,
                      *testbench_lines(corner),
                      f"xfb fbn fbp fbp fbn vcm ibias vdd 0 {cell}",
                      ".control", "op", "let vocm = (v(fbp) + v(fbn))/2", "print vocm", ".endc", ".end", ""])


def state_tag(name):
    return name.replace("+", "p").replace("-", "m")


def states_deck(corner, subckt, devices, vocm, cell="gm_cell"):
    lines = [f"{cell} saturation margins at {corner.name}", spice.header(corner), *subckt,
             *testbench_lines(corner),
             f"vic cmi 0 {vocm:.6f}", "vd vid 0 0",
             "eip inp cmi vid 0 0.5", "ein inn cmi vid 0 -0.5",
             f"vop outp 0 {vocm:.6f}", f"von outn 0 {vocm:.6f}",
             f"xdut inp inn outp outn vcm ibias vdd 0 {cell}",
             # a copy whose outputs only have their difference held, so that its own loop sets the common mode
             f"ibf vdd ibiasf dc {BIAS_A:g}", "vodf outfp outfn 0",
             f"xfree cmi cmi outfp outfn vcm ibiasf vdd 0 {cell}",
             ".control"]
    for name, (vid, vod) in {**JUDGED, **INPUT_SWING}.items():
        tag = state_tag(name)
        lines += [f"alter vd dc={vid:g}", f"alter vop dc={vocm + vod / 2:.6f}", f"alter von dc={vocm - vod / 2:.6f}", "op"]
        for device in devices:
            lines += [f"let {device.name}_{tag} = abs({device.probe('vds')}) - abs({device.probe('vdss')})",
                      f"print {device.name}_{tag}"]
    lines += ["alter vd dc=0", f"alter vop dc={vocm:.6f}", f"alter von dc={vocm:.6f}"]
    for name, vod in FREE_SWING.items():
        tag = state_tag(name)
        lines += [f"alter vodf dc={vod:g}", "op", f"let cm_{tag} = (v(outfp) + v(outfn))/2", f"print cm_{tag}"]
        for device in devices:
            lines += [f"let {device.name}_{tag} = abs({device.probe('vds', 'xfree')}) - abs({device.probe('vdss', 'xfree')})",
                      f"print {device.name}_{tag}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# runs

def run_corner(corner, subckt, devices, folder, cell="gm_cell"):
    found, _ = spice.run(vocm_deck(corner, subckt, cell), Path(folder) / f"{corner.name}_vocm")
    vocm = spice.need(found, "vocm", f" at {corner.name}")
    if not 0.3 < vocm < 0.9:
        raise HeadroomError(f"output common mode {vocm:.3f} V at {corner.name} is outside any working range")
    found, _ = spice.run(states_deck(corner, subckt, devices, vocm, cell), Path(folder) / corner.name)
    result = CornerResult(corner.name, vocm)
    for device in devices:
        result.margins[device.name] = {
            name: spice.need(found, f"{device.name}_{state_tag(name)}", f" at {corner.name}")
            for name in (*JUDGED, *INPUT_SWING, *FREE_SWING)}
    result.free_cm = {name: spice.need(found, f"cm_{state_tag(name)}", f" at {corner.name}") for name in FREE_SWING}
    return result


# judgement

def worst(result, devices, states):
    """(margin, device, state) of the smallest margin among the devices in the given states."""
    pool = [(result.margins[device.name][state], device.name, state) for device in devices for state in states]
    if not pool:
        raise HeadroomError("nothing to judge")
    return min(pool)


def judged_devices(devices):
    return [device for device in devices if not device.diode]


def verdict(results, devices, limit=LIMIT_V):
    """(passed, worst margin, device, corner) over the judged states of every corner."""
    judged = judged_devices(devices)
    if not results:
        raise HeadroomError("no corner was run")
    margin, name, state, corner = min((*worst(result, judged, JUDGED), result.corner) for result in results)
    return margin >= limit, margin, name, f"{corner}, {state}"


def table(results, devices, limit=LIMIT_V):
    corner_names = [result.corner for result in results]
    width = max(9, *(len(name) for name in corner_names))
    rows = ["Worst vds - vdsat in mV at balance and with the outputs at +/-0.3 V differential about the cell's own",
            "output common mode (judged), and with the inputs at +/-0.3 V differential as well (not judged).",
            "",
            "device  " + "".join(f"{name:>{2 * width + 1}s}" for name in corner_names),
            "        " + "".join(f"{'judged':>{width}s} {'inputs':>{width}s}" for _ in corner_names)]
    for device in devices:
        cells = []
        for result in results:
            judged_margin = min(result.margins[device.name][state] for state in JUDGED)
            input_margin = min(result.margins[device.name][state] for state in INPUT_SWING)
            flag = "!" if judged_margin < limit and not device.diode else " "
            cells.append(f"{judged_margin * 1e3:{width - 1}.0f}{flag} {input_margin * 1e3:{width}.0f}")
        note = "  diode, not judged" if device.diode else ""
        rows.append(f"{device.name:8s}" + "".join(cells) + note)
    rows += ["",
             "With the common mode left to the cell's own loop and +/-0.3 V held across the outputs (not judged):",
             "corner    vocm (V)  shift + (mV)  shift - (mV)  worst margin (mV)"]
    judged = judged_devices(devices)
    for result in results:
        margin, name, state = worst(result, judged, FREE_SWING)
        shifts = [(result.free_cm[state] - result.vocm) * 1e3 for state in FREE_SWING]
        rows.append(f"{result.corner:9s} {result.vocm:8.3f} {shifts[0]:+13.0f} {shifts[1]:+13.0f}"
                    f" {margin * 1e3:12.0f} ({name})")
    return "\n".join(rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesta.headroom",
                                     description="vds - vdsat of every MOS device of gm_cell or a variant "
                                                 "at the sign-off corners")
    parser.add_argument("--cell", default="gm_cell", help="gm_cell or a variant with its ports first")
    parser.add_argument("--netlist", type=Path, help="the cell's schematic netlist by default")
    parser.add_argument("--corners", nargs="*", help="corner names; every corner of the limits file by default")
    parser.add_argument("--limits", type=Path, default=spice.LIMITS)
    parser.add_argument("--folder", type=Path, default=RUN_FOLDER)
    parser.add_argument("--limit-mv", type=float, default=LIMIT_V * 1e3)
    options = parser.parse_args(arguments)

    try:
        netlist = options.netlist or NETLIST_FOLDER / f"{options.cell}.spice"
        ports, subckt, devices = read_devices(netlist, options.cell)
        if ports != list(GM_CELL_PORTS):
            raise HeadroomError(f"{options.cell} ports are {' '.join(ports)}, not gm_cell's")
        chosen = spice.corners(options.limits)
        if options.corners:
            unknown = sorted(set(options.corners) - {corner.name for corner in chosen})
            if unknown:
                raise HeadroomError(f"unknown corners: {' '.join(unknown)}")
            chosen = [corner for corner in chosen if corner.name in options.corners]
        print(f"headroom: {len(devices)} MOS devices of {netlist}, {len(chosen)} corners")
        results = []
        for corner in chosen:
            print(f"headroom: running {corner.name}", flush=True)
            results.append(run_corner(corner, subckt, devices, options.folder / options.cell, options.cell))
        limit = options.limit_mv * 1e-3
        print(table(results, devices, limit))
        passed, margin, name, where = verdict(results, devices, limit)
    except (HeadroomError, spice.SpiceError) as error:
        print(f"headroom: FAIL {error}")
        return 1
    word = "PASS" if passed else "FAIL"
    print(f"headroom: {word} worst judged margin {margin * 1e3:.1f} mV ({name} at {where}), limit {limit * 1e3:g} mV")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
