"""Kit lookup"""

import pytest

from wesmi import kit as kits


def test_default_kit_is_found():
    kit = kits.load()
    assert kit.name == "ihp-sg13g2"
    assert kit.magicrc.is_file()


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.load("nokit")


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        kits.load()


def test_missing_kit_is_refused(tmp_path):
    with pytest.raises(kits.KitError, match="missing from"):
        kits.load(pdk_root=str(tmp_path))


def test_incomplete_kit_is_refused(tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "magic").mkdir(parents=True)
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc").write_text("")
    with pytest.raises(kits.KitError, match="sg13g2.lyt"):
        kits.load(pdk_root=str(tmp_path))
