"""Recipe limits that the drawer needs"""

import random
from dataclasses import replace
from pathlib import Path

import pytest

from annulet import recipe, views
from annulet.inputs import InputError
from annulet.primitives import CxPair, DiffPair, Driver, TailMirror, load_pair
from cases.recipes import with_values

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "recipes" / "driver-sky130.toml"
SMALL = ROOT / "tests" / "cases" / "driver-sky130-small.toml"


def write(tmp_path, values, base=DEFAULT):
    path = tmp_path / "recipe.toml"
    path.write_text(with_values(base.read_text(), values))
    return path


def refused(tmp_path, tech, values, key, base=DEFAULT):
    """Load a recipe that must fail on key, and return the reason."""
    path = write(tmp_path, values, base)
    with pytest.raises(InputError) as caught:
        recipe.load(path, tech)
    print(f"limits: {caught.value}")
    assert caught.value.key == key
    assert str(path) in str(caught.value)
    return caught.value.reason


def with_rules(tech, **rules):
    """A copy of the technology with some rules changed."""
    return replace(tech, rules={**tech.rules, **rules})


@pytest.mark.parametrize("values, key, reason, base", [
    ({"diffpair.finger_width": 5}, "diffpair.finger_width",
     "5 nm is under 1200 nm, the least finger that holds three metal2 buses of one via1 row with their spacing "
     "(via.1a, m2.4, m2.2)", DEFAULT),
    ({"diffpair.finger_width": 1195}, "diffpair.finger_width", "1195 nm is under 1200 nm", DEFAULT),
    ({"diffpair.finger_width": 1205}, "diffpair.finger_width",
     "1205 nm is not a multiple of 10 nm, so diffpair would have no axis on the 5 nm grid", DEFAULT),
    ({"diffpair.finger_width": 9740}, "diffpair.finger_width",
     "9740 nm is over 9730 nm, the widest finger whose drain ports lie within 3245 nm of the axis", DEFAULT),
    ({"tailmirror.finger_width": 10}, "tailmirror.finger_width",
     "10 nm is under 1500 nm, the least finger whose upper half holds the tail bus of two via1 rows "
     "(via.1a, via.2, m2.4, m2.5)", DEFAULT),
    ({"tailmirror.finger_width": 1495}, "tailmirror.finger_width", "1495 nm is under 1500 nm", DEFAULT),
    ({"loadpair.length": 15}, "loadpair.length",
     "15 nm is under 510 nm, the least body that leaves 350 nm of resistor between the two heads' li, "
     "where Magic reads the body (P+ poly.1a)", DEFAULT),
    ({"loadpair.length": 100}, "loadpair.length", "100 nm is under 510 nm", DEFAULT),
    ({"loadpair.length": 150}, "loadpair.length", "150 nm is under 510 nm", DEFAULT),
    ({"loadpair.length": 505}, "loadpair.length", "505 nm is under 510 nm", DEFAULT),
    ({"biaspair.length": 505}, "biaspair.length", "505 nm is under 510 nm", SMALL),
    ({"cxpair.width": 3460}, "cxpair.width",
     "3460 nm is over 3455 nm, the widest top plate that keeps 1340 nm (capm.11) from the inp and inn lines "
     "at the block's edges, 9025 nm from the axis beside loadpair", DEFAULT),
    ({"cxpair.width": 10660}, "cxpair.width", "10660 nm is over 10655 nm", SMALL),
], ids=["pair 5", "pair 1195", "pair 1205", "pair 9740", "mirror 10", "mirror 1495", "load 15", "load 100",
        "load 150", "load 505", "bias 505", "cx 3460", "cx small 10660"])
def test_value_just_past_a_limit_fails(tmp_path, sky130, values, key, reason, base):
    assert reason in refused(tmp_path, sky130, values, key, base)


@pytest.mark.parametrize("values, base", [
    ({"diffpair.finger_width": 1200}, DEFAULT),
    ({"diffpair.finger_width": 1210}, DEFAULT),
    ({"diffpair.finger_width": 9730}, DEFAULT),
    ({"tailmirror.finger_width": 1500}, DEFAULT),
    ({"loadpair.length": 510}, DEFAULT),
    ({"biaspair.length": 510}, SMALL),
    ({"cxpair.width": 3455}, DEFAULT),
    ({"cxpair.width": 10655}, SMALL),
], ids=["pair 1200", "pair 1210", "pair 9730", "mirror 1500", "load 510", "bias 510", "cx 3455", "cx small 10655"])
def test_value_at_a_limit_loads_and_draws(tmp_path, sky130, values, base):
    loaded = recipe.load(write(tmp_path, values, base), sky130)
    for name, value in values.items():
        table, key = name.split(".")
        assert getattr(getattr(loaded, table), key) == value
    drawn, _ = views.draw_views("sky130", sky130, loaded, "recipe.toml")
    assert len(drawn) == 9


def test_no_plate_fits_beside_narrow_cells(tmp_path, sky130):
    narrow = {"loadpair.width": 350, "biaspair.width": 350, "biaspair.dummies": 1, "loadpair.dummies": 1,
              "tailmirror.length": 150, "tailmirror.dummies": 1, "cxpair.width": 1000}
    reason = refused(tmp_path, sky130, narrow, "cxpair.width", SMALL)
    assert reason.startswith("1000 nm does not fit: no top plate of 1000 nm (capm.1) or more keeps 1340 nm (capm.11)")
    assert "widen loadpair, biaspair or tailmirror" in reason


@pytest.mark.parametrize("table, key, value", [
    ("loadpair", "length", '"short"'),
    ("diffpair", "finger_width", "1.2e3"),
    ("tailmirror", "finger_width", "-1500"),
    ("cxpair", "width", "[3455]"),
])
def test_garbled_value_at_a_limit_fails(tmp_path, sky130, table, key, value):
    assert "must be a positive integer" in refused(tmp_path, sky130, {f"{table}.{key}": value}, f"{table}.{key}")


@pytest.mark.parametrize("name", ["driver-sky130-least.toml", "driver-sky130-small-least.toml"])
def test_least_cases_sit_at_the_least_values(sky130, name):
    loaded = recipe.load(ROOT / "tests" / "cases" / name, sky130)
    print(f"limits: {name}: diffpair {loaded.diffpair.finger_width}, tailmirror {loaded.tailmirror.finger_width}, "
          f"loadpair {loaded.loadpair.length}, biaspair {loaded.biaspair.length} nm")
    assert loaded.diffpair.finger_width == recipe.pair_finger_least(sky130)[0]
    assert loaded.tailmirror.finger_width == recipe.mirror_finger_least(sky130)[0]
    assert loaded.loadpair.length == loaded.biaspair.length == recipe.resistor_length_least(sky130)[0]


@pytest.mark.parametrize("name, widest", [("driver-sky130-widest.toml", "loadpair"),
                                          ("driver-sky130-small-widest.toml", "biaspair")])
def test_widest_cases_sit_at_the_greatest_values(sky130, name, widest):
    loaded = recipe.load(ROOT / "tests" / "cases" / name, sky130)
    plate, why = recipe.plate_widest(loaded, sky130)
    print(f"limits: {name}: cxpair.width {loaded.cxpair.width} nm, widest {plate} nm, {why}")
    assert loaded.cxpair.width == plate
    assert why.endswith(f"beside {widest}")
    if name == "driver-sky130-widest.toml":
        assert loaded.diffpair.finger_width == recipe.pair_finger_widest(loaded.diffpair, sky130)[0]


def pair(width):
    return DiffPair(recipe.DiffPairRecipe(fingers=4, finger_width=width, length=150, dummies=1))


def test_pair_finger_least_is_where_the_buses_fit(sky130):
    least, why = recipe.pair_finger_least(sky130)
    print(f"limits: diffpair finger at least {least} nm, {why}")
    pair(least).draw(sky130)
    with pytest.raises(ValueError, match=f"finger width {least - sky130.grid} nm leaves no room for three metal2"):
        pair(least - sky130.grid).draw(sky130)


def test_pair_finger_of_an_odd_grid_step_has_no_axis(sky130, default_recipe):
    least = recipe.pair_finger_least(sky130)[0]
    even, odd = (replace(default_recipe, diffpair=replace(default_recipe.diffpair, finger_width=least + step))
                 for step in (2 * sky130.grid, sky130.grid))
    print(f"limits: driver with diffpair fingers of {even.diffpair.finger_width} and {odd.diffpair.finger_width} nm")
    Driver(even).draw(sky130)
    with pytest.raises(ValueError, match="diffpair is .* nm wide and has no axis on the grid"):
        Driver(odd).draw(sky130)


def drawn_drains(tech, cell):
    """Distance in nm from a drawn input pair's axis to its drain ports' labels, which must be mirror images."""
    layout = cell.draw(tech)
    x0, _, x1, _ = layout.bbox()
    found = {label.text: label.x for label in layout.labels if label.text in ("outn", "outp")}
    assert found["outp"] + found["outn"] == x0 + x1
    return (found["outp"] - found["outn"]) // 2


def test_pair_finger_widest_is_where_cxpair_continues_the_drains(sky130, default_recipe):
    farthest = recipe.farthest_drain_line(sky130)
    widest, why = recipe.pair_finger_widest(default_recipe.diffpair, sky130)
    print(f"limits: diffpair finger at most {widest} nm, {why}")

    # Hold the loader's farthest line to cxpair's own refusal
    CxPair(default_recipe.cxpair, farthest).draw(sky130)
    with pytest.raises(ValueError, match="reach the bottom plates' drops"):
        CxPair(default_recipe.cxpair, farthest + sky130.grid).draw(sky130)

    # Hold the drain distance from the buses to the drawn ports' labels, and draw cxpair there
    for width in (widest, widest + 2 * sky130.grid):
        drawn = drawn_drains(sky130, pair(width))
        assert drawn == pair(width).drain_offset(sky130)
        print(f"limits: fingers of {width} nm put the drain ports {drawn} nm from the axis")
    CxPair(default_recipe.cxpair, drawn_drains(sky130, pair(widest))).draw(sky130)
    with pytest.raises(ValueError, match="reach the bottom plates' drops"):
        CxPair(default_recipe.cxpair, drawn_drains(sky130, pair(widest + 2 * sky130.grid))).draw(sky130)


def test_mirror_finger_least_is_where_the_tail_bus_fits(sky130, default_recipe):
    least, why = recipe.mirror_finger_least(sky130)
    print(f"limits: tailmirror finger at least {least} nm, {why}")
    TailMirror(replace(default_recipe.tailmirror, finger_width=least)).draw(sky130)
    with pytest.raises(ValueError, match=f"finger width {least - sky130.grid} nm leaves no room for the tail bus"):
        TailMirror(replace(default_recipe.tailmirror, finger_width=least - sky130.grid)).draw(sky130)


def head_gaps(layout):
    """The gap on each layer between the shapes over the row below the bodies' middle and those above it."""
    x0, y0, x1, y1 = layout.bbox(["polyres"])
    middle = (y0 + y1) // 2
    gaps = {}
    for layer in ("licon", "li", "mcon", "met1", "met2"):
        rects = [rect for rect in layout.rects if rect.layer == layer and rect.x0 < x1 and rect.x1 > x0]
        assert all(rect.y1 <= middle or rect.y0 >= middle for rect in rects), f"a {layer} shape crosses the body"
        gaps[layer] = (min(rect.y0 for rect in rects if rect.y0 >= middle)
                       - max(rect.y1 for rect in rects if rect.y1 <= middle))
    return gaps


def test_resistor_length_least_keeps_the_heads_apart(sky130, default_recipe):
    least, why = recipe.resistor_length_least(sky130)
    print(f"limits: resistor body at least {least} nm, {why}")
    r = sky130.rules
    spaces = {"licon": r["licon_space"], "li": r["li_space"], "mcon": r["mcon_space"], "met1": r["met1_space"],
              "met2": r["met2_space"]}
    for length in (least, least - sky130.grid):
        layout = load_pair(replace(default_recipe.loadpair, length=length)).draw(sky130)
        gaps = head_gaps(layout)
        print(f"limits: body of {length} nm: gaps between the heads {gaps}")
        assert all(gaps[layer] >= space for layer, space in spaces.items())

        # Take the body that Magic reads as the gap between the two heads' li
        assert (gaps["li"] >= r["resistor_width"]) == (length == least)


def line_and_plate(layout):
    """The inp line's inner edge and Cx1's top plate's outer edge, on the block's left side."""
    x0 = layout.bbox()[0]
    line = max(rect.x1 for rect in layout.rects if rect.layer == "met3" and rect.x0 == x0)
    plate = min(rect.x0 for rect in layout.rects if rect.layer == "capm")
    return line, plate


def test_plate_widest_keeps_capm11_from_the_lines(sky130, default_recipe):
    widest, why = recipe.plate_widest(default_recipe, sky130)
    print(f"limits: MIM at most {widest} nm wide, {why}")
    r = sky130.rules
    for width in (widest, widest + sky130.grid):
        block = Driver(replace(default_recipe, cxpair=replace(default_recipe.cxpair, width=width))).draw(sky130)
        line, plate = line_and_plate(block)
        print(f"limits: a top plate of {width} nm stands {plate - line} nm from the inp line")
        assert (plate - line >= r["capm_met3_space"]) == (width == widest)
        assert (plate - r["met3_capm_enclosure"] - line >= r["capm_plate_space"]) == (width == widest)


def test_rule_that_binds_is_named_in_both_orders(sky130):
    cases = [
        (recipe.resistor_length_least(sky130), 510, "(P+ poly.1a)"),
        (recipe.resistor_length_least(with_rules(sky130, li_space=400)), 560, "400 nm apart (li.3)"),
        (recipe.pair_finger_least(sky130), 1200, "(via.1a, m2.4, m2.2)"),
        (recipe.pair_finger_least(with_rules(sky130, diff_licon_enclosure_end=800)), 1770, "(licon.1, licon.5c)"),
        (recipe.mirror_finger_least(sky130), 1500, "(via.1a, via.2, m2.4, m2.5)"),
        (recipe.mirror_finger_least(with_rules(sky130, diff_licon_enclosure_end=800)), 1770, "(licon.1, licon.5c)"),
    ]
    for (value, why), expected, rule in cases:
        print(f"limits: {value} nm, {why}")
        assert value == expected
        assert why.endswith(rule)


@pytest.mark.parametrize("rules, widest, rule", [
    ({}, 3455, "1340 nm (capm.11)"),
    ({"capm_met3_space": 1500}, 3295, "1500 nm (capm.11)"),
    ({"capm_plate_space": 1400}, 3255, "1540 nm (capm.2b with capm.3)"),
], ids=["equal", "capm.11", "capm.2b"])
def test_plate_rule_that_binds_is_named(sky130, default_recipe, rules, widest, rule):
    plate, why = recipe.plate_widest(default_recipe, with_rules(sky130, **rules))
    print(f"limits: {rules}: {plate} nm, {why}")
    assert plate == widest
    assert f"keeps {rule} from" in why


@pytest.mark.parametrize("narrow, widest", [("biaspair", "loadpair"), ("loadpair", "biaspair")])
def test_widest_cell_sets_the_edge_in_both_orders(sky130, default_recipe, narrow, widest):
    changed = replace(default_recipe, **{narrow: replace(getattr(default_recipe, narrow), width=690)})
    edge, cell = recipe.block_edge(changed, sky130)
    print(f"limits: {narrow} narrowed: edge {edge} nm beside {cell}")
    assert cell == widest
    assert edge == 9025


CHOICES = {
    "diffpair.fingers": [4, 8], "diffpair.finger_width": [1195, 1200, 1205, 2000, 5000, 9730, 9740],
    "diffpair.length": [150, 155], "diffpair.dummies": [1, 2],
    "tailmirror.ratio": [4, 8, 12], "tailmirror.finger_width": [1495, 1500, 1505, 8000],
    "tailmirror.length": [150, 155, 500], "tailmirror.dummies": [1, 2],
    "loadpair.width": [350, 355, 690, 1410], "loadpair.length": [505, 510, 515, 6000], "loadpair.dummies": [1, 2],
    "biaspair.width": [350, 690, 2850], "biaspair.length": [505, 510, 9255], "biaspair.dummies": [1, 2],
    "cxpair.width": [1000, 1005, 2105, 3455, 3460, 6000], "cxpair.length": [1000, 1005, 3000],
}


def test_every_recipe_the_loader_takes_draws(tmp_path, sky130):
    rng = random.Random(19)
    taken, refusals = 0, {}
    for _ in range(100):
        values = {name: rng.choice(choices) for name, choices in CHOICES.items()}
        path = write(tmp_path, values)
        try:
            loaded = recipe.load(path, sky130)
        except InputError as error:
            refusals[error.key] = refusals.get(error.key, 0) + 1
            continue
        views.draw_views("sky130", sky130, loaded, path.name)
        taken += 1
    print(f"limits: {taken} recipes taken and drawn, refused by key: {refusals}")
    assert taken >= 5 and sum(refusals.values()) >= 5
