import pytest


# the committed schematic of gm_cell, netlisted once a session
@pytest.fixture(scope="session")
def schematic_netlist(tmp_path_factory):
    from mesta import schematic
    folder = tmp_path_factory.mktemp("netlist")
    return schematic.netlist("gm_cell", schematic.SCHEMATIC_FOLDER, folder / "out", folder / "home")
