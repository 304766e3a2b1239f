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


def table_span(table):
    """Start and end of one table's text in the recipe, from its header to the next header."""
    start = re.search(rf"(?m)^\[{table}\]$", SOURCE)
    assert start, f"the recipe holds no [{table}]"
    following = re.compile(r"(?m)^\[").search(SOURCE, start.end())
    return start.start(), following.start() if following else len(SOURCE)


def in_table(table, change):
    """The recipe with change applied to one table's text only."""
    start, end = table_span(table)
    return SOURCE[:start] + change(SOURCE[start:end]) + SOURCE[end:]


def with_value(table, key, value):
    """The recipe with one key of one table set to value."""
    def change(text):
        changed, count = re.subn(rf"(?m)^({key} = )\S+", rf"\g<1>{value}", text)
        assert count == 1, f"the recipe holds no {table}.{key}"
        return changed
    return in_table(table, change)


def with_line(table, line):
    """The recipe with one more line at the end of one table."""
    return in_table(table, lambda text: text.rstrip("\n") + f"\n{line}\n\n")


def without_key(table, key):
    """The recipe with one key of one table left out."""
    def change(text):
        kept = [line for line in text.splitlines(keepends=True) if not line.startswith(f"{key} = ")]
        assert len(kept) == len(text.splitlines(keepends=True)) - 1, f"the recipe holds no {table}.{key}"
        return "".join(kept)
    return in_table(table, change)


def without_table(table):
    """The recipe with one whole table left out."""
    return in_table(table, lambda text: "")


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
    print("recipe: diffpair.spares added")
    expect_error(tmp_path, sky130, with_line("diffpair", "spares = 2"), "diffpair.spares", "unknown key")


def test_missing_key_fails(tmp_path, sky130):
    print("recipe: diffpair.length left out")
    expect_error(tmp_path, sky130, without_key("diffpair", "length"), "diffpair.length", "missing key")


def test_width_one_step_off_grid_fails(tmp_path, sky130):
    expect_error(tmp_path, sky130, with_value("diffpair", "finger_width", 5001),
                 "diffpair.finger_width", "off the 5 nm grid")


def test_fingers_not_a_multiple_of_four_fails(tmp_path, sky130):
    expect_error(tmp_path, sky130, with_value("diffpair", "fingers", 6), "diffpair.fingers", "multiple of 4")


def test_zero_dummies_fails(tmp_path, sky130):
    print("recipe: diffpair.dummies = 0")
    expect_error(tmp_path, sky130, with_value("diffpair", "dummies", 0), "diffpair.dummies", "positive integer")


def test_other_kit_fails(tmp_path, sky130):
    expect_error(tmp_path, sky130, SOURCE.replace('kit = "sky130"', 'kit = "nokit"'), "kit", "not installed")


def test_garbled_recipe_fails(tmp_path, sky130):
    expect_error(tmp_path, sky130, SOURCE.replace("[diffpair]", "[diffpair"), None, "not valid TOML")


def test_gate_one_step_under_poly_width_fails(tmp_path, sky130):
    reason = expect_error(tmp_path, sky130, with_value("diffpair", "length", 145), "diffpair.length",
                          "under the poly_width rule")
    assert "145 nm" in reason and "150 nm" in reason


def test_gate_at_poly_width_loads(tmp_path, sky130):
    assert load_text(tmp_path, sky130, with_value("diffpair", "length", 150)).diffpair.length == 150


def test_helpers_change_only_their_own_table():
    # Each table of the default recipe holds dummies = 1, so a change must stay inside one of them
    text = with_value("tailmirror", "dummies", 3)
    assert text.count("dummies = 3") == 1 and text.count("dummies = 1") == 3
    assert text.index("dummies = 3") > text.index("[tailmirror]")
    assert text.index("dummies = 3") < text.index("[loadpair]")
    with pytest.raises(AssertionError, match="no diffpair.ratio"):
        with_value("diffpair", "ratio", 4)


@pytest.mark.parametrize("table, key, value, reason", [
    ("tailmirror", "ratio", 6, "multiple of 4"),
    ("tailmirror", "length", 145, "under the poly_width rule of 150 nm"),
    ("loadpair", "segments", 2, "2 is not a multiple of 4"),
    ("loadpair", "segments", 6, "6 is not a multiple of 4"),
    ("biaspair", "segments", 2, "2 is not a multiple of 4"),
    ("biaspair", "segments", 6, "6 is not a multiple of 4"),
    ("biaspair", "width", 345, "under the resistor_width rule of 350 nm"),
    ("loadpair", "width", 345, "under the resistor_width rule of 350 nm"),
    ("loadpair", "length", 13001, "off the 5 nm grid"),
    ("biaspair", "length", 7649, "off the 5 nm grid"),
    ("tailmirror", "finger_width", 8001, "off the 5 nm grid"),
    ("tailmirror", "reference_current", 0, "positive integer"),
    ("tailmirror", "reference_current", 1.5, "positive integer"),
    ("loadpair", "dummies", 0, "positive integer"),
    ("cxpair", "width", 995, "under the capm_width rule of 1000 nm (capm.1)"),
    ("cxpair", "length", 995, "under the capm_width rule of 1000 nm (capm.1)"),
    ("cxpair", "width", 2107, "off the 5 nm grid"),
    ("cxpair", "length", 0, "positive integer"),
], ids=lambda value: str(value))
def test_value_just_past_a_limit_fails(tmp_path, sky130, table, key, value, reason):
    print(f"recipe: {table}.{key} = {value}")
    expect_error(tmp_path, sky130, with_value(table, key, value), f"{table}.{key}", reason)


@pytest.mark.parametrize("table, key, value", [
    ("tailmirror", "ratio", 4),
    ("tailmirror", "ratio", 12),
    ("tailmirror", "length", 150),
    ("loadpair", "segments", 4),
    ("loadpair", "segments", 8),
    ("biaspair", "segments", 4),
    ("biaspair", "segments", 8),
    ("biaspair", "width", 350),
    ("loadpair", "length", 13005),
    ("tailmirror", "reference_current", 1),
    ("cxpair", "width", 1000),
    ("cxpair", "length", 1000),
], ids=lambda value: str(value))
def test_value_at_a_limit_loads(tmp_path, sky130, table, key, value):
    print(f"recipe: {table}.{key} = {value}")
    loaded = load_text(tmp_path, sky130, with_value(table, key, value))
    assert getattr(getattr(loaded, table), key) == value


def test_tail_current_is_n_times_the_reference(default_recipe, small_recipe):
    for mirror in (default_recipe.tailmirror, small_recipe.tailmirror):
        print(f"recipe: N = {mirror.ratio}, {mirror.reference_current} uA, tail {mirror.tail_current} uA")
    assert default_recipe.tailmirror.tail_current == 8 * 130 == 1040
    assert small_recipe.tailmirror.tail_current == 4 * 100 == 400


@pytest.mark.parametrize("table", ["tailmirror", "loadpair", "biaspair", "cxpair"])
def test_missing_table_fails(tmp_path, sky130, table):
    print(f"recipe: [{table}] left out")
    expect_error(tmp_path, sky130, without_table(table), table, "missing key")


def test_table_given_as_a_value_fails(tmp_path, sky130):
    # Put the value among the top keys, since a line after a header belongs to that table
    print("recipe: biaspair = 2 in place of its table")
    text = without_table("biaspair").replace('kit = "sky130"\n', 'kit = "sky130"\nbiaspair = 2\n', 1)
    expect_error(tmp_path, sky130, text, "biaspair", "must be a table")


@pytest.mark.parametrize("table, line, key", [
    ("tailmirror", "fingers = 2", "tailmirror.fingers"),
    ("loadpair", "ratio = 4", "loadpair.ratio"),
])
def test_unknown_key_in_a_new_table_fails(tmp_path, sky130, table, line, key):
    print(f"recipe: {line} added to [{table}]")
    expect_error(tmp_path, sky130, with_line(table, line), key, "unknown key")


@pytest.mark.parametrize("table, key", [("tailmirror", "reference_current"), ("biaspair", "dummies")])
def test_missing_key_in_a_new_table_fails(tmp_path, sky130, table, key):
    print(f"recipe: {table}.{key} left out")
    expect_error(tmp_path, sky130, without_key(table, key), f"{table}.{key}", "missing key")
