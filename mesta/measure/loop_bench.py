# Loop filter bench

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path


from mesta import sizing, spice
from mesta.measure import resonance

CELL = "biquad"
PORTS = ("up", "un", "xp", "xn", "wp", "wn", "trim0", "trim1", "trim2", "trim3", "qtrim0", "qtrim1", "qtrim2",
         "ibdac", "vdd", "vss")
NETLIST = spice.REPOSITORY / "build" / "netlist" / f"{CELL}.spice"
FOLDER = spice.REPOSITORY / "build" / "loop_bench"
BITS = 4
Q_BITS = 3
CODES = tuple(range(2 ** BITS))
Q_CODES = tuple(range(2 ** Q_BITS))
CM_V = 0.6
DC_LIMIT_MV = 5.0
SWEEP = "dec 100 12meg 60meg"

# The f0 search runs with the Q cell at its lowest code, where the damping is positive at every corner,
# and the Q search then runs at the chosen f0 code.
F0_SEARCH_Q_CODE = 0

# The first operating point of the extracted filter takes about a minute from zero, and one started from
# it a few seconds; its node voltages start every later one.
WARM_FILE = "warm.txt"

# The operating point of the extracted filter converges from zero at ss_hot in about a minute, while at tt
# and at the cold corners gmin stepping, source stepping and the transient start fail after ten minutes.
# Started from ss_hot, tt converges in seconds, and started from tt, so do the cold corners.
SEED_CORNERS = ("ss_hot", "tt")
NODESET_FILE = "nodeset.spice"
VOLTAGE_SOURCE = re.compile(r"^b\S*\s+\S+\s+\S+\s+v\s*=", re.I)
NODE_VOLTAGE = re.compile(r"^\.ic v\(([^)]+)\)\s*=\s*(\S+)\s*$")

# a guard against a hung ngspice, far above the 16 codes of the extracted filter
RUN_TIMEOUT_S = 3600

# The DAC's bias output ends on a diode's voltage, as the DAC replica will load it.
IBDAC_V = 0.65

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
    q_code: int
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


def tag(code, q_code):
    return f"t{code:02d}_q{q_code}"


def result_name(code, q_code):
    return f"ac_{tag(code, q_code)}.txt"


RESULTS = "ac_t*_q*.txt"


def deck(header, netlist, order, pairs, dc=False, nodeset=None, title=f"loop bench of {CELL}"):
    """The bench deck: every (trim code, Q code) pair in turn, an AC run, and with dc an operating point with
    the holds open before it. A nodeset file of an earlier solution starts every operating point near it."""
    nets = {port: "0" if port == "vss" else port for port in PORTS}
    # KLU solves the extracted filter's operating point and AC run about six times as fast as the default
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', ".options klu",
             "vsup vdd 0 {vdd}", f"vdac ibdac 0 {IBDAC_V:g}",
             f"vcmi cmi 0 {CM_V:g}", "vup up cmi dc 0 ac 0.5", "vun un cmi dc 0 ac 0.5 180"]
    if nodeset is not None:
        lines.append(f'.include "{nodeset}"')

    # drive each trim input to 0 or vdd from a 0/1 source
    for prefix, bits in (("trim", BITS), ("qtrim", Q_BITS)):
        for bit in range(bits):
            lines += [f"v{prefix}bit{bit} {prefix}bit{bit} 0 dc 0", f"e{prefix}{bit} {prefix}{bit} 0 {prefix}bit{bit} 0 {{vdd}}"]

    # place the holds and the cell
    for name, (positive, negative) in HOLDS.items():
        lines += [f"rhold{name} {positive} hold{name} {HOLD_CLOSED_OHM:g}", f"lhold{name} hold{name} {negative} {HOLD_H:g}"]
    lines += [f"xloop {' '.join(nets[port] for port in order)} {CELL}"]

    # run each pair
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for code, q_code in pairs:
        lines += [f"alter vtrimbit{bit} dc={code >> bit & 1}" for bit in range(BITS)]
        lines += [f"alter vqtrimbit{bit} dc={q_code >> bit & 1}" for bit in range(Q_BITS)]
        if dc:
            lines += [f"alter rhold{name} = {HOLD_OPEN_OHM:g}" for name in HOLDS]
            lines += ["op"]
            for name, (positive, negative) in HOLDS.items():
                lines += [f"let dc_{name}_{tag(code, q_code)} = v({positive}) - v({negative})",
                          f"print dc_{name}_{tag(code, q_code)}"]
            lines += [f"alter rhold{name} = {HOLD_CLOSED_OHM:g}" for name in HOLDS]
        lines += [f"ac {SWEEP}", "let h = (v(wp) - v(wn))/(v(up) - v(un))", f"wrdata {result_name(code, q_code)} h"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def warm_deck(header, netlist, order, pair, start=None, title=f"operating point of {CELL}"):
    """An operating point at one pair, holds closed, whose node voltages start the bench's later runs"""
    text = deck(header, netlist, order, [], nodeset=None if start is None else Path(start).resolve(), title=title)
    steps = [f"alter vtrimbit{bit} dc={pair[0] >> bit & 1}" for bit in range(BITS)]
    steps += [f"alter vqtrimbit{bit} dc={pair[1] >> bit & 1}" for bit in range(Q_BITS)]
    steps += ["op", f"wrnodev {WARM_FILE}"]
    return text.replace(".endc\n", "\n".join(steps) + "\n.endc\n")


def forced_nodes(netlist):
    """Nodes of the cell that a voltage source of its own drives; KLU takes no nodeset on them"""
    forced = set()
    for line in spice.subcircuit_text(netlist, CELL)[1:-1]:
        words = line.split()
        if len(words) > 2 and (words[0][0].lower() in "ve" or VOLTAGE_SOURCE.match(line)):
            forced.add(f"xloop.{words[1].lower()}")
    return forced


def nodeset(path, target, forced=()):
    """The filter's own node voltages of a wrnodev file as .nodeset lines, but for the nodes that a source
    drives, the bench's or the cell's own"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no operating point {path.name}")
    voltages = [NODE_VOLTAGE.match(line) for line in path.read_text().splitlines()]
    voltages = [match for match in voltages if match]
    if not voltages:
        raise BenchError(f"{path.name} holds no node voltage")
    lines = [f".nodeset v({match[1]})={match[2]}" for match in voltages
             if match[1].startswith("xloop.") and match[1].lower() not in forced]
    Path(target).write_text("".join(line + "\n" for line in lines) or "* no node of the cell to start\n")
    return Path(target)


def read_response(path):
    """Frequencies and complex W/U of one code from its wrdata file"""
    try:
        return resonance.read_ac(path, "h")
    except resonance.ResonanceError as error:
        raise BenchError(str(error)) from None


def collect(folder, found, pairs, dc=False):
    """Fit, and with dc the DC differentials, of every pair from one run's printed figures and AC files"""
    points = {}
    for code, q_code in pairs:
        where = f" at trim code {code}, Q code {q_code}"
        dc_x = spice.need(found, f"dc_x_{tag(code, q_code)}", where) if dc else None
        dc_w = spice.need(found, f"dc_w_{tag(code, q_code)}", where) if dc else None
        frequency, response = read_response(Path(folder) / result_name(code, q_code))
        try:
            fitted = resonance.fit(frequency, response)
        except resonance.ResonanceError as error:
            raise BenchError(f"no fit{where}: {error}") from None
        points[(code, q_code)] = Point(code, q_code, fitted, dc_x, dc_w)
    return points


def figures_of(point, limit_mv=DC_LIMIT_MV):
    """Figures of one pair, and the reasons to fail"""
    figures = {"f0_mhz": point.fit.f0_hz / 1e6, "q": point.fit.q, "trim_code": point.code, "q_code": point.q_code,
               "dc_x_mv": abs(point.dc_x_v) * 1e3, "dc_w_mv": abs(point.dc_w_v) * 1e3}
    problems = [f"{name} is {figures[name]:.4f} mV at trim code {point.code}, Q code {point.q_code}, above {limit_mv:g} mV"
                for name in ("dc_x_mv", "dc_w_mv") if figures[name] > limit_mv]
    return figures, problems


def search_f0(points):
    """The trim code nearest 25 MHz among the points of the f0 search"""
    return resonance.best_code({point.code: point.fit.f0_hz for point in points.values()})


def search_q(points, target=sizing.Q_TRIM_TARGET):
    """The Q code of the search among the points of the Q search"""
    return resonance.best_q_code({point.q_code: point.fit.q for point in points.values()}, target)


def log_failure(log):
    """The first line of an ngspice log that voids the run, or None"""
    failed = FAILED.search(log)
    return failed.group(0).strip() if failed else None


def ngspice(text, folder, name):
    found, log = spice.run(text, folder, timeout=RUN_TIMEOUT_S, name=name)
    failed = log_failure(log)
    if failed:
        raise BenchError(f"ngspice reported in {folder}: {failed}")
    return found


def clear(folder):
    """Remove the results of an earlier run, so that a missing file is noticed"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in [*folder.glob(RESULTS), folder / WARM_FILE, folder / NODESET_FILE]:
        old.unlink(missing_ok=True)
    return folder


def warm(header, netlist, folder, pair):
    """The nodeset file of an operating point at one pair, reached through the seed corners: the first solved
    from zero, each later one started from the one before"""
    folder = clear(folder)
    order, forced = ports(netlist), forced_nodes(netlist)
    start = None
    for corner in SEED_CORNERS:
        seed = clear(folder / f"seed_{corner}")
        seed_header = seed / "header.spice"
        seed_header.write_text(spice.header(spice.corner_named(corner)))
        ngspice(warm_deck(seed_header.resolve(), Path(netlist).resolve(), order, pair, start), seed, "warm")
        start = nodeset(seed / WARM_FILE, seed / NODESET_FILE, forced)
    ngspice(warm_deck(Path(header).resolve(), Path(netlist).resolve(), order, pair, start), folder, "warm")
    return nodeset(folder / WARM_FILE, folder / NODESET_FILE, forced)


def run(header, netlist, folder, pairs, name="run", dc=False, start=None):
    """Points of every (trim code, Q code) pair from one ngspice run in folder"""
    folder = Path(folder)
    order = ports(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(RESULTS):
        old.unlink()

    text = deck(Path(header).resolve(), Path(netlist).resolve(), order, pairs, dc=dc,
                nodeset=None if start is None else Path(start).resolve())
    return collect(folder, ngspice(text, folder, name), pairs, dc=dc)


def search(header, netlist, folder):
    """The f0 search over the trim codes, then the Q search at the chosen code, then the DC check there: the
    tables of both searches and the chosen point"""
    start = warm(header, netlist, folder, (CODES[len(CODES) // 2], F0_SEARCH_Q_CODE))
    f0_points = run(header, netlist, folder, [(code, F0_SEARCH_Q_CODE) for code in CODES], name="f0_search",
                    start=start)
    code = search_f0(f0_points)
    q_points = run(header, netlist, folder, [(code, q_code) for q_code in Q_CODES], name="q_search", start=start)
    q_code = search_q(q_points)
    chosen = run(header, netlist, folder, [(code, q_code)], name="chosen", dc=True, start=start)
    return f0_points, q_points, chosen[(code, q_code)]


def fixed(header, netlist, folder, pair):
    """The point of one pair of codes, with its DC check"""
    start = warm(header, netlist, folder, pair)
    points = run(header, netlist, folder, [pair], name="fixed", dc=True, start=start)
    return points


def header_file(corner, folder):
    """The header of one corner of the limits file, written where signoff would put it"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(spice.header(corner))
    return path


def printed(figures):
    return [f"f0_mhz = {figures['f0_mhz']:.6f}", f"q = {figures['q']:.4f}", f"trim_code = {figures['trim_code']}",
            f"q_code = {figures['q_code']}", f"dc_x_mv = {figures['dc_x_mv']:.4f}", f"dc_w_mv = {figures['dc_w_mv']:.4f}"]


def table(points, chosen):
    """The pairs of one run, the one that its search chose marked"""
    lines = ["loop: trim  Q code   f0 (MHz)          Q   X (mV)   W (mV)"]
    for point in points.values():
        mark = "   chosen" if (point.code, point.q_code) in chosen else ""
        dc = "" if point.dc_x_v is None else f" {point.dc_x_v * 1e3:8.3f} {point.dc_w_v * 1e3:8.3f}"
        lines.append(f"loop: {point.code:4d} {point.q_code:7d} {point.fit.f0_hz / 1e6:10.4f} {point.fit.q:10.3f}{dc}{mark}")
    return lines


def fixed_pair(text):
    """TRIM,QTRIM of --fixed as two codes in range"""
    try:
        code, q_code = (int(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"--fixed takes TRIM,QTRIM, not {text!r}") from None
    if code not in CODES or q_code not in Q_CODES:
        raise argparse.ArgumentTypeError(f"codes {text} lie outside 0 to {CODES[-1]} and 0 to {Q_CODES[-1]}")
    return code, q_code


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesta.measure.loop_bench",
                                     description="f0, Q and DC balance of the loop filter after the f0 and Q trim "
                                                 "searches, or at fixed codes.")
    parser.add_argument("--netlist", type=Path, help="netlist holding .subckt biquad (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner of the limits file (default: the header in $SIGNOFF_HEADER, else tt)")
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--fixed", type=fixed_pair, metavar="TRIM,QTRIM", help="run these codes alone, no search")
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

        if options.fixed:
            tables = [fixed(header, netlist, folder, options.fixed)]
            chosen = tables[0][options.fixed]
        else:
            *tables, chosen = search(header, netlist, folder)
        figures, problems = figures_of(chosen)
    except (BenchError, spice.SpiceError, resonance.ResonanceError, OSError) as error:
        print(f"loop: FAIL {error}")
        return 1

    # report every pair, then the figures
    runs = sum(len(points) for points in tables)
    print(f"loop: {CELL} from {netlist} at {name}, {runs} AC runs in {time.monotonic() - start:.1f} s")
    marks = [{(chosen.code, F0_SEARCH_Q_CODE)}, {(chosen.code, chosen.q_code)}][-len(tables):]
    for points, mark in zip(tables, marks):
        for line in table(points, mark):
            print(line)
    for line in printed(figures):
        print(line)
    for problem in problems:
        print(f"loop: FAIL {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
