"""Ring connectivity tests"""

import subprocess
import sys
from functools import partial
from pathlib import Path

import pytest

from annulet import tech
from annulet.checks.connectivity import check
from cases import rings

ROOT = Path(__file__).resolve().parents[1]

RING, ROW = 1, 0

BAD = [
    pytest.param(partial(rings.cut_ring, layer="met1"), RING, "guardring: ring open on met1",
                 id="met1 gap of one grid step"),
    pytest.param(partial(rings.cut_ring, layer="met1", gap=140), RING, "guardring: ring open on met1",
                 id="met1 gap of 140 nm"),
    pytest.param(partial(rings.cut_ring, layer="li"), RING, "guardring: ring open on li", id="li gap"),
    pytest.param(partial(rings.cut_ring, layer="tap"), RING, "guardring: ring open on tap", id="tap gap"),
    pytest.param(partial(rings.cut_row, layer="met1"), ROW, "taprow: met1 in 2 pieces", id="row met1 gap"),
    pytest.param(partial(rings.corner_ring, corners=1), RING, "guardring: ring open on met1",
                 id="met1 closed only at a corner"),
    pytest.param(partial(rings.corner_ring, corners=2), RING, "guardring: met1 in 2 pieces",
                 id="met1 side joined only at corners"),
    pytest.param(partial(rings.slot_ring, layer="met1"), RING, "guardring: extra hole in met1",
                 id="met1 slot"),
    pytest.param(partial(rings.slot_ring, layer="tap"), RING, "guardring: extra hole in tap", id="tap slot"),
    pytest.param(partial(rings.slot_row, layer="met1"), ROW, "taprow: extra hole in met1", id="row met1 slot"),
    pytest.param(partial(rings.cut_and_slot_ring, layer="met1"), RING,
                 "guardring: hole in met1 at (2.757, 5.145) um is not a hole in tap, li",
                 id="met1 cut and slotted"),
    pytest.param(partial(rings.cut_and_slot_ring, layer="tap"), RING,
                 "guardring: hole in tap at (2.757, 5.145) um is not a hole in li, met1",
                 id="tap cut and slotted"),
    pytest.param(rings.cut_everywhere, RING, "guardring: ring open on tap, li, met1", id="cut on every layer"),
    pytest.param(rings.unlabelled_ring, RING, "guardring: no vss label on met1_label", id="no label"),
    pytest.param(rings.label_off_metal, RING, "guardring: label vss at (2.500, 2.500) um is not on met1",
                 id="label off metal"),
    pytest.param(rings.stray_label, RING, "guardring: stray label 'vdd' on met1_label", id="stray label"),
    pytest.param(rings.stray_licon, RING, "guardring: 1 licon cut(s) not on tap", id="licon off tap"),
    pytest.param(rings.unnamed_layer, RING, "ring_unnamed_layer: ring_unnamed_layer.gds: layer 1/0 is not in sky130.toml",
                 id="unnamed layer"),
    pytest.param(rings.two_top_cells, RING, "two_top_cells: two_top_cells.gds holds 2 top cells",
                 id="two top cells"),
    pytest.param(rings.no_top_cell, RING, "no_top_cell: no_top_cell.gds holds no top cell", id="no top cell"),
    pytest.param(rings.missing, RING, "missing: missing.gds not found", id="missing file"),
    pytest.param(rings.random_bytes, RING, "random_bytes: random_bytes.gds cannot be read", id="random bytes"),
    pytest.param(rings.truncated, RING, "truncated: truncated.gds cannot be read", id="truncated gds"),
]

# Change one layer of a good ring or row, and expect that layer alone to be named
ONE_LAYER = [
    pytest.param(partial(rings.cut_ring, layer="met1"), RING,
                 "guardring: ring open on met1 (holes: tap 1, li 1, met1 0; 1 belong)", id="met1 cut"),
    pytest.param(partial(rings.cut_ring, layer="tap"), RING,
                 "guardring: ring open on tap (holes: tap 0, li 1, met1 1; 1 belong)", id="tap cut"),
    pytest.param(partial(rings.slot_ring, layer="met1"), RING,
                 "guardring: extra hole in met1 (holes: tap 1, li 1, met1 2; 1 belong)", id="met1 slot"),
    pytest.param(partial(rings.slot_ring, layer="tap"), RING,
                 "guardring: extra hole in tap (holes: tap 2, li 1, met1 1; 1 belong)", id="tap slot"),
    pytest.param(partial(rings.slot_row, layer="met1"), ROW,
                 "taprow: extra hole in met1 (holes: tap 0, li 0, met1 1; 0 belong)", id="row met1 slot"),
]


def run(*args):
    command = [sys.executable, "-m", "annulet.checks.connectivity", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_good_ring_passes(sky130, tmp_path):
    assert check(rings.good_ring(sky130, tmp_path), sky130, RING) == []


def test_good_row_passes(sky130, tmp_path):
    assert check(rings.good_row(sky130, tmp_path), sky130, ROW) == []


def test_other_sizes_pass(sky130, tmp_path):
    assert check(rings.good_ring(sky130, tmp_path, 1200, 30000), sky130, RING) == []
    assert check(rings.good_row(sky130, tmp_path, 2000), sky130, ROW) == []


@pytest.mark.parametrize("gap", [0, -50], ids=["abutting", "overlapping"])
def test_joined_pieces_pass(sky130, tmp_path, gap):
    assert check(rings.cut_ring(sky130, tmp_path, "met1", gap), sky130, RING) == []
    assert check(rings.cut_row(sky130, tmp_path, "met1", gap), sky130, ROW) == []


@pytest.mark.parametrize("build, holes, reason", BAD)
def test_bad_case_fails(sky130, tmp_path, build, holes, reason):
    failures = check(build(sky130, tmp_path), sky130, holes)
    assert any(line.startswith("connectivity: " + reason) for line in failures), failures


@pytest.mark.parametrize("build, holes, reason", ONE_LAYER)
def test_one_changed_layer_is_named_alone(sky130, tmp_path, build, holes, reason):
    assert check(build(sky130, tmp_path), sky130, holes) == ["connectivity: " + reason]


def test_hole_count_in_both_orders(sky130, tmp_path):
    ring = rings.good_ring(sky130, tmp_path)
    row = rings.good_row(sky130, tmp_path)
    assert check(ring, sky130, ROW) == [
        "connectivity: guardring: extra hole in tap, li, met1 (holes: tap 1, li 1, met1 1; 0 belong)"]
    assert check(row, sky130, RING) == [
        "connectivity: taprow: ring open on tap, li, met1 (holes: tap 0, li 0, met1 0; 1 belong)"]


@pytest.mark.parametrize("holes", [-1, None, True], ids=["negative", "none", "boolean"])
def test_bad_hole_count_is_refused(sky130, tmp_path, holes):
    with pytest.raises(ValueError):
        check(rings.good_ring(sky130, tmp_path), sky130, holes)


def test_command_passes_good_file(sky130, tmp_path):
    result = run("--tech", "tech/sky130.toml", "--holes", "1", rings.good_ring(sky130, tmp_path))
    assert (result.returncode, result.stdout) == (0, "connectivity: guardring: pass\n")


def test_command_fails_bad_file(sky130, tmp_path):
    result = run("--tech", "tech/sky130.toml", "--holes", "1", rings.good_ring(sky130, tmp_path),
                 rings.cut_ring(sky130, tmp_path, "met1"))
    assert result.returncode == 1
    assert "connectivity: guardring: ring open on met1" in result.stdout


def test_command_refuses_bad_arguments(sky130, tmp_path):
    ring = rings.good_ring(sky130, tmp_path)
    assert run("--tech", "tech/sky130.toml", "--holes", "1").returncode == 2
    assert run("--tech", tmp_path / "none.toml", "--holes", "1", ring).returncode == 2
    for holes in ("-1", "one", ""):
        result = run("--tech", "tech/sky130.toml", "--holes", holes, ring)
        assert result.returncode == 2 and "usage:" in result.stderr, (holes, result.stderr)
        assert "argument --holes" in result.stderr


def test_command_needs_the_hole_count(sky130, tmp_path):
    cut = rings.cut_everywhere(sky130, tmp_path)
    result = run("--tech", "tech/sky130.toml", cut)
    assert (result.returncode, result.stdout) == (2, "")
    assert "usage:" in result.stderr
    assert "the following arguments are required: --holes" in result.stderr


def test_command_fails_ring_cut_on_every_layer(sky130, tmp_path):
    result = run("--tech", "tech/sky130.toml", "--holes", "1", rings.cut_everywhere(sky130, tmp_path))
    assert result.returncode == 1
    assert result.stdout == ("connectivity: guardring: ring open on tap, li, met1 "
                             "(holes: tap 0, li 0, met1 0; 1 belong)\n")


def test_ring_layers_with_no_cut_between_them_fail(sky130, tmp_path):
    """The stack comes from the technology, which here joins tap to met1 by no single cut."""
    text = (ROOT / "tech" / "sky130.toml").read_text().replace('layers = ["tap", "li", "met1"]',
                                                               'layers = ["tap", "met1"]')
    (tmp_path / "sky130.toml").write_text(text)
    gds = rings.good_ring(sky130, tmp_path)
    failures = check(gds, tech.load(tmp_path / "sky130.toml"), RING)
    assert failures == [f"connectivity: {gds.stem}: sky130.toml names 0 cuts from tap to met1, not 1"]
