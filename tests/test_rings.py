"""Guard ring check tests"""

import pytest

from annulet.checks import rings
from annulet.checks.gds import CheckError, Drawing, pieces_of
from annulet.kits import drawer
from cases import ring_devices as cases

ALL = "tap, li, met1"
MIDDLE = "the first at (2.425, 2.000) um"


def judge(tech, path):
    print(f"rings: {path.stem}")
    return rings.judge(Drawing(path, tech), None)


def lost(kind, cell, layers, first=MIDDLE, count=1):
    gates = "1 gate lies" if count == 1 else f"{count} gates lie"
    return ([f"ring {kind}: {cell}: {gates} in no closed ring on {layers}, {first}"], "")


def test_closed_ring_passes(sky130, tmp_path):
    assert judge(sky130, cases.closed(sky130, tmp_path)) == ([], f"1 gate in 1 ring closed on {ALL}")


def test_tap_row_alone_passes(sky130, tmp_path):
    assert judge(sky130, cases.tap_row(sky130, tmp_path)) == (
        [], "no device is guarded, because the cell holds no MOS gate or resistor body")


def test_diffpair_guards_every_finger(sky130, default_recipe, tmp_path):
    # Count by hand: 8 fingers of M1, 8 of M2 and 1 dummy at each row end
    assert (default_recipe.diffpair.fingers, default_recipe.diffpair.dummies) == (8, 1)
    count = 8 + 8 + 2 * 1
    path = cases.diffpair(sky130, default_recipe, tmp_path)
    assert judge(sky130, path) == ([], f"{count} gates in 1 ring closed on {ALL}")


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_deleted_side_fails_open(sky130, tmp_path, side):
    path = cases.deleted_side(sky130, tmp_path, side)
    assert judge(sky130, path) == lost("open", f"deleted_{side}", ALL)


@pytest.mark.parametrize("layer", ["tap", "li", "met1"])
def test_gap_of_one_grid_step_fails_open(sky130, tmp_path, layer):
    path = cases.gap(sky130, tmp_path, layer)
    assert judge(sky130, path) == lost("open", f"gap_{layer}_5", layer)


def test_abutting_pieces_pass(sky130, tmp_path):
    path = cases.gap(sky130, tmp_path, "met1", 0)
    assert judge(sky130, path) == ([], f"1 gate in 1 ring closed on {ALL}")


def test_corner_only_contact_fails_open(sky130, tmp_path):
    width = drawer(sky130).tap_width()
    drawing = Drawing(cases.moved_side(sky130, tmp_path, width), sky130)

    # Show that klayout's default merge closes the ring at the two corners
    assert [piece.holes() for piece in drawing.region("tap").merged().each()] == [1]
    assert [piece.holes() for piece in pieces_of(drawing.region("tap")).each()] == [0, 0]
    assert rings.judge(drawing, None) == lost("open", f"moved_{width}", ALL)


def test_side_one_grid_step_over_its_neighbours_passes(sky130, tmp_path):
    width = drawer(sky130).tap_width()
    path = cases.moved_side(sky130, tmp_path, width - sky130.grid)
    assert judge(sky130, path) == ([], f"1 gate in 1 ring closed on {ALL}")


def test_side_one_grid_step_past_the_corners_fails_open(sky130, tmp_path):
    width = drawer(sky130).tap_width()
    path = cases.moved_side(sky130, tmp_path, width + sky130.grid)
    assert judge(sky130, path) == lost("open", f"moved_{width + sky130.grid}", ALL)


def test_no_ring_fails_missing(sky130, tmp_path):
    assert judge(sky130, cases.no_ring(sky130, tmp_path)) == lost("missing", "no_ring", ALL)


def test_tap_row_beside_a_gate_is_no_ring(sky130, tmp_path):
    assert judge(sky130, cases.beside_row(sky130, tmp_path)) == lost("missing", "beside_row", ALL)


def test_shared_side_passes(sky130, tmp_path):
    drawing = Drawing(cases.shared_side(sky130, tmp_path), sky130)

    # Show that the two rings merge into one piece with two holes
    assert [piece.holes() for piece in pieces_of(drawing.region("tap")).each()] == [2]
    assert rings.judge(drawing, None) == ([], f"2 gates in 2 rings closed on {ALL}")


@pytest.mark.parametrize("layer, others", [("met1", "tap, li"), ("tap", "li, met1")])
def test_shared_side_left_out_on_one_layer_fails_open(sky130, tmp_path, layer, others):
    path = cases.shared_side(sky130, tmp_path, layer)
    assert judge(sky130, path) == ([
        f"ring open: shared_without_{layer}: 2 gates lie in one ring on {layer} "
        f"but in separate rings on {others}, {MIDDLE}"], "")


def test_gate_over_ring_side_fails(sky130, tmp_path):
    path = cases.straddle(sky130, tmp_path, sky130.grid)
    assert judge(sky130, path) == lost("open", "straddle_5", ALL, "the first at (-0.005, 2.000) um")


def test_gate_touching_hole_edge_passes(sky130, tmp_path):
    path = cases.straddle(sky130, tmp_path, 0)
    assert judge(sky130, path) == ([], f"1 gate in 1 ring closed on {ALL}")


def test_nested_rings_fail(sky130, tmp_path):
    assert judge(sky130, cases.nested(sky130, tmp_path)) == (
        [f"ring nested: nested: 1 gate lies in more than one ring on {ALL}, {MIDDLE}"], "")


@pytest.mark.parametrize("order", ["left", "right"])
def test_first_gate_is_the_lowest_leftmost_in_either_order(sky130, tmp_path, order):
    path = cases.two_gates(sky130, tmp_path, order)
    assert judge(sky130, path) == lost("missing", f"two_gates_{order}_first", ALL,
                                       "the first at (1.000, 1.000) um", count=2)


@pytest.mark.parametrize("opened, dropped", [("tap", "met1"), ("met1", "tap")])
def test_layer_with_nothing_round_the_gate_outweighs_an_open_one(sky130, tmp_path, opened, dropped):
    path = cases.mixed(sky130, tmp_path, opened, dropped)
    assert judge(sky130, path) == lost("missing", f"{opened}_open_{dropped}_dropped", "tap, met1")


@pytest.mark.parametrize("strap", [False, True], ids=["apart", "strapped"])
def test_ring_removed_between_neighbours_fails_missing(sky130, tmp_path, strap):
    drawing = Drawing(cases.stack(sky130, tmp_path, strap), sky130)
    name = "stack_strapped" if strap else "stack"

    # Show that the strap lies on three sides of the middle gate on met1
    devices = rings.devices_of(drawing)
    bottom = cases.MIDDLE[1] + cases.SIZE + drawer(sky130).tap_width()
    middle = next(index for index, device in enumerate(devices) if device.bbox().bottom == bottom)
    expected = rings.OPEN if strap else rings.MISSING
    assert rings.place(drawing, "met1", devices)[middle] == expected
    assert rings.judge(drawing, None) == lost("missing", name, ALL, "the first at (2.425, 7.290) um")


def test_ring_removed_in_the_corner_of_two_neighbours_fails_missing(sky130, tmp_path):
    path = cases.pocket(sky130, tmp_path, 2)
    assert judge(sky130, path) == lost("missing", "pocket_2", ALL, "the first at (7.715, 2.000) um")


@pytest.mark.xfail(strict=True, reason="neighbouring rings that share sides round an empty place lie on three "
                                       "sides of its gate, as a ring with one side deleted does, so a removed "
                                       "ring there is called open")
def test_ring_removed_in_a_pocket_of_three_neighbours_fails_missing(sky130, tmp_path):
    path = cases.pocket(sky130, tmp_path, 3)
    assert judge(sky130, path) == lost("missing", "pocket_3", ALL, "the first at (7.715, 2.000) um")


@pytest.mark.xfail(strict=True, reason="met1 joined to the ring and crossing a gate splits the met1 hole, and the "
                                       "gate under it lies wholly in neither part, so a closed ring is called open")
def test_strap_across_a_closed_ring_passes(sky130, tmp_path):
    path = cases.strap_over_gate(sky130, tmp_path)
    assert judge(sky130, path) == ([], f"1 gate in 1 ring closed on {ALL}")


def test_missing_gds_fails(sky130, tmp_path):
    with pytest.raises(CheckError, match="nowhere.gds not found"):
        judge(sky130, tmp_path / "nowhere.gds")


def test_garbled_gds_fails(sky130, tmp_path):
    path = cases.closed(sky130, tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(CheckError, match="closed.gds cannot be read by klayout"):
        judge(sky130, path)
