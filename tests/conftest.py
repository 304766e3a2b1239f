"""Shared test fixtures"""

from pathlib import Path

import pytest

from annulet import recipe, tech

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def sky130():
    return tech.load(ROOT / "tech" / "sky130.toml")


@pytest.fixture(scope="session")
def default_recipe(sky130):
    return recipe.load(ROOT / "recipes" / "driver-sky130.toml", sky130)


@pytest.fixture(scope="session")
def small_recipe(sky130):
    return recipe.load(ROOT / "tests" / "cases" / "driver-sky130-small.toml", sky130)
