"""Centroid and ring check tests on the resistor pairs and the tail mirror"""

from fractions import Fraction
from functools import partial

import pytest

from annulet.checks import centroid, rings
from annulet.checks.gds import CheckError, Drawing, Nets, ports_of
from cases import resistors as cases

ALL = "tap, li, met1"


def read(tech, paths):
    gds, spice = paths
    drawing = Drawing(gds, tech)
    return drawing, Nets(drawing, ports_of(spice, drawing.name))


def judge(tech, paths):
    """Read a GDS and its netlist as the check runner does, and judge the cell's centroids."""
    drawing, nets = read(tech, paths)
    failures, summary = centroid.judge(drawing, nets)
    print(f"centroid: {drawing.name}: {summary}")
    for failure in failures:
        print(f"  {failure}")
    return failures, summary


def judge_rings(tech, paths):
    drawing = Drawing(paths[0], tech)
    failures, summary = rings.judge(drawing, None)
    print(f"rings: {drawing.name}: {summary}")
    for failure in failures:
        print(f"  {failure}")
    return failures, summary


def devices(tech, paths):
    drawing, nets = read(tech, paths)
    return centroid.devices(drawing, nets)


# Place segment centres by hand. Each row's first poly starts 1030 nm in along x and along y: rpm.3 200,
# the clearance to the ring's hole 415 (rpm.4 110 + psd.2 380 + psd.5a 125, less rpm.3), the ring 290
# and its psd.5a 125. Neighbours are a width plus poly.2 (210 nm) apart, and a segment's poly is its
# length under polyres plus two heads of 2160 nm that polyres reaches 80 nm into, so length + 4160 nm.
# One dummy then 12212112 puts side 1 at 1, 4, 6 and 7 and side 2 at 2, 3, 5 and 8 (mean 9/2); two
# dummies put side 1 at 2, 5, 7 and 8 and side 2 at 3, 4, 6 and 9 (mean 11/2).
BUILT = [
    pytest.param("default_recipe", "loadpair", (4, 1410, 27205, 1), Fraction(9, 2), ("outn/vdd", "outp/vdd"),
                 "(9.0250, 16.7125)", id="loadpair"),
    pytest.param("default_recipe", "biaspair", (4, 1410, 80300, 1), Fraction(9, 2), ("inp/vcm", "inn/vcm"),
                 "(9.0250, 43.2600)", id="biaspair"),
    pytest.param("small_recipe", "loadpair", (4, 690, 6000, 2), Fraction(11, 2), ("outn/vdd", "outp/vdd"),
                 "(6.3250, 6.1100)", id="small loadpair"),
    pytest.param("small_recipe", "biaspair", (4, 2850, 9255, 1), Fraction(9, 2), ("inp/vcm", "inn/vcm"),
                 "(16.2250, 7.7375)", id="small biaspair"),
]


@pytest.mark.parametrize("recipe, cell, sizes, mean, names, text", BUILT)
def test_built_pair_centroids_by_hand(sky130, tmp_path, request, recipe, cell, sizes, mean, names, text):
    recipe = request.getfixturevalue(recipe)
    chosen = getattr(recipe, cell)
    assert (chosen.segments, chosen.width, chosen.length, chosen.dummies) == sizes
    segments, width, length, _ = sizes
    expected = (1030 + Fraction(width, 2) + mean * (width + 210), 1030 + Fraction(length + 4160, 2))

    paths = cases.pair(sky130, recipe, tmp_path, cell)
    found = devices(sky130, paths)
    figures = [(device.name, device.fingers, device.centroid) for device in found]
    print(f"centroid: {cell}: {figures}")
    assert figures == [(names[0], segments, expected), (names[1], segments, expected)]
    assert judge(sky130, paths) == ([], f"2 devices, centroids coincide at {text} um, dummies at both ends")


def test_pair_with_room_to_move_passes(sky130, default_recipe, tmp_path):
    # Space the segments 220 nm apart, so x = 1030 + 705 + 9/2 * 1630 = 9070 nm
    tech = cases.roomy(sky130)
    failures, summary = judge(tech, cases.pair(tech, default_recipe, tmp_path))
    assert failures == []
    assert summary == "2 devices, centroids coincide at (9.0700, 16.7125) um, dummies at both ends"


# Move one active segment of four a side by one grid step, which moves its side's centroid by a quarter
# of a step from 9070 nm; index 8 is RL2's segment at the right row end. The rows' centres along y are
# 1030 + (27205 + 4160) / 2 = 16712.5 nm for RL and 1030 + (80300 + 4160) / 2 = 43260 nm for RG
MOVED = [
    pytest.param("loadpair", 2, -5, "outp/vdd", id="RL2 segment left one step"),
    pytest.param("loadpair", 2, 5, "outp/vdd", id="RL2 segment right one step"),
    pytest.param("loadpair", 1, 5, "outn/vdd", id="RL1 segment right one step"),
    pytest.param("loadpair", 4, -5, "outn/vdd", id="RL1 segment left one step"),
    pytest.param("loadpair", 8, -5, "outp/vdd", id="RL2 end segment left one step"),
    pytest.param("biaspair", 3, 5, "inn/vcm", id="RG2 segment right one step"),
]
NAMES = {"loadpair": ("outn/vdd", "outp/vdd", "16.7125"), "biaspair": ("inp/vcm", "inn/vcm", "43.2600")}


@pytest.mark.parametrize("cell, index, dx, side", MOVED)
def test_segment_one_grid_step_off_fails(sky130, default_recipe, tmp_path, cell, index, dx, side):
    *names, y = NAMES[cell]
    centres = {name: 9070 + (Fraction(dx, 4) if name == side else 0) for name in names}
    listed = ", ".join(f"{name} at ({centroid.micrometres(centres[name])}, {y}) um" for name in names)

    tech = cases.roomy(sky130)
    paths = cases.pair(tech, default_recipe, tmp_path, cell, "moved",
                       partial(cases.move_segment, index=index, dx=dx))
    failures, summary = judge(tech, paths)
    assert failures == [f"centroid unequal: {cell}: {listed}"]
    assert summary == "2 devices, centroids differ, dummies at both ends"


def test_moved_segment_shifts_its_side_by_a_quarter_of_a_step(sky130, default_recipe, tmp_path):
    tech = cases.roomy(sky130)
    paths = cases.pair(tech, default_recipe, tmp_path, "loadpair", "moved",
                       partial(cases.move_segment, index=3, dx=5))
    rl1, rl2 = devices(tech, paths)
    assert (rl1.name, rl2.name) == ("outn/vdd", "outp/vdd")
    assert rl2.centroid[0] - rl1.centroid[0] == Fraction(5, 4)
    assert rl2.centroid[1] == rl1.centroid[1]


# Narrow one segment by one grid step, which moves its centre by half a step and lightens it by 5 nm of
# width in 1410 against the three other segments of its side: RL1 at indexes 1, 4, 6 and 7, RL2 at 2, 3, 5 and 8
NARROWED = [
    pytest.param(1, (4, 6, 7), "outn/vdd", id="RL1 segment"),
    pytest.param(2, (3, 5, 8), "outp/vdd", id="RL2 segment"),
]


@pytest.mark.parametrize("index, others, side", NARROWED)
def test_segment_one_grid_step_narrower_fails(sky130, default_recipe, tmp_path, index, others, side):
    left = 1030 + 1620 * index
    rest = sum(1030 + 1620 * other + 705 for other in others)
    x = (1405 * (left + Fraction(1405, 2)) + 1410 * rest) / (1405 + 3 * 1410)
    centres = {"outn/vdd": 9025, "outp/vdd": 9025, side: x}
    listed = ", ".join(f"{name} at ({centroid.micrometres(centres[name])}, 16.7125) um" for name in centres)

    paths = cases.pair(sky130, default_recipe, tmp_path, "loadpair", "narrowed",
                       partial(cases.narrow_segment, index=index, dx=5))
    found = devices(sky130, paths)
    assert {device.name: device.centroid[0] for device in found} == centres
    assert judge(sky130, paths)[0] == [f"centroid unequal: loadpair: {listed}"]


# Take a row's centre from its rpm, which stays when a dummy is gone; KLayout gives a box's centre
# rounded down to whole nm, so 16712.5 nm reads 16.712 um
DROPPED = [
    pytest.param("loadpair", "left", "(9.025, 16.712) um ends in outn/vdd", id="loadpair left"),
    pytest.param("loadpair", "right", "(9.025, 16.712) um ends in outp/vdd", id="loadpair right"),
    pytest.param("biaspair", "left", "(9.025, 43.260) um ends in inp/vcm", id="biaspair left"),
    pytest.param("biaspair", "right", "(9.025, 43.260) um ends in inn/vcm", id="biaspair right"),
]


@pytest.mark.parametrize("cell, end, text", DROPPED)
def test_missing_end_dummy_fails(sky130, default_recipe, tmp_path, cell, end, text):
    paths = cases.pair(sky130, default_recipe, tmp_path, cell, f"no_{end}_dummy",
                       partial(cases.drop_end_dummy, end=end))
    failures, summary = judge(sky130, paths)
    assert failures == [f"dummy missing: {cell}: the row at {text} at its {end} end"]
    assert summary.endswith(f"no dummy at the {end} end")


def test_segment_of_another_length_stays_in_its_row(sky130, default_recipe, tmp_path):
    # Lengthen one RL2 segment by one grid step at its top. It stays on the row's rpm, and its
    # body centre rises by 2.5 nm. Weighted by the bodies of 27050 nm and three of 27045 nm, RL2's
    # centroid rises by 27050 x 2.5 / 108185 = 0.63 nm to 16713.13 nm, and moves 5 x 4050 / 108185
    # = 0.19 nm towards that segment, which stands 4050 nm left of the axis, to 9024.81 nm.
    paths = cases.pair(sky130, default_recipe, tmp_path, "loadpair", "longer",
                       partial(cases.lengthen, indexes=[2], dy=5))
    failures, summary = judge(sky130, paths)
    assert failures == [
        "centroid unequal: loadpair: outn/vdd at (9.0250, 16.7125) um, outp/vdd at (9.0248, 16.7131) um",
    ]
    assert summary == "2 devices, centroids differ, dummies at both ends"


def test_side_of_another_length_with_its_own_dummies_fails(sky130, small_recipe, tmp_path):
    # Lengthen RL2 (indexes 3, 4, 6 and 9) and the inner dummy at each end (1 and 10); the
    # segments share one rpm, so they stay one row and RL2's centroid lies 2.5 nm higher
    paths = cases.pair(sky130, small_recipe, tmp_path, "loadpair", "longer_side",
                       partial(cases.lengthen, indexes=[1, 3, 4, 6, 9, 10], dy=5))
    failures, _ = judge(sky130, paths)
    print(f"centroid: {failures}")
    assert any(failure.startswith("centroid unequal: loadpair:") for failure in failures)


def test_marker_over_the_heads_stops_the_centroid_check(sky130, default_recipe, tmp_path):
    paths = cases.pair(sky130, default_recipe, tmp_path, "loadpair", "whole_marker", cases.whole_marker)
    with pytest.raises(CheckError) as error:
        judge(sky130, paths)
    print(f"centroid: {error.value}")
    assert "has heads on 0 axes, so its length direction is unclear" in str(error.value)
    assert str(error.value).startswith("loadpair: the resistor body at ")


# Count by hand: four segments a side and one or two dummies at each end
RINGED = [
    pytest.param("default_recipe", "loadpair", "10 resistor bodies", id="loadpair"),
    pytest.param("default_recipe", "biaspair", "10 resistor bodies", id="biaspair"),
    pytest.param("small_recipe", "loadpair", "12 resistor bodies", id="small loadpair"),
    pytest.param("small_recipe", "biaspair", "10 resistor bodies", id="small biaspair"),
]


@pytest.mark.parametrize("recipe, cell, count", RINGED)
def test_built_pair_guards_every_body(sky130, tmp_path, request, recipe, cell, count):
    paths = cases.pair(sky130, request.getfixturevalue(recipe), tmp_path, cell)
    assert judge_rings(sky130, paths) == ([], f"{count} in 1 ring closed on {ALL}")


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_pair_with_a_deleted_ring_side_fails_open(sky130, default_recipe, tmp_path, side):
    margin = sky130.rules["implant_enclosure"]
    paths = cases.pair(sky130, default_recipe, tmp_path, "loadpair", f"deleted_{side}",
                       partial(cases.drop_ring_sides, sides=[side], margin=margin))
    assert judge_rings(sky130, paths) == ([
        f"ring open: loadpair: 10 resistor bodies lie in no closed ring on {ALL}, the first at (1.030, 3.190) um"], "")


def test_pair_without_its_ring_fails_missing(sky130, default_recipe, tmp_path):
    # Leave the li that tied the dummy heads to the ring
    margin = sky130.rules["implant_enclosure"]
    paths = cases.pair(sky130, default_recipe, tmp_path, "loadpair", "no_ring",
                       partial(cases.drop_ring_sides, sides=["left", "right", "bottom", "top"], margin=margin))
    assert judge_rings(sky130, paths) == ([
        f"ring missing: loadpair: 10 resistor bodies lie in no closed ring on {ALL}, the first at (1.030, 3.190) um"],
        "")


def test_marker_over_the_heads_fails_open_at_the_tied_dummies(sky130, default_recipe, tmp_path):
    # Show that no head is left to subtract, so each body runs the whole 31365 nm of its poly
    paths = cases.pair(sky130, default_recipe, tmp_path, "loadpair", "whole_marker", cases.whole_marker)
    drawing = Drawing(paths[0], sky130)
    boxes = sorted((body.bbox().left, body.bbox().bottom, body.bbox().top) for body in drawing.bodies())
    assert boxes == [(1030 + 1620 * i, 1030, 32395) for i in range(10)]

    # Expect the dummies to fail on li, because their heads' li runs into the ring and notches its hole
    assert judge_rings(sky130, paths) == ([
        "ring open: loadpair: 2 resistor bodies lie in no closed ring on li, the first at (1.030, 1.030) um"], "")


def test_marker_over_the_heads_with_a_deleted_ring_side_fails_open(sky130, default_recipe, tmp_path):
    margin = sky130.rules["implant_enclosure"]

    def change(layout):
        cases.whole_marker(layout)
        cases.drop_ring_sides(layout, ["right"], margin)

    paths = cases.pair(sky130, default_recipe, tmp_path, "loadpair", "whole_marker_open", change)
    assert judge_rings(sky130, paths) == ([
        f"ring open: loadpair: 10 resistor bodies lie in no closed ring on {ALL}, the first at (1.030, 1.030) um"], "")


def test_built_tail_mirror_guards_every_gate(sky130, default_recipe, tmp_path):
    # Count by hand: 8 MT units and 1 MR unit of two fingers, and a dummy at each end
    assert (default_recipe.tailmirror.ratio, default_recipe.tailmirror.dummies) == (8, 1)
    paths = cases.tail_mirror(sky130, default_recipe, tmp_path)
    assert judge_rings(sky130, paths) == ([], f"{2 * 9 + 2} gates in 1 ring closed on {ALL}")


def test_built_tail_mirror_passes(sky130, default_recipe, tmp_path):
    failures, summary = judge(sky130, cases.tail_mirror(sky130, default_recipe, tmp_path))
    assert failures == []
    assert summary == "2 devices, centroids coincide at (8.7650, 5.3750) um, dummies at both ends"


# Place channel centres by hand along x. The diffusion starts 840 nm in (nsdm 125, the ring's hole
# 300, the ring 290 and its psd.5a 125), the first gate max(poly.7 250, licon.11 55 + licon 170 +
# licon.5a 40) = 265 nm further, so its centre is at 840 + 265 + 500 / 2 = 1355 nm; the pitch is
# 500 + 55 + 170 + 55 = 780 nm. Finger 0 is the dummy and unit u holds fingers 2u + 1 and 2u + 2, so
# TTTTTRTTT puts MT on fingers 1 to 10 and 13 to 18 (sum 148) and MR on 11 and 12, and TTTRTTTTT puts MT
# on 1 to 6 and 9 to 18 (sum 156) and MR on 7 and 8. The row is 8000 nm wide and starts 1375 nm up (the
# ibias bar's npc 660, the hole 300, the ring 290 and its psd.5a 125), so y = 5375 nm
MIRRORS = [
    pytest.param("TTTTTRTTT", Fraction(148, 16), Fraction(23, 2), id="MR one unit right"),
    pytest.param("TTTRTTTTT", Fraction(156, 16), Fraction(15, 2), id="MR one unit left"),
]


@pytest.mark.parametrize("order, mt, mr", MIRRORS)
def test_tail_mirror_with_one_unit_moved_across_fails(sky130, default_recipe, tmp_path, order, mt, mr):
    expected = [1355 + mt * 780, 1355 + mr * 780]
    paths = cases.tail_mirror(sky130, default_recipe, tmp_path, order)
    found = devices(sky130, paths)
    figures = [(device.name, device.fingers, device.centroid) for device in found]
    print(f"centroid: tailmirror {order}: {figures}")
    assert figures == [("ibias/tail/vss", 16, (expected[0], 5375)), ("ibias/ibias/vss", 2, (expected[1], 5375))]

    failures, summary = judge(sky130, paths)
    listed = ", ".join(f"{name} at ({centroid.micrometres(x)}, 5.3750) um"
                       for name, x in zip(("ibias/tail/vss", "ibias/ibias/vss"), expected))
    assert failures == [f"centroid unequal: tailmirror: {listed}"]
    assert summary == "2 devices, centroids differ, dummies at both ends"


def test_small_tail_mirror_with_one_unit_moved_across_fails(sky130, small_recipe, tmp_path):
    # Place the small row alike: the first gate's centre at 840 + 265 + 300 / 2 = 1255 nm, a pitch of
    # 300 + 280 = 580 nm and two dummies, so unit u holds fingers 2u + 2 and 2u + 3. TTRTT puts MT and MR
    # at a mean index of 13/2, and TTTRT puts MT at 6 and MR at 17/2. The row is 2000 nm wide, so y = 2375 nm
    assert (small_recipe.tailmirror.ratio, small_recipe.tailmirror.dummies) == (4, 2)
    failures, summary = judge(sky130, cases.tail_mirror(sky130, small_recipe, tmp_path))
    assert failures == []
    assert summary == "2 devices, centroids coincide at (5.0250, 2.3750) um, dummies at both ends"

    failures, _ = judge(sky130, cases.tail_mirror(sky130, small_recipe, tmp_path, "TTTRT"))
    assert failures == ["centroid unequal: tailmirror: ibias/tail/vss at (4.7350, 2.3750) um, "
                        "ibias/ibias/vss at (6.1850, 2.3750) um"]


def test_pair_without_a_port_label_fails(sky130, default_recipe, tmp_path):
    def change(layout):
        layout.labels = [label for label in layout.labels if label.text != "vdd"]

    paths = cases.pair(sky130, default_recipe, tmp_path, "loadpair", "no_vdd_label", change)
    with pytest.raises(CheckError) as error:
        judge(sky130, paths)
    print(f"centroid: {error.value}")
    assert str(error.value) == "loadpair: no label for port vdd"


@pytest.mark.parametrize("judged", [judge, judge_rings], ids=["centroid", "rings"])
def test_cut_off_pair_fails(sky130, default_recipe, tmp_path, judged):
    gds, spice = cases.pair(sky130, default_recipe, tmp_path, "loadpair", "cut_off")
    gds.write_bytes(gds.read_bytes()[:1000])
    with pytest.raises(CheckError, match="cut_off.gds cannot be read by klayout"):
        judged(sky130, (gds, spice))


@pytest.mark.parametrize("judged", [judge, judge_rings], ids=["centroid", "rings"])
def test_missing_pair_fails(sky130, tmp_path, judged):
    with pytest.raises(CheckError, match="loadpair.gds not found"):
        judged(sky130, (tmp_path / "loadpair.gds", tmp_path / "loadpair.spice"))


def test_body_on_no_rpm_stops_the_centroid_check(sky130, default_recipe, tmp_path):
    def strip_rpm(layout):
        layout.rects = [r for r in layout.rects if r.layer != "rpm"]

    paths = cases.pair(sky130, default_recipe, tmp_path, "loadpair", "no_rpm", strip_rpm)
    with pytest.raises(CheckError) as error:
        judge(sky130, paths)
    print(f"centroid: {error.value}")
    assert "lies on no rpm" in str(error.value)
