"""Port edges and gate bars of the built diffpair"""

from pathlib import Path

import klayout.db as kdb
import pytest

from annulet.views import write_views

ROOT = Path(__file__).resolve().parents[1]

# Edge and side of the axis for each port, from the block's floorplan table
EDGES = {
    "inp": ("left", None),
    "inn": ("right", None),
    "outn": ("top", "left"),
    "outp": ("top", "right"),
    "tail": ("bottom", "axis"),
}


def build(tmp_path, recipe):
    """Write every view with the same code as make views, and read back the diffpair GDS."""
    write_views("sky130", ROOT, tmp_path, ROOT / recipe)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "diffpair.gds"))
    return layout, layout.top_cell()


def region(layout, cell, tech, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def edges_reached(box, cell_box):
    """The cell edges that a shape's bounding box reaches."""
    reached = {"left": box.left == cell_box.left, "right": box.right == cell_box.right,
               "bottom": box.bottom == cell_box.bottom, "top": box.top == cell_box.top}
    return {edge for edge, hit in reached.items() if hit}


def port_places(layout, cell, tech):
    """Map each port label to the edges its metal reaches and its side of the vertical axis."""
    cell_box = cell.bbox()
    places = {}
    for name in ("met1", "met2"):
        metal = list(region(layout, cell, tech, name).each())
        index = layout.layer(*tech.layer(name + "_label"))
        for text in kdb.Texts(cell.begin_shapes_rec(index)).each():
            point = kdb.Point(text.x, text.y)
            pieces = [polygon for polygon in metal if polygon.inside(point)]
            assert len(pieces) == 1, f"{text.string} is on {len(pieces)} pieces of {name}"
            twice = 2 * text.x - (cell_box.left + cell_box.right)
            if abs(twice) <= tech.grid:
                side = "axis"
            else:
                side = "left" if twice < 0 else "right"
            places[text.string] = (edges_reached(pieces[0].bbox(), cell_box), side)
    return places


@pytest.mark.parametrize("recipe", ["recipes/driver-sky130.toml", "tests/cases/driver-sky130-small.toml"],
                         ids=["default", "small"])
def test_ports_sit_on_the_floorplan_edges(sky130, tmp_path, recipe):
    layout, cell = build(tmp_path, recipe)
    places = port_places(layout, cell, sky130)
    for port, (edge, side) in EDGES.items():
        reached, found_side = places[port]
        print(f"floorplan: {port}: reaches {sorted(reached)}, {found_side} of the axis")
        assert reached == {edge}, port
        if side is not None:
            assert found_side == side, port


def gate_combs(layout, cell, tech):
    """The two largest pieces of poly, each a gate bar with its fingers, left one first."""
    pieces = sorted(region(layout, cell, tech, "poly").each(), key=lambda polygon: polygon.area(), reverse=True)
    return sorted((polygon.bbox() for polygon in pieces[:2]), key=lambda box: box.left)


@pytest.mark.parametrize("recipe, length", [("recipes/driver-sky130.toml", 7080),
                                            ("tests/cases/driver-sky130-small.toml", 3160)],
                         ids=["default", "small"])
def test_gate_bars_are_equal_and_mirrored(sky130, tmp_path, recipe, length):
    # Both bars span every active finger: (2 x fingers - 1) x (L + 280) + L nm (licon.11, licon.1,
    # poly.1a). 8 fingers a side of 180 nm give 15 x 460 + 180 = 7080 nm, 4 of 150 nm give
    # 7 x 430 + 150 = 3160 nm.
    layout, cell = build(tmp_path, recipe)
    left, right = gate_combs(layout, cell, sky130)
    cell_box = cell.bbox()
    print(f"floorplan: bars {left.height()} and {right.height()} nm long")
    assert left.height() == right.height() == length
    assert (left.bottom, left.width()) == (right.bottom, right.width())
    assert left.left - cell_box.left == cell_box.right - right.right


def test_a_port_moved_off_its_edge_is_found(sky130, tmp_path):
    layout, cell = build(tmp_path, "recipes/driver-sky130.toml")
    index = layout.layer(*sky130.layer("met2"))
    cell_box = cell.bbox()

    # Stretch the outn bus down to the bottom edge as well
    outn = next(text for text in kdb.Texts(cell.begin_shapes_rec(layout.layer(*sky130.layer("met2_label"))))
                if text.string == "outn")
    cell.shapes(index).insert(kdb.Box(outn.x - 100, cell_box.bottom, outn.x + 100, outn.y))
    reached, side = port_places(layout, cell, sky130)["outn"]
    assert (reached, side) == ({"top", "bottom"}, "left")
