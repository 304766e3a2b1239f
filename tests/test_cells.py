"""Drawn cells: grid, labels, sizes and netlists"""

import klayout.db as kdb
import pytest

from annulet.kits import drawer
from annulet.layout import Label, Layout, Rect
from annulet.primitives import DiffPair, GuardRing, TailMirror, TapRow, bias_pair, load_pair
from annulet.recipe import DiffPairRecipe


def all_cells(default_recipe, small_recipe):
    cells = [GuardRing(), GuardRing(1200, 30000), TapRow(), TapRow(2000)]
    for recipe in (default_recipe, small_recipe):
        cells += [DiffPair(recipe.diffpair), TailMirror(recipe.tailmirror), load_pair(recipe.loadpair),
                  bias_pair(recipe.biaspair)]
    return cells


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


@pytest.mark.parametrize("length, cut", [(300, "licon"), (405, "licon")])
def test_tap_row_too_short_for_a_contact_is_refused(sky130, length, cut):
    with pytest.raises(ValueError, match=f"taprow: tap strip {length} nm long holds no {cut}"):
        TapRow(length).draw(sky130)


def test_shortest_contacted_tap_row(sky130):
    # One licon with its tap enclosure at both ends: 120 + 170 + 120 = 410 nm (licon.7, licon.1).
    layout = TapRow(410).draw(sky130)
    assert [len([r for r in layout.rects if r.layer == cut]) for cut in ("licon", "mcon")] == [1, 1]


def test_one_step_off_grid_is_refused(sky130):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        TapRow(2002).draw(sky130)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        GuardRing(5000, 5003).draw(sky130)


def labels(layout):
    return {label.text: label.layer for label in layout.labels}


def labels_off_metal(layout):
    """Labels whose point lies in no rectangle of their own metal, edges included."""
    missed = []
    for label in layout.labels:
        metal = label.layer.removesuffix("_label")
        if not any(r.layer == metal and r.x0 <= label.x <= r.x1 and r.y0 <= label.y <= r.y1
                   for r in layout.rects):
            missed.append(label.text)
    return missed


def test_every_port_is_labelled_on_metal(sky130, default_recipe, small_recipe):
    for cell in all_cells(default_recipe, small_recipe):
        layout = cell.draw(sky130)
        found = labels(layout)
        print(f"labels: {cell.name}: {sorted(found)}")
        assert set(found) == set(cell.ports), cell.name
        assert all(layer in ("met1_label", "met2_label") for layer in found.values())
        assert labels_off_metal(layout) == [], cell.name


@pytest.mark.parametrize("dx, dy", [(-400, 0), (0, 600)], ids=["left", "up"])
def test_label_moved_off_its_metal_is_found(sky130, default_recipe, dx, dy):
    layout = DiffPair(default_recipe.diffpair).draw(sky130)
    inp = next(label for label in layout.labels if label.text == "inp")
    layout.labels = [label for label in layout.labels if label is not inp]
    layout.labels.append(Label(inp.layer, inp.text, inp.x + dx, inp.y + dy))
    assert labels_off_metal(layout) == ["inp"]


def test_diffpair_row_length_matches_hand_calculation(sky130, default_recipe):
    # 8 fingers a side and one dummy at each end make 18 gates of 180 nm.
    # Inner regions: 55 + 170 + 55 = 280 nm (licon.11, licon.1), 17 of them.
    # Outer regions: 55 + 170 + 40 = 265 nm (licon.5a), above the 250 nm of poly.7.
    # Row: 2 * 265 + 18 * 180 + 17 * 280 = 8530 nm.
    # The row runs bottom to top once the cell is turned.
    layout = DiffPair(default_recipe.diffpair).draw(sky130)
    x0, y0, x1, y1 = layout.bbox(["diff"])
    assert (x1 - x0, y1 - y0) == (5000, 8530)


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


@pytest.mark.parametrize("fingers, units", [
    (4, "ABBA"),
    (8, "ABBABAAB"),
    (12, "ABBABAABBAAB"),
    (16, "ABBABAABABBABAAB"),
])
def test_diffpair_units_end_on_both_devices(fingers, units):
    # Each device takes one row end from two blocks on; one block keeps ABBA, with M1 at both ends
    order = DiffPair(DiffPairRecipe(fingers=fingers, finger_width=5000, length=180, dummies=1)).units()
    print(f"units: {fingers} fingers a side: {order}")
    assert order == units
    places = {letter: [i for i, unit in enumerate(order) if unit == letter] for letter in "AB"}
    assert len(places["A"]) == len(places["B"]) == fingers // 2
    assert sum(places["A"]) == sum(places["B"])


def test_diffpair_netlist(sky130, default_recipe):
    pair = DiffPair(default_recipe.diffpair)
    devices = pair.devices(sky130)
    by_name = {}
    for device in devices:
        by_name.setdefault(device.name.split("_")[0], []).append(device)
    assert len(by_name["M1"]) == len(by_name["M2"]) == 8
    assert len(by_name["MD"]) == 2
    assert sum(d.sizes["width"] for d in by_name["M1"]) == 40000
    assert {d.nets for d in by_name["M1"]} == {("outn", "inp", "tail", "vss")}
    assert {d.nets for d in by_name["M2"]} == {("outp", "inn", "tail", "vss")}
    assert {d.nets for d in by_name["MD"]} == {("tail", "vss", "tail", "vss")}
    text = pair.netlist(sky130)
    assert ".subckt diffpair inp inn outp outn tail vss" in text
    assert "XM1_0 outn inp tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28\n" in text
    assert " m=" not in text.lower()


def pair(width=2000, length=150, dummies=1):
    return DiffPair(DiffPairRecipe(fingers=4, finger_width=width, length=length, dummies=dummies))


def test_finger_width_at_the_bus_limit(sky130):
    # Three buses of one via each need 3 x (150 + 2 x 55 + 140) = 1200 nm (via.1a, m2.4, m2.2).
    with pytest.raises(ValueError, match="finger width 1195 nm leaves no room for three metal2 buses"):
        pair(1195).draw(sky130)
    layout = pair(1200).draw(sky130)
    assert len([r for r in layout.rects if r.layer == "met2"]) == 5


def test_finger_width_at_the_contact_limit(sky130):
    # One licon with its end enclosure on both sides: 170 + 2 x 60 = 290 nm (licon.1, licon.5c).
    kit = drawer(sky130)
    gates, regions = ["g", "g"], ["s", "d", "s"]
    with pytest.raises(ValueError, match="finger width 285 nm is under 290 nm"):
        kit.mos_row(Layout("row"), gates, regions, 285, 150, {"g": "top"})
    layout = Layout("row")
    kit.mos_row(layout, gates, regions, 290, 150, {"g": "top"})
    assert layout.bbox(["diff"])[3] == 290


def test_gate_length_under_the_limit_is_refused(sky130):
    with pytest.raises(ValueError, match="gate length 145 nm is under 150 nm"):
        pair(length=145).draw(sky130)


@pytest.mark.parametrize("dummies", [1, 2])
def test_dummies_of_one_end_share_a_pad_at_each_side(sky130, dummies):
    # Two gate bars and four dummy pads, whatever the number of dummies at each end.
    layout = pair(dummies=dummies).draw(sky130)
    assert len([r for r in layout.rects if r.layer == "npc"]) == 6


def test_coordinates_are_integer_nm():
    with pytest.raises(TypeError, match="not an integer nm"):
        Rect("met1", 0, 0, 150.5, 300)
    with pytest.raises(ValueError, match="empty rectangle"):
        Rect("met1", 0, 0, 0, 300)


def test_via_ends_on_no_axis_is_refused(sky130):
    with pytest.raises(ValueError, match="row: via ends 'z' is not x or y"):
        drawer(sky130).via_array(Layout("row"), 0, 0, ends="z")


def test_body_overlap_of_the_checks_is_the_drawn_one(sky130):
    # The checks take a body as the poly under poly.res less 80 nm at each head; the drawer ends
    # poly.res at the slots' inner edge, 2160 - 80 - 2000 = 80 nm into the head.
    conductor, overlap, _ = sky130.bodies["polyres"]
    print(f"bodies: polyres cuts {conductor}, {overlap} nm into each head")
    assert conductor == "poly"
    assert overlap == drawer(sky130).resistor_overlap() == 80
