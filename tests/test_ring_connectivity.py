"""Ring connectivity tests"""

import subprocess
import sys
from functools import partial
from pathlib import Path

import pytest

from annulet.checks.connectivity import check
from cases import rings

ROOT = Path(__file__).resolve().parents[1]

BAD = [
    pytest.param(partial(rings.cut_ring, layer="met1"), "guardring: ring open on met1",
                 id="met1 gap of one grid step"),
    pytest.param(partial(rings.cut_ring, layer="met1", gap=140), "guardring: ring open on met1",
                 id="met1 gap of 140 nm"),
    pytest.param(partial(rings.cut_ring, layer="li"), "guardring: ring open on li", id="li gap"),
    pytest.param(partial(rings.cut_ring, layer="tap"), "guardring: ring open on tap", id="tap gap"),
    pytest.param(partial(rings.cut_row, layer="met1"), "taprow: met1 in 2 pieces", id="row met1 gap"),
    pytest.param(partial(rings.corner_ring, corners=1), "guardring: ring open on met1",
                 id="met1 closed only at a corner"),
    pytest.param(partial(rings.corner_ring, corners=2), "guardring: met1 in 2 pieces",
                 id="met1 side joined only at corners"),
    pytest.param(rings.unlabelled_ring, "guardring: no vss label on met1_label", id="no label"),
    pytest.param(rings.label_off_metal, "guardring: label vss at (2.500, 2.500) um is not on met1",
                 id="label off metal"),
    pytest.param(rings.stray_label, "guardring: stray label 'vdd' on met1_label", id="stray label"),
    pytest.param(rings.stray_licon, "guardring: 1 licon cut(s) not on tap", id="licon off tap"),
    pytest.param(rings.unnamed_layer, "guardring: layer 1/0 is not in sky130.toml", id="unnamed layer"),
    pytest.param(rings.two_top_cells, "two_top_cells: two_top_cells.gds holds 2 top cells",
                 id="two top cells"),
    pytest.param(rings.no_top_cell, "no_top_cell: no_top_cell.gds holds no top cell", id="no top cell"),
    pytest.param(rings.missing, "missing: missing.gds not found", id="missing file"),
    pytest.param(rings.random_bytes, "random_bytes: random_bytes.gds cannot be read", id="random bytes"),
    pytest.param(rings.truncated, "truncated: truncated.gds cannot be read", id="truncated gds"),
]


def run(*args):
    command = [sys.executable, "-m", "annulet.checks.connectivity", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_good_ring_passes(sky130, tmp_path):
    assert check(rings.good_ring(sky130, tmp_path), sky130) == []


def test_good_row_passes(sky130, tmp_path):
    assert check(rings.good_row(sky130, tmp_path), sky130) == []


def test_other_sizes_pass(sky130, tmp_path):
    assert check(rings.good_ring(sky130, tmp_path, 1200, 30000), sky130) == []
    assert check(rings.good_row(sky130, tmp_path, 2000), sky130) == []


@pytest.mark.parametrize("gap", [0, -50], ids=["abutting", "overlapping"])
def test_joined_pieces_pass(sky130, tmp_path, gap):
    assert check(rings.cut_ring(sky130, tmp_path, "met1", gap), sky130) == []
    assert check(rings.cut_row(sky130, tmp_path, "met1", gap), sky130) == []


@pytest.mark.parametrize("build, reason", BAD)
def test_bad_case_fails(sky130, tmp_path, build, reason):
    failures = check(build(sky130, tmp_path), sky130)
    assert any(line.startswith("connectivity: " + reason) for line in failures), failures


def test_command_passes_good_file(sky130, tmp_path):
    result = run("--tech", "tech/sky130.toml", rings.good_ring(sky130, tmp_path))
    assert (result.returncode, result.stdout) == (0, "connectivity: guardring: pass\n")


def test_command_fails_bad_file(sky130, tmp_path):
    result = run("--tech", "tech/sky130.toml", rings.good_ring(sky130, tmp_path),
                 rings.cut_ring(sky130, tmp_path, "met1"))
    assert result.returncode == 1
    assert "connectivity: guardring: ring open on met1" in result.stdout


def test_command_refuses_bad_arguments(sky130, tmp_path):
    assert run("--tech", "tech/sky130.toml").returncode == 2
    assert run("--tech", tmp_path / "none.toml", rings.good_ring(sky130, tmp_path)).returncode == 2


def test_ring_cut_on_every_layer_needs_the_hole_count(sky130, tmp_path):
    cut = rings.cut_everywhere(sky130, tmp_path)
    assert check(cut, sky130) == []
    failures = check(cut, sky130, holes=1)
    assert failures == ["connectivity: guardring: 0 holes on every layer where 1 belong"]


def test_hole_count_in_both_orders(sky130, tmp_path):
    ring = rings.good_ring(sky130, tmp_path)
    row = rings.good_row(sky130, tmp_path)
    assert check(ring, sky130, holes=1) == []
    assert check(row, sky130, holes=0) == []
    assert check(ring, sky130, holes=0) == ["connectivity: guardring: 1 holes on every layer where 0 belong"]
    assert check(row, sky130, holes=1) == ["connectivity: taprow: 0 holes on every layer where 1 belong"]


def test_command_takes_the_hole_count(sky130, tmp_path):
    result = run("--tech", "tech/sky130.toml", "--holes", "1", rings.cut_everywhere(sky130, tmp_path))
    assert result.returncode == 1
    assert "0 holes on every layer where 1 belong" in result.stdout
