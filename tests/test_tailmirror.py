"""Tail mirror netlist and floorplan"""

from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from annulet.primitives import TailMirror
from annulet.recipe import TailMirrorRecipe
from annulet.views import write_views
from test_floorplan import port_places

ROOT = Path(__file__).resolve().parents[1]
RECIPES = ["recipes/driver-sky130.toml", "tests/cases/driver-sky130-small.toml"]

# Edge and side of the axis for each port, from the block's floorplan table
EDGES = {"tail": ("top", "axis"), "ibias": ("bottom", "axis")}


def mirror(ratio=4, finger_width=2000, length=150, dummies=1):
    return TailMirror(TailMirrorRecipe(ratio, finger_width, length, dummies, reference_current=100))


def instances(text):
    """Instance lines of a netlist as (name, nets, model, sizes)."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            name, *rest = line.split()
            found.append((name, tuple(rest[:4]), rest[4], " ".join(rest[5:])))
    return found


@pytest.mark.parametrize("which", ["default", "small"])
def test_netlist_holds_every_finger(sky130, default_recipe, small_recipe, which):
    recipe = {"default": default_recipe, "small": small_recipe}[which].tailmirror
    text = TailMirror(recipe).netlist(sky130)
    lines = instances(text)
    groups = Counter(name.split("_")[0] for name, *_ in lines)
    print(f"tailmirror: {which}: N = {recipe.ratio}, {dict(groups)}")

    # Count two fingers of MR, N units of two for MT and the dummies of both ends
    assert groups == {"XMR": 2, "XMT": 2 * recipe.ratio, "XMD": 2 * recipe.dummies}
    terminals = {"XMR": ("ibias", "ibias", "vss", "vss"), "XMT": ("tail", "ibias", "vss", "vss"),
                 "XMD": ("vss", "vss", "vss", "vss")}
    sizes = f"W={recipe.finger_width / 1000:g} L={recipe.length / 1000:g}"
    for name, nets, model, given in lines:
        assert nets == terminals[name.split("_")[0]], name
        assert (model, given.split(" AD=")[0]) == ("sky130_fd_pr__nfet_01v8", sizes), name
    assert ".subckt tailmirror ibias tail vss\n" in text
    assert " m=" not in text.lower()


def test_default_netlist_in_full(sky130, default_recipe):
    # N = 8 fingers of 8 um by 0.5 um, written out for one finger of each device. A region between two
    # gates is 280 nm wide and each finger takes half of it, 1.12 um2 and 8.28 um; the region at the
    # row's right end is 265 nm wide and goes whole to the dummy, 2.12 um2 and 16.53 um.
    text = TailMirror(default_recipe.tailmirror).netlist(sky130)
    print(f"tailmirror: {len(text.splitlines())} lines")
    for line in ("XMR_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28",
                 "XMT_15 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28",
                 "XMD_1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=2.12 PD=16.53 AS=1.12 PS=8.28"):
        assert line + "\n" in text
    assert "XMT_16 " not in text and "XMD_2 " not in text


@pytest.mark.parametrize("ratio", [2, 6, 10])
def test_ratio_not_a_multiple_of_four_is_refused(ratio):
    print(f"tailmirror: ratio {ratio}")
    with pytest.raises(ValueError, match=f"tailmirror: ratio {ratio} is not a multiple of 4"):
        mirror(ratio)


@pytest.mark.parametrize("ratio", [4, 8])
def test_ratio_a_multiple_of_four_is_drawn_about_mr(sky130, ratio):
    cell = mirror(ratio)
    units = cell.units()
    print(f"tailmirror: ratio {ratio}: {units}")
    assert units == "T" * (ratio // 2) + "R" + "T" * (ratio // 2)
    cell.draw(sky130)


def test_finger_width_at_the_tail_bus_limit(sky130):
    # Two via rows with their enclosures, 2 x 150 + 170 + 2 x 55 = 580 nm, and the end
    # enclosures of 2 x 85 nm must fit in half the finger: 750 nm (via.1a, via.2, m2.4, m2.5)
    print("tailmirror: fingers of 1495 and 1500 nm")
    with pytest.raises(ValueError, match="finger width 1495 nm leaves no room for the tail bus"):
        mirror(finger_width=1495).draw(sky130)
    mirror(finger_width=1500).draw(sky130)


def build(tmp_path, recipe):
    """Write every view with the same code as make views, and read back the tailmirror GDS."""
    write_views("sky130", ROOT, tmp_path, ROOT / recipe)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "tailmirror.gds"))
    return layout, layout.top_cell()


@pytest.mark.parametrize("recipe", RECIPES, ids=["default", "small"])
def test_ports_sit_on_the_floorplan_edges(sky130, tmp_path, recipe):
    layout, cell = build(tmp_path, recipe)
    places = port_places(layout, cell, sky130)
    assert set(places) == set(TailMirror.ports)
    for port, (edge, side) in EDGES.items():
        reached, found_side = places[port]
        print(f"tailmirror: {port}: reaches {sorted(reached)}, side {found_side}")
        assert (reached, found_side) == ({edge}, side), port


@pytest.mark.parametrize("step, side", [(1, "right"), (-1, "left")])
def test_a_port_one_step_off_the_axis_is_found(sky130, tmp_path, step, side):
    layout, cell = build(tmp_path, RECIPES[0])

    # Move the tail label one grid step along its metal
    labels = layout.layer(*sky130.layer("met2_label"))
    for shape in cell.shapes(labels).each():
        if shape.text.string == "tail":
            shape.transform(kdb.Trans(step * sky130.grid, 0))
    reached, found_side = port_places(layout, cell, sky130)["tail"]
    print(f"tailmirror: tail label moved {step * sky130.grid} nm: side {found_side}")
    assert (reached, found_side) == ({"top"}, side)


@pytest.mark.parametrize("which, width, span", [("default", 8000, 15850), ("small", 2000, 8370)])
def test_row_length_matches_hand_calculation(sky130, default_recipe, small_recipe, which, width, span):
    # End region: 55 + 170 + 40 = 265 nm (licon.11, licon.1, licon.5a), above poly.7's 250 nm.
    # Inner region: 2 x 55 + 170 = 280 nm, so the gate pitch is the length plus 280 nm.
    # Default: N = 8, one dummy an end, 2 x 8 + 2 + 2 = 20 gates of 500 nm:
    #   2 x 265 + 20 x 500 + 19 x 280 = 15850 nm.
    # Small: N = 4, two dummies an end, 2 x 4 + 2 + 4 = 14 gates of 300 nm:
    #   2 x 265 + 14 x 300 + 13 x 280 = 8370 nm.
    recipe = {"default": default_recipe, "small": small_recipe}[which].tailmirror
    cell = TailMirror(recipe)
    gates, regions = cell.row()
    x0, y0, x1, y1 = cell.draw(sky130).bbox(["diff"])
    print(f"tailmirror: {which}: {len(gates)} gates, diffusion {x1 - x0} by {y1 - y0} nm")
    assert len(gates) == 2 * recipe.ratio + 2 + 2 * recipe.dummies
    assert len(regions) == len(gates) + 1
    assert (x1 - x0, y1 - y0) == (span, width)
