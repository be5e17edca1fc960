"""Resonator Q study"""
from pathlib import Path

import pytest

from benches.studies import resonator_q as study
from mesta import spice
from mesta.measure import resonance

ROOT = Path(__file__).resolve().parents[1]


def test_a_missing_ac_result_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no AC result"):
        study.read_response(tmp_path / "response.txt")


HEADER = " frequency w w\n"


@pytest.mark.parametrize("text, message", [(HEADER + "1 2 x\n" * 6, "not a number"), (HEADER + "1 2\n" * 6, "three columns"),
                                           ("1 2 3\n" * 3, "begin with"), (" frequency h h\n" + "1 2 3\n" * 6, "begin with")])
def test_a_garbled_ac_result_fails(tmp_path, text, message):
    path = tmp_path / "response.txt"
    path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.read_response(path)


def test_table_lists_each_case_and_corner():
    found = {"two cells": {"tt": resonance.Resonance(25e6, 15.4, 25e6), "ss_hot": resonance.Resonance(23e6, -40.0, 23e6)}}
    text = study.table(found, ["tt", "ss_hot"])
    assert "| Q, two cells | 15.4 | -40.0 |" in text and "| f0 (MHz), two cells | 25.00 | 23.00 |" in text


def test_two_schematic_cells_against_the_free_integrator_loss(schematic_netlist, tmp_path):
    # A second measurement of the same loss: two cells lose about twice the loss of one free integrator,
    # so Q is about 1/(2 loss), with its sign.
    corner = spice.corner_named("tt")
    subckt = spice.subcircuit_text(schematic_netlist, "gm_cell")
    found = study.run(corner, subckt, False, 16.25, tmp_path / "resonator")
    bench = (ROOT / "benches" / "gm_int.sp").read_text().splitlines()
    figures, _ = spice.run("\n".join([bench[0], spice.header(corner), *subckt, *bench[1:], ""]), tmp_path / "int")
    loss = spice.need(figures, "int_loss_pct") / 100
    print(f"resonator Q {found.q:.1f} at {found.f0_hz / 1e6:.2f} MHz; free integrator loss {loss * 100:.3f} %, "
          f"1/(2 loss) {1 / (2 * loss):.1f}")
    assert found.q * loss > 0
    assert 0.5 < abs(found.q * 2 * loss) < 2


def test_a_relative_run_folder_keeps_the_ac_result_in_it(schematic_netlist, tmp_path, monkeypatch):
    # ngspice writes from its own run folder, so the result path must not be relative
    monkeypatch.chdir(tmp_path)
    subckt = spice.subcircuit_text(schematic_netlist, "gm_cell")
    found = study.run(spice.corner_named("tt"), subckt, True, 16.25, Path("relative"))
    assert (tmp_path / "relative" / "response.txt").is_file() and found.q > 0
