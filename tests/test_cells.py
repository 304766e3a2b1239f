"""Drawn cells: grid, labels, sizes and netlists"""

import klayout.db as kdb
import pytest

from annulet.layout import Rect
from annulet.primitives import DiffPair, GuardRing, TapRow
from annulet.recipe import DiffPairRecipe


def all_cells(default_recipe, small_recipe):
    return [GuardRing(), GuardRing(1200, 30000), TapRow(), TapRow(2000),
            DiffPair(default_recipe.diffpair), DiffPair(small_recipe.diffpair)]


def read_back(layout, tech, tmp_path):
    path = tmp_path / f"{layout.name}.gds"
    layout.write_gds(tech, path)
    library = kdb.Layout()
    library.read(str(path))
    assert library.dbu == pytest.approx(0.001)
    return library


def test_every_vertex_is_on_the_grid(sky130, default_recipe, small_recipe, tmp_path):
    for cell in all_cells(default_recipe, small_recipe):
        print(f"grid: {cell.name}")
        library = read_back(cell.draw(sky130), sky130, tmp_path)
        top = library.top_cell()
        count = 0
        for index in library.layer_indexes():
            for shape in top.shapes(index).each():
                if shape.is_text():
                    points = [shape.text.trans.disp]
                else:
                    points = list(shape.polygon.each_point_hull())
                for point in points:
                    assert point.x % sky130.grid == 0 and point.y % sky130.grid == 0, (cell.name, point)
                    count += 1
        assert count > 0


def test_one_step_off_grid_is_refused(sky130):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        TapRow(2002).draw(sky130)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        GuardRing(5000, 5003).draw(sky130)


def labels(layout):
    return {label.text: label.layer for label in layout.labels}


def test_every_port_is_labelled_on_metal(sky130, default_recipe, small_recipe):
    for cell in all_cells(default_recipe, small_recipe):
        layout = cell.draw(sky130)
        found = labels(layout)
        assert set(found) == set(cell.ports), cell.name
        assert all(layer in ("met1_label", "met2_label") for layer in found.values())


def test_diffpair_row_length_matches_hand_calculation(sky130, default_recipe):
    # 8 fingers a side and one dummy at each end make 18 gates of 150 nm.
    # Inner regions: 55 + 170 + 55 = 280 nm (licon.11, licon.1), 17 of them.
    # Outer regions: 55 + 170 + 40 = 265 nm (licon.5a), above the 250 nm of poly.7.
    # Row: 2 * 265 + 18 * 150 + 17 * 280 = 7990 nm.
    layout = DiffPair(default_recipe.diffpair).draw(sky130)
    x0, y0, x1, y1 = layout.bbox(["diff"])
    assert (x1 - x0, y1 - y0) == (7990, 5000)


def test_diffpair_is_common_centroid(sky130, default_recipe, small_recipe):
    for recipe in (default_recipe.diffpair, small_recipe.diffpair):
        gates, regions = DiffPair(recipe).row()
        centres = {}
        for index, net in enumerate(gates):
            centres.setdefault(net, []).append(index)
        mean = {net: sum(v) / len(v) for net, v in centres.items()}
        assert mean["inp"] == mean["inn"] == (len(gates) - 1) / 2
        assert gates[0] == gates[-1] == "vss"
        assert regions[0] == regions[-1] == "tail"


def test_diffpair_netlist(sky130, default_recipe):
    pair = DiffPair(default_recipe.diffpair)
    devices = pair.devices(sky130)
    by_name = {}
    for device in devices:
        by_name.setdefault(device.name.split("_")[0], []).append(device)
    assert len(by_name["M1"]) == len(by_name["M2"]) == 8
    assert len(by_name["MD"]) == 2
    assert sum(d.params["W"] for d in by_name["M1"]) == pytest.approx(40.0)
    assert {d.nets for d in by_name["M1"]} == {("outn", "inp", "tail", "vss")}
    assert {d.nets for d in by_name["M2"]} == {("outp", "inn", "tail", "vss")}
    assert {d.nets for d in by_name["MD"]} == {("tail", "vss", "tail", "vss")}
    text = pair.netlist(sky130)
    assert ".subckt diffpair inp inn outp outn tail vss" in text
    assert " m=" not in text.lower()


def test_narrow_finger_is_refused(sky130):
    with pytest.raises(ValueError, match="no room for three metal2 buses"):
        DiffPair(DiffPairRecipe(fingers=4, finger_width=600, length=150, dummies=1)).draw(sky130)
    with pytest.raises(ValueError, match="finger width 250 nm is under"):
        DiffPair(DiffPairRecipe(fingers=4, finger_width=250, length=150, dummies=1)).draw(sky130)


def test_two_dummies_share_one_pad(sky130):
    layout = DiffPair(DiffPairRecipe(fingers=4, finger_width=2000, length=150, dummies=2)).draw(sky130)
    pads = [r for r in layout.rects if r.layer == "npc"]
    assert len(pads) == 4


def test_coordinates_are_integer_nm():
    with pytest.raises(TypeError, match="not an integer nm"):
        Rect("met1", 0, 0, 150.5, 300)
    with pytest.raises(ValueError, match="empty rectangle"):
        Rect("met1", 0, 0, 0, 300)
