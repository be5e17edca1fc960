"""Kit lookup of the shared ngspice helpers"""
import pytest

from mesta import spice


@pytest.mark.parametrize("setting", [None, ""])
def test_unset_root_fails(monkeypatch, setting):
    if setting is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", setting)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.kit_ngspice_folder()


def test_root_without_the_kit_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="holds no ihp-sg13g2"):
        spice.kit_ngspice_folder()
