"""Hand sizing of the Mesta cells"""
import argparse
import math
from dataclasses import dataclass, field

from mesta import gmid

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# design targets
F0 = 25e6
C_INT = 0.5e-12
VDD = 1.2
VCM = 0.6
V_LIN = 0.3
LIN_ERROR = 0.10
PEAK_STATE = 1.9
I_UNIT = 10e-6

# phase lag at f0 of the schematic without its lead capacitor, from an AC run at tt
LAG_DEG = 3.2

# schematic Gm over the hand value at tt, from the gm bench. The hand
# equation leaves out the rise of the top sources' gds near saturation.
GM_SCALE = 0.968

# series wiring between the rppd heads and the pair's sources, both sides,
# from the extracted gm_cell
R_WIRE = 117.0

# rppd, as the kit's model gives it for a straight bar with two heads
RPPD_SHEET = 260.0
RPPD_DW = 0.006
RPPD_HEAD = 35e-6

# cap_cmim, area and fringe terms of the kit's model (per um2 and per um)
CMIM_AREA = 1.5e-15
CMIM_FRINGE = 0.04e-15


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w_um: float
    l_um: float
    ng: int = 1
    m: int = 1


@dataclass
class GmCell:
    devices: dict
    hand: dict = field(default_factory=dict)


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def degenerated_ratio(x, n):
    """Incremental Gm at a current split x, over its value at balance, for an exponential pair."""
    if not 0 <= x < 1:
        raise SizingError(f"current split {x} must lie in [0, 1)")
    return (1 + n) / (1 / (1 - x * x) + n)


def rppd_length(resistance, width_um):
    """Bar length of an rppd resistor with the kit's head resistance."""
    body = resistance - 2 * RPPD_HEAD / (width_um * 1e-6)
    if body <= 0:
        raise SizingError(f"{resistance:.0f} ohm is below the heads of a {width_um} um rppd")
    return body / RPPD_SHEET * (width_um + RPPD_DW)


def rppd_resistance(l_um, width_um):
    return RPPD_SHEET * l_um / (width_um + RPPD_DW) + 2 * RPPD_HEAD / (width_um * 1e-6)


def width_for_current(device, l_um, gm_id, current, vds, corner="tt"):
    point = gmid.lookup(device, corner, l_um, gm_id, vds=vds)
    return current / point["id_per_um"], point


def width_for_vgs(device, l_um, vgs, current, vds, corner="tt"):
    """Width of a diode that carries current at the given |Vgs|, by bisection in gm/Id."""
    low, high = 2.0, 20.0
    if gmid.lookup(device, corner, l_um, low, vds=vds)["vgs"] < vgs:
        raise SizingError(f"{device} L={l_um} um cannot reach |Vgs| = {vgs} V within the table")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if gmid.lookup(device, corner, l_um, middle, vds=vds)["vgs"] > vgs:
            low = middle
        else:
            high = middle
    return width_for_current(device, l_um, low, current, vds, corner)


def gm_cell(gm_target=None):
    gm_target = 2 * math.pi * F0 * C_INT if gm_target is None else gm_target
    if gm_target <= 0:
        raise SizingError(f"Gm target must be positive, not {gm_target}")
    hand = {"gm_target": gm_target}

    # tail current from the linear range
    x_max = 0.5
    i_peak = gm_target * V_LIN
    tail_units = math.ceil(i_peak / (x_max * I_UNIT))
    i_tail = tail_units * I_UNIT
    x = i_peak / i_tail

    # input pair in moderate inversion, low Vgs for tail headroom
    gm_id_in, l_in, finger_in = 17.5, 0.5, 3.0
    w_in, point_in = width_for_current(NMOS, l_in, gm_id_in, i_tail, vds=0.6)
    fingers_in = max(2, 2 * round(w_in / finger_in / 2))

    # mirror units
    gm_id_nu, gm_id_pu, l_unit = 14.5, 10.5, 1.0
    w_nu, point_nu = width_for_current(NMOS, l_unit, gm_id_nu, I_UNIT, vds=0.3)
    w_nu = snap(w_nu, 0.5)
    w_pu, point_pu = width_for_current(PMOS, l_unit, gm_id_pu, I_UNIT, vds=0.3)
    w_pu = snap(w_pu, 1.0)

    # tail current, lowered by the tail's drain sitting below its diode
    vds_tail = VCM - point_in["vgs"]
    i_tail_real = i_tail * (1 + point_nu["gds_id"] * (vds_tail - point_nu["vgs"]))
    gm_in = gm_id_in * i_tail_real

    # output branch keeps 40% of its current at the peak
    sink_units = math.ceil(i_peak / 0.6 / I_UNIT)
    i_out = sink_units * I_UNIT

    # cascodes
    gm_id_casc, l_casc = 11.0, 0.5
    w_pc, point_pc = width_for_current(PMOS, l_casc, gm_id_casc, i_out, vds=0.3)
    w_pc = snap(w_pc, 5.0)
    w_nc, point_nc = width_for_current(NMOS, l_casc, gm_id_casc, i_out, vds=0.4)
    w_nc = snap(w_nc, 0.5)

    # pmos unit current, raised by the feeding mirror's drain voltage
    vds_feed = VDD - point_pu["vgs"]
    i_punit = I_UNIT * (1 + point_nu["gds_id"] * (vds_feed - point_nu["vgs"]))
    cmfb_units = 2
    top_units = math.ceil((i_tail + i_out) / i_punit - cmfb_units)

    # folding loss and degeneration
    g_top = point_pu["gds_id"] * (i_tail + i_out)
    gm_pc = gm_id_casc * i_out
    alpha = gm_pc / (gm_pc + g_top)
    r_deg = GM_SCALE * alpha / gm_target - 2 / gm_in - R_WIRE
    w_r = 0.5
    l_r = snap(rppd_length(r_deg, w_r), 0.1)
    r_deg = rppd_resistance(l_r, w_r)
    n_deg = gm_in * (r_deg + R_WIRE) / 2
    ratio = degenerated_ratio(x, n_deg)

    # lead capacitor across the degeneration, set by simulation of the folding lag at tt
    lag = math.radians(LAG_DEG)
    c_lead = lag / (2 * math.pi * F0 * r_deg * r_deg / (r_deg + 2 / gm_in))
    w_cd = snap(math.sqrt(c_lead / CMIM_AREA), 0.5)

    # cmfb pairs and bias diodes
    w_cmfb, _ = width_for_current(NMOS, l_unit, 16.0, I_UNIT / 2, vds=0.3)
    w_cmfb = snap(w_cmfb, 1.0)
    vsg_casc_bias = 0.25 + point_pc["vgs"]
    w_pcb, _ = width_for_vgs(PMOS, l_unit, vsg_casc_bias, I_UNIT, vds=0.3)
    w_pcb = snap(w_pcb, 0.5)
    vgs_sink_bias = 0.2 + point_nc["vgs"]
    w_ncb, _ = width_for_vgs(NMOS, 2.0, vgs_sink_bias, i_punit, vds=0.3)
    w_ncb = snap(w_ncb, 0.5)

    # output conductance, cascoded up and down
    g_up = point_pc["gds_id"] * i_out * g_top / gm_pc
    g_sink = point_nu["gds_id"] * i_out
    gm_nc = gm_id_casc * i_out
    g_down = point_nc["gds_id"] * i_out * g_sink / gm_nc
    g_out = (g_up + g_down) / 2
    gm_hand = GM_SCALE * alpha / (r_deg + R_WIRE + 2 / gm_in)

    hand.update({
        "i_tail": i_tail, "i_out": i_out, "i_peak": i_peak, "split": x, "n_deg": n_deg,
        "ratio_at_vlin": ratio, "gm_in": gm_in, "alpha": alpha, "r_deg": r_deg,
        "gm": gm_hand, "g_out": g_out, "q_intrinsic": gm_hand / (3 * g_out),
        "i_dac": gm_target / 2 * V_LIN / PEAK_STATE, "c_lead": c_lead,
        "i_tail_real": i_tail_real,
        "idd": 2 * (i_tail_real + i_out) + 2 * i_punit + 4 * I_UNIT,
    })
    if ratio < 1 - LIN_ERROR:
        raise SizingError(f"incremental Gm falls to {ratio:.3f} at {V_LIN} V")
    if i_tail / 2 < 1.5 * hand["i_dac"]:
        raise SizingError("a half-size feed-in cell cannot carry 1.5 times the DAC current")

    devices = {
        "XMB": Device(NMOS, w_nu, l_unit),
        "XMT1": Device(NMOS, w_nu, l_unit, 1, tail_units),
        "XMT2": Device(NMOS, w_nu, l_unit, 1, tail_units),
        "XMBP": Device(NMOS, w_nu, l_unit),
        "XMBC": Device(NMOS, w_nu, l_unit),
        "XMCT1": Device(NMOS, w_nu, l_unit),
        "XMCT2": Device(NMOS, w_nu, l_unit),
        "XMN1": Device(NMOS, w_nu, l_unit, 1, sink_units),
        "XMN2": Device(NMOS, w_nu, l_unit, 1, sink_units),
        "XM1": Device(NMOS, fingers_in * finger_in, l_in, fingers_in),
        "XM2": Device(NMOS, fingers_in * finger_in, l_in, fingers_in),
        "XRD": Device("rppd", w_r, l_r),
        "XCD": Device("cap_cmim", w_cd, w_cd),
        "XMPD": Device(PMOS, w_pu, l_unit),
        "XMPN": Device(PMOS, w_pu, l_unit),
        "XMP1": Device(PMOS, w_pu, l_unit, 1, top_units),
        "XMP2": Device(PMOS, w_pu, l_unit, 1, top_units),
        "XMQ1": Device(PMOS, w_pu, l_unit, 1, cmfb_units),
        "XMQ2": Device(PMOS, w_pu, l_unit, 1, cmfb_units),
        "XMD": Device(PMOS, w_pu, l_unit),
        "XMPC": Device(PMOS, w_pcb, l_unit),
        "XMNB": Device(NMOS, w_ncb, 2.0),
        "XMC1": Device(PMOS, w_pc, l_casc, int(w_pc // 5)),
        "XMC2": Device(PMOS, w_pc, l_casc, int(w_pc // 5)),
        "XMK1": Device(NMOS, w_nc, l_casc),
        "XMK2": Device(NMOS, w_nc, l_casc),
        "XMS1": Device(NMOS, w_cmfb, l_unit),
        "XMS2": Device(NMOS, w_cmfb, l_unit),
        "XMR1": Device(NMOS, w_cmfb, l_unit),
        "XMR2": Device(NMOS, w_cmfb, l_unit),
    }
    return GmCell(devices=devices, hand=hand)


def report(cell):
    hand = cell.hand
    lines = [
        f"Gm target        {hand['gm_target'] * 1e6:8.2f} uS",
        f"Gm hand          {hand['gm'] * 1e6:8.2f} uS",
        f"tail current     {hand['i_tail_real'] * 1e6:8.2f} uA per side ({hand['i_tail'] * 1e6:.0f} uA by ratio)",
        f"output branch    {hand['i_out'] * 1e6:8.2f} uA per side",
        f"peak current     {hand['i_peak'] * 1e6:8.2f} uA at {V_LIN} V",
        f"degeneration N   {hand['n_deg']:8.2f}",
        f"Rdeg             {hand['r_deg'] / 1e3:8.2f} kohm",
        f"incremental Gm   {hand['ratio_at_vlin']:8.3f} of balance at {V_LIN} V",
        f"output cond.     {hand['g_out'] * 1e6:8.3f} uS differential",
        f"intrinsic Q      {hand['q_intrinsic']:8.1f}",
        f"DAC current      {hand['i_dac'] * 1e6:8.2f} uA",
        f"lead capacitor   {hand['c_lead'] * 1e15:8.1f} fF",
        f"supply current   {hand['idd'] * 1e6:8.1f} uA",
    ]
    lines += [f"{name:6s} {dev.model:13s} w={dev.w_um:g} l={dev.l_um:g} ng={dev.ng} m={dev.m}"
              for name, dev in cell.devices.items()]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesta.sizing")
    parser.add_argument("cell", choices=["gm_cell"])
    parser.parse_args(arguments)
    print(report(gm_cell()))


if __name__ == "__main__":
    main()
