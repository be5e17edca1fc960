"""Bias references against the hot-corner window of gm_cell

Run: python3 -m benches.studies.flat_bias [--candidates a b c] [--samples 30] [--folder build/studies/flat_bias]
"""
import argparse
import dataclasses
import math
import statistics
import sys
import time
from pathlib import Path

from mesta import spice

REPOSITORY = Path(__file__).resolve().parents[2]
FOLDER = REPOSITORY / "build" / "studies" / "flat_bias"
TARGET_UA = 10.0
HOT_TOLERANCE = 0.03
COLD_WINDOW_UA = (8.5, 11.5)
HOT = ("ff_hot", "ss_hot")
COLD = ("ff_cold", "ss_cold")
SUPPLIES = (1.14, 1.26)
HOT_SUPPLY = tuple(f"{name}_{vdd:.2f}V" for name in HOT for vdd in SUPPLIES)
PORT_V = 0.5          # gm_cell's ibias port sits at 0.42 to 0.60 V over the corners
OFF_UA = 0.1          # below this a reference counts as in its zero-current state
SETTLED = 0.01
RAMP_S = 10e-6
STOP_S = 60e-6

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Candidate:
    key: str
    title: str
    core: tuple          # netlist lines of the reference, its output device included
    startup: tuple       # netlist lines of the start-up, left out for the zero-state check
    zero_state: tuple    # (net, level) of the zero-current state, level "vdd" or 0


def beta_core(prefix, resistor, width_um=40, ratio=4, cascoded=False):
    """Beta multiplier with its output device into out. The plain form leaves the pair's drains about
    0.4 V apart, and through DIBL that moves the current with the process corner. The cascoded form puts a
    diode and a follower over the pair, so both drains sit within the resistor's drop."""
    n1, pg, nr, nc = f"{prefix}n1", f"{prefix}pg", f"{prefix}nr", f"{prefix}nc"
    drain = f"{prefix}nd" if cascoded else pg
    lines = [f"XM{prefix}1 {n1} {n1} 0 0 {NMOS} w={width_um}u l=1u ng=4",
             f"XM{prefix}2 {drain} {n1} {nr} 0 {NMOS} w={width_um}u l=1u ng=4 m={ratio}",
             *[line.format(top=nr, bottom="0") for line in resistor]]
    left = nc if cascoded else n1
    if cascoded:
        lines += [f"XM{prefix}3 {nc} {nc} {n1} 0 {NMOS} w={width_um}u l=0.5u ng=4",
                  f"XM{prefix}4 {pg} {nc} {drain} 0 {NMOS} w={width_um}u l=0.5u ng=4"]
    lines += [f"XM{prefix}5 {left} {pg} vdd vdd {PMOS} w=10u l=2u ng=2",
              f"XM{prefix}6 {pg} {pg} vdd vdd {PMOS} w=10u l=2u ng=2",
              f"XM{prefix}7 out {pg} vdd vdd {PMOS} w=10u l=2u ng=2"]

    # start-up
    # The sense device copies the diode at a quarter, so it sinks more than the trickle even at
    # ff_hot, where the diode's gate is only about 0.12 V.
    startup = [f"XS{prefix}1 {prefix}su 0 vdd vdd {PMOS} w=0.5u l=20u",
               f"XS{prefix}2 {prefix}su {n1} 0 0 {NMOS} w={width_um / 4:g}u l=1u",
               f"XS{prefix}3 {pg} {prefix}su {n1} 0 {NMOS} w=1u l=1u"]
    zero = ((n1, 0), (pg, "vdd")) + (((nc, 0),) if cascoded else ())
    return lines, startup, zero


def vgs_core(prefix, resistor, width_um=40):
    """Vgs of XM{prefix}1 across the resistor, held there by the follower XM{prefix}2."""
    vg, fb, pg = f"{prefix}vg", f"{prefix}fb", f"{prefix}pg"
    lines = [f"XM{prefix}1 {fb} {vg} 0 0 {NMOS} w={width_um}u l=1u ng=4",
             f"XM{prefix}2 {pg} {fb} {vg} 0 {NMOS} w=10u l=1u ng=2",
             *[line.format(top=vg, bottom="0") for line in resistor],
             f"XM{prefix}5 {fb} {pg} vdd vdd {PMOS} w=10u l=2u ng=2",
             f"XM{prefix}6 {pg} {pg} vdd vdd {PMOS} w=10u l=2u ng=2",
             f"XM{prefix}7 out {pg} vdd vdd {PMOS} w=10u l=2u ng=2"]

    # start-up
    startup = [f"XS{prefix}1 {prefix}su 0 vdd vdd {PMOS} w=0.5u l=20u",
               f"XS{prefix}2 {prefix}su {vg} 0 0 {NMOS} w={width_um / 4:g}u l=1u",
               f"XS{prefix}3 {pg} {prefix}su {fb} 0 {NMOS} w=1u l=1u"]
    return lines, startup, ((fb, 0), (vg, 0), (pg, "vdd"))


def rppd(name, length_um, width_um=1.0):
    return f"XR{name} {{top}} {{bottom}} 0 rppd w={width_um:g}u l={length_um:g}u b=0"


def series(name, first, second):
    """Two resistor lines in series through a net of their own."""
    middle = f"{name}m"
    return [first.replace("{bottom}", middle), second.replace("{top}", middle)]


def rsil(name, length_um, width_um=0.5):
    return f"XR{name} {{top}} {{bottom}} 0 rsil w={width_um:g}u l={length_um:g}u b=0"


def candidate(key, title, *cores):
    lines, startup, zero = [], [], []
    for core in cores:
        lines += core[0]
        startup += core[1]
        zero += core[2]
    return Candidate(key, title, tuple(lines), tuple(startup), tuple(zero))


def candidates(ptat_um=21.56, sum_ptat_um=36.2, sum_vgs_um=167.1, sil_um=291.6, sil_ppd_um=1.43):
    """The three references of the study, each sized for 10 uA at tt."""
    return {
        "a": candidate("a", "constant-gm, rppd, weak inversion",
                       beta_core("a", [rppd("a", ptat_um)])),
        "b": candidate("b", "constant-gm plus Vgs/R, both rppd",
                       beta_core("p", [rppd("p", sum_ptat_um)]),
                       vgs_core("g", [rppd("g", sum_vgs_um)])),
        "c": candidate("c", "cascoded constant-gm, rsil in series with rppd",
                       beta_core("s", series("s", rsil("s", sil_um), rppd("t", sil_ppd_um)), cascoded=True)),
    }


CANDIDATES = candidates()


def conditions(corners):
    """The sign-off corners, then tt and the hot corners at both supply limits and tt at both rppd corners."""
    named = {corner.name: corner for corner in corners}
    missing = [name for name in ("tt", *HOT, *COLD) if name not in named]
    if missing:
        raise StudyError(f"the corners lack {' '.join(missing)}")
    found = [(corner.name, corner) for corner in corners]
    found += [(f"{name}_{vdd:.2f}V", dataclasses.replace(named[name], vdd=vdd))
              for name in ("tt", *HOT) for vdd in SUPPLIES]
    found += [(f"tt_res_{res}", dataclasses.replace(named["tt"], res=res)) for res in ("bcs", "wcs")]
    return found


def subcircuit(candidate, startup=True):
    body = list(candidate.core) + (list(candidate.startup) if startup else [])
    name = f"ref_{candidate.key}" + ("" if startup else "_bare")
    return [f".subckt {name} vdd out", *body, ".ends"], name


def dc_deck(label, corner, chosen):
    text = [f"flat bias references at {label}", spice.header(corner)]
    for candidate in chosen:
        lines, name = subcircuit(candidate)
        text += [*lines, f"vs{candidate.key} vdd_{candidate.key} 0 {corner.vdd:g}",
                 f"x{candidate.key} vdd_{candidate.key} out_{candidate.key} {name}",
                 f"vp{candidate.key} out_{candidate.key} 0 {PORT_V:g}"]
    text += [".control", "op"]
    for candidate in chosen:
        key = candidate.key
        text += [f"let i_{key} = i(vp{key})*1e6", f"print i_{key}",
                 f"let supply_{key} = -i(vs{key})*1e6", f"print supply_{key}"]
    return "\n".join(text + [".endc", ".end", ""])


def startup_deck(corner, chosen):
    """Each reference held in its zero-current state at t = 0, with and without its start-up, and a
    copy with its start-up on a supply that ramps from zero."""
    text = [f"start-up at {corner.name}", spice.header(corner),
            f"vsup vdd 0 {corner.vdd:g}", f"vramp vddr 0 pwl(0 0 {RAMP_S:g} {corner.vdd:g})"]
    held = []
    for candidate in chosen:
        for startup, suffix, supply in ((True, "", "vdd"), (False, "_bare", "vdd"), (True, "_ramp", "vddr")):
            lines, name = subcircuit(candidate, startup)
            instance = f"x{candidate.key}{suffix}"
            if suffix != "_ramp":
                text += lines
                held += [f"v({instance}.{net})={corner.vdd if level == 'vdd' else 0:g}"
                         for net, level in candidate.zero_state]
            text += [f"{instance} {supply} out_{candidate.key}{suffix} {name}",
                     f"vp{candidate.key}{suffix} out_{candidate.key}{suffix} 0 {PORT_V:g}"]
    text += [".ic " + " ".join(held), ".control", f"tran {STOP_S / 600:g} {STOP_S:g} uic"]
    for candidate in chosen:
        for suffix in ("", "_bare", "_ramp"):
            text += [f"let i_{candidate.key}{suffix} = i(vp{candidate.key}{suffix})[length(time)-1]*1e6",
                     f"print i_{candidate.key}{suffix}"]
    return "\n".join(text + [".endc", ".end", ""])


def deviation(current_ua):
    return current_ua / TARGET_UA - 1


def worst(table, names):
    """The name among names whose current lies farthest from the target, the first on a tie."""
    for name in names:
        value = table.get(name)
        if value is None:
            raise StudyError(f"no current at {name}")
        if not math.isfinite(value):
            raise StudyError(f"the current at {name} is {value}")
    return max(names, key=lambda name: abs(table[name] - TARGET_UA))


def judge(table):
    """Hot and cold verdicts and the worst hot and cold corners of one reference, from its currents
    in uA keyed by condition."""
    hottest = worst(table, HOT)
    coldest = worst(table, COLD)
    hot = abs(deviation(table[hottest])) <= HOT_TOLERANCE
    cold = all(COLD_WINDOW_UA[0] <= table[name] <= COLD_WINDOW_UA[1] for name in COLD)
    return hot, cold, hottest, coldest


def judge_startup(started, bare, ramp, settled):
    """(leaves, needed): whether the reference reaches its operating current from the zero state and
    from a supply ramp with its start-up, and whether it falls short of that current without it.

    The pair in weak inversion gains by its width ratio at vanishing current, so the kit models
    often start without help. Only where the bare reference stays short does the pair of runs
    show the start-up at work."""
    for value in (started, bare, ramp, settled):
        if not math.isfinite(value):
            raise StudyError(f"a start-up current is {value}")
    if settled <= OFF_UA:
        raise StudyError(f"the reference itself gives {settled:g} uA")
    leaves = abs(started / settled - 1) <= SETTLED and abs(ramp / settled - 1) <= SETTLED
    needed = abs(bare / settled - 1) > SETTLED
    return leaves, needed


def size(candidate):
    """Device count and drawn area in um2 of gates and resistor bodies, start-up included."""
    count, area = 0, 0.0
    for line in (*candidate.core, *candidate.startup):
        values = dict(word.split("=", 1) for word in line.split() if "=" in word)
        try:
            width, length = (float(values[key].removesuffix("u")) for key in ("w", "l"))
            multiple = int(values.get("m", "1"))
        except (KeyError, ValueError) as error:
            raise StudyError(f"no size in {line!r}") from error
        count += multiple
        area += width * length * multiple
    return count, area


def run_table(chosen, folder, condition_list):
    """Output and supply currents in uA of each reference, keyed by reference and condition."""
    table = {candidate.key: {} for candidate in chosen}
    supplies = {candidate.key: {} for candidate in chosen}
    for label, corner in condition_list:
        found, _ = spice.run(dc_deck(label, corner, chosen), Path(folder) / label)
        for candidate in chosen:
            table[candidate.key][label] = spice.need(found, f"i_{candidate.key}", f" at {label}")
            supplies[candidate.key][label] = spice.need(found, f"supply_{candidate.key}", f" at {label}")
    return table, supplies


def run_startup(chosen, folder, corners, table):
    """Per reference and corner: the currents with, without and on the ramp, and the verdicts."""
    found_all = {candidate.key: {} for candidate in chosen}
    for corner in corners:
        found, _ = spice.run(startup_deck(corner, chosen), Path(folder) / f"startup_{corner.name}")
        for candidate in chosen:
            where = f" at {corner.name}"
            currents = [spice.need(found, f"i_{candidate.key}{suffix}", where) for suffix in ("", "_bare", "_ramp")]
            verdict = judge_startup(*currents, table[candidate.key][corner.name])
            found_all[candidate.key][corner.name] = (*currents, *verdict)
    return found_all


def spread(values):
    """Mean and relative sigma of the currents of a mismatch run."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples are too few for a sigma")
    if not all(math.isfinite(value) for value in values):
        raise StudyError("a sample current is not finite")
    mean = statistics.mean(values)
    if mean <= OFF_UA:
        raise StudyError(f"the mean current is {mean:g} uA")
    return mean, statistics.stdev(values) / mean


def run_mismatch(chosen, folder, tt, samples):
    """Currents at tt with the kit's MOS and resistor mismatch, one ngspice run per seed."""
    corner = dataclasses.replace(tt, process=f"{tt.process}_mismatch", res=f"{tt.res}_mismatch")
    found_all = {candidate.key: [] for candidate in chosen}
    for seed in range(1, samples + 1):
        deck = dc_deck(f"{tt.name} seed {seed}", corner, chosen)
        if ".option seed=1\n" not in deck:
            raise StudyError("the corner header sets no seed")
        deck = deck.replace(".option seed=1\n", f".option seed={seed}\n")
        found, _ = spice.run(deck, Path(folder) / f"mismatch_{seed}")
        for candidate in chosen:
            found_all[candidate.key].append(spice.need(found, f"i_{candidate.key}", f" at seed {seed}"))
    return found_all


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.flat_bias", description=__doc__.split("\n")[0])
    parser.add_argument("--candidates", nargs="*", default=list(CANDIDATES))
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--limits", type=Path, default=spice.LIMITS)
    parser.add_argument("--samples", type=int, default=0, help="mismatch seeds at tt, none by default")
    options = parser.parse_args(arguments)
    start = time.monotonic()
    try:
        unknown = [key for key in options.candidates if key not in CANDIDATES]
        if unknown or not options.candidates:
            raise StudyError(f"no candidate named {' '.join(unknown) or '(none given)'}")
        chosen = [CANDIDATES[key] for key in options.candidates]
        corners = spice.corners(options.limits)
        condition_list = conditions(corners)
        labels = [label for label, _ in condition_list]

        # currents at every condition
        print(f"output current in uA into {PORT_V:g} V", flush=True)
        table, supplies = run_table(chosen, options.folder, condition_list)
        verdicts = {key: judge(row) for key, row in table.items()}
        keys = list(table)
        print("condition    " + "".join(f"{key:>9s}" for key in keys))
        for label in labels:
            print(f"{label:12s} " + "".join(f"{table[key][label]:9.3f}" for key in keys))
        print(f"{'hot':12s} " + "".join(f"{'pass' if verdicts[key][0] else 'FAIL':>9s}" for key in keys)
              + f"   {' and '.join(HOT)} within {HOT_TOLERANCE:.0%} of {TARGET_UA:g} uA")
        print(f"{'cold':12s} " + "".join(f"{'pass' if verdicts[key][1] else 'FAIL':>9s}" for key in keys)
              + f"   {' and '.join(COLD)} within {COLD_WINDOW_UA[0]:g} to {COLD_WINDOW_UA[1]:g} uA")

        # start-up from the zero-current state
        print(f"start-up: current in uA after {STOP_S * 1e6:g} us from the zero state with and without it, "
              f"and with it on a {RAMP_S * 1e6:g} us supply ramp", flush=True)
        print("ref corner        with  without     ramp")
        started = run_startup(chosen, options.folder, corners, table)
        for key, found in started.items():
            for name, (current, bare, ramp, leaves, needed) in found.items():
                print(f"{key:3s} {name:8s} {current:9.3f}{bare:9.3f}{ramp:9.3f}  {'leaves' if leaves else 'STUCK'}"
                      + (", needed" if needed else ""))

        # summary per reference
        print("ref  worst hot        worst cold       hot at 1.14, 1.26 V   tt 1.14 to 1.26 V  "
              "res bcs, wcs    supply (uA)  devices  area (um2)")
        for candidate in chosen:
            row = table[candidate.key]
            _, _, hottest, coldest = verdicts[candidate.key]
            supplied = worst(row, HOT_SUPPLY)
            swing = (row["tt_1.26V"] - row["tt_1.14V"]) / row["tt"]
            count, area = size(candidate)
            print(f"{candidate.key:3s}  {hottest:8s}{deviation(row[hottest]):+6.1%}"
                  f"  {coldest:8s}{deviation(row[coldest]):+6.1%}"
                  f"  {supplied:13s}{deviation(row[supplied]):+6.1%}  {swing:+6.1%}"
                  f"             {row['tt_res_bcs'] / row['tt'] - 1:+6.1%} {row['tt_res_wcs'] / row['tt'] - 1:+6.1%}"
                  f"  {supplies[candidate.key]['tt']:8.2f}   {count:7d}  {area:9.0f}   {candidate.title}")

        # mismatch at tt
        if options.samples:
            print(f"mismatch at tt, seeds 1 to {options.samples}", flush=True)
            samples = run_mismatch(chosen, options.folder, next(corner for corner in corners if corner.name == "tt"),
                                   options.samples)
            for key, values in samples.items():
                mean, sigma = spread(values)
                print(f"{key:3s}  mean {mean:.3f} uA  sigma {sigma:.2%}  {min(values):.3f} to {max(values):.3f} uA")
    except (StudyError, spice.SpiceError) as error:
        print(f"flat_bias: FAIL {error}")
        return 1
    print(f"flat_bias: done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
