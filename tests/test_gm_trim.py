# Trimmed transconductor: sizing and bench

import math
from pathlib import Path

import pytest

from mesta import sizing, spice
from mesta.layout.blocks import gm_trim
from mesta.measure import gm_trim_bench as bench

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def cell():
    return sizing.gm_trim()


# codes and bits

@pytest.mark.parametrize("code, bits", [(0, (0, 0, 0, 0)), (1, (1, 0, 0, 0)), (6, (0, 1, 1, 0)), (8, (0, 0, 0, 1)),
                                        (15, (1, 1, 1, 1))])
def test_code_and_bits_agree_both_ways(code, bits):
    assert sizing.trim_bits(code) == bits
    assert sizing.trim_code(bits) == code


@pytest.mark.parametrize("code", [-1, 16, 3.0, True, "7"])
def test_a_code_past_the_range_or_not_an_integer_is_refused(code):
    with pytest.raises(sizing.SizingError, match="trim code"):
        sizing.trim_bits(code)


@pytest.mark.parametrize("bits", [(), (0, 2, 0, 0), (True, 0, 0, 0), (0.5,)])
def test_garbled_bits_are_refused(bits):
    with pytest.raises(sizing.SizingError, match="trim bits"):
        sizing.trim_code(bits)


# steps and search

def test_largest_step_picks_the_greater_rise_in_both_orders():
    code, step = sizing.largest_step({0: 100.0, 1: 104.0, 2: 106.0})
    assert code == 0 and math.isclose(step, 0.04)
    code, step = sizing.largest_step({0: 100.0, 1: 102.0, 2: 106.08})
    assert code == 1 and math.isclose(step, 0.04)


def test_a_fall_or_a_flat_step_is_reported_ahead_of_a_larger_rise():
    code, step = sizing.largest_step({0: 100.0, 1: 110.0, 2: 109.9, 3: 112.0})
    assert code == 1 and step < 0
    code, step = sizing.largest_step({0: 100.0, 1: 110.0, 2: 110.0})
    assert code == 1 and step == 0


@pytest.mark.parametrize("gms", [{0: 1.0}, {0: 1.0, 2: 2.0}, {0: 1.0, 1: 0.0}])
def test_steps_without_consecutive_positive_codes_are_refused(gms):
    with pytest.raises(sizing.SizingError):
        sizing.largest_step(gms)


def test_nearest_code_in_both_orders_and_the_lower_of_a_tie():
    assert sizing.nearest_code({0: 70.0, 1: 78.0, 2: 80.0}, 78.9)[0] == 1
    assert sizing.nearest_code({0: 80.0, 1: 78.0, 2: 70.0}, 78.9)[0] == 1
    assert sizing.nearest_code({0: 77.0, 1: 79.0}, 78.0)[0] == 0


def test_search_window_is_sharp():
    inside = sizing.trim_search({0: 100.0}, {"tt": 100.0 / 1.0149})
    outside = sizing.trim_search({0: 100.0}, {"tt": 100.0 / 1.0151})
    assert inside["tt"][2] and not outside["tt"][2]


def test_corner_needs_follow_the_mim_and_the_plain_gm():
    needs = sizing.trim_needs(78.54, {"tt": 1.0, "ff_cold": 1.1, "ss_hot": 0.9}, {"tt": 1.0, "ff_cold": 0.9, "ss_hot": 1.1})
    assert needs["tt"] == pytest.approx(78.54)
    assert needs["ff_cold"] == pytest.approx(78.54 * 0.9 / 1.1)
    assert needs["ss_hot"] == pytest.approx(78.54 * 1.1 / 0.9)


# the table

def test_every_corner_finds_a_code_and_tt_lands_at_six_or_seven(cell):
    picks = cell.hand["picks"]
    for corner, (code, error, inside) in picks.items():
        print(f"{corner}: code {code}, {error * 100:+.2f} %")
        assert inside
    assert picks["tt"][0] in (6, 7)


def test_steps_stay_within_the_limit_and_the_span_covers_the_corners(cell):
    code, step = cell.hand["step"]
    needs = cell.hand["needs"]
    print(f"largest step {step * 100:.2f} % from code {code}, span {cell.hand['span']:.3f}")
    assert 0 < step <= sizing.TRIM_STEP_LIMIT
    assert cell.hand["span"] > max(needs.values()) / min(needs.values())


def test_switches_and_halves_are_mirror_pairs_in_binary_weights(cell):
    devices = cell.devices
    assert "XRD" not in devices
    assert devices["XRF1"] == devices["XRF2"]
    for bit in range(sizing.TRIM_BITS):
        assert devices[f"XRT{bit}1"] == devices[f"XRT{bit}2"]
        assert devices[f"XMW{bit}1"] == devices[f"XMW{bit}2"]
    # a set bit takes 2 h**2 / (h + r_switch) off the chain, binary in the bit
    halves, switches = cell.hand["halves"], cell.hand["switches"]
    removed = {bit: 2 * halves[bit] ** 2 / (halves[bit] + switches[bit]) for bit in halves}
    for bit in range(1, sizing.TRIM_BITS):
        print(f"bit {bit}: {removed[bit]:.1f} ohm off the chain against {removed[0]:.1f} ohm for bit 0")
        assert removed[bit] / removed[0] == pytest.approx(2 ** bit, rel=0.01)


def test_the_chain_reaches_every_trim_port():
    mos, passives, _, _ = gm_trim.chain_tables()
    gates = {gate for _, gate, _ in mos.values()}
    assert gates == {f"trim{bit}" for bit in range(sizing.TRIM_BITS)}
    assert passives["XRF1"][1] == "s1" and passives["XRF2"][2] == "s2"
    assert passives["XRT01"][2] == passives["XRT02"][1] == "rm"


# cases just past each refusal

@pytest.mark.parametrize("scale, refused", [(0.999, True), (1.001, False)])
def test_step_limit_refusal_at_its_edge(cell, monkeypatch, scale, refused):
    monkeypatch.setattr(sizing, "TRIM_STEP_LIMIT", cell.hand["step"][1] * scale)
    if refused:
        with pytest.raises(sizing.SizingError, match="step"):
            sizing.gm_trim()
    else:
        sizing.gm_trim()


@pytest.mark.parametrize("scale, refused", [(0.999, True), (1.001, False)])
def test_window_refusal_at_its_edge(cell, monkeypatch, scale, refused):
    worst = max(abs(error) for _, error, _ in cell.hand["picks"].values())
    monkeypatch.setattr(sizing, "TRIM_WINDOW", worst * scale)
    if refused:
        with pytest.raises(sizing.SizingError, match="no code brings f0"):
            sizing.gm_trim()
    else:
        sizing.gm_trim()


@pytest.mark.parametrize("scale, refused", [(0.999, True), (1.001, False)])
def test_linearity_refusal_at_its_edge(cell, monkeypatch, scale, refused):
    worst = min(cell.hand["ratios"].values())
    monkeypatch.setattr(sizing, "LIN_ERROR", (1 - worst) * scale)
    if refused:
        with pytest.raises(sizing.SizingError, match="incremental Gm"):
            sizing.gm_trim()
    else:
        sizing.gm_trim()


def test_tt_off_its_codes_is_refused(monkeypatch):
    monkeypatch.setattr(sizing, "TRIM_TT_CODES", (2, 3))
    with pytest.raises(sizing.SizingError):
        sizing.gm_trim()


def test_bad_gm_target_is_refused():
    with pytest.raises(sizing.SizingError, match="Gm target"):
        sizing.gm_trim(0.0)


# bench

def figures(gms):
    return {f"gm_{code}": gm for code, gm in enumerate(gms)}


def test_collect_reads_every_code():
    gms = bench.collect(figures([70.0 + code for code in range(16)]))
    assert list(gms) == list(range(16)) and gms[3] == 73.0


def test_collect_fails_on_a_missing_or_garbled_figure():
    found = figures([70.0 + code for code in range(16)])
    del found["gm_5"]
    with pytest.raises(spice.SpiceError, match="gm_5"):
        bench.collect(found)
    found = figures([70.0 + code for code in range(16)])
    found["gm_2"] = float("nan")
    with pytest.raises(spice.SpiceError, match="gm_2"):
        bench.collect(found)
    found = figures([70.0 + code for code in range(16)])
    found["gm_4"] = -1.0
    with pytest.raises(bench.BenchError, match="code 4"):
        bench.collect(found)


def test_judge_picks_the_code_nearest_the_corner_aim():
    result = bench.judge(bench.collect(figures([70.0 + code for code in range(16)])), 78.54)
    assert result["trim_code"] == 9
    assert result["f0_err_pct"] == pytest.approx((79.0 / 78.54 - 1) * 100)
    assert result["span"] == pytest.approx(85.0 / 70.0)


def test_judge_reports_a_falling_step_in_either_place():
    for falling in (3, 12):
        gms = [70.0 + code for code in range(16)]
        gms[falling] = gms[falling - 1] - 0.5
        result = bench.judge(bench.collect(figures(gms)), 78.54)
        assert result["step_pct"] < 0


def test_code_deck_drives_every_bit_from_the_swept_code():
    deck = bench.codes_deck(Path("header.spice"), Path("cells.spice"))
    for bit in range(sizing.TRIM_BITS):
        assert f"bt{bit} trim{bit} 0 v = {{vdd}} * (floor(v(code) / {2 ** bit} + 0.01)" in deck
    assert "dc vcode 0 15 1" in deck
    assert deck.count("print gm_") == 16


def test_fixed_code_sets_the_bits_least_significant_first():
    assert bench.fixed_code(6, 1.2) == ["vt0 trim0 0 0", "vt1 trim1 0 1.2", "vt2 trim2 0 1.2", "vt3 trim3 0 0"]


@pytest.mark.parametrize("gm_dc, gm_ac, agreed", [(78.0, 78.0 * 1.0099, True), (78.0 * 1.0099, 78.0, True),
                                                  (78.0, 78.0 * 1.0101, False), (78.0 * 1.0101, 78.0, False),
                                                  (0.0, 78.0, False), (float("nan"), 78.0, False)])
def test_dc_and_ac_gm_must_agree(gm_dc, gm_ac, agreed):
    if agreed:
        bench.agree(gm_dc, gm_ac, 7)
    else:
        with pytest.raises(bench.BenchError, match="code 7"):
            bench.agree(gm_dc, gm_ac, 7)


def test_aim_follows_the_mim_corner():
    assert bench.need_us("typ") == pytest.approx(78.54, rel=1e-3)
    assert bench.need_us("bcs") == pytest.approx(0.9 * 78.54, rel=1e-3)
    assert bench.need_us("wcs") == pytest.approx(1.1 * 78.54, rel=1e-3)
    with pytest.raises(bench.BenchError, match="nokit"):
        bench.need_us("nokit")


def test_ports_out_of_order_fail(tmp_path):
    netlist = tmp_path / "gm_trim.spice"
    netlist.write_text(".subckt gm_trim inp inn outp outn vcm ibias trim1 trim0 trim2 trim3 vdd vss\n.ends\n")
    with pytest.raises(bench.BenchError, match="ports"):
        bench.ports(netlist)


def test_a_bench_without_the_node_load_fails(tmp_path):
    deck = tmp_path / "gm_int.sp"
    deck.write_text("* bench\n.param cmim_w=16u cmim_l=16u cnext=30f\n")
    with pytest.raises(bench.BenchError, match="crest"):
        bench.node_load(deck)
    with pytest.raises(bench.BenchError, match="not found"):
        bench.node_load(tmp_path / "missing.sp")


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    code = bench.main(["--corner", "tt", "--netlist", str(tmp_path / "missing.spice"), "--folder", str(tmp_path)])
    assert code == 1 and "FAIL" in capsys.readouterr().out


# hand Gm per code against the bench on the schematic at tt

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    from mesta import schematic
    folder = tmp_path_factory.mktemp("trim")
    netlist = schematic.netlist("gm_trim", schematic.SCHEMATIC_FOLDER, folder / "out", folder / "home")
    corner = spice.corner_named("tt")
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    return header, netlist, folder, corner


def test_hand_gm_per_code_against_the_bench(cell, schematic_run):
    header, netlist, folder, _ = schematic_run
    gms = bench.run(header, netlist, folder / "run")
    for code, gm in gms.items():
        hand = cell.hand["gms"][code] * 1e6
        print(f"code {code:2d}: hand {hand:6.2f} uS, bench {gm:6.2f} uS")
        assert 0.95 < hand / gm < 1.05


def test_hand_linearity_against_the_bench(cell, schematic_run):
    header, netlist, folder, corner = schematic_run
    code = cell.hand["picks"]["tt"][0]
    lin, gm_dc = bench.linearity(header, netlist, folder / "sweep", corner.vdd, code)
    hand = (1 - cell.hand["ratios"][code]) * 100
    print(f"code {code}: Gm error at 0.3 V hand {hand:.2f} %, bench {lin:.2f} %")
    assert 0.5 < hand / lin < 2


# layout

@pytest.fixture(scope="module")
def drawn():
    print("drawing gm_trim")
    return gm_trim.draw()


def test_layout_holds_the_table(drawn, cell):
    assert drawn.name == "gm_trim"
    assert set(drawn.placed) == set(cell.devices)


def test_the_chain_is_one_block_on_the_axis_and_the_switch_rows_stand_next_to_it(drawn):
    blocks = {block.name: block for block in drawn.blocks}
    chain = blocks["degeneration"]
    box = chain.transform.box(chain.outline)
    assert chain.symmetric and abs((box.x0 + box.x1) // 2 - drawn.axis) <= 10
    group = [blocks[name].transform.box(blocks[name].outline) for name in gm_trim.SEQUENCE]
    low, high = min(item.y0 for item in group), max(item.y1 for item in group)
    between = [block.name for block in drawn.blocks if block.symmetric and block.name not in gm_trim.SEQUENCE
               and low < (block.transform.box(block.outline).y0 + block.transform.box(block.outline).y1) // 2 < high]
    print("order:", [name for _, name in sorted((blocks[name].transform.box(blocks[name].outline).y0, name)
                                                 for name in gm_trim.SEQUENCE)], "between:", between)
    assert not between


def test_chain_terminals_are_mirror_images(drawn):
    chain = next(block for block in drawn.blocks if block.name == "degeneration")
    nodes = [chain.roles[f"n{index}"] for index in range(11)]
    assert nodes[0] == "s1" and nodes[-1] == "s2" and nodes[5] == "rm"
    for index in range(11):
        left = chain.terminals[f"n{index}"][0].box
        right = chain.terminals[f"n{10 - index}"][0].box
        assert left.x0 + right.x1 == 2 * drawn.axis or abs(left.x0 + right.x1 - 2 * drawn.axis) <= 10
        assert (left.y0, left.y1) == (right.y0, right.y1)


def test_a_chain_out_of_series_is_refused():
    from mesta.layout.blocks import gm_cell
    circuit = gm_trim.circuit()
    order = list(circuit.chains["degeneration"])
    order[1], order[2] = order[2], order[1]
    broken = gm_cell.Circuit(circuit.name, circuit.ports, circuit.mos_nets, circuit.passives, circuit.pairs,
                             {"degeneration": tuple(order)}, circuit.sequence)
    with pytest.raises(gm_cell.FloorplanError, match="series"):
        gm_cell.check_nets(broken)


def test_a_chain_that_is_not_its_own_mirror_is_refused(cell):
    import dataclasses
    from mesta.layout.blocks import gm_cell
    devices = dict(cell.devices)
    devices["XRT32"] = dataclasses.replace(devices["XRT32"], l_um=devices["XRT32"].l_um + 0.1)
    with pytest.raises(gm_cell.FloorplanError, match="mirror"):
        gm_cell.build_blocks(devices, 30000, gm_trim.circuit())
