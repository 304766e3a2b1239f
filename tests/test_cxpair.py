"""Capacitor pair tests: its drawing, its capacitance, and the checks that hold its two sides alike"""

from dataclasses import replace
from functools import partial
from pathlib import Path

import pytest

from annulet import characterise, ngspice
from annulet.checks import centroid, crossing, devices
from annulet.checks.gds import CheckError, Drawing, Nets, ports_of
from annulet.primitives import CxPair
from cases import capacitors as cases

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "characterisation" / "cxpair-sky130.sp"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def judged(tech, paths, check):
    """Read a GDS and its netlist as the check runner does, and judge the cell with one check."""
    gds, spice = paths
    drawing = Drawing(gds, tech)
    devices.compare(drawing, spice, drawing.name)
    failures, summary = check.judge(drawing, Nets(drawing, ports_of(spice, drawing.name)))
    print(f"{check.__name__.rsplit('.', 1)[-1]}: {drawing.name}: {summary}")
    for failure in failures:
        print(f"  {failure}")
    return failures, summary


def test_netlist_gives_top_plates_first(sky130, default_recipe):
    lines = CxPair(default_recipe.cxpair).netlist(sky130).splitlines()
    print("\n".join(lines))
    assert lines[1:] == [".subckt cxpair inp inn outp outn",
                         f"XCx1 inp outp {MIM} W=2.07 L=2.07",
                         f"XCx2 inn outn {MIM} W=2.07 L=2.07",
                         ".ends cxpair"]


def test_capacitance_by_hand(sky130, default_recipe, small_recipe):
    # The kit's model: 2 fF/um2 times (w + 0.15 um) (l + 0.15 um), so 2 x 2.22 x 2.22 = 9.8568 fF
    # for the 2.07 um square
    square = CxPair(default_recipe.cxpair).capacitance(sky130)
    oblong = CxPair(small_recipe.cxpair).capacitance(sky130)
    print(f"cxpair: {square:.4f} fF for 2.07 um square, {oblong:.4f} fF for 3 um by 1.5 um")
    assert square == pytest.approx(2.0 * 2.22 * 2.22, abs=1e-9)
    assert oblong == pytest.approx(2.0 * 3.15 * 1.65, abs=1e-9)


def test_capacitance_against_ngspice(sky130, small_recipe, tmp_path):
    # One AC run of the schematic cxpair at tt. The oblong MIM keeps width and length apart; a
    # factor of 2, a missed edge term (14 % here) or a swapped plate would leave 2 %.
    found = characterise.cxpair(sky130, small_recipe, DECK, tmp_path / "run")
    library = CxPair(small_recipe.cxpair).capacitance(sky130)
    print(f"cxpair: ngspice {found}, library {library:.4f} fF")
    for side in ("cx_left_ff", "cx_right_ff"):
        assert found[side] == pytest.approx(library, rel=0.02)
    assert found["cross_ff"] < 1e-3


def test_built_cxpair_counts_two_mims(sky130, default_recipe, tmp_path):
    gds, spice = cases.cxpair(sky130, default_recipe.cxpair, tmp_path)
    assert devices.compare(Drawing(gds, sky130), spice, "cxpair")["mim"] == 2


@pytest.mark.parametrize("side", ["left", "right"])
def test_lost_top_plate_fails_the_count(sky130, default_recipe, tmp_path, side):
    gds, spice = cases.cxpair(sky130, default_recipe.cxpair, tmp_path, change=partial(cases.drop_top_plate, side=side))
    with pytest.raises(CheckError) as error:
        devices.compare(Drawing(gds, sky130), spice, "cxpair")
    print(f"devices: {error.value}")
    assert str(error.value) == f"cxpair: the GDS holds 1 MIM top plate where cxpair.spice holds 2 {MIM}"


def test_built_cxpair_is_mirror_symmetric(sky130, default_recipe, small_recipe, tmp_path):
    # The default's axis stands 140 + 2070 + 140 + 3710 = 6060 nm from the left edge
    for recipe, axis in ((default_recipe, "6.0600"), (small_recipe, "6.9900")):
        failures, summary = judged(sky130, cases.cxpair(sky130, recipe.cxpair, tmp_path), centroid)
        assert failures == []
        assert summary == f"2 MIMs, mirror images about the axis at x = {axis} um"


@pytest.mark.parametrize("side, dx", [("left", -5), ("left", 5), ("right", -5), ("right", 5)],
                         ids=["left MIM to the left", "left MIM to the right", "right MIM to the left",
                              "right MIM to the right"])
def test_mim_one_grid_step_off_fails(sky130, default_recipe, tmp_path, side, dx):
    change = partial(cases.move_top_plate, side=side, dx=dx)
    failures, summary = judged(sky130, cases.cxpair(sky130, default_recipe.cxpair, tmp_path, change=change), centroid)
    assert summary == "2 MIMs, not mirror images"
    assert len(failures) == 1 and failures[0].startswith("mirror unequal: cxpair: ")
    assert "has no mirror image about the axis at x = " in failures[0]


def test_mim_centres_by_hand(sky130, default_recipe, tmp_path):
    # The right top plate starts 3710 nm (the drop) plus 140 nm (capm.3) from the axis. The left bottom plate
    # reaches 140 nm (capm.3) beyond its 2070 nm top plate, so the axis stands 140 + 2070 + 140 + 3710 = 6060 nm
    # from the left edge
    gds, spice = cases.cxpair(sky130, default_recipe.cxpair, tmp_path)
    drawing = Drawing(gds, sky130)
    found = sorted(centroid.mims(drawing, Nets(drawing, ports_of(spice, "cxpair"))), key=lambda mim: mim.box.left)
    print(f"cxpair: {[(mim.name, mim.doubled) for mim in found]}")
    assert [mim.name for mim in found] == ["inp/outp", "inn/outn"]
    assert found[1].doubled[0] == 2 * (6060 + 3710 + 140) + 2070
    assert found[0].doubled[0] + found[1].doubled[0] == 2 * 6060 * 2


def test_built_cxpair_crossing_is_equal(sky130, default_recipe, small_recipe, tmp_path):
    for recipe in (default_recipe, small_recipe):
        failures, summary = judged(sky130, cases.cxpair(sky130, recipe.cxpair, tmp_path), crossing)
        assert failures == []
        assert "inp/inn equal on 2 layers and 1 cut layer (capm area " in summary
        assert "outp/outn equal on 3 layers and 2 cut layers (met2 area " in summary


@pytest.mark.parametrize("net, expected", [("outp", "outp/outn via3 cuts 5/4"), ("outn", "outp/outn via3 cuts 4/5")])
def test_extra_channel_cut_fails(sky130, default_recipe, tmp_path, net, expected):
    change = partial(cases.extra_cut, net=net)
    failures, _ = judged(sky130, cases.cxpair(sky130, default_recipe.cxpair, tmp_path, change=change), crossing)
    assert failures == [f"crossing unequal: cxpair {expected}"]


@pytest.mark.parametrize("net, order", [("outp", (1, 0)), ("outn", (0, 1))])
def test_one_grid_step_of_wire_fails(sky130, default_recipe, tmp_path, net, order):
    change = partial(cases.longer_wire, net=net, step=sky130.grid)
    failures, _ = judged(sky130, cases.cxpair(sky130, default_recipe.cxpair, tmp_path, change=change), crossing)
    # Add up outp's metal3 with the drain lines at the least distance from the axis. The bottom plate is
    # taken out under the top plate, which leaves a ring of 4 x 140 x 2070 + 4 x 140 x 140 = 1237600 nm2.
    # The drop is 380 by 2260 nm (858800), track B 3600 by 380 nm (1368000) less the 380 by 380 nm it
    # shares with the drop (144400), and track A 1110 by 380 nm (421800): 3741800 nm2 in all.
    area = 1237600 + 858800 + 1368000 - 144400 + 421800
    grown = [area + 5 * 380 * step for step in order]
    assert failures == [f"crossing unequal: cxpair outp/outn met3 area {grown[0]}/{grown[1]}"]


def test_drain_lines_at_the_least_distance_draw(sky130, default_recipe, tmp_path):
    cell = CxPair(default_recipe.cxpair)
    least = cell.least_through(sky130)
    print(f"cxpair: least distance of the drain lines from the axis {least} nm")
    assert least == 880 + 390 + 65 + 100
    failures, _ = judged(sky130, cases.cxpair(sky130, default_recipe.cxpair, tmp_path, through=least), crossing)
    assert failures == []


@pytest.mark.parametrize("through, reason", [
    (1430, "drain lines 1430 nm from the axis; they need at least 1435 nm"),
    (1672, "drain lines 1672 nm from the axis; they need at least 1435 nm, on the 5 nm grid"),
    (3250, "drain lines 3250 nm from the axis reach the bottom plates' drops; they may stand at most 3245 nm"),
], ids=["closer than the crossing allows", "off the grid", "into the drops"])
def test_drain_lines_out_of_place_fail(sky130, default_recipe, through, reason):
    with pytest.raises(ValueError, match=reason):
        CxPair(default_recipe.cxpair, through).draw(sky130)


def test_drain_lines_at_the_farthest_draw(sky130, default_recipe):
    CxPair(default_recipe.cxpair, 3245).draw(sky130)


def test_mim_under_the_kit_width_fails(sky130, default_recipe):
    # Read the MIM's length from the recipe, because only the width is under test
    length = default_recipe.cxpair.length
    with pytest.raises(ValueError, match=rf"MIM of 995 by {length} nm is under 1000 nm \(capm.1\)"):
        CxPair(replace(default_recipe.cxpair, width=995)).draw(sky130)


def test_bad_log_fails():
    log = "cx_left_ff = 10.17\ncross_ff = 0\n"
    with pytest.raises(ngspice.RunError, match="no cx_right_ff in the log"):
        ngspice.read(log, characterise.CXPAIR)
