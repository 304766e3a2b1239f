"""Block recipe loader"""

import re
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


def with_length(length):
    text, count = re.subn(r"(?m)^length = \d+", f"length = {length}", SOURCE)
    assert count == 1, "the recipe holds no single length line"
    return text


def expect_error(tmp_path, sky130, text, key, reason):
    with pytest.raises(InputError) as caught:
        load_text(tmp_path, sky130, text)
    assert caught.value.key == key
    assert reason in caught.value.reason
    assert str(tmp_path / "driver-sky130.toml") in str(caught.value)
    return caught.value.reason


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


def test_gate_one_step_under_poly_width_fails(tmp_path, sky130):
    reason = expect_error(tmp_path, sky130, with_length(145), "diffpair.length", "under the poly_width rule")
    assert "145 nm" in reason and "150 nm" in reason


def test_gate_at_poly_width_loads(tmp_path, sky130):
    assert load_text(tmp_path, sky130, with_length(150)).diffpair.length == 150
