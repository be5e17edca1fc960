"""Saturation margin command"""
from pathlib import Path

import pytest

from mesta import headroom, spice

ROOT = Path(__file__).resolve().parents[1]
STACK = ROOT / "tests" / "cases" / "headroom_stack.spice"


def devices():
    return headroom.read_devices(STACK)[2]


def result(corner, margins):
    """A corner result whose judged states all read the given margin per device, the others 1 V."""
    found = headroom.CornerResult(corner, 0.6)
    for name in ("XMB", "XMK1", "XMN1", "XMK2", "XMN2"):
        value = margins.get(name, 1.0)
        found.margins[name] = {state: (value if state in headroom.JUDGED else 1.0)
                               for state in (*headroom.JUDGED, *headroom.INPUT_SWING, *headroom.FREE_SWING)}
    found.free_cm = {state: 0.6 for state in headroom.FREE_SWING}
    return found


# netlist

def test_devices_and_diodes_are_read():
    ports, _, found = headroom.read_devices(STACK)
    assert ports == ["inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss"]
    assert [device.name for device in found] == ["XMB", "XMK1", "XMN1", "XMK2", "XMN2"]
    assert [device.name for device in found if device.diode] == ["XMB"]


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(STACK.read_text().replace("gm_cell", "other_cell"))
    with pytest.raises(spice.SpiceError):
        headroom.read_devices(path)


def test_a_cell_without_mos_devices_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt gm_cell inp inn outp outn vcm ibias vdd vss\nr1 inp inn 1k\n.ends\n")
    with pytest.raises(headroom.HeadroomError):
        headroom.read_devices(path)


def test_a_missing_netlist_fails_the_command(tmp_path, capsys):
    assert headroom.main(["--netlist", str(tmp_path / "missing.spice"), "--folder", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


# judgement

@pytest.mark.parametrize("margin, passed", [(0.0501, True), (0.0499, False)])
def test_limit_is_sharp(margin, passed):
    verdict = headroom.verdict([result("tt", {"XMK1": margin})], devices())
    assert verdict[0] is passed and verdict[2] == "XMK1"


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_is_found_in_either_order(order):
    margins = {"tt": {"XMN1": 0.08}, "ss_hot": {"XMK2": 0.03}}
    verdict = headroom.verdict([result(corner, margins[corner]) for corner in order], devices())
    assert not verdict[0] and verdict[2] == "XMK2" and verdict[3].startswith("ss_hot")


@pytest.mark.parametrize("pair", [("XMK1", "XMN2"), ("XMN2", "XMK1")])
def test_worst_device_is_found_in_either_order(pair):
    verdict = headroom.verdict([result("tt", {pair[0]: 0.07, pair[1]: 0.06})], devices())
    assert verdict[2] == pair[1]


def test_a_diode_is_listed_but_not_judged():
    verdict = headroom.verdict([result("tt", {"XMB": -0.1})], devices())
    assert verdict[0] and verdict[2] != "XMB"


def test_inputs_at_swing_are_not_judged():
    found = result("tt", {})
    found.margins["XMK1"]["in+out+"] = -0.2
    assert headroom.verdict([found], devices())[0]


def test_no_corner_fails():
    with pytest.raises(headroom.HeadroomError):
        headroom.verdict([], devices())


def test_a_missing_printed_margin_fails():
    with pytest.raises(spice.SpiceError):
        spice.need({"xmk1_balance": 0.1}, "XMN1_balance")


# a run of ngspice on the stack

@pytest.fixture(scope="module")
def stack_run(tmp_path_factory):
    _, subckt, found = headroom.read_devices(STACK)
    corner = spice.corner_named("tt")
    return headroom.run_corner(corner, subckt, found, tmp_path_factory.mktemp("stack")), found


def test_run_reads_every_margin(stack_run):
    run, found = stack_run
    assert 0.55 < run.vocm < 0.61
    for device in found:
        assert set(run.margins[device.name]) == {*headroom.JUDGED, *headroom.INPUT_SWING, *headroom.FREE_SWING}


def test_run_sees_the_low_output_squeeze_its_cascode(stack_run):
    run, _ = stack_run
    # out+ puts outn, the drain of XMK1, 0.15 V below the common mode
    assert run.margins["XMK1"]["out+"] < run.margins["XMK1"]["balance"] - 0.1
    assert run.margins["XMK2"]["out-"] < run.margins["XMK2"]["balance"] - 0.1


def test_command_exit_follows_the_limit(stack_run, tmp_path, capsys):
    run, found = stack_run
    worst = headroom.verdict([run], found)[1] * 1e3
    arguments = ["--netlist", str(STACK), "--corners", "tt", "--folder", str(tmp_path)]
    assert headroom.main(arguments + ["--limit-mv", f"{worst - 1:.3f}"]) == 0
    assert headroom.main(arguments + ["--limit-mv", f"{worst + 1:.3f}"]) == 1
    assert "FAIL worst judged margin" in capsys.readouterr().out


def test_an_unknown_corner_fails(tmp_path):
    assert headroom.main(["--netlist", str(STACK), "--corners", "nokit_corner", "--folder", str(tmp_path)]) == 1


# the committed schematic at its two tightest corners; a drift of a few mV in the cascode bias bars
# (V_BIAS_N and V_BIAS_P of the sizing) takes the PMOS or the NMOS stack below the limit at one of them

@pytest.mark.parametrize("corner", ["ff_hot", "ss_hot"])
def test_schematic_keeps_its_margins_at_the_hot_corners(schematic_netlist, tmp_path, capsys, corner):
    code = headroom.main(["--netlist", str(schematic_netlist), "--corners", corner, "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code == 0 and "PASS" in output


def schematic_corner(netlist, folder, name):
    _, subckt, found = headroom.read_devices(netlist)
    return headroom.run_corner(spice.corner_named(name), subckt, found, folder), found


@pytest.mark.xfail(strict=True, reason="with the common mode left to the cell's own loop, +/-0.3 V across the outputs "
                                       "moves it (up by about 3 mV at ff_hot, down by 64 to 70 mV when cold) and "
                                       "XMC1 keeps only about 49 mV at ff_hot; the sense pairs run out of range")
def test_margins_hold_with_the_common_mode_left_free_at_ff_hot(schematic_netlist, tmp_path):
    run, found = schematic_corner(schematic_netlist, tmp_path, "ff_hot")
    assert headroom.worst(run, headroom.judged_devices(found), headroom.FREE_SWING)[0] >= headroom.LIMIT_V


@pytest.mark.xfail(strict=True, reason="with the inputs at +/-0.3 V the source of the lightly driven input device "
                                       "falls with its gate, and its tail XMT1/XMT2 leaves saturation at ss_cold "
                                       "(about -36 mV); the linearity row holds the effect on Gm")
def test_tails_hold_with_the_inputs_at_swing_at_ss_cold(schematic_netlist, tmp_path):
    run, found = schematic_corner(schematic_netlist, tmp_path, "ss_cold")
    tails = [device for device in found if device.name in ("XMT1", "XMT2")]
    assert headroom.worst(run, tails, headroom.INPUT_SWING)[0] >= headroom.LIMIT_V


@pytest.mark.xfail(strict=True, reason="the cascode bias is the bias current through rppd bars, so a bias current "
                                       "that rises with temperature as a constant-gm reference gives (13.3 uA at "
                                       "125 C) moves vbc and the sinks' drains by 60 to 90 mV; the margins hold "
                                       "only within about 3% of 10 uA at the hot corners")
def test_margins_hold_with_a_bias_current_proportional_to_temperature(schematic_netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(headroom, "BIAS_A", 10e-6 * 398.15 / 300.15)
    run, found = schematic_corner(schematic_netlist, tmp_path, "ff_hot")
    assert headroom.verdict([run], found)[0]
