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

# loop filter Q: the specification's floor, the design's floor at every corner, the planned
# Q-cell ratio k = gQ/(g1 + g2) at tt, and the Q cell's tolerance that the damping must survive.
# k centres the band of integrator loss on the extracted cell's loss over the corners (gm_int bench,
# 2.59 to 3.73 %, tt 3.16 %, signoff sim signoff/bpdsm.toml gm_int on the layout of this sizing); a
# smaller k puts the cold corners above the band, a larger one the hot corners below it.
Q_SPEC = 15.0
Q_DESIGN = 30.0
K_Q_CELL = 0.75
Q_CELL_TOLERANCE = 0.10

# Q that the Q-trim search of the loop bench aims for at every corner: with comparator dither of 0.4 V_FS it
# is the least Q at which the behavioural loop passes a -40 dBFS tone at its level (design review V6)
Q_TRIM_TARGET = 60.0

# schematic Gm over the hand value at tt, from the gm bench. The hand equation leaves out
# the gds of the input pair and of the top sources at the folding node.
GM_SCALE = 1.09

# series wiring between the rppd heads and the pair's sources, both sides. The gm bench at tt on the
# extracted and the schematic cell gave the wiring and the fold heads of XRD together: 459 ohm with XRD
# of 20.1 um in four segments (three folds) and 209 ohm with 20.0 um in two (one fold), both layouts of
# the top sources at 10 um. Less the kit's heads at the folds (140 ohm a fold) that leaves 39 and 69 ohm
# of wiring, and the mean is taken. tests/test_sizing.py derives the sum again from
# data/gm_cell_extracted_tt.csv; it follows the routing of s1 and s2, so it goes stale with the layout.
R_WIRE = 54.0

# longest rppd segment before a drawn resistor folds; each fold adds two contact heads in series,
# which the schematic's straight bar does not have. The layout folds by this length.
RPPD_SEGMENT_UM = 10.0

# rppd, as the kit's model gives it for a straight bar with two heads
RPPD_SHEET = 260.0
RPPD_DW = 0.006
RPPD_HEAD = 35e-6

# cap_cmim, area and fringe terms of the kit's model (per um2 and per um), and the least side that
# Magic's generator draws
CMIM_AREA = 1.5e-15
CMIM_FRINGE = 0.04e-15
CMIM_MIN_UM = 2.0

# gm + gmb over gm of a cascode whose source sits 0.2 to 0.4 V above its bulk, from the kit models
BODY_FACTOR = 1.3

# drain capacitance per um of width of an even-finger device at 0.5 V, junction and overlap,
# from AC runs of the kit models at tt
C_DRAIN_N = 0.63e-15
C_DRAIN_P = 0.57e-15

# input capacitance per um2 of gate of the Q cell's pair in deep weak inversion, mostly to the bulk, from the
# gm_q bench at tt on the schematic (61.6 fF per side with 56 um by 0.5 um)
C_Q_INPUT = 2.2e-15

# gate-drain overlap per um of an NMOS, which feeds the input straight into the folding node
C_OVERLAP_N = 0.3e-15

# cascode bias: voltage across XRN (the sinks' drain voltage plus the body effect of the
# NMOS cascodes) and across XRC (the top sources' drain voltage less the body effect of the
# PMOS cascodes), from the headroom run at the five corners
V_BIAS_N = 0.212
V_BIAS_P = 0.253

# lead of the capacitor across the degeneration on the schematic over the hand value, from the gm
# bench with and without XCD at tt. The hand equation leaves out the input gates' own feed into the
# source nodes, which grows as XCD lowers their impedance.
LEAD_SCALE = 0.79

# Gm phase at f0 of the drawn cell at tt that the lead capacitor aims for. It puts XCD near 2.25 um
# square, where gm_int runs over XCD sizes on the extracted cell gave the smallest spread of loss over
# the corners (1.45 % at 2.2 to 2.5 um against 1.79 % at 4.45 um and 1.51 % at 1.5 um).
PHASE_TT_DEG = 0.72

# phase lead that the drawn cell has at f0 over its schematic, at tt and with the same XCD: the
# wiring capacitance at s1 and s2 adds to the lead of XCD. From the gm_int bench at tt on the
# extracted and on the schematic netlist (int_exc_deg +1.827 and -0.264 deg); the tests re-derive it
# from data/gm_cell_extracted_tt.csv and a schematic run.
LAYOUT_LEAD_DEG = 2.09

# integrator loss of the drawn cell at tt, per unit of its admittance at f0, from the gm_int bench on
# the extracted netlist (signoff sim signoff/bpdsm.toml gm_int --corner tt), as
# data/gm_cell_extracted_tt.csv holds it. The Q cell is set against the cell's measured loss, so the
# band is anchored to it.
INT_LOSS_TT = 0.0316

# next stage's input and the wiring, Q cell and comparator or DAC on one biquad node, per side
C_NEXT_INPUT = 30e-15
C_NODE_OTHER = 20e-15

# Gm mismatch of one transconductor at tt, sigma over mean, from 20 seeded samples of the gm bench on the
# schematic (signoff sim signoff/bpdsm.toml gm --corner tt --schematic --samples 20)
GM_SIGMA = 0.0072

# node capacitance of the drawn loop filter other than its MIM, differential: the cells' inputs and outputs
# and the wiring of X and W. The loop bench on the extracted biquad with 397 fF MIMs (signoff run in the work
# tree at commit bdbbb8f with the loop filter's first layout) read f0 of 15.78 and 23.12 MHz at codes 0 and 15 at ss_cold and 19.85 MHz at code
# 15 at ss_hot, where the gm_trim bench gives 70.46, 102.49 and 86.87 uS, so C was 0.711, 0.706 and 0.697 pF
# with the MIM 1.1 times its size; the rest is 0.26 to 0.27 pF.
C_NODE_DRAWN = 0.266e-12

# units of each integrating capacitor; a multiple of 4, so that each plate orientation has its centroid
# at the centre of the array
MIM_UNITS = 8

# Q cell: gQ/Gm at code 0 and the step per code that the trim aims for, the cascode bias across its
# XRN, and the share of the peak gm/Id that its deep weak-inversion input pair reaches at tt
Q_CODE0 = 0.042
Q_STEP = 0.0072
Q_BITS = 3
V_BIAS_Q = 0.242
Q_INPUT_GM_SHARE = 0.88

# Q cell input width. The gate sits at 0.45 V with 0.15 V per side, so the input needs a gate-source
# voltage low enough at ss_cold to leave its tail 50 mV: 56 um keeps 57 mV on the schematic, 40 um 43 mV.
Q_INPUT_W = 56.0

# schematic gQ over the hand value at tt; tests/test_gm_q_sizing.py holds the two together with the gm_q bench
Q_SCALE = 0.915


# feed-in cells gmb0 and gmb1: their share of the integrators' Gm, their input swing (V_FS), their top
# source unit, and the DAC current that their tails must carry with margin
FEED_SHARE = 0.5
V_FULL_SCALE = V_LIN / PEAK_STATE
TOP_UNIT = I_UNIT / 2
DAC_MARGIN = 1.5
FEED_LIN_ERROR = LIN_ERROR

# voltage across XRN of the feed-in cells. With the top sources balanced exactly, their outputs settle
# about 6 mV lower than gm_cell's at 125 C, so the NMOS cascode gate comes down to split the window
# between XMK and XMN again (python3 -m mesta.headroom --cell gm_feed).
V_BIAS_N_FEED = 0.2095

# Gm trim of gmx and gmf: XRD becomes a fixed rppd part and four binary parts, each part split into halves
# either side of the centre and each half shorted by its own NMOS switch while its bit is set
TRIM_BITS = 4
TRIM_TT_CODES = (6, 7)
TRIM_STEP = 0.0285
TRIM_STEP_LIMIT = 0.04
TRIM_WINDOW = 0.015
TRIM_SEGMENT_W = 1.0
SWITCH_L = 0.13

# Every switch has the same size, which gives the drawn switch rows room for their routes, and each half
# is sized so that its bit takes exactly its binary share off the chain with the switch's on-resistance.
# The trimmed cell's Gm is taken as TRIM_GAIN / (chain + TRIM_SERIES), and an sg13_lv_nmos switch of
# L = 0.13 um with its gate at 1.2 V has SWITCH_RON_UM / (W - SWITCH_DW). The four constants come from one
# fit of 1/Gm over the 16 codes of the gm_trim bench on the schematic at tt, for two chains with
# switches of 0.9 to 7.5 um and of 2.4 to 18.1 um (within 2.3 % for every bit of both).
SWITCH_W = 4.0
SWITCH_FINGERS = 8
SWITCH_RON_UM = 1062.0
SWITCH_DW = 0.21
TRIM_GAIN = 1.377
TRIM_SERIES = 5750.0

# wiring of the drawn cell: in series with the chain and with each switch, from the same fit to the gm_trim
# bench on the extracted cell at tt (the first layout of this chain, tt at code 8)
TRIM_WIRE = 150.0
SWITCH_WIRE = 92.0

# Gm of the plain cell at each corner over tt (gm bench on the extracted gm_cell, README) and the MIM
# factor of each corner (cornerCAP: bcs at the ff corners, wcs at the ss corners)
CORNER_GM = {"tt": 1.0, "ff_cold": 81.90 / 77.59, "ff_hot": 72.21 / 77.59, "ss_cold": 80.51 / 77.59,
             "ss_hot": 71.37 / 77.59}
CORNER_CAP = {"tt": 1.0, "ff_cold": 0.9, "ff_hot": 0.9, "ss_cold": 1.1, "ss_hot": 1.1}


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


def rppd_segments(l_um, symmetric=False):
    """Segments that the layout folds an rppd bar of l_um into: at most RPPD_SEGMENT_UM each, an even
    number for a resistor whose two ends must be mirror images."""
    if l_um <= 0:
        raise SizingError(f"an rppd bar of {l_um} um has no segments")
    count = max(1, math.ceil(round(l_um / RPPD_SEGMENT_UM, 9)))
    return count + 1 if symmetric and count % 2 else count


def fold_resistance(segments, width_um):
    """The heads that the folds of an rppd drawn in this many segments add in series, two for each fold."""
    return (segments - 1) * 2 * RPPD_HEAD / (width_um * 1e-6)


def cmim_capacitance(w_um, l_um):
    return CMIM_AREA * w_um * l_um + CMIM_FRINGE * 2 * (w_um + l_um)


def cmim_side(capacitance):
    """Side in um of the square cap_cmim of this capacitance, fringe counted."""
    if capacitance <= 0:
        raise SizingError(f"a MIM unit of {capacitance} F has no size")
    area, fringe = CMIM_AREA, 4 * CMIM_FRINGE
    return (-fringe + math.sqrt(fringe * fringe + 4 * area * capacitance)) / (2 * area)


def width_for_current(device, l_um, gm_id, current, vds, corner="tt"):
    point = gmid.lookup(device, corner, l_um, gm_id, vds=vds)
    return current / point["id_per_um"], point


def point_at_density(device, l_um, density, vds=0.3, corner="tt"):
    """Bias point of a device carrying density A/um, by bisection in gm/Id."""
    low, high = 3.0, 25.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if gmid.lookup(device, corner, l_um, middle, vds=vds)["id_per_um"] > density:
            low = middle
        else:
            high = middle
    point = gmid.lookup(device, corner, l_um, low, vds=vds)
    if abs(point["id_per_um"] / density - 1) > 0.01:
        raise SizingError(f"{device} L={l_um} um cannot carry {density * 1e6:.3g} uA/um within the table")
    return dict(point, gm_id=low)


def loss_band(lam_tt, feed_in, q_floor, k=K_Q_CELL, tolerance=Q_CELL_TOLERANCE):
    """Integrator loss of one cell, per unit Gm, that keeps Q at least q_floor and the damping positive.

    A node loses lam = l + feed_in per unit Gm, where l is the integrating cell's own loss and feed_in
    the half-size feed-in cell's output conductance. The resonator has 1/Q = 2 lam - kappa with the Q
    cell's kappa = gQ/Gm set to k (2 lam_tt) at tt. The damping must stay positive with the Q cell
    tolerance high.
    """
    if not 0 < k < 1:
        raise SizingError(f"Q-cell ratio {k} must lie between 0 and 1")
    if lam_tt <= 0:
        raise SizingError(f"node loss {lam_tt} at tt must be positive for a Q cell to cancel a part of it")
    kappa = 2 * k * lam_tt
    low = kappa * (1 + tolerance) / 2 - feed_in
    high = (kappa + 1 / q_floor) / 2 - feed_in
    if high <= low:
        raise SizingError(f"no loss keeps Q at least {q_floor} with positive damping")
    return low, high


def gm_cell(gm_target=None):
    gm_target = 2 * math.pi * F0 * C_INT if gm_target is None else gm_target
    if gm_target <= 0:
        raise SizingError(f"Gm target must be positive, not {gm_target}")
    hand = {"gm_target": gm_target}
    omega = 2 * math.pi * F0

    # tail current from the linear range
    x_max = 0.5
    i_peak = gm_target * V_LIN
    tail_units = math.ceil(i_peak / (x_max * I_UNIT))
    i_tail = tail_units * I_UNIT
    x = i_peak / i_tail

    # output branch keeps 40% of its current at the peak
    sink_units = math.ceil(i_peak / 0.6 / I_UNIT)
    i_out = sink_units * I_UNIT

    # NMOS mirror: deep enough in weak inversion for the sinks' and tails' headroom at 125 C
    gm_id_mirror_n, l_mirror_n = 17.8, 0.75
    w_mirror_n, point_mirror_n = width_for_current(NMOS, l_mirror_n, gm_id_mirror_n, I_UNIT, vds=0.3)
    w_mirror_n = snap(w_mirror_n, 2.5)

    # input pair, short for a low folding-node and gate lag
    gm_id_in, l_in, fingers_in = 20.0, 0.35, 8
    w_in, point_in = width_for_current(NMOS, l_in, gm_id_in, i_tail, vds=0.6)
    w_in = snap(w_in, fingers_in * 0.5)
    point_in = point_at_density(NMOS, l_in, i_tail / w_in, vds=0.6)
    gm_in = point_in["gm_id"] * i_tail

    # cascodes: NMOS at the sinks' density, PMOS short for the folding-node lag
    gm_id_cascode_n, l_cascode_n = 22.0, 0.5
    w_cascode_n, _ = width_for_current(NMOS, l_cascode_n, gm_id_cascode_n, i_out, vds=0.3)
    finger_cascode_n = 5.0
    w_cascode_n = snap(w_cascode_n, finger_cascode_n)
    fingers_cascode_n = round(w_cascode_n / finger_cascode_n)
    point_cascode_n = point_at_density(NMOS, l_cascode_n, i_out / w_cascode_n, vds=0.4)
    gm_id_cascode_p, l_cascode_p, fingers_cascode_p = 18.2, 0.25, 8
    w_cascode_p, _ = width_for_current(PMOS, l_cascode_p, gm_id_cascode_p, i_out, vds=0.3)
    w_cascode_p = snap(w_cascode_p, fingers_cascode_p * 0.5)
    point_cascode_p = point_at_density(PMOS, l_cascode_p, i_out / w_cascode_p, vds=0.4)

    # PMOS mirror units, two fingers each
    gm_id_mirror_p, l_mirror_p = 16.0, 0.35
    w_mirror_p, point_mirror_p = width_for_current(PMOS, l_mirror_p, gm_id_mirror_p, I_UNIT, vds=0.3)
    w_mirror_p = snap(w_mirror_p, 2.0)
    point_mirror_p = point_at_density(PMOS, l_mirror_p, I_UNIT / w_mirror_p)

    # common-mode feedback: two pairs on 10 uA tails, the sense side mirrored back at a quarter so
    # that the pairs sit near their centre, and sense devices 1.25 times wider than the references
    cmfb_tail = I_UNIT
    sense_share = 0.25
    sense_units = round(1 / sense_share)
    gm_id_cmfb = 19.0
    w_cmfb_reference, _ = width_for_current(NMOS, 1.0, gm_id_cmfb, cmfb_tail / 2, vds=0.3)
    w_cmfb_reference = snap(w_cmfb_reference, 0.5)
    w_cmfb_sense = snap(1.25 * w_cmfb_reference, 0.5)
    w_sense_load, _ = width_for_current(PMOS, l_mirror_p, gm_id_mirror_p, cmfb_tail / sense_units, vds=0.3)
    w_sense_load = snap(w_sense_load, 1.0)
    i_cmfb_diode = cmfb_tail * (1 - sense_share)
    cmfb_units = 2
    i_cmfb = cmfb_units * i_cmfb_diode

    # top sources carry the tail and the sink less the common-mode share
    top_units = round((i_tail + i_out - i_cmfb) / I_UNIT)

    # folding loss and degeneration
    g_top = point_mirror_p["gds_id"] * (top_units * I_UNIT + i_cmfb) + point_in["gds_id"] * i_tail
    gm_cascode_p = point_cascode_p["gm_id"] * i_out * BODY_FACTOR
    alpha = gm_cascode_p / (gm_cascode_p + g_top)
    # The folds add heads, which shorten the bar, which may need fewer folds: take the fewest segments
    # (an even count, as XRD is symmetric) whose shortened bar still fits them. The layout draws XRD in
    # that many segments, which the table gives as its ng.
    w_rppd = 0.5
    r_series = GM_SCALE * alpha / gm_target - 2 / gm_in - R_WIRE
    for segments_deg in range(2, 17, 2):
        r_folds = fold_resistance(segments_deg, w_rppd)
        l_degeneration = snap(rppd_length(r_series - r_folds, w_rppd), 0.1)
        if rppd_segments(l_degeneration, symmetric=True) <= segments_deg:
            break
    else:
        raise SizingError("no even fold count of XRD fits its bar")
    r_deg = rppd_resistance(l_degeneration, w_rppd)
    n_deg = gm_in * (r_deg + R_WIRE + r_folds) / 2
    # At the peak the signal current i_peak leaves one cascode with i_out - i_peak and gives the other
    # i_out + i_peak; in weak inversion their gm follows the current, so the share alpha that reaches the
    # output falls on one side and rises on the other, and the incremental Gm takes their mean.
    def alpha_at(current):
        gm = gm_cascode_p * current / i_out
        return gm / (gm + g_top)

    alpha_swing = (alpha_at(i_out - i_peak) + alpha_at(i_out + i_peak)) / 2 / alpha
    ratio = degenerated_ratio(x, n_deg) * alpha_swing
    gm_hand = GM_SCALE * alpha / (r_deg + R_WIRE + r_folds + 2 / gm_in)
    share = n_deg / (1 + n_deg)

    # cascode bias resistors
    l_bias_n = snap(rppd_length(V_BIAS_N / I_UNIT, w_rppd), 0.1)
    l_bias_p = snap(rppd_length(V_BIAS_P / I_UNIT, w_rppd), 0.1)

    # output conductance, cascoded up and down, per side
    gds_cascode_p = point_cascode_p["gds_id"] * i_out
    g_up = gds_cascode_p * g_top / (gm_cascode_p + gds_cascode_p + g_top)
    g_sink = point_mirror_n["gds_id"] * i_out
    gm_cascode_n = point_cascode_n["gm_id"] * i_out * BODY_FACTOR
    gds_cascode_n = point_cascode_n["gds_id"] * i_out
    g_down = gds_cascode_n * g_sink / (gm_cascode_n + gds_cascode_n + g_sink)
    g_out = (g_up + g_down) / 2

    # phase at f0: the folding node, the input gates and the input's overlap lag, the tails' drains lead
    c_fold = (point_cascode_p["cgg_per_um"] * w_cascode_p + C_DRAIN_P * (top_units + cmfb_units) * w_mirror_p
              + C_DRAIN_N * w_in)
    c_gate_in = point_in["cgg_per_um"] * w_in
    c_source = C_DRAIN_N * tail_units * w_mirror_n
    lag = omega * (c_fold / gm_cascode_p + c_gate_in / gm_in * share + C_OVERLAP_N * w_in / (2 * gm_target))
    lead_source = omega * c_source / 2 * r_deg * share
    c_lead = (math.radians(PHASE_TT_DEG - LAYOUT_LEAD_DEG) + lag - lead_source) / (omega * r_deg * share * LEAD_SCALE)
    if c_lead <= 0:
        raise SizingError(f"the lag of {math.degrees(lag):.2f} deg needs no lead capacitor")
    w_lead = max(snap(math.sqrt(c_lead / CMIM_AREA), 0.05), CMIM_MIN_UM)
    c_lead = cmim_capacitance(w_lead, w_lead)
    phase = omega * (LEAD_SCALE * c_lead + c_source / 2) * r_deg * share - lag

    # node capacitance per side: own output, the half-size feed-in cell, the next stage, the rest;
    # the MIM across the node is what the differential 0.5 pF leaves
    c_out = C_DRAIN_P * w_cascode_p + C_DRAIN_N * w_cascode_n + point_cs_cgg(w_cmfb_sense)
    c_rest = c_out / 2 + C_NODE_OTHER
    c_mim = C_INT - (c_out + c_rest + C_NEXT_INPUT) / 2
    w_mim = snap(math.sqrt(c_mim / CMIM_AREA), 0.25)

    # integrator loss per unit Gm, and the band that the loop filter's Q allows about the measured one
    # the drawn cell's loss: its phase is the schematic's and the lead of the layout
    phase_drawn = phase + math.radians(LAYOUT_LEAD_DEG)
    loss = g_out / gm_target + math.tan(phase_drawn)
    feed_in = g_out / 2 / gm_target
    lam_tt = INT_LOSS_TT + feed_in
    band_design = loss_band(lam_tt, feed_in, Q_DESIGN)
    band_spec = loss_band(lam_tt, feed_in, Q_SPEC)

    i_top = top_units * I_UNIT
    hand.update({
        "i_tail": i_tail, "i_out": i_out, "i_peak": i_peak, "split": x, "n_deg": n_deg,
        "ratio_at_vlin": ratio, "alpha_swing": alpha_swing, "gm_in": gm_in, "alpha": alpha, "r_deg": r_deg,
        "r_folds": r_folds,
        "gm": gm_hand, "g_up": g_up, "g_down": g_down, "g_out": g_out, "q_intrinsic": gm_hand / (3 * g_out),
        "i_dac": gm_target / 2 * V_LIN / PEAK_STATE, "c_lead": c_lead, "c_fold": c_fold,
        "lag_deg": math.degrees(lag), "lead_deg": math.degrees(phase + lag), "phase_deg": math.degrees(phase),
        "phase_drawn_deg": math.degrees(phase_drawn),
        "lead_source_deg": math.degrees(lead_source),
        "c_out": c_out, "c_rest": c_rest, "c_mim": cmim_capacitance(w_mim, w_mim), "w_mim": w_mim,
        "loss": loss, "q_int": 1 / loss, "band_design": band_design, "band_spec": band_spec,
        "kappa": 2 * K_Q_CELL * lam_tt, "q_tt": 1 / (2 * lam_tt * (1 - K_Q_CELL)),
        "i_top": i_top, "i_cmfb": i_cmfb, "gm_cascode_p": gm_cascode_p, "g_top": g_top,
        "idd": 2 * (i_top + i_cmfb) + 2 * I_UNIT + 2 * cmfb_tail,
    })
    if ratio < 1 - LIN_ERROR:
        raise SizingError(f"incremental Gm falls to {ratio:.3f} at {V_LIN} V")
    if i_tail / 2 < 1.5 * hand["i_dac"]:
        raise SizingError("a half-size feed-in cell cannot carry 1.5 times the DAC current")
    if not band_design[0] <= INT_LOSS_TT <= band_design[1]:
        raise SizingError(f"the loss {INT_LOSS_TT} at tt lies outside its own band {band_design}")

    devices = {
        "XMB": Device(NMOS, w_mirror_n, l_mirror_n, 2),
        "XRN": Device("rppd", w_rppd, l_bias_n),
        "XMBP": Device(NMOS, w_mirror_n, l_mirror_n, 2),
        "XMKB": Device(NMOS, snap(w_cascode_n * I_UNIT / i_out, 0.5), l_cascode_n),
        "XMT1": Device(NMOS, w_mirror_n, l_mirror_n, 2, tail_units),
        "XMT2": Device(NMOS, w_mirror_n, l_mirror_n, 2, tail_units),
        "XMCT1": Device(NMOS, w_mirror_n, l_mirror_n, 2),
        "XMCT2": Device(NMOS, w_mirror_n, l_mirror_n, 2),
        "XMN1": Device(NMOS, w_mirror_n, l_mirror_n, 2, sink_units),
        "XMN2": Device(NMOS, w_mirror_n, l_mirror_n, 2, sink_units),
        "XM1": Device(NMOS, w_in, l_in, fingers_in),
        "XM2": Device(NMOS, w_in, l_in, fingers_in),
        "XRD": Device("rppd", w_rppd, l_degeneration, segments_deg),
        "XCD": Device("cap_cmim", w_lead, w_lead),
        "XMPD": Device(PMOS, w_mirror_p, l_mirror_p, 2),
        "XRC": Device("rppd", w_rppd, l_bias_p),
        "XMP1": Device(PMOS, w_mirror_p, l_mirror_p, 2, top_units),
        "XMP2": Device(PMOS, w_mirror_p, l_mirror_p, 2, top_units),
        "XMD": Device(PMOS, w_mirror_p, l_mirror_p, 2),
        "XMQ1": Device(PMOS, w_mirror_p, l_mirror_p, 2, cmfb_units),
        "XMQ2": Device(PMOS, w_mirror_p, l_mirror_p, 2, cmfb_units),
        "XMC1": Device(PMOS, w_cascode_p, l_cascode_p, fingers_cascode_p),
        "XMC2": Device(PMOS, w_cascode_p, l_cascode_p, fingers_cascode_p),
        "XMK1": Device(NMOS, w_cascode_n, l_cascode_n, fingers_cascode_n),
        "XMK2": Device(NMOS, w_cascode_n, l_cascode_n, fingers_cascode_n),
        "XMS1": Device(NMOS, w_cmfb_sense, 1.0),
        "XMS2": Device(NMOS, w_cmfb_sense, 1.0),
        "XMR1": Device(NMOS, w_cmfb_reference, 1.0),
        "XMR2": Device(NMOS, w_cmfb_reference, 1.0),
        "XMDS": Device(PMOS, w_sense_load, l_mirror_p, 2, sense_units),
        "XMDL": Device(PMOS, w_sense_load, l_mirror_p, 2),
    }
    return GmCell(devices=devices, hand=hand)


# bias: weak-inversion constant-gm core. I R over UT ln K of a kit run at tt (the core with a straight
# 550 um rsil, 9.73 uA through 7.57 kohm). XM1 sits in moderate inversion and the drain of XM2 some
# 0.15 V above that of XM1, which the weak-inversion form leaves out.
BIAS_SCALE = 1.369
BIAS_RATIO = 8

# rsil, as the kit's model gives it: sheet, width offset, head (rz of each end) and temperature terms
RSIL_SHEET = 7.0
RSIL_DW = 0.01
RSIL_HEAD = 4.5e-6
RSIL_TC1 = 3100e-6
RSIL_TC2 = 0.3e-6
RSIL_SEGMENTS = 20

# resistance that the drawn core adds to its folded rsil (wiring, contacts), and the rise of the output
# current from tt to the hot corners. Both come from the bias bench on the extracted and the schematic
# cell with a 518.4 um rsil: 9.373 uA extracted against 10.351 uA on the schematic at tt, which is the
# fold heads and 400 ohm more, and 9.915 and 9.767 uA at ff_hot and ss_hot. The hand rise, PTAT over
# rsil, leaves out the moderate inversion of XM1 and the wiring, which rises less with temperature.
RSIL_WIRE = 400.0
BIAS_HOT_RISE = 1.050

# Pelgrom coefficients of the kit's mismatch models (delvto_mm in V um, factuo_mm per um), per device
AVT = {NMOS: 3.9e-3, PMOS: 2.2e-3}
ABETA = {NMOS: 0.005, PMOS: 0.0033}

# bias budgets: hand sigma of one output, the whole cell's supply current, the drop on the cascode
# bar (the mirror's source-drain voltage less the cascode's Vsg step) and the vcm divider's current
BIAS_SIGMA = 0.010
BIAS_IDD = 100e-6
V_CASCODE_BAR = 0.20
I_VCM = 5e-6
BIAS_OUTPUTS = 6
HOT_C = 125.0
ROOM_C = 27.0


def rsil_resistance(l_um, width_um, segments=1):
    """An rsil bar drawn in segments in series, each with its two heads."""
    return RSIL_SHEET * l_um / (width_um + RSIL_DW) + 2 * segments * RSIL_HEAD / (width_um * 1e-6)


def rsil_length(resistance, width_um, segments=1):
    body = resistance - 2 * segments * RSIL_HEAD / (width_um * 1e-6)
    if body <= 0:
        raise SizingError(f"{resistance:.0f} ohm is below the heads of {segments} rsil segments")
    return body / RSIL_SHEET * (width_um + RSIL_DW)


def rsil_scale(temp_c):
    rise = temp_c - ROOM_C
    return 1 + RSIL_TC1 * rise + RSIL_TC2 * rise * rise


def thermal_voltage(temp_c):
    return 8.617333262e-5 * (temp_c + 273.15)


def pair_sigma(model, gm_id, area_um2):
    """Relative current sigma of two equal devices of area_um2 each at gm_id, from the Pelgrom coefficients."""
    if area_um2 <= 0:
        raise SizingError(f"a device of {area_um2} um2 has no mismatch figure")
    return math.hypot(gm_id * AVT[model], ABETA[model]) * math.sqrt(2 / area_um2)


# a table of devices with its hand figures, whatever the cell
Bias = GmCell


def bias(current=I_UNIT, ratio=BIAS_RATIO, outputs=BIAS_OUTPUTS):
    if not current > 0:
        raise SizingError(f"bias current must be positive, not {current}")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 2:
        raise SizingError(f"the core's ratio K must be a whole number of at least 2, not {ratio}")
    hand = {"current": current, "ratio": ratio}

    # core pair: XM1 of four units, XM2 of K times as many
    unit_n, l_core, units_core = 10.0, 2.0, 4
    w_core = unit_n * units_core
    area_core = w_core * l_core
    slope = gmid.slope_factor(gmid.default_table(), NMOS, "tt", l_core, 0.3)

    # resistor: the current at the hot corners lands on the target, so tt sits below it by the
    # measured rise; the hand rise is PTAT over rsil
    rise = (thermal_voltage(HOT_C) / thermal_voltage(ROOM_C)) / rsil_scale(HOT_C)
    i_room = current / BIAS_HOT_RISE
    drop = BIAS_SCALE * thermal_voltage(ROOM_C) * math.log(ratio)
    r_core = drop / i_room
    w_rsil = 0.5
    l_rsil = snap(rsil_length(r_core - RSIL_WIRE, w_rsil, RSIL_SEGMENTS), 0.1)
    r_drawn = rsil_resistance(l_rsil, w_rsil, RSIL_SEGMENTS) + RSIL_WIRE
    r_straight = rsil_resistance(l_rsil, w_rsil)
    i_hand = drop / r_drawn
    slope_ppm = (1 / (ROOM_C + 273.15) - RSIL_TC1) * 1e6

    # mismatch: the pair's offset over n I R, the PMOS ratio of the core over the loop's ln K gain, and
    # each output against the PMOS diode
    sigma_pair = AVT[NMOS] * math.sqrt(1 / area_core + 1 / (ratio * area_core)) / (slope * drop)
    unit_p, l_mirror, units_p = 10.0, 3.0, 2
    w_mirror = unit_p * units_p
    point_mirror = point_at_density(PMOS, l_mirror, current / w_mirror)
    sigma_mirror = pair_sigma(PMOS, point_mirror["gm_id"], w_mirror * l_mirror)
    sigma_loop = sigma_mirror * thermal_voltage(ROOM_C) / drop
    sigma_core = math.hypot(sigma_pair, sigma_loop)
    sigma_output = math.hypot(sigma_core, sigma_mirror)

    # PMOS cascodes on a bar under the diode
    w_cascode, l_cascode = 15.0, 0.5
    point_cascode = point_at_density(PMOS, l_cascode, current / w_cascode)
    w_rppd = 0.5
    l_bar = snap(rppd_length(V_CASCODE_BAR / current, w_rppd), 0.1)
    v_mirror = point_mirror["vgs"] - point_cascode["vgs"] + current * rppd_resistance(l_bar, w_rppd)
    v_saturation = 2 / point_mirror["gm_id"]
    compliance = VDD - v_mirror - 2 / point_cascode["gm_id"]

    # vcm divider
    l_divider = snap(rppd_length(VDD / 2 / I_VCM, w_rppd), 0.1)
    i_divider = VDD / (2 * rppd_resistance(l_divider, w_rppd))

    # supply: both core branches, the outputs and the divider
    idd = (2 + outputs) * current + i_divider

    hand.update({
        "slope_factor": slope, "drop": drop, "r_core": r_core, "r_drawn": r_drawn, "r_straight": r_straight,
        "i_hand": i_hand, "i_room": i_room, "hot_rise": rise, "slope_ppm": slope_ppm,
        "i_schematic": drop / r_straight,
        "sigma_pair": sigma_pair, "sigma_loop": sigma_loop, "sigma_core": sigma_core,
        "sigma_mirror": sigma_mirror, "sigma_output": sigma_output,
        "gm_id_mirror": point_mirror["gm_id"], "gm_id_cascode": point_cascode["gm_id"],
        "v_mirror": v_mirror, "v_saturation": v_saturation, "compliance": compliance,
        "i_divider": i_divider, "idd": idd,
    })
    if sigma_output > BIAS_SIGMA:
        raise SizingError(f"hand sigma {sigma_output:.2%} of an output is above the budget of {BIAS_SIGMA:.1%}")
    if v_mirror < v_saturation:
        raise SizingError(f"the mirror's {v_mirror * 1e3:.0f} mV leaves it out of saturation"
                          f" ({v_saturation * 1e3:.0f} mV)")
    if idd > BIAS_IDD:
        raise SizingError(f"supply current {idd * 1e6:.1f} uA is above {BIAS_IDD * 1e6:.0f} uA")

    devices = {
        "XM1": Device(NMOS, unit_n, l_core, 2, units_core),
        "XM2": Device(NMOS, unit_n, l_core, 2, ratio * units_core),
        "XM3": Device(NMOS, 4.0, l_core, 2),
        "XM4": Device(NMOS, unit_n, 0.5, 2, units_core),
        "XR1": Device("rsil", w_rsil, l_rsil, RSIL_SEGMENTS),
        "XM5": Device(PMOS, unit_p, l_mirror, 2, units_p),
        "XM6": Device(PMOS, unit_p, l_mirror, 2, units_p),
        "XMC5": Device(PMOS, w_cascode, l_cascode, 2),
        "XMC6": Device(PMOS, w_cascode, l_cascode, 2),
        "XRB": Device("rppd", w_rppd, l_bar),
    }
    for index in range(1, outputs + 1):
        devices[f"XMO{index}"] = Device(PMOS, unit_p, l_mirror, 2, units_p)
        devices[f"XMCO{index}"] = Device(PMOS, w_cascode, l_cascode, 2)
    devices |= {
        "XS1": Device(PMOS, 0.6, 10.0, 2),
        "XS2": Device(NMOS, unit_n, l_core, 2, 2),
        "XS3": Device(NMOS, 1.0, 1.0, 2),
        "XRV1": Device("rppd", w_rppd, l_divider),
        "XRV2": Device("rppd", w_rppd, l_divider),
    }
    return Bias(devices=devices, hand=hand)


def report_bias(cell):
    hand = cell.hand
    lines = [
        f"core current     {hand['i_hand'] * 1e6:8.3f} uA at 27 C by hand, drawn rsil with its folds"
        f" ({hand['i_schematic'] * 1e6:.3f} uA with the schematic's straight bar)",
        f"target           {hand['current'] * 1e6:8.3f} uA at the hot corners, {BIAS_HOT_RISE:.3f} times tt (measured)",
        f"temperature      {hand['slope_ppm']:+8.0f} ppm/K at 27 C (PTAT over rsil), {hand['hot_rise']:.4f} times"
        f" the 27 C current at 125 C",
        f"core drop        {hand['drop'] * 1e3:8.2f} mV across the rsil, K = {hand['ratio']},"
        f" n = {hand['slope_factor']:.3f}",
        f"core resistor    {hand['r_drawn'] / 1e3:8.3f} kohm drawn, {hand['r_straight'] / 1e3:.3f} kohm straight",
        f"sigma pair       {hand['sigma_pair']:8.2%}",
        f"sigma loop       {hand['sigma_loop']:8.2%} (PMOS ratio of the core over ln K)",
        f"sigma core       {hand['sigma_core']:8.2%}",
        f"sigma mirror     {hand['sigma_mirror']:8.2%} (gm/Id {hand['gm_id_mirror']:.1f} /V)",
        f"sigma output     {hand['sigma_output']:8.2%} of each output current, budget {BIAS_SIGMA:.1%}",
        f"mirror Vsd       {hand['v_mirror'] * 1e3:8.0f} mV against {hand['v_saturation'] * 1e3:.0f} mV of saturation",
        f"compliance       {hand['compliance']:8.3f} V at an output",
        f"vcm divider      {hand['i_divider'] * 1e6:8.2f} uA",
        f"supply current   {hand['idd'] * 1e6:8.1f} uA",
    ]
    lines += [f"{name:6s} {dev.model:13s} w={dev.w_um:g} l={dev.l_um:g} ng={dev.ng} m={dev.m}"
              for name, dev in cell.devices.items()]
    return "\n".join(lines)


Block = GmCell


def mim_int(units=MIM_UNITS):
    """The integrating capacitors of X and W, each units of cap_cmim, half with the top plate on each side.

    Each capacitor is the effective 0.5 pF less the node capacitance that the drawn filter adds.
    """
    if isinstance(units, bool) or not isinstance(units, int) or units < 4 or units % 4:
        raise SizingError(f"an integrating capacitor needs a multiple of 4 units, not {units!r}")
    target = C_INT - C_NODE_DRAWN
    unit_target = target / units
    side = snap(cmim_side(unit_target), 0.05)
    unit = cmim_capacitance(side, side)
    half = units // 2
    devices = {
        "XCX1": Device("cap_cmim", side, side, m=half),
        "XCX2": Device("cap_cmim", side, side, m=half),
        "XCW1": Device("cap_cmim", side, side, m=half),
        "XCW2": Device("cap_cmim", side, side, m=half),
    }
    hand = {"target": target, "unit": unit, "side": side, "units": units, "capacitance": units * unit}
    return Block(devices=devices, hand=hand)


def q_codes(bits=Q_BITS):
    return range(2 ** bits)


def gm_q(gm_target=None):
    """Q cell: a degenerated NMOS pair into PMOS mirrors whose binary slices qtrim turns on or leaves idle."""
    gm_target = 2 * math.pi * F0 * C_INT if gm_target is None else gm_target
    if gm_target <= 0:
        raise SizingError(f"Gm target must be positive, not {gm_target}")
    hand = {"gm_target": gm_target}
    i_tail = I_UNIT / 2

    # NMOS mirror at gm_cell's density, 5 uA a unit
    gm_id_mirror_n, l_mirror_n = 17.8, 0.75
    w_mirror_n, _ = width_for_current(NMOS, l_mirror_n, gm_id_mirror_n, I_UNIT, vds=0.3)
    w_unit_n = snap(w_mirror_n, 2.5) / 2
    point_tail = point_at_density(NMOS, l_mirror_n, i_tail / w_unit_n)
    r_tail = 1 / (point_tail["gds_id"] * i_tail)

    # input pair in deep weak inversion
    l_in, fingers_in = 0.5, 8
    gm_in = Q_INPUT_GM_SHARE * gmid.default_table().curve(NMOS, "tt", l_in, 0.6).gm_id_max * i_tail
    c_in = C_Q_INPUT * Q_INPUT_W * l_in

    # sink cascode at gm_cell's density
    w_cascode, _ = width_for_current(NMOS, 0.5, 22.0, i_tail, vds=0.3)
    w_cascode = snap(w_cascode, 2.5)
    point_cascode = point_at_density(NMOS, 0.5, i_tail / w_cascode, vds=0.3)
    g_sink = point_tail["gds_id"] * i_tail
    gm_cascode = point_cascode["gm_id"] * i_tail * BODY_FACTOR
    g_down = point_cascode["gds_id"] * i_tail * g_sink / (gm_cascode + g_sink)

    # Mirror slices: a base and binary slices, each of whose gates is switched between its side's diode,
    # where it adds to gQ, and a replica diode at the same density, where it carries the same current with
    # no signal, so the DC current at each output never changes. The output conductance comes off every
    # code, so the base carries it too; the PMOS density moves with the unit count, hence two passes.
    w_unit_p, l_p = 0.6, 0.5
    slice_units = 2 * (2 ** Q_BITS - 1)
    diode_units = round(2 * Q_CODE0 / Q_STEP) + slice_units
    for _ in range(2):
        point_p = point_at_density(PMOS, l_p, i_tail / (diode_units * w_unit_p), vds=0.6)
        g_up = point_p["gds_id"] * i_tail
        g_out = (g_up + g_down) / 2
        base_units = round(2 * (Q_CODE0 * gm_target + g_out) / (Q_STEP * gm_target))
        diode_units = base_units + slice_units

    # Replica diode on a third of an NMOS unit, cascoded as the sinks are. Uncascoded, its source's drain
    # sits near 0.8 V, and the gm_q bench on the schematic read 1.85 uA pushed into each side of W at
    # ff_hot against 0.81 uA with the cascode.
    replica_share = 3
    replica_units = diode_units // replica_share
    if replica_units * replica_share != diode_units:
        raise SizingError(f"a diode of {diode_units} units does not split into thirds for the replica")
    gm_p = point_p["gm_id"] * i_tail
    c_mirror = point_p["cgg_per_um"] * w_unit_p * 2 * diode_units

    # degeneration for the step: each step moves two slices of the pair's Gm; the tails' output
    # resistance lies across XRD, and the folds add their heads
    g_pair = Q_STEP * gm_target * diode_units / 2 / Q_SCALE
    r_effective = 1 / g_pair - 2 / gm_in
    r_total = 1 / (1 / r_effective - 1 / (2 * r_tail))
    w_rppd = 0.5
    for segments in range(2, 81, 2):
        r_folds = fold_resistance(segments, w_rppd)
        # segments of equal length on the 10 nm grid, whose ends line up for the EXTBlock over them
        l_degeneration = snap(rppd_length(r_total - r_folds, w_rppd), 0.01 * segments)
        if rppd_segments(l_degeneration, symmetric=True) <= segments:
            break
    else:
        raise SizingError("no even fold count of XRD fits its bar")
    r_deg = rppd_resistance(l_degeneration, w_rppd) + r_folds
    r_parallel = 1 / (1 / r_deg + 1 / (2 * r_tail))
    g_pair = Q_SCALE / (r_parallel + 2 / gm_in)
    n_deg = gm_in * r_parallel / 2

    # gQ per code, net of the cell's own output conductance
    codes = list(q_codes())
    gq = [g_pair * (base_units + 2 * code) / diode_units - g_out for code in codes]
    i_peak = (gq[-1] + g_out) * V_LIN
    split = i_peak / i_tail
    linearity = degenerated_ratio(split, n_deg)

    # capacitance per side: the input gate, and the drains on the output
    c_out = C_DRAIN_P * w_unit_p * diode_units + C_DRAIN_N * w_cascode
    l_bias = snap(rppd_length(V_BIAS_Q / I_UNIT, w_rppd), 0.1)

    hand.update({
        "i_tail": i_tail, "base_units": base_units, "diode_units": diode_units, "slice_units": slice_units,
        "gm_in": gm_in, "r_deg": r_deg, "r_folds": r_folds, "r_tail": r_tail, "n_deg": n_deg,
        "g_pair": g_pair, "gq": gq, "gq_ratio": [value / gm_target for value in gq],
        "steps": [b - a for a, b in zip(gq, gq[1:])], "g_out": g_out, "g_up": g_up, "g_down": g_down,
        "split": split, "linearity": linearity, "c_in": c_in, "c_out": c_out,
        "mirror_pole": gm_p / (2 * math.pi * c_mirror),
        "idd": I_UNIT + 2 * i_tail + 2 * i_tail + i_tail / replica_share, "replica_units": replica_units,
        "mirror_gm_id": point_p["gm_id"],
    })
    if linearity < 1 - LIN_ERROR:
        raise SizingError(f"incremental gQ falls to {linearity:.3f} at {V_LIN} V")

    pmos = lambda units: Device(PMOS, w_unit_p, l_p, 2, units)
    switch = Device(PMOS, 1.0, 0.5, 2)
    devices = {
        "XRN": Device("rppd", w_rppd, l_bias),
        "XMB": Device(NMOS, w_unit_n, l_mirror_n, 2, 2),
        "XMT1": Device(NMOS, w_unit_n, l_mirror_n, 2),
        "XMT2": Device(NMOS, w_unit_n, l_mirror_n, 2),
        "XMN1": Device(NMOS, w_unit_n, l_mirror_n, 2),
        "XMN2": Device(NMOS, w_unit_n, l_mirror_n, 2),
        "XMK1": Device(NMOS, w_cascode, 0.5, 4),
        "XMK2": Device(NMOS, w_cascode, 0.5, 4),
        "XM1": Device(NMOS, Q_INPUT_W, l_in, fingers_in),
        "XM2": Device(NMOS, Q_INPUT_W, l_in, fingers_in),
        "XRD": Device("rppd", w_rppd, l_degeneration, segments),
        "XMPD1": pmos(diode_units),
        "XMPD2": pmos(diode_units),
        "XMO1": pmos(base_units),
        "XMO2": pmos(base_units),
        "XMZ": Device(NMOS, w_unit_n / replica_share, l_mirror_n, 2),
        "XMKZ": Device(NMOS, snap(w_cascode / replica_share, 0.05), 0.5, 2),
        "XMPZ": pmos(replica_units),
    }
    for bit in range(Q_BITS):
        devices[f"XMS{bit}1"] = pmos(2 ** (bit + 1))
        devices[f"XMS{bit}2"] = pmos(2 ** (bit + 1))
    for bit in range(Q_BITS):
        for side in "abcd":
            devices[f"XMW{bit}{side}"] = switch
    for bit in range(Q_BITS):
        devices[f"XMI{bit}N"] = Device(NMOS, 1.0, 0.5, 2)
        devices[f"XMI{bit}P"] = Device(PMOS, 1.0, 0.5, 2)
    return GmCell(devices=devices, hand=hand)


def report_gm_q(cell):
    hand = cell.hand
    gm = hand["gm_target"]
    lines = [
        f"Gm target        {gm * 1e6:8.2f} uS",
        f"tail current     {hand['i_tail'] * 1e6:8.2f} uA per side",
        f"PMOS mirror      {hand['diode_units']} units of diode, {hand['base_units']} of base, slices of 2, 4 and 8,"
        f" replica diode of {hand['replica_units']}",
        f"input gm         {hand['gm_in'] * 1e6:8.2f} uS",
        f"Rdeg             {hand['r_deg'] / 1e3:8.2f} kohm with {hand['r_folds'] / 1e3:.2f} kohm of fold heads,"
        f" tails {hand['r_tail'] / 1e3:.0f} kohm each",
        f"degeneration N   {hand['n_deg']:8.2f}",
        f"pair Gm          {hand['g_pair'] * 1e6:8.3f} uS",
        f"output cond.     {hand['g_out'] * 1e6:8.3f} uS differential"
        f" ({hand['g_up'] * 1e6:.3f} up, {hand['g_down'] * 1e6:.3f} down per side)",
        f"incremental gQ   {hand['linearity']:8.3f} of balance at {V_LIN} V, code {len(hand['gq']) - 1}"
        f" (split {hand['split']:.2f})",
        f"input cap.       {hand['c_in'] * 1e15:8.1f} fF per side",
        f"output cap.      {hand['c_out'] * 1e15:8.1f} fF per side",
        f"mirror pole      {hand['mirror_pole'] / 1e6:8.0f} MHz (gm/Id {hand['mirror_gm_id']:.1f})",
        f"supply current   {hand['idd'] * 1e6:8.1f} uA",
        "code  gQ (uS)  gQ/Gm (%)  step (uS)",
    ]
    steps = [None] + hand["steps"]
    for code, (value, share, step) in enumerate(zip(hand["gq"], hand["gq_ratio"], steps)):
        lines.append(f"{code:4d} {value * 1e6:8.3f} {share * 100:9.2f}" + (f" {step * 1e6:10.3f}" if step else ""))
    lines += [f"{name:6s} {dev.model:13s} w={dev.w_um:g} l={dev.l_um:g} ng={dev.ng} m={dev.m}"
              for name, dev in cell.devices.items()]
    return "\n".join(lines)


def gm_feed(gm_target=None):
    """gm_cell at half its Gm for the feed-in cells gmb0 and gmb1, driven over the full-scale input only."""
    gm_target = FEED_SHARE * 2 * math.pi * F0 * C_INT if gm_target is None else gm_target
    cell = gm_cell(gm_target)
    hand, devices = dict(cell.hand), dict(cell.devices)

    # top sources in half units, so that they carry exactly the tail and the sink less the CMFB share
    i_top = hand["i_tail"] + hand["i_out"] - hand["i_cmfb"]
    half_units = round(i_top / TOP_UNIT)
    if half_units < 1 or not math.isclose(half_units * TOP_UNIT, i_top, rel_tol=1e-9):
        raise SizingError(f"the top sources need {i_top * 1e6:.2f} uA, no whole number of {TOP_UNIT * 1e6:g} uA units")
    unit = devices["XMP1"]
    if half_units % 2:
        top = Device(PMOS, snap(unit.w_um / 2, 0.01), unit.l_um, unit.ng, half_units)
    else:
        top = Device(PMOS, unit.w_um, unit.l_um, unit.ng, half_units // 2)
    devices["XMP1"] = devices["XMP2"] = top

    # NMOS cascode bias
    devices["XRN"] = Device("rppd", devices["XRN"].w_um, snap(rppd_length(V_BIAS_N_FEED / I_UNIT, devices["XRN"].w_um), 0.1))

    # full-scale input: the DAC current the tail must carry and the Gm error at the peak
    i_full_scale = gm_target * V_FULL_SCALE
    split = i_full_scale / hand["i_tail"]

    def alpha_at(current):
        gm = hand["gm_cascode_p"] * current / hand["i_out"]
        return gm / (gm + hand["g_top"])

    alpha_swing = (alpha_at(hand["i_out"] - i_full_scale) + alpha_at(hand["i_out"] + i_full_scale)) / 2 / hand["alpha"]
    ratio = degenerated_ratio(split, hand["n_deg"]) * alpha_swing
    if ratio < 1 - FEED_LIN_ERROR:
        raise SizingError(f"incremental Gm falls to {ratio:.3f} at {V_FULL_SCALE:.3f} V")
    if hand["i_tail"] < DAC_MARGIN * hand["i_dac"]:
        raise SizingError(f"a tail of {hand['i_tail'] * 1e6:.2f} uA cannot carry {DAC_MARGIN} times the DAC current "
                          f"of {hand['i_dac'] * 1e6:.2f} uA")

    cmfb_tail = I_UNIT
    hand.update({
        "i_top": i_top, "top_units": half_units / 2, "v_full_scale": V_FULL_SCALE, "ratio_at_full_scale": ratio,
        "idd": 2 * (i_top + hand["i_cmfb"]) + 2 * I_UNIT + 2 * cmfb_tail,
    })
    return GmCell(devices=devices, hand=hand)


def trim_bits(code, bits=TRIM_BITS):
    """The bits of a trim code, trim0 first."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** bits:
        raise SizingError(f"trim code {code!r} is not an integer from 0 to {2 ** bits - 1}")
    return tuple(code >> bit & 1 for bit in range(bits))


def trim_code(bits):
    """The code of trim bits given trim0 first."""
    bits = tuple(bits)
    if not bits or any(isinstance(bit, bool) or bit not in (0, 1) for bit in bits):
        raise SizingError(f"trim bits {bits!r} must be 0 or 1")
    return sum(bit << index for index, bit in enumerate(bits))


def largest_step(gms):
    """(code, step) of the greatest relative step from a code to the next; a fall comes first, as it
    breaks the search."""
    codes = sorted(gms)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise SizingError("the steps need at least two consecutive codes")
    if min(gms.values()) <= 0:
        raise SizingError("a Gm is not positive")
    steps = [(code, gms[code + 1] / gms[code] - 1) for code in codes[:-1]]
    falls = [step for step in steps if step[1] <= 0]
    if falls:
        return min(falls, key=lambda step: step[1])
    return max(steps, key=lambda step: step[1])


def nearest_code(gms, target):
    """The code whose Gm is nearest the target (the lower of a tie) and its relative error."""
    if not gms:
        raise SizingError("no codes to search")
    if not target > 0:
        raise SizingError(f"target Gm {target} is not positive")
    code = min(sorted(gms), key=lambda key: round(abs(gms[key] / target - 1), 12))
    return code, gms[code] / target - 1


def trim_needs(gm_target, corner_gm=CORNER_GM, corner_cap=CORNER_CAP):
    """Gm that each corner needs from a cell whose tt Gm it shares, on the scale of tt."""
    return {corner: gm_target * corner_cap[corner] / corner_gm[corner] for corner in corner_gm}


def trim_search(gms, needs, window=TRIM_WINDOW):
    """For each corner, the code nearest its need, the error and whether it lies in the window."""
    found = {}
    for corner, need in needs.items():
        code, error = nearest_code(gms, need)
        found[corner] = (code, error, abs(error) <= window)
    return found


def gm_trim(gm_target=None):
    """gm_cell with its degeneration switched by a 4-bit code, for gmx and gmf."""
    gm_target = 2 * math.pi * F0 * C_INT if gm_target is None else gm_target
    if gm_target <= 0:
        raise SizingError(f"Gm target must be positive, not {gm_target}")
    needs = trim_needs(gm_target)

    # tail and branches sized for the highest Gm that a corner needs
    base = gm_cell(max(needs.values()))
    hand, devices = dict(base.hand), dict(base.devices)
    codes = range(2 ** TRIM_BITS)
    top = codes[-1]
    tt_code = max(TRIM_TT_CODES)

    # chain from the denominator at tt and the aimed top step; a set bit k takes 2**k removed off the chain
    r_series = TRIM_SERIES + TRIM_WIRE
    d_tt = TRIM_GAIN / gm_target
    d_top = d_tt / (1 + (top - tt_code) * TRIM_STEP)
    removed = TRIM_STEP * d_top
    r_switch = SWITCH_RON_UM / (SWITCH_W - SWITCH_DW) + SWITCH_WIRE

    # switched halves, each taking 2**k removed off the chain when shorted: 2 h**2 / (h + r_switch)
    halves, switches = {}, {}
    for bit in range(TRIM_BITS):
        share = 2 ** bit * removed / 2
        half = (share + math.sqrt(share * share + 4 * share * r_switch)) / 2
        l_half = snap(rppd_length(half, TRIM_SEGMENT_W), 0.01)
        if l_half < 0.5:
            raise SizingError(f"bit {bit}: a half of {l_half} um is below the 0.5 um of the rppd generator")
        if rppd_segments(l_half) > 1:
            raise SizingError(f"bit {bit}: a half of {l_half} um is longer than one segment")
        halves[bit] = rppd_resistance(l_half, TRIM_SEGMENT_W)
        switches[bit] = r_switch
        for side in "12":
            devices[f"XRT{bit}{side}"] = Device("rppd", TRIM_SEGMENT_W, l_half)
            devices[f"XMW{bit}{side}"] = Device(NMOS, SWITCH_W, SWITCH_L, SWITCH_FINGERS)

    # fixed halves take what the chain at the top code leaves
    shorted = sum(2 * half * r_switch / (half + r_switch) for half in halves.values())
    r_fixed = d_top - r_series - shorted
    w_fixed = devices["XRD"].w_um
    l_fixed = snap(rppd_length(r_fixed / 2, w_fixed), 0.1)
    if rppd_segments(l_fixed) > 1:
        raise SizingError(f"a fixed half of {l_fixed} um is longer than one segment")
    r_fixed = 2 * rppd_resistance(l_fixed, w_fixed)
    del devices["XRD"]
    devices["XRF1"] = devices["XRF2"] = Device("rppd", w_fixed, l_fixed)

    # Gm of every code by hand
    def chain(code):
        states = trim_bits(code)
        return r_fixed + sum(2 * (halves[bit] * switches[bit] / (halves[bit] + switches[bit]) if states[bit]
                                  else halves[bit]) for bit in range(TRIM_BITS))

    gms = {code: TRIM_GAIN / (chain(code) + r_series) for code in codes}
    step_code, step = largest_step(gms)
    if step <= 0:
        raise SizingError(f"Gm falls from code {step_code} to {step_code + 1}")
    if step > TRIM_STEP_LIMIT:
        raise SizingError(f"the step from code {step_code} is {step * 100:.2f} %, above {TRIM_STEP_LIMIT * 100:g} %")
    picks = trim_search(gms, needs, TRIM_WINDOW)
    missed = [corner for corner, (_, _, inside) in picks.items() if not inside]
    if missed:
        raise SizingError(f"no code brings f0 within {TRIM_WINDOW * 100:g} % at {' '.join(missed)}")
    if picks["tt"][0] not in TRIM_TT_CODES:
        raise SizingError(f"tt lands at code {picks['tt'][0]}, not at {' or '.join(map(str, TRIM_TT_CODES))}")

    # incremental Gm at the linear range's edge, at every code that a corner needs
    def ratio_at(code):
        n = hand["gm_in"] * (chain(code) + R_WIRE) / 2
        return degenerated_ratio(gms[code] * V_LIN / hand["i_tail"], n) * hand["alpha_swing"]

    ratios = {code: ratio_at(code) for code in sorted({code for code, _, _ in picks.values()})}
    worst = min(ratios, key=ratios.get)
    if ratios[worst] < 1 - LIN_ERROR:
        raise SizingError(f"incremental Gm falls to {ratios[worst]:.3f} at {V_LIN} V at code {worst}")

    hand.update({"gm_target": gm_target, "needs": needs, "gms": gms, "picks": picks, "ratios": ratios,
                 "step": (step_code, step), "span": gms[top] / gms[0], "r_fixed": r_fixed, "removed": removed,
                 "r_series": r_series, "halves": halves, "switches": switches, "gm": gms[tt_code]})
    return GmCell(devices=devices, hand=hand)


def report_trim(cell):
    hand = cell.hand
    step_code, step = hand["step"]
    lines = [
        f"Gm target        {hand['gm_target'] * 1e6:8.2f} uS at tt",
        f"tail current     {hand['i_tail'] * 1e6:8.2f} uA per side",
        f"output branch    {hand['i_out'] * 1e6:8.2f} uA per side",
        f"top sources      {hand['i_top'] * 1e6:8.2f} uA per side, {hand['i_cmfb'] * 1e6:.1f} uA more from the CMFB",
        f"fixed part       {hand['r_fixed'] / 1e3:8.3f} kohm in two halves",
        f"unit step        {hand['removed']:8.1f} ohm off the chain, series {hand['r_series']:.0f} ohm beyond it",
        f"span             {hand['span']:8.3f}, largest step {step * 100:.2f} % from code {step_code}",
    ]
    lines += [f"bit {bit}            {2 * half:8.1f} ohm, switch {switches:.0f} ohm a half"
              for bit, (half, switches) in enumerate(zip(hand["halves"].values(), hand["switches"].values()))]
    lines += ["code " + " ".join(f"{code:6d}" for code in hand["gms"]),
              "Gm   " + " ".join(f"{gm * 1e6:6.2f}" for gm in hand["gms"].values())]
    for corner, (code, error, inside) in hand["picks"].items():
        ratio = hand["ratios"][code]
        lines.append(f"{corner:8s} needs {hand['needs'][corner] * 1e6:6.2f} uS on the tt scale: code {code:2d} "
                     f"{error * 100:+.2f} %{'' if inside else ' FAIL'}, incremental Gm {ratio:.3f} at {V_LIN} V")
    lines += [f"{name:6s} {dev.model:13s} w={dev.w_um:g} l={dev.l_um:g} ng={dev.ng} m={dev.m}"
              for name, dev in cell.devices.items()]
    return "\n".join(lines)


def point_cs_cgg(width_um):
    """Gate capacitance of one common-mode sense device on an output."""
    return gmid.lookup(NMOS, "tt", 1.0, 19.0, vds=0.3)["cgg_per_um"] * width_um


def report(cell):
    hand = cell.hand
    design_low, design_high = hand["band_design"]
    spec_low, spec_high = hand["band_spec"]
    lines = [
        f"Gm target        {hand['gm_target'] * 1e6:8.2f} uS",
        f"Gm hand          {hand['gm'] * 1e6:8.2f} uS",
        f"tail current     {hand['i_tail'] * 1e6:8.2f} uA per side",
        f"output branch    {hand['i_out'] * 1e6:8.2f} uA per side",
        f"top sources      {hand['i_top'] * 1e6:8.2f} uA per side, {hand['i_cmfb'] * 1e6:.1f} uA more from the CMFB",
        f"peak current     {hand['i_peak'] * 1e6:8.2f} uA at {V_LIN} V",
        f"degeneration N   {hand['n_deg']:8.2f}",
        f"Rdeg             {hand['r_deg'] / 1e3:8.2f} kohm",
        f"incremental Gm   {hand['ratio_at_vlin']:8.3f} of balance at {V_LIN} V",
        f"output cond.     {hand['g_out'] * 1e6:8.3f} uS differential"
        f" ({hand['g_up'] * 1e6:.2f} up, {hand['g_down'] * 1e6:.2f} down per side)",
        f"intrinsic Q      {hand['q_intrinsic']:8.1f}",
        f"folding node     {hand['c_fold'] * 1e15:8.1f} fF",
        f"phase at f0      {hand['phase_deg']:+8.2f} deg on the schematic ({hand['lead_deg']:+.2f} lead,"
        f" {-hand['lag_deg']:+.2f} lag), {hand['phase_drawn_deg']:+.2f} deg drawn",
        f"lead capacitor   {hand['c_lead'] * 1e15:8.1f} fF",
        f"output cap.      {hand['c_out'] * 1e15:8.1f} fF per side",
        f"node MIM         {hand['c_mim'] * 1e15:8.1f} fF ({hand['w_mim']:g} um square), with"
        f" {C_NEXT_INPUT * 1e15:.0f} fF of next stage and {hand['c_rest'] * 1e15:.1f} fF more per side",
        f"integrator loss  {hand['loss'] * 100:8.3f} % of Gm by hand, drawn (Q_I {hand['q_int']:.1f}),"
        f" {INT_LOSS_TT * 100:.3f} % by the gm_int bench on the extracted cell",
        f"Q at tt          {hand['q_tt']:8.1f} with the Q cell at k = {K_Q_CELL}",
        f"loss band        {design_low * 100:.3f} to {design_high * 100:.3f} % for Q at least {Q_DESIGN:g}"
        f" at every corner (Q_I {1 / design_high:.1f} to {1 / design_low:.1f})",
        f"loss band        {spec_low * 100:.3f} to {spec_high * 100:.3f} % for Q at least {Q_SPEC:g}"
        f" (Q_I {1 / spec_high:.1f} to {1 / spec_low:.1f})",
        f"DAC current      {hand['i_dac'] * 1e6:8.2f} uA",
        *([f"full scale       {hand['ratio_at_full_scale']:8.3f} of balance at {hand['v_full_scale']:.3f} V"]
          if "ratio_at_full_scale" in hand else []),
        f"supply current   {hand['idd'] * 1e6:8.1f} uA",
    ]
    return "\n".join(lines + table_lines(cell.devices))


def table_lines(devices):
    return [f"{name:6s} {dev.model:13s} w={dev.w_um:g} l={dev.l_um:g} ng={dev.ng} m={dev.m}"
            for name, dev in devices.items()]


def mim_report(block):
    hand = block.hand
    lines = [
        f"node MIM target  {hand['target'] * 1e15:8.1f} fF for each capacitor",
        f"unit             {hand['unit'] * 1e15:8.2f} fF ({hand['side']:g} um square), {hand['units']} units",
        f"capacitance      {hand['capacitance'] * 1e15:8.1f} fF for each capacitor",
    ]
    return "\n".join(lines + table_lines(block.devices))


def f0_sigma(cell=None, reference=None):
    """Hand sigma of f0 over mean from mismatch, at fixed trim codes.

    f0 follows the root of the product of the two integrating cells' Gm. Each cell has a Gm mismatch of its
    own and follows its bias current with the slope 1/(1 + N) of a degenerated pair in weak inversion. The
    reference's core error moves both cells' currents; each output mirror moves one.
    """
    cell = gm_cell() if cell is None else cell
    reference = bias() if reference is None else reference
    slope = 1 / (1 + cell.hand["n_deg"])
    parts = {
        "cells": GM_SIGMA ** 2 / 2,
        "reference": (slope * reference.hand["sigma_core"]) ** 2,
        "mirrors": (slope * reference.hand["sigma_mirror"]) ** 2 / 2,
    }
    return {"sigma": math.sqrt(sum(parts.values())), "slope": slope,
            **{name: math.sqrt(value) for name, value in parts.items()}}


def loop_report():
    spread = f0_sigma()
    lines = [
        f"Gm follows I    {spread['slope']:8.3f} (d ln Gm / d ln I)",
        f"f0 sigma        {spread['sigma'] * 100:8.3f} % at fixed codes: cells {spread['cells'] * 100:.3f} %,"
        f" reference {spread['reference'] * 100:.3f} %, output mirrors {spread['mirrors'] * 100:.3f} %",
        f"f0 3 sigma      {3 * spread['sigma'] * 100:8.3f} %",
    ]
    return "\n".join(lines)


REPORTS = {"gm_cell": lambda: report(gm_cell()), "mim_int": lambda: mim_report(mim_int()),
           "bias": lambda: report_bias(bias()), "biquad": loop_report,
           "gm_q": lambda: report_gm_q(gm_q()), "gm_feed": lambda: report(gm_feed()),
           "gm_trim": lambda: report_trim(gm_trim())}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesta.sizing")
    parser.add_argument("cell", choices=sorted(REPORTS))
    options = parser.parse_args(arguments)
    try:
        print(REPORTS[options.cell]())
    except SizingError as error:
        print(f"sizing: FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
