# gm_cell schematic, sizes and netlist

import dataclasses
import math
import re
import shutil
import stat
import sys
from types import SimpleNamespace

import pytest

from mesta import schematic, sizing

CELL = "gm_cell"
PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss"]
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}

# Connections of the design, in the kit's pin order, with the sizes named as in the
# gm_cell exploration. A name stands for a value that every device using it shares.
REFERENCE = """
XMB   sg13_lv_nmos  nb    nb    vss  vss  | wb   lb   ngb 1
XRN   rppd          ibias nb    vss       | wr   lrn  -   1
XMBP  sg13_lv_nmos  xbp   nb    vss  vss  | wb   lb   ngb 1
XMKB  sg13_lv_nmos  vbc   ibias xbp  vss  | wkb  lk   1   1
XMT1  sg13_lv_nmos  s1    nb    vss  vss  | wb   lb   ngb mt
XMT2  sg13_lv_nmos  s2    nb    vss  vss  | wb   lb   ngb mt
XMCT1 sg13_lv_nmos  t1    nb    vss  vss  | wb   lb   ngb 1
XMCT2 sg13_lv_nmos  t2    nb    vss  vss  | wb   lb   ngb 1
XM1   sg13_lv_nmos  f1    inp   s1   vss  | wi   li   ngi 1
XM2   sg13_lv_nmos  f2    inn   s2   vss  | wi   li   ngi 1
XRD   rppd          s1    s2    vss       | wr   lr   -   1
XCD   cap_cmim      s1    s2              | wcd  wcd  -   1
XMPD  sg13_lv_pmos  vbp   vbp   vdd  vdd  | wp   lp   ngp 1
XRC   rppd          vbp   vbc   vss       | wr   lrc  -   1
XMP1  sg13_lv_pmos  f1    vbp   vdd  vdd  | wp   lp   ngp mpf
XMP2  sg13_lv_pmos  f2    vbp   vdd  vdd  | wp   lp   ngp mpf
XMQ1  sg13_lv_pmos  f1    vcmfb vdd  vdd  | wp   lp   ngp mpc
XMQ2  sg13_lv_pmos  f2    vcmfb vdd  vdd  | wp   lp   ngp mpc
XMD   sg13_lv_pmos  vcmfb vcmfb vdd  vdd  | wp   lp   ngp 1
XMC1  sg13_lv_pmos  outn  vbc   f1   vdd  | wc   lc   ngc 1
XMC2  sg13_lv_pmos  outp  vbc   f2   vdd  | wc   lc   ngc 1
XMK1  sg13_lv_nmos  outn  ibias g1   vss  | wk   lk   ngk 1
XMK2  sg13_lv_nmos  outp  ibias g2   vss  | wk   lk   ngk 1
XMN1  sg13_lv_nmos  g1    nb    vss  vss  | wb   lb   ngb mn
XMN2  sg13_lv_nmos  g2    nb    vss  vss  | wb   lb   ngb mn
XMS1  sg13_lv_nmos  vcms  outp  t1   vss  | ws   ls   1   1
XMR1  sg13_lv_nmos  vcmfb vcm   t1   vss  | wsr  ls   1   1
XMS2  sg13_lv_nmos  vcms  outn  t2   vss  | ws   ls   1   1
XMR2  sg13_lv_nmos  vcmfb vcm   t2   vss  | wsr  ls   1   1
XMDS  sg13_lv_pmos  vcms  vcms  vdd  vdd  | wds  lp   ngp mds
XMDL  sg13_lv_pmos  vcmfb vcms  vdd  vdd  | wds  lp   ngp 1
"""


def reference():
    devices = {}
    for line in REFERENCE.strip().splitlines():
        connection, sizes = line.split("|")
        name, model, *nets = connection.split()
        assert len(nets) == TERMINALS[model], name
        devices[name] = (model, nets, dict(zip(("w", "l", "ng", "m"), sizes.split())))
    return devices


def table():
    return sizing.gm_cell().devices


def expected_sizes(devices):
    """Each reference device's w, l, ng and m, with every named size taken from the table."""
    named, conflicts = {}, []
    for name, (_, _, sizes) in reference().items():
        device = devices[name]
        actual = {"w": device.w_um, "l": device.l_um, "ng": device.ng, "m": device.m}
        for key, token in sizes.items():
            if not token[0].isalpha():
                continue
            if token in named and not math.isclose(named[token][1], actual[key], rel_tol=1e-9):
                conflicts.append(f"{token}: {named[token][0]} has {named[token][1]}, {name} {key} has {actual[key]}")
            named.setdefault(token, (name, actual[key]))
    expected = {}
    for name, (_, _, sizes) in reference().items():
        expected[name] = {key: named[token][1] if token[0].isalpha() else float(token)
                          for key, token in sizes.items() if token != "-"}
    return expected, conflicts


def copy_cell(folder):
    # every sized cell, as sizes and check go through them all
    for cell in schematic.CELLS:
        for suffix in (".sch", ".sym"):
            shutil.copy(schematic.SCHEMATIC_FOLDER / f"{cell}{suffix}", folder / f"{cell}{suffix}")
    return folder / f"{CELL}.sch"


def set_attribute(path, device, key, value):
    text = path.read_text()
    found = schematic.parse(text, path)[device].attributes[key]
    path.write_text(text[:found.start] + value + text[found.end:])


def drop_device(path, device):
    text = path.read_text()
    instance = schematic.parse(text, path)[device]
    start = text.rindex("\nC {", 0, instance.block_start) + 1
    path.write_text(text[:start] + text[instance.block_end + 2:])


def run(arguments, capsys):
    code = schematic.main(arguments)
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured.out + captured.err


def elements(path):
    ports, lines = schematic.subcircuit(path.read_text(), CELL)
    found = {}
    for words in lines:
        plain = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found[words[0]] = (plain[-1], plain[:-1], values)
    return ports, found


# committed sizes

def test_committed_sizes_equal_the_table(capsys):
    problems = schematic.differences(schematic.read(schematic.SCHEMATIC_FOLDER / f"{CELL}.sch"), table())
    assert problems == []
    code, output = run(["check"], capsys)
    assert code == 0 and "matches the sizing table" in output


def test_table_shares_sizes_as_the_design_names_them():
    _, conflicts = expected_sizes(table())
    assert conflicts == []


def test_sizes_leaves_committed_schematic_unchanged(tmp_path, capsys):
    path = copy_cell(tmp_path)
    before = path.read_text()
    code, output = run(["sizes", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 0 and "(0 changed)" in output
    assert path.read_text() == before


def test_sizes_restores_every_changed_size(tmp_path, capsys):
    path = copy_cell(tmp_path)
    committed = path.read_text()
    for name, device in table().items():
        set_attribute(path, name, "w", "1.23u")
        set_attribute(path, name, "m", "7")
        if device.model.startswith("sg13"):
            set_attribute(path, name, "ng", "3")
    assert run(["check", CELL, "--folder", str(tmp_path)], capsys)[0] == 1
    assert run(["sizes", CELL, "--folder", str(tmp_path)], capsys)[0] == 0
    assert path.read_text() == committed


def test_committed_schematic_names_the_generator_of_its_sizes():
    text = (schematic.SCHEMATIC_FOLDER / f"{CELL}.sch").read_text()
    header = text.splitlines()[:8]
    print("\n".join(header))
    assert schematic.SIZES_RECORD.rstrip("\n") in header


def test_check_finds_a_missing_sizes_note(tmp_path, capsys):
    path = copy_cell(tmp_path)
    path.write_text(path.read_text().replace(schematic.SIZES_RECORD, ""))
    code, output = run(["check", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "note on the generator of the sizes is missing" in output


def test_sizes_restores_the_sizes_note(tmp_path, capsys):
    path = copy_cell(tmp_path)
    committed = path.read_text()
    path.write_text(committed.replace(schematic.SIZES_RECORD, ""))
    code, output = run(["sizes", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 0 and "sizes note (added)" in output
    assert path.read_text() == committed


# changed sizes

def just_off(value, factor):
    return f"{value * factor:.10g}u"


@pytest.mark.parametrize("factor", [1.002, 0.998])
def test_check_finds_a_width_just_off(tmp_path, capsys, factor):
    path = copy_cell(tmp_path)
    set_attribute(path, "XMB", "w", just_off(table()["XMB"].w_um, factor))
    code, output = run(["check", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "XMB: w" in output


@pytest.mark.parametrize("factor", [1.002, 0.998])
def test_check_finds_a_length_just_off(tmp_path, capsys, factor):
    path = copy_cell(tmp_path)
    set_attribute(path, "XRD", "l", just_off(table()["XRD"].l_um, factor))
    code, output = run(["check", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "XRD: l" in output


@pytest.mark.parametrize("step", [1, -1])
def test_check_finds_a_multiplier_one_off(tmp_path, capsys, step):
    path = copy_cell(tmp_path)
    set_attribute(path, "XMT1", "m", str(table()["XMT1"].m + step))
    code, output = run(["check", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "XMT1: m" in output


@pytest.mark.parametrize("step", [1, -1])
def test_check_finds_fingers_one_off(tmp_path, capsys, step):
    path = copy_cell(tmp_path)
    set_attribute(path, "XM1", "ng", str(max(table()["XM1"].ng + step, 0)))
    code, output = run(["check", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "XM1: ng" in output


def test_check_finds_a_width_without_unit(tmp_path, capsys):
    path = copy_cell(tmp_path)
    set_attribute(path, "XM2", "w", f"{table()['XM2'].w_um:g}")
    code, output = run(["check", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "XM2: w" in output


def test_check_fails_on_an_expression(tmp_path, capsys):
    path = copy_cell(tmp_path)
    set_attribute(path, "XM2", "l", "{li}")
    code, output = run(["check", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "XM2: l" in output


# devices that do not match the table

def test_sizes_fails_on_a_missing_device(tmp_path, capsys):
    path = copy_cell(tmp_path)
    drop_device(path, "XMR2")
    before = path.read_text()
    code, output = run(["sizes", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "XMR2" in output
    assert path.read_text() == before
    assert run(["check", CELL, "--folder", str(tmp_path)], capsys)[0] == 1


def test_sizes_fails_on_a_device_the_table_lacks(tmp_path, capsys):
    path = copy_cell(tmp_path)
    set_attribute(path, "XMR2", "name", "XMR9")
    code, output = run(["sizes", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "XMR9" in output and "XMR2" in output


def test_sizes_fails_on_a_swapped_model(tmp_path, capsys):
    path = copy_cell(tmp_path)
    set_attribute(path, "XM1", "model", "sg13_lv_pmos")
    code, output = run(["sizes", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "XM1" in output


def test_sizes_fails_on_fingers_of_a_capacitor(tmp_path, capsys, monkeypatch):
    # an rppd's ng is the segment count of its drawn bar, which the schematic does not hold; a MIM has none
    copy_cell(tmp_path)
    devices = dict(table())
    devices["XCD"] = dataclasses.replace(devices["XCD"], ng=2)
    monkeypatch.setitem(schematic.CELLS, CELL, lambda: SimpleNamespace(devices=devices))
    code, output = run(["sizes", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "XCD" in output


@pytest.mark.parametrize("width", [0.0, -1.0, float("nan")])
def test_sizes_fails_on_a_width_that_is_no_size(tmp_path, capsys, monkeypatch, width):
    path = copy_cell(tmp_path)
    before = path.read_text()
    devices = dict(table())
    devices["XMB"] = dataclasses.replace(devices["XMB"], w_um=width)
    monkeypatch.setitem(schematic.CELLS, CELL, lambda: SimpleNamespace(devices=devices))
    code, output = run(["sizes", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "XMB" in output
    assert path.read_text() == before


# garbled schematics

def test_unbalanced_braces_fail(tmp_path, capsys):
    path = copy_cell(tmp_path)
    text = path.read_text()
    instance = schematic.parse(text, path)["XM1"]
    path.write_text(text[:instance.block_end] + text[instance.block_end + 1:])
    for command in ("sizes", "check"):
        code, output = run([command, CELL, "--folder", str(tmp_path)], capsys)
        assert code == 1 and "never closed" in output


def test_a_stray_closing_brace_fails(tmp_path, capsys):
    path = copy_cell(tmp_path)
    path.write_text(path.read_text().replace("\nE {}\n", "\nE {}}\n", 1))
    code, output = run(["check", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "closing brace" in output


def test_a_missing_attribute_block_fails(tmp_path, capsys):
    path = copy_cell(tmp_path)
    text = path.read_text()
    instance = schematic.parse(text, path)["XMD"]
    opening = text.rindex("{", 0, instance.block_start)
    path.write_text(text[:opening] + text[instance.block_end + 1:])
    for command in ("sizes", "check"):
        code, output = run([command, CELL, "--folder", str(tmp_path)], capsys)
        assert code == 1 and "attributes" in output


def test_an_attribute_given_twice_fails(tmp_path, capsys):
    path = copy_cell(tmp_path)
    set_attribute(path, "XMD", "m", "1 m=2")
    code, output = run(["check", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "given twice" in output


def test_a_missing_schematic_fails(tmp_path, capsys):
    code, output = run(["check", CELL, "--folder", str(tmp_path)], capsys)
    assert code == 1 and "not found" in output


# netlist

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return schematic.netlist(CELL, schematic.SCHEMATIC_FOLDER, folder / "out", folder / "home")


def test_netlist_ports_follow_the_symbol(netlist):
    ports, _ = elements(netlist)
    assert ports == PORTS


def test_netlist_holds_the_devices_and_sizes_of_the_table(netlist):
    _, found = elements(netlist)
    devices = table()
    assert sorted(found) == sorted(devices)
    for name, device in devices.items():
        model, _, values = found[name]
        assert model == device.model, name
        assert math.isclose(schematic.spice_number(values["w"]) * 1e6, device.w_um, rel_tol=1e-9), name
        assert math.isclose(schematic.spice_number(values["l"]) * 1e6, device.l_um, rel_tol=1e-9), name
        assert int(values["m"]) == device.m, name
        if model.startswith("sg13"):
            assert int(values["ng"]) == device.ng, name


def connection_problems(found):
    problems = [f"{name} missing" for name in reference() if name not in found]
    problems += [f"{name} not in the design" for name in found if name not in reference()]
    for name, (model, nets, _) in reference().items():
        if name in found and found[name][:2] != (model, nets):
            problems.append(f"{name}: {' '.join(found[name][1])} {found[name][0]}, design {' '.join(nets)} {model}")
    return problems


def test_netlist_connections_equal_the_design(netlist):
    _, found = elements(netlist)
    for name, (model, nets, _) in found.items():
        print(f"{name}: {' '.join(nets)} {model}")
    assert connection_problems(found) == []
    assert found["XRD"][2]["b"] == "0"


def test_connection_check_finds_a_moved_label(tmp_path):
    path = copy_cell(tmp_path)
    text = path.read_text()
    label = re.search(r"(?m)^C \{devices/lab_pin\.sym\}[^\n]*lab=g1\}", text)
    path.write_text(text[:label.start()] + label[0].replace("lab=g1}", "lab=g2}") + text[label.end():])
    output = schematic.netlist(CELL, tmp_path, tmp_path / "out", tmp_path / "home")
    problems = connection_problems(elements(output)[1])
    print(problems)
    assert len(problems) == 1 and problems[0].split(":")[0] in ("XMK1", "XMN1")


def netlisted_size(values, key):
    return schematic.spice_number(values[key]) * 1e6 if key in "wl" else int(values[key])


def test_netlist_named_sizes_equal_the_table(netlist):
    _, found = elements(netlist)
    expected, conflicts = expected_sizes(table())
    assert conflicts == []
    for name, (_, _, sizes) in reference().items():
        for key, token in sizes.items():
            if token[0].isalpha():
                assert math.isclose(netlisted_size(found[name][2], key), expected[name][key], rel_tol=1e-9), \
                    f"{name} {key} ({token})"


def test_netlist_fixed_sizes_equal_the_design(netlist):
    _, found = elements(netlist)
    expected, _ = expected_sizes(table())
    for name, (_, _, sizes) in reference().items():
        for key, token in sizes.items():
            if token[0].isdigit():
                assert math.isclose(netlisted_size(found[name][2], key), expected[name][key], rel_tol=1e-9), \
                    f"{name} {key}"


def fake_xschem(folder, body):
    """An executable named xschem that finds its output file and then runs body."""
    folder.mkdir(exist_ok=True)
    script = folder / "xschem"
    script.write_text(f"#!{sys.executable}\n"
                      "import sys\n"
                      "arguments = sys.argv[1:]\n"
                      "output = arguments[arguments.index('-o') + 1] + '/' + "
                      "arguments[arguments.index('--netlist_filename') + 1]\n"
                      + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def netlist_with(tmp_path, capsys, monkeypatch, body):
    monkeypatch.setenv("PATH", str(fake_xschem(tmp_path / "bin", body)))
    return run(["netlist", CELL, "--output", str(tmp_path / "out"), "--home", str(tmp_path / "home")], capsys)


def test_netlist_fails_without_xschem(tmp_path, capsys, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code, output = run(["netlist", CELL, "--output", str(tmp_path / "out"), "--home", str(tmp_path / "home")], capsys)
    assert code == 1 and "xschem not found" in output


def test_netlist_fails_when_xschem_exits_non_zero(tmp_path, capsys, monkeypatch):
    code, output = netlist_with(tmp_path, capsys, monkeypatch, "sys.exit(3)")
    assert code == 1 and "exited with 3" in output


def test_netlist_fails_when_xschem_writes_nothing(tmp_path, capsys, monkeypatch):
    code, output = netlist_with(tmp_path, capsys, monkeypatch, "pass")
    assert code == 1 and "no netlist" in output


def test_netlist_fails_on_an_empty_subcircuit(tmp_path, capsys, monkeypatch):
    body = f"open(output, 'w').write('.subckt {CELL} {' '.join(PORTS)}\\n.ends\\n')"
    code, output = netlist_with(tmp_path, capsys, monkeypatch, body)
    assert code == 1 and "empty" in output


def test_netlist_fails_on_a_commented_subcircuit(tmp_path, capsys, monkeypatch):
    body = f"open(output, 'w').write('**.subckt {CELL} {' '.join(PORTS)}\\nXMB a b c d sg13_lv_nmos\\n**.ends\\n')"
    code, output = netlist_with(tmp_path, capsys, monkeypatch, body)
    assert code == 1 and "commented" in output


def test_netlist_fails_on_ports_out_of_order(tmp_path, capsys, monkeypatch):
    swapped = ["inn", "inp", *PORTS[2:]]
    body = f"open(output, 'w').write('.subckt {CELL} {' '.join(swapped)}\\nXMB a b c d sg13_lv_nmos\\n.ends\\n')"
    code, output = netlist_with(tmp_path, capsys, monkeypatch, body)
    assert code == 1 and "ports" in output


def test_netlist_fails_on_a_missing_symbol(tmp_path, capsys, monkeypatch):
    body = (f"open(output, 'w').write('.subckt {CELL} {' '.join(PORTS)}\\nXMB a b c d sg13_lv_nmos\\n"
            f"*  XCD -  cap_cmim  IS MISSING !!!!\\n.ends\\n')")
    code, output = netlist_with(tmp_path, capsys, monkeypatch, body)
    assert code == 1 and "XCD" in output


def test_netlist_fails_on_a_dropped_device(tmp_path, capsys, monkeypatch):
    body = f"open(output, 'w').write('.subckt {CELL} {' '.join(PORTS)}\\nXMB a b c d sg13_lv_nmos\\n.ends\\n')"
    code, output = netlist_with(tmp_path, capsys, monkeypatch, body)
    assert code == 1 and "missing from the netlist" in output


def test_netlist_fails_without_the_symbol(tmp_path, capsys):
    copy_cell(tmp_path)
    (tmp_path / f"{CELL}.sym").unlink()
    code, output = run(["netlist", CELL, "--folder", str(tmp_path), "--output", str(tmp_path / "out"),
                        "--home", str(tmp_path / "home")], capsys)
    assert code == 1 and "symbol" in output


def test_the_segments_of_an_rppd_stay_out_of_the_schematic():
    from mesta import schematic, sizing
    values = schematic.table_values("XRD", sizing.Device("rppd", 0.5, 20.0, 4))
    assert values == {"w": "0.5u", "l": "20u", "m": "1"}


def test_a_count_that_the_symbol_cannot_hold_is_refused():
    from mesta import schematic, sizing
    with pytest.raises(schematic.SchematicError, match="has no ng"):
        schematic.table_values("XCD", sizing.Device("cap_cmim", 2.25, 2.25, 2))


# block schematics

BLOCK_PORTS = {"up": "in", "un": "in", "xp": "inout", "xn": "inout", "wp": "inout", "wn": "inout", "vcm": "in",
               "ibias": "in", "vdd": "inout", "vss": "inout"}
BLOCK = {
    "xgmx": ("gm_cell", {"inp": "up", "inn": "un", "outp": "xp", "outn": "xn", "vcm": "vcm", "ibias": "ibias",
                         "vdd": "vdd", "vss": "vss"}),
    "xgmf": ("gm_cell", {"inp": "xp", "inn": "xn", "outp": "wn", "outn": "wp", "vcm": "vcm", "ibias": "ibias",
                         "vdd": "vdd", "vss": "vss"}),
    "xmim": ("mim_int", {"xp": "xp", "xn": "xn", "wp": "wp", "wn": "wn", "vss": "vss"}),
}


def block_folder(tmp_path, instances=BLOCK):
    for cell in ("gm_cell", "mim_int"):
        for suffix in (".sch", ".sym"):
            (tmp_path / f"{cell}{suffix}").write_text((schematic.SCHEMATIC_FOLDER / f"{cell}{suffix}").read_text())
    (tmp_path / "pair.sym").write_text(schematic.block_symbol("pair", BLOCK_PORTS))
    (tmp_path / "pair.sch").write_text(schematic.block_schematic("pair", BLOCK_PORTS, instances, tmp_path))
    return tmp_path


def test_block_schematic_netlists_each_instance_on_its_nets(tmp_path):
    folder = block_folder(tmp_path)
    found = schematic.read(folder / "pair.sch")
    assert sorted(found.subcells) == ["xgmf", "xgmx", "xmim"] and not found.devices
    output = schematic.netlist("pair", folder, folder / "out", folder / "home")
    ports, elements = schematic.subcircuit(output.read_text(), "pair")
    print(" ".join(ports))
    assert ports == list(BLOCK_PORTS)
    lines = {words[0]: words[1:] for words in elements}
    for name, (cell, nets) in BLOCK.items():
        pins = schematic.symbol_pins(schematic.SCHEMATIC_FOLDER / f"{cell}.sym")
        print(name, " ".join(lines[name]))
        assert lines[name] == [nets[pin] for pin in pins] + [cell]


def test_block_schematic_refuses_a_pin_the_symbol_lacks(tmp_path):
    instances = dict(BLOCK, xmim=("mim_int", {"xp": "xp", "xn": "xn", "wp": "wp", "wn": "wn", "vdd": "vdd"}))
    with pytest.raises(schematic.SchematicError, match="xmim: the table connects"):
        block_folder(tmp_path, instances)


def test_block_schematic_refuses_a_missing_symbol(tmp_path):
    instances = dict(BLOCK, xq=("nokit_cell", {"a": "xp"}))
    with pytest.raises(schematic.SchematicError, match="nokit_cell.sym not found"):
        block_folder(tmp_path, instances)


def test_block_symbol_lists_the_ports_in_order():
    text = schematic.block_symbol("pair", BLOCK_PORTS)
    path_pins = [line.split("name=")[1].split()[0] for line in text.splitlines() if line.startswith("B 5")]
    assert path_pins == list(BLOCK_PORTS)


def test_committed_block_schematics_equal_their_connection_tables():
    from mesta.blocks import BLOCKS
    for cell, (ports, instances) in BLOCKS.items():
        print(f"{cell}: {len(instances)} instances")
        folder = schematic.SCHEMATIC_FOLDER
        assert (folder / f"{cell}.sch").read_text() == schematic.block_schematic(cell, ports, instances, folder)
        assert (folder / f"{cell}.sym").read_text() == schematic.block_symbol(cell, ports)
