"""View writer"""

import subprocess
import sys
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


# The recipe copy that lets a planted fault's build draw the judged views again

SMALL = ROOT / "tests" / "cases" / "driver-sky130-small.toml"


def test_views_keep_the_recipe_they_were_drawn_from(tmp_path):
    write_views("sky130", ROOT, tmp_path, SMALL)
    kept = sorted((tmp_path / "recipe").iterdir())
    print(f"views: kept {[path.name for path in kept]}")
    assert [path.name for path in kept] == ["driver-sky130-small.toml"]
    assert kept[0].read_bytes() == SMALL.read_bytes()
    assert views.drawn_recipe(tmp_path) == kept[0]


def test_a_new_recipe_replaces_the_kept_one(tmp_path):
    write_views("sky130", ROOT, tmp_path, SMALL)
    write_views("sky130", ROOT, tmp_path)
    assert [path.name for path in (tmp_path / "recipe").iterdir()] == ["driver-sky130.toml"]


def test_again_draws_the_folder_from_its_own_recipe(tmp_path, capsys):
    write_views("sky130", ROOT, tmp_path, SMALL)
    before = snapshot(tmp_path)
    for path in (tmp_path / "spice").iterdir():
        path.unlink()
    (tmp_path / "gds" / "diffpair.gds").write_bytes(b"")

    code = views.main(["--root", str(ROOT), "--again", str(tmp_path)])
    print(capsys.readouterr().out)
    assert code == 0

    # A GDS file holds the time it was written, so compare its length
    after = snapshot(tmp_path)
    assert sorted(after) == sorted(before)
    for name in before:
        if name.suffix == ".gds":
            assert len(after[name]) == len(before[name]), name
        else:
            assert after[name] == before[name], name
    first = (tmp_path / "spice" / "diffpair.spice").read_text().splitlines()[0]
    assert first == "* diffpair from driver-sky130-small.toml, written by annulet views; do not edit"


@pytest.mark.parametrize("copies", [[], ["mine.toml", "yours.toml"]], ids=["none", "two"])
def test_again_without_exactly_one_recipe_fails(tmp_path, capsys, copies):
    (tmp_path / "recipe").mkdir()
    for name in copies:
        (tmp_path / "recipe" / name).write_bytes(SMALL.read_bytes())
    assert views.main(["--root", str(ROOT), "--again", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    print(err)
    held = "no recipe" if not copies else "2 recipes"
    assert err == (f"views: {tmp_path / 'recipe'}: holds {held} where one is expected, so draw the views again "
                   f"with annulet views\n")
    assert sorted(path.name for path in tmp_path.rglob("*") if path.is_file()) == sorted(copies)


@pytest.mark.parametrize("option", [["--recipe", str(SMALL)], ["--out", "elsewhere"]], ids=["recipe", "out"])
def test_again_refuses_a_recipe_or_folder_of_its_own(tmp_path, capsys, option):
    with pytest.raises(SystemExit) as stopped:
        views.main(["--root", str(ROOT), "--again", str(tmp_path), *option])
    assert stopped.value.code == 2
    assert "--again takes its recipe and output folder from FOLDER" in capsys.readouterr().err


def test_make_redraw_draws_the_named_views_folder_again():
    makefile = (ROOT / "Makefile").read_text()
    assert "VIEWS ?= $(KIT)\n" in makefile
    assert "redraw: install\n\t$(BIN)/annulet views --kit $(KIT) --again build/$(VIEWS)\n" in makefile
    assert "check: install\n\t$(BIN)/annulet check --kit $(KIT) --views build/$(VIEWS)\n" in makefile


def test_every_fault_draws_and_judges_the_views_under_test():
    config = (ROOT / "signoff" / "driver-sky130.toml").read_text()
    faults = config.split("[[fault]]")[1:]
    assert len(faults) == 5
    for fault in faults:
        assert 'build = "make redraw KIT=sky130 VIEWS=$views"' in fault
        assert "command" not in fault or 'command = "make check KIT=sky130 VIEWS=$views"' in fault


# A missing file's message, from inside the project and from outside it

def annulet_views(folder, *words):
    done = subprocess.run([sys.executable, "-m", "annulet.cli", "views", *words], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    return done.returncode, done.stderr


def test_a_missing_recipe_is_named_without_a_key():
    code, err = annulet_views(ROOT, "--recipe", "nothere.toml", "--out", "build/nothere")
    assert code == 2
    assert err == "views: nothere.toml: file not found\n"
    assert not (ROOT / "build" / "nothere").exists()


def test_outside_the_project_the_message_names_root(tmp_path):
    code, err = annulet_views(tmp_path)
    assert code == 2
    assert err == ("views: tech/sky130.toml: file not found: the current folder holds no tech/ folder, so give the "
                   "project's root with --root\n")
    assert list(tmp_path.iterdir()) == []


def test_a_root_without_tech_is_named(tmp_path):
    code, err = annulet_views(tmp_path, "--root", "elsewhere")
    assert code == 2
    assert err == ("views: elsewhere/tech/sky130.toml: file not found: elsewhere holds no tech/ folder, so give the "
                   "project's root with --root\n")


def test_from_outside_with_root_the_views_are_written(tmp_path):
    code, err = annulet_views(tmp_path, "--root", str(ROOT), "--out", "views")
    assert code == 0, err
    assert (tmp_path / "views" / "recipe" / "driver-sky130.toml").read_bytes() == \
        (ROOT / "recipes" / "driver-sky130.toml").read_bytes()
