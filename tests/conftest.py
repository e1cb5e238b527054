"""Shared fixtures for the wesmi tests"""

from pathlib import Path

import pytest

from wesmi import corners
from wesmi import kit as kits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def kit():
    return kits.load()


@pytest.fixture(scope="session")
def header(kit, tmp_path_factory):
    """Write the mixer's tt corner header once, for the bench commands' tests."""
    path = tmp_path_factory.mktemp("header") / "tt.spice"
    path.write_text(corners.header(corners.read_corners(ROOT / "signoff/mixer.limits.toml"),
                                   "tt", kit.models))
    return path


@pytest.fixture(scope="session")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("pcell")


@pytest.fixture(scope="session")
def built(tmp_path_factory, kit):
    """Build every primitive cell of the project's sizing file once."""
    from wesmi.build import build_cell, read_sizing

    build = tmp_path_factory.mktemp("build")
    cells = {}
    for name, entry in read_sizing(ROOT / "sizing" / "primitives.toml").items():
        print(f"building {name}")
        cells[name] = build_cell(name, entry, kit, build)
    return cells
