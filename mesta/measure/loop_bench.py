# Loop filter bench

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path


from mesta import spice
from mesta.measure import resonance

CELL = "biquad"
PORTS = ("up", "un", "xp", "xn", "wp", "wn", "trim0", "trim1", "trim2", "trim3", "vcm", "ibias", "vdd", "vss")
NETLIST = spice.REPOSITORY / "build" / "netlist" / f"{CELL}.spice"
FOLDER = spice.REPOSITORY / "build" / "loop_bench"
BITS = 4
CODES = tuple(range(2 ** BITS))
CM_V = 0.6
BIAS_A = 10e-6
DC_LIMIT_MV = 5.0
SWEEP = "dec 400 8meg 80meg"

# The 1 GH inductors hold X and W at balance for the AC run. Each sits behind a resistor that is
# opened for the operating point, because a closed hold would read every DC differential as zero.
HOLD_H = 1e9
HOLD_CLOSED_OHM = 1e-3
HOLD_OPEN_OHM = 1e12
HOLDS = {"x": ("xp", "xn"), "w": ("wp", "wn")}

# ngspice lines that void a run although it exits with 0
FAILED = re.compile(r"(?im)^\s*(?:error\b|.*(?:simulation\(s\) aborted|timestep too small|no such command"
                    r"|unable to open|undefined parameter|too (?:few|many) parameters for subcircuit"
                    r"|iteration limit reached)).*$")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    code: int
    fit: resonance.Resonance
    dc_x_v: float
    dc_w_v: float


def ports(netlist):
    """Ports of the biquad in the netlist's own order, checked against the nets of the bench"""
    words = spice.subcircuit_text(netlist, CELL)[0].split()[2:]
    found = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        found.append(word.lower())
    if sorted(found) != sorted(PORTS):
        raise BenchError(f".subckt {CELL} has the ports {' '.join(found)}, the bench drives {' '.join(PORTS)}")
    return found


def result_name(code):
    return f"ac_{code:02d}.txt"


def deck(header, netlist, order, title=f"loop bench of {CELL}"):
    """The bench deck: every code in turn, an operating point with the holds open, then the AC run"""
    nets = {port: "0" if port == "vss" else port for port in PORTS}
    lines = [title, f'.include "{header}"', f'.include "{netlist}"',
             "vsup vdd 0 {vdd}", f"vref vcm 0 {CM_V:g}", f"ibias vdd ibias dc {BIAS_A:g}",
             f"vcmi cmi 0 {CM_V:g}", "vup up cmi dc 0 ac 0.5", "vun un cmi dc 0 ac 0.5 180"]

    # drive each trim input to 0 or vdd from a 0/1 source
    for bit in range(BITS):
        lines += [f"vbit{bit} bit{bit} 0 dc 0", f"etrim{bit} trim{bit} 0 bit{bit} 0 {{vdd}}"]

    # place the holds and the cell
    for name, (positive, negative) in HOLDS.items():
        lines += [f"rhold{name} {positive} hold{name} {HOLD_CLOSED_OHM:g}", f"lhold{name} hold{name} {negative} {HOLD_H:g}"]
    lines += [f"xloop {' '.join(nets[port] for port in order)} {CELL}"]

    # run an operating point and an AC sweep per code
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        lines += [f"alter vbit{bit} dc={code >> bit & 1}" for bit in range(BITS)]
        lines += [f"alter rhold{name} = {HOLD_OPEN_OHM:g}" for name in HOLDS]
        lines += ["op"]
        for name, (positive, negative) in HOLDS.items():
            lines += [f"let dc_{name}_{code} = v({positive}) - v({negative})", f"print dc_{name}_{code}"]
        lines += [f"alter rhold{name} = {HOLD_CLOSED_OHM:g}" for name in HOLDS]
        lines += [f"ac {SWEEP}", "let h = (v(wp) - v(wn))/(v(up) - v(un))", f"wrdata {result_name(code)} h"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_response(path):
    """Frequencies and complex W/U of one code from its wrdata file"""
    try:
        return resonance.read_ac(path, "h")
    except resonance.ResonanceError as error:
        raise BenchError(str(error)) from None


def collect(folder, found, codes=CODES):
    """Fit and DC differentials of every code from one run's printed figures and AC files"""
    points = {}
    for code in codes:
        where = f" at code {code}"
        dc_x = spice.need(found, f"dc_x_{code}", where)
        dc_w = spice.need(found, f"dc_w_{code}", where)
        frequency, response = read_response(Path(folder) / result_name(code))
        try:
            fitted = resonance.fit(frequency, response)
        except resonance.ResonanceError as error:
            raise BenchError(f"no fit{where}: {error}") from None
        points[code] = Point(code, fitted, dc_x, dc_w)
    return points


def judge(points, limit_mv=DC_LIMIT_MV):
    """Figures at the code of the trim search, and the reasons to fail"""
    best = resonance.best_code({code: point.fit.f0_hz for code, point in points.items()})
    chosen = points[best]
    figures = {"f0_mhz": chosen.fit.f0_hz / 1e6, "q": chosen.fit.q, "trim_code": best,
               "dc_x_mv": abs(chosen.dc_x_v) * 1e3, "dc_w_mv": abs(chosen.dc_w_v) * 1e3}
    problems = [f"{name} is {figures[name]:.4f} mV at code {best}, above {limit_mv:g} mV"
                for name in ("dc_x_mv", "dc_w_mv") if figures[name] > limit_mv]
    return figures, problems


def log_failure(log):
    """The first line of an ngspice log that voids the run, or None"""
    failed = FAILED.search(log)
    return failed.group(0).strip() if failed else None


def run(header, netlist, folder):
    """Points of every code from one ngspice run in folder"""
    folder = Path(folder)
    order = ports(netlist)

    # clear old results so that a missing file is noticed
    folder.mkdir(parents=True, exist_ok=True)
    for code in CODES:
        (folder / result_name(code)).unlink(missing_ok=True)

    found, log = spice.run(deck(Path(header).resolve(), Path(netlist).resolve(), order), folder)
    failed = log_failure(log)
    if failed:
        raise BenchError(f"ngspice reported in {folder}: {failed}")
    return collect(folder, found)


def header_file(corner, folder):
    """The header of one corner of the limits file, written where signoff would put it"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(spice.header(corner))
    return path


def printed(figures):
    return [f"f0_mhz = {figures['f0_mhz']:.6f}", f"q = {figures['q']:.4f}", f"trim_code = {figures['trim_code']}",
            f"dc_x_mv = {figures['dc_x_mv']:.4f}", f"dc_w_mv = {figures['dc_w_mv']:.4f}"]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesta.measure.loop_bench",
                                     description="f0, Q and DC balance of the loop filter at the trim code nearest 25 MHz.")
    parser.add_argument("--netlist", type=Path, help="netlist holding .subckt biquad (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner of the limits file (default: the header in $SIGNOFF_HEADER, else tt)")
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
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

        points = run(header, netlist, folder)
        figures, problems = judge(points)
    except (BenchError, spice.SpiceError, resonance.ResonanceError, OSError) as error:
        print(f"loop: FAIL {error}")
        return 1

    # report every code, then the figures
    print(f"loop: {CELL} from {netlist} at {name}, {len(points)} codes in {time.monotonic() - start:.1f} s")
    print("loop: code   f0 (MHz)          Q   X (mV)   W (mV)")
    for code, point in points.items():
        print(f"loop: {code:4d} {point.fit.f0_hz / 1e6:10.4f} {point.fit.q:10.3f} {point.dc_x_v * 1e3:8.3f} "
              f"{point.dc_w_v * 1e3:8.3f}" + ("   chosen" if code == figures["trim_code"] else ""))
    for line in printed(figures):
        print(line)
    for problem in problems:
        print(f"loop: FAIL {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
