"""Block recipe loader"""

from pathlib import Path

import pytest

from annulet import recipe
from annulet.inputs import InputError

ROOT = Path(__file__).resolve().parents[1]
SOURCE = (ROOT / "recipes" / "driver-sky130.toml").read_text()


def load_text(tmp_path, sky130, text):
    path = tmp_path / "driver-sky130.toml"
    path.write_text(text)
    return recipe.load(path, sky130)


def expect_error(tmp_path, sky130, text, key, reason):
    with pytest.raises(InputError) as caught:
        load_text(tmp_path, sky130, text)
    assert caught.value.key == key
    assert reason in caught.value.reason
    assert "driver-sky130.toml" in str(caught.value)


def test_default_recipe_holds_40_um_per_side(default_recipe):
    pair = default_recipe.diffpair
    assert pair.fingers * pair.finger_width == 40000


def test_unknown_key_fails(tmp_path, sky130):
    expect_error(tmp_path, sky130, SOURCE.replace("dummies = 1", "dummies = 1\nspares = 2"),
                 "diffpair.spares", "unknown key")


def test_missing_key_fails(tmp_path, sky130):
    text = "\n".join(line for line in SOURCE.splitlines() if not line.startswith("length"))
    expect_error(tmp_path, sky130, text, "diffpair.length", "missing key")


def test_width_one_step_off_grid_fails(tmp_path, sky130):
    expect_error(tmp_path, sky130, SOURCE.replace("finger_width = 5000", "finger_width = 5001"),
                 "diffpair.finger_width", "off the 5 nm grid")


def test_fingers_not_a_multiple_of_four_fails(tmp_path, sky130):
    expect_error(tmp_path, sky130, SOURCE.replace("fingers = 8", "fingers = 6"),
                 "diffpair.fingers", "multiple of 4")


def test_zero_dummies_fails(tmp_path, sky130):
    expect_error(tmp_path, sky130, SOURCE.replace("dummies = 1", "dummies = 0"),
                 "diffpair.dummies", "positive integer")


def test_other_kit_fails(tmp_path, sky130):
    expect_error(tmp_path, sky130, SOURCE.replace('kit = "sky130"', 'kit = "nokit"'), "kit", "not installed")


def test_garbled_recipe_fails(tmp_path, sky130):
    expect_error(tmp_path, sky130, SOURCE.replace("[diffpair]", "[diffpair"), "-", "not valid TOML")
