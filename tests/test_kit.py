"""Kit fact tests"""

import pytest

from ugmora import kit


def test_pdk_root_unset(monkeypatch):
    print("kit: unset PDK_ROOT is refused")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    print("kit: PDK_ROOT without an ihp-sg13g2 folder is refused")
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="has no ihp-sg13g2 folder"):
        kit.pdk_root()


def test_pdk_root_with_kit(monkeypatch, tmp_path):
    print("kit: PDK_ROOT with an ihp-sg13g2 folder is taken")
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.pdk_root() == tmp_path
    assert kit.kit_dir() == tmp_path / "ihp-sg13g2"


def test_models_on_grid():
    print("kit: least W and L of every model sit on the grid")
    for name, facts in kit.MODELS.items():
        assert facts["type"] in ("nmos", "pmos"), name
        for key in ("min_w_um", "min_l_um"):
            steps = facts[key] / kit.GRID_UM
            assert abs(steps - round(steps)) < 1e-9, (name, key)
