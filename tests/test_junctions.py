"""Junctions of each MOS finger from its drawn diffusion"""

from dataclasses import replace
from decimal import Decimal

import pytest

from annulet.kits import drawer
from annulet.layout import Rect
from annulet.primitives import DiffPair, TailMirror

CELLS = {"diffpair": DiffPair, "tailmirror": TailMirror}


def region_extents(layout, along):
    """Width along the row of each diffusion region, from the row's start, and the diffusion's rectangle."""
    rects = layout.rects
    if along == "y":
        # Swap x and y of an upright row, so that every row runs along x
        rects = [Rect(r.layer, r.y0, r.x0, r.y1, r.x1) for r in rects]
    diff = next(r for r in rects if r.layer == "diff")

    # Take the gates as the poly that crosses the diffusion, and the regions as what lies between them
    gates = sorted((r.x0, r.x1) for r in rects
                   if r.layer == "poly" and r.y0 < diff.y0 and r.y1 > diff.y1 and diff.x0 < r.x0 < diff.x1)
    edges = [diff.x0] + [edge for gate in gates for edge in gate] + [diff.x1]
    return [edges[i + 1] - edges[i] for i in range(0, len(edges), 2)], diff


def junctions_written(text):
    """Each instance's AD, PD, AS and PS as exact decimals."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = dict(word.split("=") for word in line.split() if "=" in word)
            found[line.split()[0]] = {key: Decimal(words[key]) for key in ("AD", "PD", "AS", "PS")}
    return found


def test_inner_drain_against_hand_calculation(sky130, default_recipe):
    # An inner region holds one licon between two gates: 55 + 170 + 55 = 280 nm (licon.11, licon.1).
    # M1_0's drain is the region between its gate and M1_1's, the third from the row's start, and the
    # two fingers share it. On fingers of 5000 nm each takes half its area and half its whole perimeter:
    # AD = 280 x 5000 / 2 = 700000 nm2 = 0.7 um2, PD = (2 x 280 + 2 x 5000) / 2 = 5280 nm = 5.28 um.
    r = sky130.rules
    inner = 2 * r["licon_gate_space"] + r["licon_size"]
    pair = DiffPair(default_recipe.diffpair)
    gates, regions = pair.row()
    extents, diff = region_extents(pair.draw(sky130), "y")
    print(f"junctions: M1_0's drain {regions[2]}, drawn {extents[2]} nm by {diff.height} nm, hand {inner} nm")
    assert (inner, gates[1:3], regions[2]) == (280, ["inp", "inp"], "outn")
    assert (extents[2], diff.height) == (inner, 5000)

    line = next(line for line in pair.netlist(sky130).splitlines() if line.startswith("XM1_0 "))
    print(f"junctions: {line}")
    assert line.startswith("XM1_0 outn inp tail vss ")
    assert junctions_written(line)["XM1_0"] == {"AD": Decimal("0.7"), "PD": Decimal("5.28"),
                                                "AS": Decimal("0.7"), "PS": Decimal("5.28")}


@pytest.mark.parametrize("which", ["default", "small"])
@pytest.mark.parametrize("cell", list(CELLS))
def test_junctions_cover_the_drawn_diffusion(sky130, default_recipe, small_recipe, which, cell):
    # Sum every finger's junctions, dummies included: together they hold each region's area and whole
    # perimeter exactly once, as drawn
    recipe = getattr({"default": default_recipe, "small": small_recipe}[which], cell)
    primitive = CELLS[cell](recipe)
    extents, diff = region_extents(primitive.draw(sky130), "y" if cell == "diffpair" else "x")
    width = recipe.finger_width
    gates = len(extents) - 1
    area = Decimal(diff.width * diff.height - gates * width * recipe.length) / 10 ** 6
    perimeter = Decimal(sum(2 * (extent + width) for extent in extents)) / 1000
    written = junctions_written(primitive.netlist(sky130)).values()
    areas = sum(found["AD"] + found["AS"] for found in written)
    perimeters = sum(found["PD"] + found["PS"] for found in written)
    print(f"junctions: {which} {cell}: {len(written)} fingers, {areas} um2 and {perimeters} um written, "
          f"{area} um2 and {perimeter} um drawn")
    assert len(written) == gates
    assert (areas, perimeters) == (area, perimeter)


def test_end_region_goes_whole_to_its_finger(sky130):
    # An end region is 55 + 170 + 40 = 265 nm (licon.11, licon.1, licon.5a), above the 250 nm of poly.7
    found = drawer(sky130).junctions(["s", "d", "s"], 2000)
    print(f"junctions: {found}")
    assert found == [((530000, 4530), (280000, 2280)), ((280000, 2280), (530000, 4530))]


def test_shared_region_must_halve_into_whole_nm2(sky130):
    # With 175 nm contacts an inner region is 55 + 175 + 55 = 285 nm, which halves into whole nm2 only
    # on an even finger width
    kit = drawer(replace(sky130, rules={**sky130.rules, "licon_size": 175}))
    with pytest.raises(ValueError, match="a shared region of 285 by 2005 nm does not halve into whole nm2"):
        kit.junctions(["s", "d", "s"], 2005)
    found = kit.junctions(["s", "d", "s"], 2010)
    print(f"junctions: 285 nm regions on 2010 nm: {found}")
    assert found[0][1] == (286425, 2295)
