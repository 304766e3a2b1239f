"""View writer"""

from dataclasses import replace
from pathlib import Path

import pytest

from annulet import views
from annulet.primitives import DiffPair
from annulet.views import write_views

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("recipe", ["recipes/driver-sky130.toml", "tests/cases/driver-sky130-small.toml"],
                         ids=["default", "small"])
def test_each_view_names_its_writer(tmp_path, recipe):
    write_views("sky130", ROOT, tmp_path, ROOT / recipe)
    for name in ("guardring", "taprow", "diffpair", "tailmirror", "loadpair", "biaspair"):
        for folder, comment in (("spice", "*"), ("lef", "#")):
            first = (tmp_path / folder / f"{name}.{folder}").read_text().splitlines()[0]
            print(f"views: {folder}/{name}: {first}")
            assert first == f"{comment} {name} from {Path(recipe).name}, written by annulet views; do not edit"


def snapshot(folder):
    """Every file under folder with its bytes."""
    return {path.relative_to(folder): path.read_bytes() for path in sorted(Path(folder).rglob("*")) if path.is_file()}


def third_cell_fails(monkeypatch):
    """Swap the third cell for an input pair of 5 nm fingers, which only the drawer now sees.

    The loader refuses such a recipe before any cell is drawn, so the cell list is patched.
    """
    cells = views.cells

    def failing(tech, recipe):
        listed = cells(tech, recipe)
        assert [cell.name for cell in listed[:3]] == ["guardring", "taprow", "diffpair"]
        listed[2] = DiffPair(replace(recipe.diffpair, finger_width=5))
        return listed

    monkeypatch.setattr(views, "cells", failing)


def test_a_failed_run_leaves_the_folder_as_it_was(tmp_path, monkeypatch, capsys):
    write_views("sky130", ROOT, tmp_path)
    before = snapshot(tmp_path)
    capsys.readouterr()

    third_cell_fails(monkeypatch)
    code = views.main(["--root", str(ROOT), "--out", str(tmp_path),
                       "--recipe", str(ROOT / "tests" / "cases" / "driver-sky130-small.toml")])
    out, err = capsys.readouterr()
    print(out + err)
    assert code == 2
    assert err == "views: diffpair: finger width 5 nm leaves no room for three metal2 buses\n"
    assert "guardring: gds, spice and lef drawn" in out and "taprow: gds, spice and lef drawn" in out
    assert "written" not in out

    after = snapshot(tmp_path)
    print(f"views: {len(after)} files after the failed run, {len(before)} before")
    assert sorted(after) == sorted(before)
    assert [name for name in before if after[name] != before[name]] == []


def test_a_failed_run_makes_no_folder(tmp_path, monkeypatch):
    third_cell_fails(monkeypatch)
    out = tmp_path / "views"
    with pytest.raises(ValueError, match="diffpair: finger width 5 nm leaves no room for three metal2 buses"):
        write_views("sky130", ROOT, out)
    assert not out.exists()
