"""Crossing check tests"""

import re
from functools import partial
from pathlib import Path

import gdstk
import pytest

from annulet import views
from annulet.checks import run
from cases import crossing as cases

ROOT = Path(__file__).resolve().parents[1]

ROUTES = ("inp/inn equal on 2 layers and 1 cut layer (met1 area 1640000, perimeter 9000/9000; "
          "met2 area 1120000, perimeter 6400/6400; cuts via 1); outp/outn equal on 2 layers and 1 cut layer "
          "(met1 area 1640000, perimeter 9000/9000; met2 area 1120000, perimeter 6400/6400; cuts via 1)")


def judge(tech, gds):
    """Run the crossing check on one built cell as make check does; return its line and whether it failed."""
    lines, failed = run.judge_cell(tech, gds.parents[1], gds.stem, ["crossing"])
    print(lines[0])
    assert len(lines) == 1
    return lines[0], failed


def test_mirror_image_routes_pass(sky130, tmp_path):
    line, failed = judge(sky130, cases.routes(sky130, tmp_path))
    assert not failed
    assert line == f"crossing pass: routes: {ROUTES}"


def test_area_and_perimeter_of_an_l_route_by_hand(sky130, tmp_path):
    # Add the met1 run (2500 by 400 nm) and riser (400 by 2000 nm) and take off the 400 by 400 nm corner
    # they share: 1000000 + 800000 - 160000 = 1640000 nm2. Walk the L's outline from its lower left
    # corner: 2500 + 2000 + 400 + 1600 + 2100 + 400 = 9000 nm
    area = 2500 * 400 + 400 * 2000 - 400 * 400
    perimeter = 2500 + 2000 + 400 + (2000 - 400) + (2500 - 400) + 400
    assert (area, perimeter) == (1640000, 9000)

    line, _ = judge(sky130, cases.routes(sky130, tmp_path))
    found = re.search(r"inp/inn equal on .*?\(met1 area (\d+), perimeter (\d+)/(\d+);", line)
    assert (int(found[1]), int(found[2]), int(found[3])) == (area, perimeter, perimeter)


# Lengthen one route by one grid step, 5 nm of 400 nm wide met1, so its met1 grows by 2000 nm2
LONGER = [
    pytest.param("inp", "inp/inn met1 area 1642000/1640000", id="inp"),
    pytest.param("inn", "inp/inn met1 area 1640000/1642000", id="inn"),
    pytest.param("outp", "outp/outn met1 area 1642000/1640000", id="outp"),
    pytest.param("outn", "outp/outn met1 area 1640000/1642000", id="outn"),
]


@pytest.mark.parametrize("net, difference", LONGER)
def test_one_grid_step_longer_fails(sky130, tmp_path, net, difference):
    gds = cases.routes(sky130, tmp_path, change=partial(cases.lengthen, net=net, step=sky130.grid))
    line, failed = judge(sky130, gds)
    assert failed
    assert line == f"crossing unequal: routes {difference}"


EXTRA_CUT = [
    pytest.param("inp", "inp/inn via cuts 2/1", id="inp"),
    pytest.param("inn", "inp/inn via cuts 1/2", id="inn"),
    pytest.param("outp", "outp/outn via cuts 2/1", id="outp"),
    pytest.param("outn", "outp/outn via cuts 1/2", id="outn"),
]


@pytest.mark.parametrize("net, difference", EXTRA_CUT)
def test_one_extra_cut_fails(sky130, tmp_path, net, difference):
    line, failed = judge(sky130, cases.routes(sky130, tmp_path, change=partial(cases.add_via, net=net)))
    assert failed
    assert line == f"crossing unequal: routes {difference}"


def test_differences_of_both_pairs_share_one_line(sky130, tmp_path):
    def change(layout):
        cases.lengthen(layout, "inn", sky130.grid)
        cases.add_via(layout, "outp")
    line, failed = judge(sky130, cases.routes(sky130, tmp_path, change=change))
    assert failed
    assert line == "crossing unequal: routes inp/inn met1 area 1640000/1642000, outp/outn via cuts 2/1"


def test_symmetric_crossing_passes_with_unequal_perimeters(sky130, tmp_path):
    # Give each net 2800 by 400 nm on each metal, 1120000 nm2; inp's met1 is two pieces of 1400 by 400 nm,
    # 2 * 2 * (1400 + 400) = 7200 nm round, and inn's one piece, 2 * (2800 + 400) = 6400 nm round
    line, failed = judge(sky130, cases.crossing(sky130, tmp_path))
    assert not failed
    assert line == ("crossing pass: crossing: inp/inn equal on 2 layers and 1 cut layer (met1 area 1120000, "
                    "perimeter 7200/6400; met2 area 1120000, perimeter 6400/7200; cuts via 2)")


@pytest.mark.parametrize("net", ["inp", "inn", "outn"])
def test_missing_label_fails(sky130, tmp_path, net):
    line, failed = judge(sky130, cases.routes(sky130, tmp_path, change=partial(cases.drop_label, net=net)))
    assert failed
    assert line == f"crossing error: routes: no label for port {net}"


def test_both_labels_of_a_pair_on_one_net_fail(sky130, tmp_path):
    line, failed = judge(sky130, cases.routes(sky130, tmp_path, change=cases.short))
    assert failed
    assert line == "crossing error: routes: ports inn, inp are one net"


def test_missing_gds_fails(sky130, tmp_path):
    gds = cases.routes(sky130, tmp_path)
    gds.unlink()
    line, failed = judge(sky130, gds)
    assert failed
    assert line == "crossing error: routes: routes.gds not found"


def test_truncated_gds_fails(sky130, tmp_path):
    gds = cases.routes(sky130, tmp_path)
    cases.truncated(gds)
    line, failed = judge(sky130, gds)
    assert failed
    assert line.startswith("crossing error: routes: routes.gds cannot be read by klayout")


def test_layer_the_technology_does_not_name_fails(sky130, tmp_path):
    gds = cases.routes(sky130, tmp_path)
    cases.stray_layer(gds)
    line, failed = judge(sky130, gds)
    assert failed
    assert line == "crossing error: routes: routes.gds: layer 99/7 is not in sky130.toml"


def test_cell_with_subcells_is_judged_flat(sky130, tmp_path):
    gds = cases.routes(sky130, tmp_path)
    cases.in_subcell(gds)
    line, failed = judge(sky130, gds)
    assert not failed
    assert line == f"crossing pass: routes: {ROUTES}"


def test_one_subcell_placed_on_both_sides_gives_two_nets(sky130, tmp_path):
    # The tracer names a net within one cell, so the two placements would read as one net unflattened
    gds = cases.routes(sky130, tmp_path)
    cases.placed_twice(gds)
    line, failed = judge(sky130, gds)
    assert not failed
    assert line == f"crossing pass: routes: {ROUTES}"


LOADPAIR = ("outp/outn equal on 4 layers and 3 cut layers (poly area 11731200, perimeter 27920/27920; "
            "li area 9158400, perimeter 25760/25760; met1 area 8443600, perimeter 24800/24800; "
            "met2 area 8874000, perimeter 31760/31760; cuts licon 8, mcon 72, via 24)")


def test_loadpair_passes(sky130, default_recipe, tmp_path):
    line, failed = judge(sky130, cases.loadpair(sky130, default_recipe, tmp_path))
    assert not failed
    assert line == f"crossing pass: loadpair: {LOADPAIR}"


def test_loadpair_with_one_grid_step_more_on_outn_fails(sky130, default_recipe, tmp_path):
    # Lower outn's stub, 580 nm wide (two vias of 150 nm, 170 nm apart, with 55 nm of met2 either side),
    # by 5 nm: 2900 nm2 more. A trace through the resistor bodies would join outn and outp through
    # vdd into one net, whose figures could not tell the two sides apart
    widths = []

    def change(layout):
        widths.append(cases.lower_stub(layout, "outn", sky130.grid))
    line, failed = judge(sky130, cases.loadpair(sky130, default_recipe, tmp_path, change))
    assert widths == [2 * 150 + 170 + 2 * 55]
    assert failed
    assert line == "crossing unequal: loadpair outp/outn met2 area 8874000/8876900"


def test_run_with_a_changed_cell_exits_non_zero(sky130, tmp_path, capsys):
    views.write_views("sky130", ROOT, tmp_path)
    capsys.readouterr()

    # Raise the top of outn's met2 bus in the diffpair by one grid step (5 nm)
    path = tmp_path / "gds" / "diffpair.gds"
    library = gdstk.read_gds(str(path))
    cell = library.top_level()[0]
    label = next(label for label in cell.labels if label.text == "outn")
    metal2, datatype = sky130.layers["met2"]
    bus = next(shape for shape in cell.polygons if (shape.layer, shape.datatype) == (metal2, datatype)
               and shape.contain(label.origin))
    (x0, _), (x1, y1) = bus.bounding_box()
    cell.add(gdstk.rectangle((x0, y1), (x1, y1 + 0.005), layer=metal2, datatype=datatype))
    library.write_gds(str(path))
    width = round((x1 - x0) * 1000)

    status = run.main(["--kit", "sky130", "--root", str(ROOT), "--views", str(tmp_path), "--only", "crossing"])
    lines = capsys.readouterr().out.splitlines()
    for line in lines:
        print(line)
    # Expect 900 x 9405 = 8464500 nm2 of each drain bus, which runs from 35 nm before the row's 8530 nm
    # of diffusion to the cell's top edge 840 nm past it
    assert status == 1
    assert f"crossing unequal: diffpair outp/outn met2 area 8464500/{8464500 + 5 * width}" in lines
    assert sum(line.startswith("crossing pass: ") for line in lines) == 8
