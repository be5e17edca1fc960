"""Capacitance symmetry bench tests"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from mesta.measure import symmetry
from mesta.measure.symmetry import SymmetryError, imbalance_pct, measure, parse_value, read_netlist
from tests.spice_run import run_deck

CASES = Path(__file__).parent / "cases" / "symmetry"
REPOSITORY = Path(__file__).resolve().parents[1]
MARGIN_PAIRS = [("bal_p", "bal_n"), ("over_p", "over_n"), ("rev_p", "rev_n"), ("under_p", "under_n")]


def reading_of(name, cell=None):
    print(f"reading {name}")
    return read_netlist((CASES / name).read_text(), cell)


def run(arguments, capsys):
    code = symmetry.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = value
    return figures


# values and suffixes

@pytest.mark.parametrize("text, value", [
    ("1f", 1e-15), ("1F", 1e-15), ("2.5p", 2.5e-12), ("3n", 3e-9), ("4u", 4e-6), ("5m", 5e-3),
    ("6k", 6e3), ("7meg", 7e6), ("7MEG", 7e6), ("8g", 8e9), ("1e-15", 1e-15), ("1.5E-12", 1.5e-12),
    ("2.5pF", 2.5e-12), ("3fF", 3e-15), (".5n", 5e-10), ("1e3f", 1e-12), ("10f", 1e-14), ("0.01p", 1e-14),
])
def test_value(text, value):
    assert parse_value(text, unit="f") == value


@pytest.mark.parametrize("text", ["1x", "1a", "1e", "1.2.3f", "f", "{cwire}", "1pfarad", "1megf2"])
def test_value_refused(text):
    with pytest.raises(SymmetryError):
        parse_value(text, unit="f")


def test_unit_letter_only_where_allowed():
    assert parse_value("2") == 2.0
    with pytest.raises(SymmetryError):
        parse_value("2pf")


# imbalance of pairs

def test_imbalance_definition():
    assert imbalance_pct(103.0, 100.0) == pytest.approx(3 / 101.5 * 100, rel=1e-12)
    assert imbalance_pct(100.0, 103.0) == imbalance_pct(103.0, 100.0)
    with pytest.raises(SymmetryError):
        imbalance_pct(0.0, 0.0)


def test_margins():
    reading = reading_of("margins.spice")
    figures = measure(reading, MARGIN_PAIRS)
    assert reading.totals["bal_p"] == reading.totals["bal_n"] == pytest.approx(12e-15, rel=1e-12)
    assert figures["sym_bal_p_bal_n_pct"] == 0.0
    assert figures["sym_over_p_over_n_pct"] == pytest.approx(3.05 / 101.525 * 100, rel=1e-9)
    assert figures["sym_rev_p_rev_n_pct"] == pytest.approx(3.1 / 101.55 * 100, rel=1e-9)
    assert figures["sym_under_p_under_n_pct"] == pytest.approx(3.04 / 101.52 * 100, rel=1e-9)
    assert 3 < figures["sym_over_p_over_n_pct"] < 3.01
    assert 3 < figures["sym_rev_p_rev_n_pct"] < 3.06
    assert 2.99 < figures["sym_under_p_under_n_pct"] < 3
    assert reading.floating == ()


def test_worst_in_both_orders():
    reading = reading_of("margins.spice")
    for pairs in (MARGIN_PAIRS[1:], MARGIN_PAIRS[:0:-1]):
        figures = measure(reading, pairs)
        assert figures["sym_worst_pct"] == figures["sym_rev_p_rev_n_pct"]
    for pairs in ([("over_p", "over_n"), ("under_p", "under_n")], [("under_p", "under_n"), ("over_p", "over_n")]):
        figures = measure(reading, pairs)
        assert figures["sym_worst_pct"] == figures["sym_over_p_over_n_pct"]


def test_printed_figures_round_up(capsys):
    code, output, _ = run([CASES / "margins.spice"] + sum((["--pair", a, b] for a, b in MARGIN_PAIRS), []), capsys)
    figures = figures_of(output)
    assert code == 0
    assert figures == {
        "sym_bal_p_bal_n_pct": "0.0000",
        "sym_over_p_over_n_pct": "3.0042",
        "sym_rev_p_rev_n_pct": "3.0527",
        "sym_under_p_under_n_pct": "2.9945",
        "sym_worst_pct": "3.0527",
        "floating_nodes": "0",
    }
    assert symmetry.printed(3.00000001) == "3.0001"
    assert symmetry.printed(2.99999999) == "3.0000"


# net pieces, extraction forms and floating nets

def test_rc_pieces_summed():
    reading = reading_of("rc_pieces.spice")
    assert reading.totals["outp"] == pytest.approx(12.25e-15, rel=1e-12)
    assert reading.totals["outn"] == pytest.approx(10.8e-15, rel=1e-12)
    assert reading.floating == (("island",),)


def test_rc_and_c_only_agree():
    rc = reading_of("rc_pieces.spice")
    c_only = reading_of("c_only.spice")
    for net in ("outp", "outn", "island", "vdd"):
        assert rc.totals[net] == pytest.approx(c_only.totals[net], rel=1e-12)
    assert rc.floating == c_only.floating


def test_floating_groups():
    reading = reading_of("floating.spice")
    assert reading.floating == (("chain_a", "chain_b"), ("lone",), ("tied",))


def test_ports_of_the_wrapper(capsys):
    code, output, _ = run([CASES / "gm_shape.spice"], capsys)
    figures = figures_of(output)
    assert code == 0
    assert figures["sym_outp_outn_pct"] == "4.8781"
    assert figures["sym_s1_s2_pct"] == "2.0203"
    assert figures["sym_worst_pct"] == "4.8781"
    assert figures["floating_nodes"] == "0"

    # ibias and vcm have no device of their own in the case, only the port
    reading = reading_of("gm_shape.spice")
    assert "vcm" in reading.nets and reading.floating == ()


def test_mim_is_a_device():
    reading = reading_of("gm_shape.spice")
    assert reading.totals["s1"] == pytest.approx(49e-15, rel=1e-12)
    assert reading.totals["s2"] == pytest.approx(50e-15, rel=1e-12)


def test_port_with_double_underscore():
    reading = reading_of("double_underscore.spice")
    assert reading.totals["vref__hi"] == pytest.approx(4e-15, rel=1e-12)


@pytest.mark.xfail(strict=True, reason="an inner net whose own name holds __ is taken for a piece of the net before it")
def test_inner_net_with_double_underscore():
    reading = reading_of("double_underscore.spice")
    assert reading.totals["bias"] == pytest.approx(2e-15, rel=1e-12)
    assert reading.totals["bias__tap"] == pytest.approx(5e-15, rel=1e-12)


def test_resistor_body_is_not_floating():
    reading = reading_of("resistor_body.spice")
    assert reading.floating == ()
    assert reading.bodies == (("X0", ("net_49_38_9_495",)),)


def test_one_body_to_a_resistor():
    reading = reading_of("resistor_two_bodies.spice")
    assert [group for _, group in reading.bodies] == [("net_body_a",)]
    assert reading.floating == (("net_body_b",),)


def test_metal_beside_one_terminal_stays_floating():
    reading = reading_of("resistor_stray_metal.spice")
    assert reading.bodies == ()
    assert reading.floating == (("net_stray",),)


def test_cell_chosen_by_name():
    reading = reading_of("two_cells.spice", cell="inner")
    assert measure(reading, [("a", "b")])["sym_a_b_pct"] == 0.0


# inputs that must fail

@pytest.mark.parametrize("name, arguments, message", [
    ("margins.spice", ["--pair", "bal_p", "nowhere"], "net nowhere is not in the netlist"),
    ("garbled.spice", ["--pair", "outp", "outn"], "line 6: unknown suffix"),
    ("empty_cell.spice", [], "holds no capacitor"),
    ("two_cells.spice", ["--pair", "p", "n"], "several subcircuits"),
    ("two_cells.spice", ["--cell", "outer", "--pair", "p", "n"], "not flat"),
    ("two_cells.spice", ["--cell", "nocell", "--pair", "p", "n"], "no .subckt nocell"),
    ("margins.spice", ["--pair", "bal_p", "bal_p"], "names one net twice"),
    ("margins.spice", ["--pair", "bal_p", "bal_n", "--pair", "bal_p", "bal_n"], "listed twice"),
    ("missing.spice", [], "no netlist at"),
])
def test_refused(name, arguments, message, capsys):
    code, output, error = run([CASES / name] + arguments, capsys)
    print(error.strip())
    assert code != 0
    assert message in error
    assert " = " not in output


@pytest.mark.parametrize("text, message", [
    ("", "no capacitor"),
    ("* only a comment\n", "no capacitor"),
    (".subckt c a b\nC1 a b\n.ends c\n", "capacitor not of the form"),
    (".subckt c a b\nC1 a b 1f 2f\n.ends c\n", "parameter other than m"),
    (".subckt c a b\nC1 a b -1f\n.ends c\n", "negative capacitance"),
    (".subckt c a b\nC1 a b 1f\n", "has no .ends"),
    (".subckt c a b\nC1 a b 1f\nL1 a b 1n\n.ends c\n", "element L1 is not read here"),
    (".subckt c a b\n.include other.spice\nC1 a b 1f\n.ends c\n", ".include is not read here"),
    (".subckt c a b\nC1 a b 1f\n.ends c\nC2 a 0 1f\n", "capacitor outside the .subckt"),
    ("+ C1 a b 1f\n", "continuation with nothing"),
])
def test_refused_text(text, message):
    with pytest.raises(SymmetryError, match=message):
        read_netlist(text)


def test_no_pair():
    with pytest.raises(SymmetryError, match="no net pair"):
        measure(reading_of("margins.spice"), [])


def test_no_capacitance_on_either_net():
    reading = read_netlist(".subckt c a b vss\nM1 a b vss vss nmos\nC1 vss 0 1f\n.ends c\n")
    with pytest.raises(SymmetryError, match="pair a/b"):
        measure(reading, [("a", "b")])


# run as signoff runs it

def test_command_reads_signoff_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "gm_shape.spice"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "mesta.measure.symmetry"], cwd=REPOSITORY, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0
    assert figures_of(result.stdout)["sym_worst_pct"] == "4.8781"

    environment.pop("SIGNOFF_NETLIST")
    result = subprocess.run([sys.executable, "-m", "mesta.measure.symmetry"], cwd=REPOSITORY, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in result.stderr


# second computation by ngspice

def admittance_deck(netlist, net):
    """AC deck that drives one net with every other node at AC ground and prints its capacitance"""
    elements = [line for line in netlist.splitlines() if line[:1] in "CR" and not line.startswith("Rfloat")]
    nodes = {node for line in elements for node in line.split()[1:3]}
    others = sorted(node for node in nodes if symmetry.net_of(node) != net and node != "0")
    lines = [f"* capacitance of {net}"] + elements
    lines += [f"Vtie{index} {node} 0 0" for index, node in enumerate(others)]
    lines += [f"Vdrive {net} 0 dc 0 ac 1", ".ac lin 1 1meg 1meg", ".control", "run",
              "let cnet = -imag(i(vdrive)) / (2 * pi * 1e6)", "print cnet", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("net", ["outp", "outn"])
def test_total_matches_ngspice(net, tmp_path):
    netlist = (CASES / "rc_pieces.spice").read_text()
    (tmp_path / "admittance.sp").write_text(admittance_deck(netlist, net))
    simulated = run_deck(tmp_path, "admittance.sp", ["cnet"], timeout=60)["cnet"]
    print(f"{net}: ngspice {simulated:.6e} F")
    assert simulated == pytest.approx(read_netlist(netlist).totals[net], rel=1e-5)
