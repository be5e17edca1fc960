# Schematics of the primitive test cells

import copy
import re
import subprocess
import sys

import pytest

from mesta.layout.testcells import CELLS
from mesta.netlist import primitives
from mesta.netlist.primitives import SchematicError, schematic


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def model(words):
    return [word for word in words if "=" not in word][-1]


def size(words, key):
    return float(re.sub(r"u$", "", next(word.split("=")[1] for word in words if word.startswith(key + "="))))


def with_change(cell, **change):
    cells = copy.deepcopy(CELLS)
    cells[cell]["parameters"].update(change)
    return cells


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_every_cell_has_a_subckt_with_its_ports_in_order(cell):
    text = schematic(cell)
    print(f"{cell}: {len(devices(text))} devices")
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == [cell, *CELLS[cell]["ports"]]
    assert text.rstrip().endswith(".ends")


def test_pair_devices_follow_fingers_and_width():
    lines = devices(schematic("diffpair_cc_a"))
    assert len(lines) == 2
    for words in lines:
        assert model(words) == "sg13_lv_nmos"
        assert size(words, "w") == pytest.approx(4 * 1.0)
        assert size(words, "ng") == 4
    assert [words[1:5] for words in lines] == [["outn", "inp", "tail", "vss"], ["outp", "inn", "tail", "vss"]]


def test_degenerated_pair_holds_the_resistor_between_its_sources():
    lines = devices(schematic("diffpair_cc_b"))
    assert [model(words) for words in lines] == ["sg13_lv_nmos", "sg13_lv_nmos", "rppd"]
    resistor = lines[-1]
    assert resistor[1:4] == ["sp", "sn", "vss"]
    assert size(resistor, "w") == 0.5 and size(resistor, "l") == 4.0


def test_mirror_devices_follow_the_ratios():
    lines = devices(schematic("mirror_ratio_a"))
    assert len(lines) == 4
    assert [size(words, "w") for words in lines] == [4.0, 4.0, 4.0, 2.0]
    assert all(words[2] == "ref" and words[3] == "vss" for words in lines)
    lines = devices(schematic("mirror_ratio_c"))
    assert [size(words, "ng") for words in lines] == [2, 2, 8]
    assert all(words[2] == "g" and words[3] == "src" for words in lines)


def test_pmos_cells_use_the_well_as_bulk():
    for cell in ("diffpair_cc_c", "mirror_ratio_b", "guard_ring_b"):
        assert all(words[4] == "vdd" and model(words) == "sg13_lv_pmos" for words in devices(schematic(cell)))


@pytest.mark.parametrize("cell, units, dummies", [
    ("mim_array_cc_a", [4], 12),
    ("mim_array_cc_b", [12], 18),
    ("mim_array_cc_c", [8, 8], 20),
])
def test_mim_array_holds_its_units_both_ways_round_and_its_dummies(cell, units, dummies):
    lines = devices(schematic(cell))
    ports = list(CELLS[cell]["ports"])
    dummy = [words for words in lines if words[1] == words[2] == "vss"]
    working = [words for words in lines if words not in dummy]
    print(f"{cell}: {len(working)} units and {len(dummy)} dummies")
    assert len(lines) == sum(units) + dummies
    assert len(dummy) == dummies and len(working) == sum(units)
    assert all(model(words) == "cap_cmim" for words in lines)
    side = CELLS[cell]["parameters"]["unit"]
    assert all(size(words, "w") == size(words, "l") == side for words in lines)
    for index, count in enumerate(units):
        a, b = ports[2 * index], ports[2 * index + 1]
        plates = [tuple(words[1:3]) for words in working]
        assert plates.count((a, b)) == plates.count((b, a)) == count // 2


@pytest.mark.parametrize("units", [[4], [8], [12], [16], [20], [4, 4], [8, 8], [4, 12], [12, 16]])
def test_mim_array_dummy_count_agrees_with_the_layout(units):
    from mesta.layout.primitives.mim_array_cc import mim_array_cc

    cell = "mim_array_cc_c" if len(units) == 2 else "mim_array_cc_a"
    cells = copy.deepcopy(CELLS)
    cells[cell]["parameters"]["units"] = units
    written = sum(words[1] == words[2] == "vss" for words in devices(schematic(cell, cells)))
    drawn = sum(item.dummy for item in mim_array_cc(2.0, units).units)
    print(f"{units}: {written} dummies written, {drawn} drawn")
    assert written == drawn


@pytest.mark.parametrize("cell, change, message", [
    ("diffpair_cc_a", {"device": "nokit_nmos"}, "unknown device"),
    ("diffpair_cc_a", {"w": -1.0}, "positive"),
    ("diffpair_cc_a", {"fingers": None}, "missing"),
    ("diffpair_cc_a", {"sources": "floating"}, "sources"),
    ("mirror_ratio_a", {"outputs": [2, 0, 1]}, "at least 1"),
    ("mirror_ratio_a", {"reference": 0}, "at least 1"),
    ("mirror_ratio_a", {"l": float("nan")}, "number"),
    ("guard_ring_a", {"kind": "nokit_well"}, "ring kind"),
    ("via_strap_a", {"box": None}, "missing"),
    ("mim_array_cc_a", {"unit": None}, "missing"),
    ("mim_array_cc_a", {"unit": 0.0}, "positive"),
    ("mim_array_cc_a", {"units": []}, "list"),
    ("mim_array_cc_a", {"units": [0]}, "at least 2"),
    ("mim_array_cc_a", {"units": [3]}, "even"),
])
def test_bad_parameters_fail(cell, change, message):
    with pytest.raises(SchematicError, match=message):
        schematic(cell, with_change(cell, **change))


def test_missing_port_and_unknown_cell_fail():
    cells = copy.deepcopy(CELLS)
    del cells["diffpair_cc_a"]["ports"]["tail"]
    with pytest.raises(SchematicError, match="no port carries"):
        schematic("diffpair_cc_a", cells)
    with pytest.raises(SchematicError, match="unknown test cell"):
        schematic("nokit_cell")


def test_writer_leaves_the_placing_code_unloaded():
    code = ("import sys, mesta.netlist.primitives\n"
            "print(sorted(m for m in sys.modules if m.startswith('mesta.layout.') and m != 'mesta.layout.testcells'))")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "[]"


def test_command_writes_files_and_fails_on_unknown_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(primitives, "ROOT", tmp_path)
    assert primitives.main(["diffpair_cc_a"]) == 0
    assert (tmp_path / "build" / "netlist" / "diffpair_cc_a.spice").is_file()
    assert primitives.main(["nokit_cell"]) == 1


def test_a_pair_with_shared_gates_takes_one_gate_port():
    cells = copy.deepcopy(CELLS)
    cells["diffpair_cc_a"]["parameters"].update(gates="shared", pattern="AB")
    cells["diffpair_cc_a"]["ports"] = {"bias": "g", "outp": "db", "outn": "da", "tail": "s", "vss": "bulk"}
    lines = devices(schematic("diffpair_cc_a", cells))
    assert [words[2] for words in lines] == ["bias", "bias"]
    cells["diffpair_cc_a"]["parameters"]["gates"] = "floating"
    with pytest.raises(SchematicError, match="gates"):
        schematic("diffpair_cc_a", cells)
