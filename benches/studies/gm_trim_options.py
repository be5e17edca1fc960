"""Gm trim options of gm_cell

Run: python3 -m benches.studies.gm_trim_options [--candidates degeneration steering] [--corners tt] [--codes 0,7,15]
"""
import argparse
import math
import re
import sys
import time
from pathlib import Path

from mesta import sizing, spice

REPOSITORY = Path(__file__).resolve().parents[2]
NETLIST = REPOSITORY / "build" / "netlist" / "gm_cell.spice"
GM_BENCH = REPOSITORY / "benches" / "gm.sp"
INTEGRATOR_BENCH = REPOSITORY / "benches" / "gm_int.sp"
FOLDER = REPOSITORY / "build" / "studies" / "gm_trim_options"
BITS = 4
CODES = tuple(range(2 ** BITS))
CORNERS = ("tt", "ff_cold", "ss_hot")
CAP_FACTORS = (0.9, 1.0, 1.1)
WINDOW = 0.015
LIN_V = 0.3
SWITCH_L = 0.13
FINGER_W = 6.0
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# switched degeneration: each bit is split into two equal rppd halves, one either side of the centre,
# each shorted by its own NMOS switch. Bit k has 2**k times the unit resistance and about 1/2**k the
# switch width, so that the switch takes the same share of every bit at each corner and the steps stay
# binary. The narrow switches are drawn wider than that because their on-resistance per width is higher.
DEGENERATION = {
    "fixed_ohm": 4100.0,
    "fixed_w": 0.5,
    "unit_ohm": 612.0,
    "segment_w": 1.0,
    "switch_w": (6.9, 3.72, 2.03, 1.06),
}

# output current steering: bit k adds a PMOS cascode slice of 2**k units from each folding node to the
# opposite output, on while the bit is clear, so the share of the signal current is (W - Wx)/(W + Wx)
STEERING = {
    "r_deg_l": 13.7,
    "slice_w": 0.69,
    "slice_l": 0.25,
    "gate_switch_w": 0.5,
}


class TrimError(Exception):
    pass


def bits(code):
    """The bits of a trim code, least significant first."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** BITS:
        raise TrimError(f"trim code {code!r} is not an integer from 0 to {2 ** BITS - 1}")
    return tuple(bool(code >> bit & 1) for bit in range(BITS))


def fingers(width):
    return max(1, math.ceil(round(width / FINGER_W, 9)))


def rppd(name, a, b, body, ohms, width):
    length = sizing.rppd_length(ohms, width)
    return f"{name} {a} {b} {body} rppd w={width:g}u l={length:.2f}u m=1 b=0"


def find(lines, name):
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0] == name:
            return words
    raise TrimError(f"the netlist lacks {name}")


def renamed(lines, name):
    words = lines[0].split()
    if words[:1] != [".subckt"] or len(words) < 3:
        raise TrimError("the cell text does not begin with .subckt")
    return " ".join([".subckt", name, *words[2:]])


def degeneration_cell(lines, code, name, sizes=DEGENERATION):
    """The cell with XRD replaced by a fixed part and four switched binary parts, split symmetrically."""
    states = bits(code)
    _, a, b, body, *_ = find(lines, "XRD")
    added = []
    for side, outer in (("1", a), ("2", b)):
        nodes = [outer] + [f"trim{side}_{index}" for index in range(BITS, 0, -1)] + ["trim_mid"]
        added.append(rppd(f"XRF{side}", nodes[0], nodes[1], body, sizes["fixed_ohm"] / 2, sizes["fixed_w"]))

        # place the bits from the most significant outside to the least at the centre
        for position, bit in enumerate(range(BITS - 1, -1, -1)):
            left, right = nodes[position + 1], nodes[position + 2]
            added.append(rppd(f"XRW{side}{bit}", left, right, body, sizes["unit_ohm"] * 2 ** bit / 2,
                              sizes["segment_w"]))
            width = sizes["switch_w"][bit]
            gate = "vdd" if states[bit] else "vss"
            added.append(f"XMW{side}{bit} {left} {gate} {right} vss {NMOS} w={width:g}u l={SWITCH_L:g}u "
                         f"ng={fingers(width)} m=1")
    body_lines = [line for line in lines[1:-1] if line.split()[:1] != ["XRD"]]
    return [renamed(lines, name), *body_lines, *added, lines[-1]]


def steering_cell(lines, code, name, sizes=STEERING):
    """The cell with binary PMOS cascode slices that cross the folding current to the other output."""
    states = bits(code)
    one = find(lines, "XMC1")
    two = find(lines, "XMC2")
    if one[2] != two[2]:
        raise TrimError("the PMOS cascodes do not share a gate")
    find(lines, "XRD")
    gate_net = one[2]
    body_lines = []
    for line in lines[1:-1]:
        if line.split()[:1] == ["XRD"]:
            line = re.sub(r"\bl=\S+", f"l={sizes['r_deg_l']:g}u", line)
        body_lines.append(line)

    added = []
    for bit in range(BITS):
        width = sizes["slice_w"] * 2 ** bit
        slice_net = f"trimg{bit}"
        device = f"{PMOS} w={width:g}u l={sizes['slice_l']:g}u ng={fingers(width)} m=1"
        added.append(f"XMX1{bit} {two[1]} {slice_net} {one[3]} {one[4]} {device}")
        added.append(f"XMX2{bit} {one[1]} {slice_net} {two[3]} {two[4]} {device}")

        # a set bit turns its slices off: the pass device opens and the pull-up takes the gate to vdd
        control = "vss" if states[bit] else "vdd"
        switch = f"w={sizes['gate_switch_w']:g}u l={SWITCH_L:g}u ng=1 m=1"
        added.append(f"XMG{bit} {gate_net} {control} {slice_net} vss {NMOS} {switch}")
        added.append(f"XMH{bit} {slice_net} {control} vdd vdd {PMOS} {switch}")
    return [renamed(lines, name), *body_lines, *added, lines[-1]]


CANDIDATES = {"degeneration": degeneration_cell, "steering": steering_cell}


def added_instances(plain, trimmed):
    """MOS and resistor instances of the trimmed cell over the plain one."""
    def count(lines):
        words = [line.split() for line in lines[1:-1]]
        mos = sum(1 for line in words if NMOS in line or PMOS in line)
        resistors = sum(1 for line in words if "rppd" in line)
        return mos, resistors

    (mos_plain, r_plain), (mos_trim, r_trim) = count(plain), count(trimmed)
    return mos_trim - mos_plain, r_trim - r_plain


def bench_parameters(path, names):
    """Values of .param lines of a bench, in SPICE notation, for the names asked."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"bench {path} not found")
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                found[key] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TrimError(f"{path.name} sets no {' '.join(missing)}")
    return {name: found[name] for name in names}


def unit_names(codes):
    return ["plain"] + [f"c{code:02d}" for code in codes]


def deck(corner, candidate, plain, codes, sizes=None, gm_bench=GM_BENCH, integrator_bench=INTEGRATOR_BENCH):
    gm = bench_parameters(gm_bench, ("vcm", "ibias"))
    load = bench_parameters(integrator_bench, ("cmim_w", "cmim_l", "cnext", "crest"))
    builder = CANDIDATES[candidate]
    extra = {} if sizes is None else {"sizes": sizes}
    text = [f"gm trim by {candidate} at {corner.name}", spice.header(corner), *plain]
    cells = {"plain": "gm_cell"}
    for code in codes:
        cells[f"c{code:02d}"] = f"gm_trim_{code:02d}"
        text += builder(plain, code, f"gm_trim_{code:02d}", **extra)

    # drive every copy from one supply and one differential input
    text += [f"vsup vdd 0 {corner.vdd:g}", f"vref vcm 0 {gm['vcm']}", "vd vid 0 dc 0 ac 1",
             "eip inp cmin vid 0 0.5", "ein inn cmin vid 0 -0.5", f"vcmin cmin 0 {gm['vcm']}"]

    # add a copy with held outputs and a free integrator for every unit
    for unit, cell in cells.items():
        text += [f"ibg_{unit} vdd bg_{unit} dc {gm['ibias']}",
                 f"vop_{unit} op_{unit} 0 {gm['vcm']}", f"von_{unit} on_{unit} 0 {gm['vcm']}",
                 f"xg_{unit} inp inn op_{unit} on_{unit} vcm bg_{unit} vdd 0 {cell}",
                 f"ibi_{unit} vdd bi_{unit} dc {gm['ibias']}",
                 f"xi_{unit} inp inn ip_{unit} in_{unit} vcm bi_{unit} vdd 0 {cell}",
                 f"xc_{unit} ip_{unit} in_{unit} cap_cmim w={load['cmim_w']} l={load['cmim_l']} m=1",
                 f"cp_{unit} ip_{unit} 0 {{{load['cnext']} + {load['crest']}}}",
                 f"cn_{unit} in_{unit} 0 {{{load['cnext']} + {load['crest']}}}",
                 f"lh_{unit} ip_{unit} in_{unit} 1g"]

    text += [".control", "op", f"dc vd {-LIN_V - 0.02:g} {LIN_V + 0.02:g} 0.005"]
    for unit in cells:
        text += [f"let iout_{unit} = (i(vop_{unit}) - i(von_{unit}))/2",
                 f"let gin_{unit} = deriv(iout_{unit})",
                 f"meas dc g0_{unit} find gin_{unit} at=0",
                 f"let err_{unit} = abs(gin_{unit}/g0_{unit} - 1)*100",
                 f"meas dc lin_{unit} max err_{unit} from={-LIN_V:g} to={LIN_V:g}",
                 f"let gm_{unit} = g0_{unit}*1e6", f"print gm_{unit}", f"print lin_{unit}"]
    text += ["ac lin 1 25meg 25meg"]
    for unit in cells:
        text += [f"let phase_{unit} = ph((i(vop_{unit}) - i(von_{unit}))/2)*180/pi",
                 f"let loss_{unit} = tan(ph(v(ip_{unit}) - v(in_{unit})) + pi/2)*100",
                 f"print phase_{unit}", f"print loss_{unit}"]
    text += [".endc", ".end", ""]
    return "\n".join(text)


def read_rows(found, codes, where=""):
    """(Gm uS, linearity error %, phase deg, loss %) of the plain cell and of every code."""
    rows = {}
    for unit, key in zip(unit_names(codes), ["plain", *codes]):
        rows[key] = tuple(spice.need(found, f"{figure}_{unit}", where) for figure in ("gm", "lin", "phase", "loss"))
        if rows[key][0] <= 0:
            raise TrimError(f"Gm of {unit} is {rows[key][0]:g} uS{where}")
    return rows


def span(gms):
    """Greatest over least Gm."""
    values = list(gms)
    if not values:
        raise TrimError("no Gm to span")
    if min(values) <= 0:
        raise TrimError("a Gm is not positive")
    return max(values) / min(values)


def largest_step(gms):
    """(code, step) of the greatest relative step from one code to the next; a fall reads negative and
    is returned ahead of any rise, because it breaks the search."""
    codes = sorted(gms)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise TrimError("the steps need at least two consecutive codes")
    steps = [(code, gms[code + 1] / gms[code] - 1) for code in codes[:-1]]
    falls = [step for step in steps if step[1] < 0]
    if falls:
        return min(falls, key=lambda step: step[1])
    return max(steps, key=lambda step: step[1])


def nearest_code(gms, target):
    """The code whose Gm is nearest the target, the lower one of a tie, and its relative error."""
    if not gms:
        raise TrimError("no codes to search")
    if not target > 0:
        raise TrimError(f"target Gm {target} is not positive")
    # round the errors so that a tie in decimal is a tie here too
    code = min(sorted(gms), key=lambda key: round(abs(gms[key] / target - 1), 12))
    return code, gms[code] / target - 1


def trim_search(gms, target, factors=CAP_FACTORS, window=WINDOW):
    """For each MIM factor, the code that brings f0 nearest to its aim, its error and whether it passes."""
    found = []
    for factor in factors:
        code, error = nearest_code(gms, target * factor)
        found.append((factor, code, error, abs(error) <= window))
    return found


def run(candidate, corner, plain, codes, folder, sizes=None):
    found, _ = spice.run(deck(corner, candidate, plain, codes, sizes), folder)
    return read_rows(found, codes, f" for {candidate} at {corner.name}")


def report(candidate, plain, results, codes):
    mos, resistors = added_instances(plain, CANDIDATES[candidate](plain, 0, "gm_trim"))
    names = list(results)
    print(f"\n{candidate}: adds {mos} MOS and {resistors} rppd instances")
    print("code " + "".join(f"| {name:^31s} " for name in names))
    print("     " + "|  Gm uS  lin %  ph deg  loss %  " * len(names))
    for key in ["plain", *codes]:
        row = f"{key!s:>5s}"
        for name in names:
            gm, lin, phase, loss = results[name][key]
            row += f"| {gm:6.2f}  {lin:5.2f}  {phase:+6.2f}  {loss:6.2f}  "
        print(row)

    # search against the plain cell's Gm at tt, for which the MIM is sized
    target = results["tt"]["plain"][0] if "tt" in results else None
    for name in names:
        gms = {code: results[name][code][0] for code in codes}
        line = f"{name:8s} span {span(gms.values()):.3f}"
        if len(codes) > 1 and codes == list(range(codes[0], codes[-1] + 1)):
            step_code, step = largest_step(gms)
            line += f", largest step {step * 100:+.2f} % from code {step_code}"
        if target:
            picks = trim_search(gms, target)
            line += ", MIM x" + "  x".join(f"{factor:g}: code {code} {error * 100:+.2f} %{'' if ok else ' FAIL'}"
                                           for factor, code, error, ok in picks)
        print(line)


def parse_codes(text):
    try:
        codes = sorted({int(value) for value in text.split(",")})
    except ValueError as error:
        raise TrimError(f"codes {text!r} are not integers") from error
    for code in codes:
        bits(code)
    return codes


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.gm_trim_options",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--candidates", nargs="*", default=list(CANDIDATES))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--codes", default=",".join(str(code) for code in CODES))
    parser.add_argument("--folder", type=Path, default=FOLDER)
    options = parser.parse_args(arguments)
    start = time.monotonic()
    try:
        codes = parse_codes(options.codes)
        unknown = [name for name in options.candidates if name not in CANDIDATES]
        if unknown or not options.candidates:
            raise TrimError(f"no candidate named {' '.join(unknown) or '(none)'}")
        corners = [spice.corner_named(name) for name in options.corners]
        plain = spice.subcircuit_text(options.netlist, "gm_cell")
        print(f"Gm, largest incremental Gm deviation over +/-{LIN_V:g} V, Gm phase and free-integrator loss "
              f"at 25 MHz; f0 window +/-{WINDOW * 100:g} %", flush=True)
        for candidate in options.candidates:
            results = {}
            for corner in corners:
                print(f"running {candidate} at {corner.name}", flush=True)
                results[corner.name] = run(candidate, corner, plain, codes,
                                           options.folder / f"{candidate}_{corner.name}")
            report(candidate, plain, results, codes)
    except (TrimError, spice.SpiceError, sizing.SizingError) as error:
        print(f"gm_trim_options: FAIL {error}")
        return 1
    print(f"\nstudy time {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
