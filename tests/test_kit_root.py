# PDK_ROOT handling of the layout build and the schematic netlister

import os
import subprocess
from pathlib import Path

import pytest

from mesta import schematic
from mesta.layout import build


@pytest.fixture
def other_kit(tmp_path, monkeypatch):
    # a kit root that holds another kit only
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


@pytest.fixture(params=["unset", "empty"])
def no_root(request, monkeypatch):
    if request.param == "unset":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", "")
    return request.param


def test_build_refuses_another_kit(other_kit):
    with pytest.raises(build.BuildError, match="holds no ihp-sg13g2"):
        build.pdk_root()


def test_build_refuses_unset_root(no_root):
    print(f"PDK_ROOT {no_root}")
    with pytest.raises(build.BuildError, match="PDK_ROOT is not set"):
        build.pdk_root()


def test_build_command_fails_without_the_kit(other_kit, capsys):
    assert build.main(["gm_cell"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "holds no ihp-sg13g2" in error


def test_schematic_refuses_another_kit(other_kit):
    with pytest.raises(schematic.SchematicError, match="holds no ihp-sg13g2"):
        schematic.kit_root()


def test_schematic_refuses_unset_root(no_root):
    print(f"PDK_ROOT {no_root}")
    with pytest.raises(schematic.SchematicError, match="PDK_ROOT is not set"):
        schematic.kit_root()


def test_netlist_command_fails_without_the_kit(other_kit, tmp_path, capsys):
    status = schematic.main(["netlist", "gm_cell", "--output", str(tmp_path / "netlist"),
                             "--home", str(tmp_path / "home")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "holds no ihp-sg13g2" in error
    assert not (tmp_path / "netlist" / "gm_cell.spice").exists()


# make and the CI entry

REPOSITORY = Path(__file__).resolve().parents[1]


def run_tool(command, kit_root, tmp_path):
    # A stand-in make ends the CI entry if it gets past the kit check, so that a
    # regression cannot start the whole suite from inside it.
    stub = tmp_path / "stub"
    stub.mkdir()
    if command[0] == "bash":
        (stub / "make").write_text("#!/bin/sh\necho stand-in make reached >&2\nexit 97\n")
        (stub / "make").chmod(0o755)
    environment = {"PATH": f"{stub}:{os.environ['PATH']}", "HOME": str(tmp_path / "home")}
    if kit_root is not None:
        environment["PDK_ROOT"] = kit_root
    print(f"running {' '.join(command)} with PDK_ROOT {kit_root!r}")
    result = subprocess.run(command, cwd=REPOSITORY, env=environment, capture_output=True,
                            text=True, timeout=60, stdin=subprocess.DEVNULL)
    print(result.stdout + result.stderr)
    return result


@pytest.mark.parametrize("command", [["make", "-s", "kit"], ["bash", ".ci/run"]])
@pytest.mark.parametrize("kit_root, message", [
    (None, "PDK_ROOT is not set"),
    ("", "PDK_ROOT is not set"),
    ("nokit", "holds no ihp-sg13g2"),
])
def test_missing_kit_stops_make_and_ci(tmp_path, command, kit_root, message):
    if kit_root == "nokit":
        (tmp_path / "nokit").mkdir()
        kit_root = str(tmp_path / "nokit")
    result = run_tool(command, kit_root, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_ci_runs_in_an_empty_home(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    (home / ".bashrc").write_text("echo start-up file read\n")
    stub = tmp_path / "stub"
    stub.mkdir()
    (stub / "make").write_text('#!/bin/sh\necho "make $* in $HOME with $(ls -A "$HOME" | wc -l) entries"\n')
    (stub / "make").chmod(0o755)
    environment = {"PATH": f"{stub}:{os.environ['PATH']}", "HOME": str(home),
                   "PDK_ROOT": os.environ.get("PDK_ROOT", "")}
    print(f"running .ci/run with a stand-in make and HOME {home}")
    result = subprocess.run(["bash", ".ci/run"], cwd=REPOSITORY, env=environment, capture_output=True,
                            text=True, timeout=60, stdin=subprocess.DEVNULL)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    runs = [line.split() for line in result.stdout.splitlines() if line.startswith("make ")]
    assert [words[1] for words in runs] == ["test", "in"]
    for words in runs:
        assert words[-4] != str(home)
        assert words[-3:] == ["with", "0", "entries"]
        assert not Path(words[-4]).exists()
