# Q cell bench

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from mesta import spice
from mesta.headroom import read_devices

CELL = "gm_q"
PORTS = ("inp", "inn", "outp", "outn", "ibias", "qtrim0", "qtrim1", "qtrim2", "vdd", "vss")
NETLIST = spice.REPOSITORY / "build" / "netlist" / f"{CELL}.spice"
FOLDER = spice.REPOSITORY / "build" / "gm_q_bench"
BITS = 3
CODES = tuple(range(2 ** BITS))
CM_V = 0.6
BIAS_A = 10e-6
LIN_V = 0.3
SWEEP_V = 0.32
STEP_V = 0.02
F0_HZ = 25e6
HEADROOM_LIMIT_V = 0.050

# the cell is judged with its inputs and outputs on the same nodes, at balance and at +/-0.15 V per side
HEADROOM_STATES = {"balance": 0.0, "plus": LIN_V, "minus": -LIN_V}

# Devices that carry no bias current are left out of the headroom: the slice gate switches and the
# trim inverters sit in their linear region or off by design.
UNBIASED_PREFIXES = ("XMW", "XMI")


class BenchError(Exception):
    pass


def ports(netlist):
    """Ports of the cell in the netlist's own order, checked against the nets of the bench"""
    words = spice.subcircuit_text(netlist, CELL)[0].split()[2:]
    found = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        found.append(word.lower())
    if sorted(found) != sorted(PORTS):
        raise BenchError(f".subckt {CELL} has the ports {' '.join(found)}, the bench drives {' '.join(PORTS)}")
    return found


def instance(name, order, nets):
    return f"{name} {' '.join(nets[port] for port in order)} {CELL}"


def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** BITS:
        raise BenchError(f"Q trim code {code!r} is not an integer from 0 to {2 ** BITS - 1}")
    return [code >> bit & 1 for bit in range(BITS)]


def drive(order):
    """The cell under test with its outputs at its inputs' voltages"""
    lines = ["vsup vdd 0 {vdd}", f"ib vdd ibias dc {BIAS_A:g}", f"vcm cm 0 {CM_V:g}",
             "vd vid 0 dc 0 ac 1", "eip inp cm vid 0 0.5", "ein inn cm vid 0 -0.5",
             "vop outp inp 0", "von outn inn 0"]
    for bit in range(BITS):
        lines += [f"vbit{bit} bit{bit} 0 dc 0", f"eq{bit} qtrim{bit} 0 bit{bit} 0 {{vdd}}"]
    nets = {port: port for port in PORTS} | {"vss": "0"}
    return lines + [instance("xdut", order, nets)]


def loads(order):
    """Two copies at code 0: one with its inputs held and its outputs driven, one the other way round"""
    lines = [f"vcm cm 0 {CM_V:g}", "vsupg vddg 0 {vdd}", f"ibg vddg ibg dc {BIAS_A:g}", "vo vod 0 dc 0 ac 1",
             "egp op cm vod 0 0.5", "egn on cm vod 0 -0.5", "vgp op opx 0", "vgn on onx 0"]
    held = {port: "0" for port in PORTS} | {"inp": "cm", "inn": "cm", "outp": "opx", "outn": "onx",
                                           "ibias": "ibg", "vdd": "vddg"}
    lines.append(instance("xg", order, held))
    lines += ["vsupc vddc 0 {vdd}", f"ibc vddc ibc dc {BIAS_A:g}",
              "vci ci cm dc 0 ac 0.5", "vcn cn cm dc 0 ac -0.5"]
    driven = {port: "0" for port in PORTS} | {"inp": "ci", "inn": "cn", "outp": "cm", "outn": "cm",
                                             "ibias": "ibc", "vdd": "vddc"}
    return lines + [instance("xc", order, driven)]


def codes_deck(header, netlist, order, title=f"{CELL} bench, codes"):
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', *drive(order), ".control"]

    # supply current at code 0
    lines += ["op", "let idd_ua = -i(vsup)*1e6", "print idd_ua"]

    # every code: the DC current into W, gQ at balance and its largest deviation over the range, then its
    # real part at f0
    for code in CODES:
        lines += [f"alter vbit{bit} dc={value}" for bit, value in enumerate(code_bits(code))]
        lines += ["op", f"let icm{code}_ua = (i(vop) + i(von))/2*1e6", f"print icm{code}_ua",
                  f"dc vd {-SWEEP_V:g} {SWEEP_V:g} {STEP_V:g}",
                  "let iq = (i(vop) - i(von))/2", "let g = deriv(iq)",
                  f"meas dc gq{code} find g at=0",
                  f"let err = abs(g/gq{code} - 1)*100",
                  f"meas dc lin{code} max err from={-LIN_V:g} to={LIN_V:g}",
                  f"let gq{code}_us = gq{code}*1e6", f"let lin{code}_pct = lin{code}",
                  f"print gq{code}_us lin{code}_pct",
                  f"ac lin 1 {F0_HZ:g} {F0_HZ:g}",
                  f"let gqf{code}_us = real((i(vop) - i(von))/2)*1e6", f"print gqf{code}_us"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def loads_deck(header, netlist, order, title=f"{CELL} bench, output conductance and capacitances"):
    omega = 2 * math.pi * F0_HZ
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', *loads(order), ".control",
             "dc vo -0.01 0.01 0.02", "let igo = (i(vgp) - i(vgn))/2", "let gout_us = (igo[1] - igo[0])/0.02*1e6",
             "print gout_us",
             f"ac lin 1 {F0_HZ:g} {F0_HZ:g}",
             f"let cout_ff = imag((i(vgp) - i(vgn))/2)/{omega / 2:.6e}*1e15",
             f"let cin_ff = -imag((i(vci) - i(vcn))/2)/{omega / 2:.6e}*1e15",
             "print cout_ff cin_ff", ".endc", ".end", ""]
    return "\n".join(lines)


def collect(found, codes=CODES):
    """The printed figures of one run, every one present and finite"""
    figures = {name: spice.need(found, name) for name in ("idd_ua", "gout_us", "cout_ff", "cin_ff")}
    for code in codes:
        for name in (f"gq{code}_us", f"lin{code}_pct", f"gqf{code}_us", f"icm{code}_ua"):
            figures[name] = spice.need(found, name, f" at code {code}")
    return figures


def judge(figures, codes=CODES):
    """Steps between neighbouring codes, the least and the largest, the worst linearity of any code and the
    DC current into W of the largest size"""
    if len(codes) < 2:
        raise BenchError("a trim needs two codes at least")
    missing = [name for code in codes for name in (f"gq{code}_us", f"lin{code}_pct", f"icm{code}_ua")
               if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)}")
    steps = [figures[f"gq{code}_us"] - figures[f"gq{previous}_us"] for previous, code in zip(codes, codes[1:])]
    least = min(range(len(steps)), key=lambda index: steps[index])
    largest = max(range(len(steps)), key=lambda index: steps[index])
    worst = max(codes, key=lambda code: figures[f"lin{code}_pct"])
    largest_cm = max(codes, key=lambda code: abs(figures[f"icm{code}_ua"]))
    return {"icm_ua": figures[f"icm{largest_cm}_ua"], "icm_code": largest_cm,"step_min_us": steps[least], "step_min_code": codes[least + 1],
            "step_max_us": steps[largest], "step_max_code": codes[largest + 1],
            "lin_err_pct": figures[f"lin{worst}_pct"], "lin_err_code": worst,
            "monotonic": int(all(step > 0 for step in steps))}


def run(header, netlist, folder):
    order = ports(netlist)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    found, _ = spice.run(codes_deck(header, netlist, order), Path(folder) / "codes")
    more, _ = spice.run(loads_deck(header, netlist, order), Path(folder) / "loads")
    found |= more
    figures = collect(found)
    return figures | judge(figures)


# headroom on the schematic

def headroom_deck(header, netlist, order, devices, title=f"{CELL} saturation margins"):
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', *drive(order), ".control"]
    for state, vid in HEADROOM_STATES.items():
        lines += [f"alter vd dc={vid:g}", "op"]
        for device in devices:
            name = f"{device.name}_{state}"
            lines += [f"let {name} = abs({device.probe('vds')}) - abs({device.probe('vdss')})", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def judged(devices):
    return [device for device in devices if not device.diode and not device.name.upper().startswith(UNBIASED_PREFIXES)]


def headroom(header, netlist, folder):
    """Smallest margin of every judged device over the states, and the state that gives it"""
    order = ports(netlist)
    _, _, devices = read_devices(netlist, CELL)
    chosen = judged(devices)
    if not chosen:
        raise BenchError(f"no biased MOS device in .subckt {CELL} of {netlist}")
    found, _ = spice.run(headroom_deck(Path(header).resolve(), Path(netlist).resolve(), order, chosen), folder)
    margins = {}
    for device in chosen:
        values = {state: spice.need(found, f"{device.name}_{state}") for state in HEADROOM_STATES}
        state = min(values, key=values.get)
        margins[device.name] = (values[state], state)
    return margins


def worst_margin(margins):
    if not margins:
        raise BenchError("no margin to judge")
    name = min(margins, key=lambda key: margins[key][0])
    return name, *margins[name]


# every width scaled, as the planted fault q_cell_doubled does to the sizing table

WIDTH = re.compile(r"(?i)(\bw=)([0-9.]+(?:e[-+]?\d+)?)(u?)")


def widened(netlist, factor, folder):
    """A copy of the netlist whose .subckt gm_q has every device width multiplied by factor"""
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not factor > 0:
        raise BenchError(f"width factor {factor!r} must be a positive number")
    lines = spice.subcircuit_text(netlist, CELL)
    scaled, count = [], 0
    for line in lines[1:-1]:
        line, found = WIDTH.subn(lambda match: f"{match[1]}{float(match[2]) * factor:.6g}{match[3]}", line)
        scaled.append(line)
        count += found
    if not count:
        raise BenchError(f".subckt {CELL} of {netlist} gives no device a width")
    path = Path(folder) / f"{CELL}_widths_{factor:g}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([lines[0], *scaled, lines[-1], ""]))
    return path


# command line

def header_file(corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(spice.header(corner))
    return path


def printed(figures, codes=CODES):
    names = ["idd_ua", "icm_ua", "gout_us", "cin_ff", "cout_ff", "step_min_us", "step_max_us", "lin_err_pct",
             "monotonic"]
    names += [f"gq{code}_us" for code in codes] + [f"gqf{code}_us" for code in codes]
    return [f"{name} = {figures[name]:.6g}" for name in names]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesta.measure.gm_q_bench",
                                     description="gQ per Q trim code, its linearity, output conductance, "
                                                 "capacitances and supply current of the Q cell.")
    parser.add_argument("--netlist", type=Path, help=f"netlist holding .subckt {CELL} (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner of the limits file (default: the header in $SIGNOFF_HEADER, else tt)")
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--widths", type=float, default=1.0,
                        help="multiply every device width of the cell by this factor first (2 for q_cell_doubled)")
    parser.add_argument("--headroom", action="store_true",
                        help="print vds - vdsat of every biased device instead (schematic netlist only)")
    options = parser.parse_args(arguments)
    start = time.monotonic()
    try:
        # find the header, corner, folder and netlist
        header = os.environ.get("SIGNOFF_HEADER")
        name = os.environ.get("SIGNOFF_CORNER", "tt")
        corner = None
        if options.corner or not header:
            corner = spice.corner_named(options.corner or "tt")
            name = corner.name
        folder = options.folder or Path(os.environ.get("SIGNOFF_DIR") or FOLDER / name)
        if corner is not None:
            header = header_file(corner, folder)
        netlist = options.netlist or Path(os.environ.get("SIGNOFF_NETLIST") or NETLIST)
        if options.widths != 1.0:
            netlist = widened(netlist, options.widths, folder)

        if options.headroom:
            margins = headroom(header, netlist, folder)
            for device, (margin, state) in margins.items():
                print(f"gm_q: {device:8s} {margin * 1e3:7.1f} mV ({state})")
            device, margin, state = worst_margin(margins)
            word = "PASS" if margin >= HEADROOM_LIMIT_V else "FAIL"
            print(f"gm_q: {word} worst margin {margin * 1e3:.1f} mV ({device}, {state}) at {name}")
            return 0 if margin >= HEADROOM_LIMIT_V else 1
        figures = run(header, netlist, folder)
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"gm_q: FAIL {error}")
        return 1

    print(f"gm_q: {CELL} from {netlist} at {name} in {time.monotonic() - start:.1f} s")
    print("gm_q: code  gQ (uS)  at f0 (uS)  deviation (%)  into W (uA)")
    for code in CODES:
        print(f"gm_q: {code:4d} {figures[f'gq{code}_us']:8.3f} {figures[f'gqf{code}_us']:11.3f}"
              f" {figures[f'lin{code}_pct']:14.2f} {figures[f'icm{code}_ua']:12.3f}")
    for line in printed(figures):
        print(line)
    if not figures["monotonic"]:
        print(f"gm_q: FAIL gQ falls from code {figures['step_min_code'] - 1} to {figures['step_min_code']}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
