"""Centroid check tests"""

import re
from fractions import Fraction
from functools import partial

import klayout.db as kdb
import pytest

from annulet.checks import centroid
from annulet.checks.gds import CheckError, Drawing, Nets, ports_of
from annulet.primitives import GuardRing, TapRow
from cases import centroid as cases


def judge(tech, paths):
    """Read a GDS and its netlist as the check runner does, and judge the cell."""
    gds, spice = paths
    drawing = Drawing(gds, tech)
    nets = Nets(drawing, ports_of(spice, drawing.name))
    failures, summary = centroid.judge(drawing, nets)
    print(f"centroid: {drawing.name}: {summary}")
    for failure in failures:
        print(f"  {failure}")
    return failures, summary


def devices(tech, paths):
    gds, spice = paths
    drawing = Drawing(gds, tech)
    return centroid.devices(drawing, Nets(drawing, ports_of(spice, drawing.name)))


def test_built_diffpair_passes(sky130, default_recipe, tmp_path):
    # Expect the centre of the diffusion row, which starts at (1375, 840) nm and is 5000 by 8530 nm with
    # 180 nm gates: (1375 + 5000 / 2, 840 + 8530 / 2) = (3875, 5105) nm
    failures, summary = judge(sky130, cases.diffpair(sky130, default_recipe.diffpair, tmp_path))
    assert failures == []
    assert summary == "2 devices, centroids coincide at (3.8750, 5.1050) um, dummies at both ends"


def test_small_diffpair_passes(sky130, small_recipe, tmp_path):
    failures, summary = judge(sky130, cases.diffpair(sky130, small_recipe.diffpair, tmp_path))
    assert failures == []
    assert summary == "2 devices, centroids coincide at (2.3750, 3.5450) um, dummies at both ends"


def row_ends(tech, recipe, folder):
    """Gate nets of the first and last active fingers along a built diffpair's row, read from its GDS."""
    gds, spice = cases.diffpair(tech, recipe, folder)
    drawing = Drawing(gds, tech)
    rows = centroid.mos_rows(drawing, Nets(drawing, ports_of(spice, drawing.name)))
    active = [finger.gate for finger in rows[0].units if not finger.dummy]
    print(f"centroid: {drawing.name}: {len(active)} active fingers, {active[0]} and {active[-1]} at the row ends")
    return active[0], active[-1]


def test_built_diffpair_gives_each_device_one_row_end(sky130, default_recipe, tmp_path):
    # The tail strip at a row end carries one finger's current where every other carries two; with M1 at both
    # ends the extracted driver's outputs parted by 2.5 mV at tt
    assert row_ends(sky130, default_recipe.diffpair, tmp_path) == ("inp", "inn")


def test_small_diffpair_keeps_both_row_ends_on_m1(sky130, small_recipe, tmp_path):
    # One ABBA block cannot split its ends; the reading tells the two devices apart
    assert row_ends(sky130, small_recipe.diffpair, tmp_path) == ("inp", "inp")


def test_diffpair_with_room_to_move_passes(sky130, small_recipe, tmp_path):
    tech = cases.roomy(sky130)
    failures, summary = judge(tech, cases.diffpair(tech, small_recipe.diffpair, tmp_path))
    assert failures == []
    assert summary == "2 devices, centroids coincide at (2.3750, 3.6050) um, dummies at both ends"


# Move one two-finger unit of the small pair (ABBA, two units a side) by one grid step, which moves its
# side's centroid by half a step; or one finger alone, which moves it by a quarter step
M1, M2 = "inp/outn/tail at (2.3750, {}) um", "inn/outp/tail at (2.3750, {}) um"
MOVED = [
    pytest.param(partial(cases.move_unit, unit=1, dy=5), "3.6050", "3.6075", id="M2 unit up one step"),
    pytest.param(partial(cases.move_unit, unit=1, dy=-5), "3.6050", "3.6025", id="M2 unit down one step"),
    pytest.param(partial(cases.move_unit, unit=0, dy=5), "3.6075", "3.6050", id="M1 unit up one step"),
    pytest.param(partial(cases.move_unit, unit=3, dy=-5), "3.6025", "3.6050", id="M1 unit down one step"),
    pytest.param(partial(cases.move_finger, finger=2, dy=5), "3.6050", "3.6062", id="M2 finger up one step"),
]


@pytest.mark.parametrize("change, first, second", MOVED)
def test_one_grid_step_off_fails(sky130, small_recipe, tmp_path, change, first, second):
    tech = cases.roomy(sky130)
    paths = cases.diffpair(tech, small_recipe.diffpair, tmp_path, "moved", partial(change, dummies=2))
    failures, summary = judge(tech, paths)
    assert failures == [f"centroid unequal: diffpair: {M1.format(first)}, {M2.format(second)}"]
    assert summary == "2 devices, centroids differ, dummies at both ends"


def test_moved_unit_shifts_its_side_by_half_a_step(sky130, small_recipe, tmp_path):
    tech = cases.roomy(sky130)
    paths = cases.diffpair(tech, small_recipe.diffpair, tmp_path, "moved",
                           partial(cases.move_unit, dummies=2, unit=2, dy=5))
    m1, m2 = devices(tech, paths)
    assert (m1.name, m2.name) == ("inp/outn/tail", "inn/outp/tail")
    assert m2.centroid[1] - m1.centroid[1] == Fraction(5, 2)
    assert m2.centroid[0] == m1.centroid[0]


# M1 ends the default row at the bottom and M2 at the top
@pytest.mark.parametrize("end, device", [("bottom", "inp/outn/tail"), ("top", "inn/outp/tail")])
def test_missing_dummy_fails(sky130, default_recipe, tmp_path, end, device):
    paths = cases.diffpair(sky130, default_recipe.diffpair, tmp_path, f"no_{end}_dummy",
                           partial(cases.drop_end_dummy, end=end))
    failures, summary = judge(sky130, paths)
    assert failures == [f"dummy missing: diffpair: the row at (3.875, 5.105) um ends in {device} at its {end} end"]
    assert summary.endswith(f"no dummy at the {end} end")


def test_tail_mirror_sharing_its_gate_net_passes(sky130, tmp_path):
    failures, summary = judge(sky130, cases.tail_mirror(sky130, tmp_path, "TTRTT"))
    assert failures == []
    assert summary == "2 devices, centroids coincide at (2.7050, 1.0000) um, dummies at both ends"


def test_tail_mirror_with_one_unit_moved_across_fails(sky130, tmp_path):
    failures, _ = judge(sky130, cases.tail_mirror(sky130, tmp_path, "TTTRT"))
    assert failures == ["centroid unequal: tailmirror: ibias/tail/vss at (2.4900, 1.0000) um, "
                        "ibias/ibias/vss at (3.5650, 1.0000) um"]


def test_tail_mirror_centroids_by_hand(sky130, tmp_path):
    # Place channel centres by hand along x: the first gate starts max(poly.7 250, licon.11 55 + licon 170
    # + licon.5a 40) = 265 nm in, so its centre is at 265 + 150 / 2 = 340 nm, and the pitch is
    # 150 + 55 + 170 + 55 = 430 nm. Units T T T R T put MT on fingers 1 to 6, 9 and 10 (mean index 5)
    # and MR on 7 and 8 (mean index 7.5), all 2000 nm wide, so y = 1000 nm
    mt = (340 + 5 * 430, 1000)
    mr = (340 + Fraction(15, 2) * 430, 1000)
    assert mt == (2490, 1000) and mr == (3565, 1000)

    found = devices(sky130, cases.tail_mirror(sky130, tmp_path, "TTTRT"))
    figures = [(device.name, device.fingers, device.centroid) for device in found]
    print(f"centroid: tail mirror: {figures}")
    assert figures == [("ibias/tail/vss", 8, mt), ("ibias/ibias/vss", 2, mr)]


def test_centroid_is_weighted_by_channel_area():
    # Weigh a 150 by 1000 nm channel centred at x = 75 against a 150 by 3000 nm one centred at x = 1075:
    # (150000 * 75 + 450000 * 1075) / 600000 = 825 nm, where an unweighted mean would give 575 nm
    narrow = centroid.Finger("a", ("b", "c"), kdb.Box(0, 0, 150, 1000), "x")
    wide = centroid.Finger("a", ("b", "c"), kdb.Box(1000, 0, 1150, 3000), "x")
    assert centroid.centroid_of([narrow, wide]) == (825, Fraction(1250))


def test_micrometres_keep_half_a_grid_step():
    assert centroid.micrometres(Fraction(7215, 2)) == "3.6075"
    assert centroid.micrometres(Fraction(-5, 2)) == "-0.0025"
    assert centroid.micrometres(Fraction(0)) == "0.0000"


def test_one_device_row_has_no_pair(sky130, tmp_path):
    failures, summary = judge(sky130, cases.one_side(sky130, tmp_path))
    assert failures == []
    assert summary == "1 device (inp/outn/tail), no pair to compare, dummies at both ends"


def test_floating_dummy_gates_are_devices(sky130, tmp_path):
    failures, summary = judge(sky130, cases.tail_mirror(sky130, tmp_path, "TTRTT", tied=False))
    assert re.fullmatch(r"dummy missing: tailmirror: the row at \(2\.705, 1\.000\) um ends in \?\d+/vss/vss "
                        r"at its left end", failures[0])
    assert re.fullmatch(r"dummy missing: tailmirror: the row at \(2\.705, 1\.000\) um ends in \?\d+/vss/vss "
                        r"at its right end", failures[1])
    assert failures[2].startswith("centroid unequal: tailmirror: ?")
    assert len(failures) == 3
    assert summary == "4 devices, centroids differ, no dummy at either end"


def test_side_on_no_net_is_a_device(sky130, tmp_path):
    failures, summary = judge(sky130, cases.end_gate(sky130, tmp_path))
    assert re.fullmatch(r"1 device \(\?\d+/\(none\)/\?\d+\), no pair to compare, no dummy at either end", summary)
    assert [failure.split(" ends in ")[0] for failure in failures] == [
        "dummy missing: endgate: the row at (0.500, 0.250) um"] * 2


def test_finger_tied_to_itself_is_a_dummy(sky130, tmp_path):
    failures, summary = judge(sky130, cases.tied_finger(sky130, tmp_path))
    assert failures == []
    assert summary == "no device but dummies, dummies at both ends"


@pytest.mark.parametrize("cell", [GuardRing(), TapRow()], ids=["guardring", "taprow"])
def test_cell_without_gates_has_nothing_to_judge(sky130, tmp_path, cell):
    assert judge(sky130, cases.drawn(sky130, tmp_path, cell)) == ([], "no MOS gate, resistor body or MIM")


UNREADABLE = [
    pytest.param(cases.bent_gate, "bentgate: the gate at (0.750, 0.500) um is not a rectangle", id="bent gate"),
    pytest.param(cases.island_gate, "islandgate: the gate at (0.575, 1.000) um has diffusion beyond 4 of its "
                 "edges, so its length direction is unclear", id="poly island"),
    pytest.param(cases.crossed_row, "crossedrow: the row at (1.500, 1.500) um holds fingers with their length "
                 "along both x and y", id="crossed row"),
]


@pytest.mark.parametrize("case, message", UNREADABLE)
def test_unreadable_gate_stops_the_check(sky130, tmp_path, case, message):
    with pytest.raises(CheckError) as error:
        judge(sky130, case(sky130, tmp_path))
    print(f"centroid: {error.value}")
    assert str(error.value) == message


def test_missing_gds_fails(sky130, tmp_path):
    with pytest.raises(CheckError, match="missing.gds not found"):
        judge(sky130, cases.missing(sky130, tmp_path))


def test_garbled_gds_fails(sky130, default_recipe, tmp_path):
    with pytest.raises(CheckError, match="random_bytes.gds cannot be read"):
        judge(sky130, cases.garbled(sky130, tmp_path, default_recipe.diffpair))


def test_missing_port_label_fails(sky130, default_recipe, tmp_path):
    paths = cases.diffpair(sky130, default_recipe.diffpair, tmp_path, "no_inn_label",
                           partial(cases.drop_label, text="inn"))
    with pytest.raises(CheckError, match="diffpair: no label for port inn"):
        judge(sky130, paths)


def test_pair_split_over_two_rows_fails(sky130, tmp_path):
    failures, summary = judge(sky130, cases.split_pair(sky130, tmp_path))
    assert failures == ["centroid unequal: splitpair: inp/outn/tail at (0.9850, 1.0000) um, "
                        "inn/outp/tail at (5.3850, 1.0000) um"]
    assert summary.startswith("2 devices over 2 rows, centroids differ; row at ")


def test_two_row_common_centroid_passes(sky130, tmp_path):
    # Place the two rows by hand: fingers start 265 nm in along x at a pitch of 430 nm, so the four active
    # fingers 1 to 4 of each row average index 2.5 and x = 265 + 2.5 * 430 + 150 / 2 = 1415 nm. The upper
    # row stands one finger width (2000 nm), two bar offsets (130 + 210 nm) and one bar (170 + 2 * 50 nm)
    # above the lower, 2950 nm, so y = 2000 / 2 + 2950 / 2 = 2475 nm
    failures, summary = judge(sky130, cases.two_rows(sky130, tmp_path, "AB", "BA"))
    assert failures == []
    assert summary == ("2 devices over 2 rows, centroids coincide at (1.4150, 2.4750) um; "
                       "row at (1.415, 1.000) um: dummies at both ends; row at (1.415, 3.950) um: dummies at both ends")

    m1, m2 = devices(sky130, cases.two_rows(sky130, tmp_path, "AB", "BA"))
    assert (m1.name, m1.fingers, m1.rows) == ("inp/outn/tail", 4, 2)
    assert (m2.name, m2.fingers, m2.rows) == ("inn/outp/tail", 4, 2)


def test_two_rows_in_one_order_fail(sky130, tmp_path):
    failures, summary = judge(sky130, cases.two_rows(sky130, tmp_path, "AB", "AB"))
    assert failures == ["centroid unequal: tworows: inp/outn/tail at (0.9850, 2.4750) um, "
                        "inn/outp/tail at (1.8450, 2.4750) um"]
    assert summary.startswith("2 devices over 2 rows, centroids differ; ")


# Move one finger of the upper row (B A) by one grid step, which moves its side's centroid by a quarter step
@pytest.mark.parametrize("finger, moved", [(1, "inn/outp/tail"), (3, "inp/outn/tail")], ids=["M2 finger", "M1 finger"])
def test_two_rows_one_grid_step_off_fail(sky130, tmp_path, finger, moved):
    tech = cases.roomy(sky130)
    paths = cases.two_rows(tech, tmp_path, "AB", "BA", change=partial(cases.move_upper_finger, finger=finger, dx=5))
    failures, _ = judge(tech, paths)
    assert len(failures) == 1 and failures[0].startswith("centroid unequal: tworows: ")
    found = {device.name: device.centroid for device in devices(tech, paths)}
    other = next(name for name in found if name != moved)
    assert found[moved][0] - found[other][0] == Fraction(5, 4)
    assert found[moved][1] == found[other][1]


def test_missing_dummy_in_one_of_two_rows_fails(sky130, tmp_path):
    def drop(layout):
        rows = sorted((r for r in layout.rects if r.layer == "diff"), key=lambda r: r.y0)
        fingers = sorted((r for r in layout.rects if r.layer == "poly" and cases.overlaps(r, rows[-1])),
                         key=lambda r: r.x0)
        layout.rects = [r for r in layout.rects if r != fingers[-1]]
    failures, summary = judge(sky130, cases.two_rows(sky130, tmp_path, "AB", "BA", change=drop))
    assert failures == ["dummy missing: tworows: the row at (1.415, 3.950) um ends in inp/outn/tail at its right end"]
    assert summary.endswith("row at (1.415, 1.000) um: dummies at both ends; "
                            "row at (1.415, 3.950) um: no dummy at the right end")
