# Trimmed transconductor bench

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from mesta import sizing, spice

CELL = "gm_trim"
PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "trim0", "trim1", "trim2", "trim3", "vdd", "vss")
NETLIST = spice.REPOSITORY / "build" / "netlist" / f"{CELL}.spice"
INTEGRATOR_BENCH = spice.REPOSITORY / "benches" / "gm_int.sp"
FOLDER = spice.REPOSITORY / "build" / "gm_trim_bench"
CODES = tuple(range(2 ** sizing.TRIM_BITS))
CM_V = 0.6
BIAS_A = 10e-6
LIN_V = 0.3
SWEEP_STEP_V = 0.005
F0_HZ = 25e6
C_INT_F = 0.5e-12
TIMEOUT_S = 1200

# differential input of the two held copies that give the Gm of every code
PROBE_V = 0.005

# Gm at 1 kHz and from the DC sweep at the chosen code must agree this closely
AGREEMENT = 0.01

# MIM factor of each cornerCAP section of the kit
CAP_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

FAILED = re.compile(r"(?im)^\s*(?:error\b|.*(?:simulation\(s\) aborted|timestep too small|no such command"
                    r"|unable to open|undefined parameter|too (?:few|many) parameters for subcircuit"
                    r"|iteration limit reached)).*$")


class BenchError(Exception):
    pass


def ports(netlist):
    """Ports of the cell in the netlist's own order, checked against the nets of the bench"""
    words = spice.subcircuit_text(netlist, CELL)[0].split()[2:]
    found = [word.lower() for word in words if "=" not in word]
    if found != list(PORTS):
        raise BenchError(f".subckt {CELL} has the ports {' '.join(found)}, the bench drives {' '.join(PORTS)}")
    return found


def node_load(path=INTEGRATOR_BENCH):
    """MIM size and node capacitance of the gm_int bench, so that both benches load the cell alike"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"bench {path} not found")
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            found.update(re.findall(r"(\w+)=(\S+)", line))
    missing = [name for name in ("cmim_w", "cmim_l", "cnext", "crest") if name not in found]
    if missing:
        raise BenchError(f"{path.name} sets no {' '.join(missing)}")
    return found


def supplies(header, netlist, title):
    return [title, f".include {header}", f".include {netlist}",
            f".param vcm={CM_V:g} ibias={BIAS_A:g}", "vsup vdd 0 {vdd}", f"vref vcm 0 {CM_V:g}"]


def held(name, vd):
    """A copy with its outputs held at the common mode and vd across its inputs"""
    return [f"ib{name} vdd ib{name} dc {{ibias}}",
            f"vip{name} ip{name} 0 {CM_V + vd / 2:.6g}", f"vin{name} in{name} 0 {CM_V - vd / 2:.6g}",
            f"vop{name} op{name} 0 {CM_V:g}", f"von{name} on{name} 0 {CM_V:g}",
            f"x{name} ip{name} in{name} op{name} on{name} vcm ib{name} trim0 trim1 trim2 trim3 vdd 0 gm_trim"]


def fixed_code(code, vdd):
    return [f"vt{bit} trim{bit} 0 {vdd if state else 0:g}" for bit, state in enumerate(sizing.trim_bits(code))]


def codes_deck(header, netlist, codes=CODES):
    """Gm at balance of every code, from two held copies at +/-PROBE_V, with the code swept as one voltage
    whose bits drive the trim pins, so that each code starts from the last one's solution"""
    text = supplies(header, netlist, f"{CELL} Gm at every trim code")
    text += ["vcode code 0 0"]
    text += [f"bt{bit} trim{bit} 0 v = {{vdd}} * (floor(v(code) / {2 ** bit} + 0.01) - 2 * floor(v(code) / {2 ** (bit + 1)} + 0.01))"
             for bit in range(sizing.TRIM_BITS)]
    text += held("p", PROBE_V) + held("n", -PROBE_V)
    text += [".control", f"dc vcode {codes[0]} {codes[-1]} 1",
             f"let gm = ((i(vopp) - i(vonp)) - (i(vopn) - i(vonn))) / 2 / {2 * PROBE_V:g} * 1e6"]
    for index, code in enumerate(codes):
        text += [f"let gm_{code} = gm[{index}]", f"print gm_{code}"]
    text += [".endc", ".end", ""]
    return "\n".join(text)


def loss_deck(header, netlist, load, vdd, code):
    """Loss at 25 MHz of a free integrator on the node load of the biquad, at one code"""
    text = supplies(header, netlist, f"{CELL} integrator loss at code {code}")
    text += fixed_code(code, vdd)
    text += ["vd vid 0 dc 0 ac 1", "eip inp cmin vid 0 0.5", "ein inn cmin vid 0 -0.5", f"vcmin cmin 0 {CM_V:g}",
             "ibi vdd ibi dc {ibias}",
             "xi inp inn ip in vcm ibi trim0 trim1 trim2 trim3 vdd 0 gm_trim",
             f"xc ip in cap_cmim w={load['cmim_w']} l={load['cmim_l']} m=1",
             f"cp ip 0 {{{load['cnext']} + {load['crest']}}}", f"cn in 0 {{{load['cnext']} + {load['crest']}}}",
             "lh ip in 1g",
             ".control", "ac lin 1 25meg 25meg", "let loss = tan(ph(v(ip) - v(in)) + pi/2)*100", "print loss",
             ".endc", ".end", ""]
    return "\n".join(text)


def sweep_deck(header, netlist, vdd, code):
    """Largest deviation of the incremental Gm over the linear range at one code"""
    text = supplies(header, netlist, f"{CELL} linearity at code {code}")
    text += fixed_code(code, vdd)
    text += ["vd vid 0 dc 0", "eip inp cmin vid 0 0.5", "ein inn cmin vid 0 -0.5", f"vcmin cmin 0 {CM_V:g}",
             "ibg vdd ibg dc {ibias}", f"vop outp 0 {CM_V:g}", f"von outn 0 {CM_V:g}",
             "xg inp inn outp outn vcm ibg trim0 trim1 trim2 trim3 vdd 0 gm_trim",
             ".control",
             f"dc vd {-LIN_V - 0.02:g} {LIN_V + 0.02:g} {SWEEP_STEP_V:g}",
             "let iout = (i(vop) - i(von))/2", "let gin = deriv(iout)",
             "meas dc balance find gin at=0",
             "let err = abs(gin/balance - 1)*100",
             f"meas dc worst max err from={-LIN_V:g} to={LIN_V:g}",
             "let gm_dc = balance*1e6", "let lin = worst", "print gm_dc", "print lin",
             ".endc", ".end", ""]
    return "\n".join(text)


def collect(found, codes=CODES):
    gms = {}
    for code in codes:
        gms[code] = spice.need(found, f"gm_{code}", f" at code {code}")
        if gms[code] <= 0:
            raise BenchError(f"Gm at code {code} is {gms[code]:g} uS")
    return gms


def need_us(cap):
    """Gm that puts Gm/(2 pi C) at 25 MHz with the corner's MIM"""
    if cap not in CAP_FACTOR:
        raise BenchError(f"no MIM factor for cornerCAP section cap_{cap}")
    return 2 * math.pi * F0_HZ * C_INT_F * CAP_FACTOR[cap] * 1e6


def judge(gms, target_us):
    """The code nearest the target and the figures of the trim that the Gm of every code gives"""
    try:
        code, error = sizing.nearest_code(gms, target_us)
        step_code, step = sizing.largest_step(gms)
    except sizing.SizingError as error:
        raise BenchError(str(error)) from None
    return {"trim_code": code, "gm_us": gms[code], "f0_err_pct": error * 100, "step_pct": step * 100,
            "step_code": step_code, "span": max(gms.values()) / min(gms.values())}


def checked(deck, folder):
    found, log = spice.run(deck, folder, TIMEOUT_S)
    failed = FAILED.search(log)
    if failed:
        raise BenchError(f"ngspice reported in {folder}: {failed.group(0).strip()}")
    return found


def run(header, netlist, folder):
    """Gm of every code"""
    ports(netlist)
    return collect(checked(codes_deck(Path(header).resolve(), Path(netlist).resolve()), Path(folder) / "codes"))


def loss(header, netlist, folder, load, vdd, code):
    found = checked(loss_deck(Path(header).resolve(), Path(netlist).resolve(), load, vdd, code),
                    Path(folder) / f"loss_{code}")
    return spice.need(found, "loss", f" at code {code}")


def linearity(header, netlist, folder, vdd, code):
    found = checked(sweep_deck(Path(header).resolve(), Path(netlist).resolve(), vdd, code), Path(folder) / "sweep")
    return spice.need(found, "lin", f" at code {code}"), spice.need(found, "gm_dc", f" at code {code}")


def agree(gm_dc, gm_ac, code):
    """Refuse a DC sweep whose Gm at balance differs from the 1 kHz reading of the same code"""
    if not gm_dc > 0 or not gm_ac > 0 or abs(gm_dc - gm_ac) / min(gm_dc, gm_ac) > AGREEMENT:
        raise BenchError(f"Gm at code {code} is {gm_dc:.3f} uS by the DC sweep and {gm_ac:.3f} uS at 1 kHz")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesta.measure.gm_trim_bench",
                                     description="Gm, linearity and integrator loss of gm_trim at every code.")
    parser.add_argument("--netlist", type=Path, help="netlist holding .subckt gm_trim (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner of the limits file (default: $SIGNOFF_CORNER, else tt)")
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--every-loss", action="store_true",
                        help="the integrator loss at every code, one run each, not only at the chosen one")
    options = parser.parse_args(arguments)
    start = time.monotonic()
    try:
        # find the corner, header, folder and netlist
        name = options.corner or os.environ.get("SIGNOFF_CORNER") or "tt"
        corner = spice.corner_named(name)
        folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or FOLDER / name)
        folder.mkdir(parents=True, exist_ok=True)
        header = os.environ.get("SIGNOFF_HEADER") if not options.corner else None
        if not header:
            header = folder / "header.spice"
            header.write_text(spice.header(corner))
        netlist = options.netlist or Path(os.environ.get("SIGNOFF_NETLIST") or NETLIST)

        gms = run(header, netlist, folder)
        figures = judge(gms, need_us(corner.cap))
        chosen = figures["trim_code"]
        figures["lin_pct"], gm_dc = linearity(header, netlist, folder, corner.vdd, chosen)
        agree(gm_dc, figures["gm_us"], chosen)
        load = node_load()
        losses = {code: loss(header, netlist, folder, load, corner.vdd, code)
                  for code in (CODES if options.every_loss else (chosen,))}
        figures["loss_pct"] = losses[chosen]
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"gm_trim: FAIL {error}")
        return 1

    # report every code, then the figures
    print(f"gm_trim: {netlist} at {name}, MIM x{CAP_FACTOR[corner.cap]:g}, aim {need_us(corner.cap):.2f} uS, "
          f"{time.monotonic() - start:.1f} s")
    print("gm_trim: code   Gm (uS)  step (%)  integrator loss (%)")
    for code, gm in gms.items():
        step = gm / gms[code - 1] * 100 - 100 if code else 0.0
        shown = f"{losses[code]:20.3f}" if code in losses else f"{'':20s}"
        print(f"gm_trim: {code:4d} {gm:9.3f} {step:9.2f} {shown}" + ("   chosen" if code == chosen else ""))
    print(f"trim_code = {figures['trim_code']}")
    for key in ("gm_us", "f0_err_pct", "lin_pct", "loss_pct", "step_pct", "span"):
        print(f"{key} = {figures[key]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
