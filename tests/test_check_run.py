"""The runner behind make check"""

import re
from pathlib import Path

import gdstk
import pytest

from annulet import views
from annulet.checks import run

ROOT = Path(__file__).resolve().parents[1]
CHECKS = list(run.CHECKS)


@pytest.fixture
def built(tmp_path):
    views.write_views("sky130", ROOT, tmp_path)
    return tmp_path


def judge(folder, capsys):
    status = run.run("sky130", ROOT, folder, CHECKS)
    return status, capsys.readouterr().out.splitlines()


def rewrite(path, change):
    library = gdstk.read_gds(str(path))
    change(library.top_level()[0])
    library.write_gds(str(path))


def test_clean_cells_pass(built, capsys):
    status, lines = judge(built, capsys)
    assert status == 0
    assert len(lines) == 9 * len(CHECKS)
    assert all(" pass: " in line for line in lines)
    text = "\n".join(lines)
    for cell in ("diffpair", "tailmirror", "loadpair", "biaspair"):
        assert f"rings pass: {cell}: " in text
        assert f"centroid pass: {cell}: 2 devices, centroids coincide" in text
    assert re.search(r"crossing pass: diffpair: inp/inn equal on .*; outp/outn equal on ", text)
    assert "crossing pass: loadpair: outp/outn equal on " in text
    assert "crossing pass: biaspair: inp/inn equal on " in text

    # The top plates are 2070 nm squares, 2070 x 2070 = 4284900 nm2, and the axis stands
    # 140 + 2070 + 140 + 3710 = 6060 nm from the cell's left edge
    assert re.search(r"crossing pass: cxpair: inp/inn equal on .*capm area 4284900.*; outp/outn equal on .*met4", text)
    assert "centroid pass: cxpair: 2 MIMs, mirror images about the axis at x = 6.0600 um" in text
    for cell in ("guardring", "taprow", "tailmirror"):
        assert f"crossing pass: {cell}: no mirrored pair" in text


def test_missing_gds_fails(built, capsys):
    (built / "gds" / "diffpair.gds").unlink()
    status, lines = judge(built, capsys)
    assert status == 1
    assert "centroid error: diffpair: diffpair.gds not found" in lines
    assert "rings error: diffpair: diffpair.gds not found" in lines
    assert "crossing error: diffpair: diffpair.gds not found" in lines


def test_garbled_gds_fails(built, capsys):
    (built / "gds" / "taprow.gds").write_bytes(b"\x00\x06\x00\x02garbled" * 10)
    status, lines = judge(built, capsys)
    assert status == 1
    assert any(line.startswith("rings error: taprow: taprow.gds cannot be read") for line in lines)


def test_missing_netlist_fails(built, capsys):
    (built / "spice" / "guardring.spice").unlink()
    status, lines = judge(built, capsys)
    assert status == 1
    assert "centroid error: guardring: guardring.spice not found" in lines


def test_missing_label_fails(built, capsys):
    def drop_tail(cell):
        cell.remove(*[label for label in cell.labels if label.text == "tail"])
    rewrite(built / "gds" / "diffpair.gds", drop_tail)
    status, lines = judge(built, capsys)
    assert status == 1
    assert "rings error: diffpair: no label for port tail" in lines


def test_layer_the_technology_does_not_name_fails(built, capsys):
    def add_stray(cell):
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=99, datatype=7))
    rewrite(built / "gds" / "guardring.gds", add_stray)
    status, lines = judge(built, capsys)
    assert status == 1
    assert "centroid error: guardring: guardring.gds: layer 99/7 is not in sky130.toml" in lines


def layer_of(tech, name):
    return tuple(tech.layers[name])


def shapes_on(cell, tech, name):
    layer = layer_of(tech, name)
    return [shape for shape in cell.polygons if (shape.layer, shape.datatype) == layer]


def overlapping(a, b):
    (ax0, ay0), (ax1, ay1) = a.bounding_box()
    (bx0, by0), (bx1, by1) = b.bounding_box()
    return ax0 < bx1 and bx0 < ax1 and ay0 < by1 and by0 < ay1


def netlist_count(built, cell, model):
    return sum(model in line for line in (built / "spice" / f"{cell}.spice").read_text().splitlines())


NFET = "sky130_fd_pr__nfet_01v8"
RES = "sky130_fd_pr__res_high_po"


def test_diffusion_cleared_fails(built, capsys, sky130):
    rewrite(built / "gds" / "diffpair.gds", lambda cell: cell.remove(*shapes_on(cell, sky130, "diff")))
    status, lines = judge(built, capsys)
    assert status == 1
    reason = f"diffpair: the GDS holds 0 MOS gates where diffpair.spice holds 18 {NFET}"
    assert f"centroid error: {reason}" in lines
    assert f"rings error: {reason}" in lines


def test_one_gate_missing_fails(built, capsys, sky130):
    def drop_finger(cell):
        diff = shapes_on(cell, sky130, "diff")[0]
        fingers = [shape for shape in shapes_on(cell, sky130, "poly") if overlapping(shape, diff)]
        cell.remove(min(fingers, key=lambda shape: shape.bounding_box()[0][1]))
    rewrite(built / "gds" / "diffpair.gds", drop_finger)
    status, lines = judge(built, capsys)
    assert status == 1
    assert f"centroid error: diffpair: the GDS holds 17 MOS gates where diffpair.spice holds 18 {NFET}" in lines


def test_one_gate_too_many_fails(built, capsys, sky130):
    def add_finger(cell):
        (x0, y0), (x1, y1) = shapes_on(cell, sky130, "diff")[0].bounding_box()
        poly, datatype = layer_of(sky130, "poly")
        cell.add(gdstk.rectangle((x0 - 0.2, y0 + 0.05), (x1 + 0.2, y0 + 0.2), layer=poly, datatype=datatype))
    rewrite(built / "gds" / "diffpair.gds", add_finger)
    status, lines = judge(built, capsys)
    assert status == 1
    assert f"rings error: diffpair: the GDS holds 19 MOS gates where diffpair.spice holds 18 {NFET}" in lines


def test_one_resistor_body_missing_fails(built, capsys, sky130):
    count = netlist_count(built, "loadpair", RES)
    rewrite(built / "gds" / "loadpair.gds", lambda cell: cell.remove(shapes_on(cell, sky130, "polyres")[0]))
    status, lines = judge(built, capsys)
    assert status == 1
    assert (f"centroid error: loadpair: the GDS holds {count - 1} resistor bodies where loadpair.spice holds "
            f"{count} {RES}") in lines


def test_one_resistor_body_too_many_fails(built, capsys, sky130):
    def add_body(cell):
        poly, marker = layer_of(sky130, "poly"), layer_of(sky130, "polyres")
        cell.add(gdstk.rectangle((-10, -10), (-8.6, -4), layer=poly[0], datatype=poly[1]))
        cell.add(gdstk.rectangle((-10, -9), (-8.6, -5), layer=marker[0], datatype=marker[1]))
    count = netlist_count(built, "biaspair", RES)
    rewrite(built / "gds" / "biaspair.gds", add_body)
    status, lines = judge(built, capsys)
    assert status == 1
    assert (f"rings error: biaspair: the GDS holds {count + 1} resistor bodies where biaspair.spice holds "
            f"{count} {RES}") in lines


def test_make_check_names_every_check():
    assert set(run.CHECKS) == {"centroid", "rings", "crossing"}


# The recipe that the views were drawn from

SMALL = ROOT / "tests" / "cases" / "driver-sky130-small.toml"


@pytest.fixture
def small(tmp_path):
    views.write_views("sky130", ROOT, tmp_path, SMALL)
    return tmp_path


def test_views_are_judged_with_their_own_recipe(small, capsys):
    status = run.run("sky130", ROOT, small, CHECKS)
    print(capsys.readouterr().out)
    assert status == 0


def test_the_same_recipe_given_again_passes(small, capsys):
    assert run.run("sky130", ROOT, small, ["rings"], SMALL) == 0


def test_another_recipe_is_refused(small, capsys):
    other = ROOT / "recipes" / "driver-sky130.toml"
    assert run.run("sky130", ROOT, small, CHECKS, other) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err == (f"check: {other} is not the recipe that the views in {small} were drawn from "
                   f"(driver-sky130-small.toml), so draw them again with annulet views\n")


def test_a_missing_recipe_given_is_named(small, capsys):
    assert run.main(["--root", str(ROOT), "--views", str(small), "--recipe", "nothere.toml"]) == 2
    assert capsys.readouterr().err == "check: nothere.toml: file not found\n"


def test_views_without_their_recipe_fail(small, capsys):
    (small / "recipe" / "driver-sky130-small.toml").unlink()
    assert run.main(["--root", str(ROOT), "--views", str(small)]) == 2
    assert capsys.readouterr().err == (f"check: {small / 'recipe'}: holds no recipe where one is expected, so draw "
                                       f"the views again with annulet views\n")
