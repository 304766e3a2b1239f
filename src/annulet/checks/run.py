"""Geometry checks of every built cell of a kit"""

import argparse
import sys
from pathlib import Path

from annulet import recipe as recipes
from annulet import tech as techs
from annulet import views
from annulet.checks import centroid, crossing, devices, rings
from annulet.checks.gds import CheckError, Drawing, Nets, ports_of
from annulet.inputs import InputError

CHECKS = {"centroid": centroid.judge, "rings": rings.judge, "crossing": crossing.judge}


def finding(name, cell, error):
    """An error line, with the cell named once."""
    reason = str(error).removeprefix(f"{cell}: ")
    return f"{name} error: {cell}: {reason}"


def judge_cell(tech, folder, cell, names):
    """One line per check for one cell, and whether any check failed."""
    spice = Path(folder) / "spice" / f"{cell}.spice"
    try:
        drawing = Drawing(Path(folder) / "gds" / f"{cell}.gds", tech)

        # Count the devices first, so a lost layer cannot leave the checks nothing to judge
        devices.compare(drawing, spice, cell)
        nets = Nets(drawing, ports_of(spice, cell), devices.composed(spice, cell))
    except CheckError as error:
        return [finding(name, cell, error) for name in names], True
    lines, failed = [], False
    for name in names:
        try:
            failures, summary = CHECKS[name](drawing, nets)
        except CheckError as error:
            failures, summary = [finding(name, cell, error)], ""
        if failures:
            lines.append("; ".join(failures))
            failed = True
        else:
            lines.append(f"{name} pass: {cell}: {summary}")
    return lines, failed


def run(kit, root, folder, names, recipe_path=None):
    """Judge every cell that `annulet views` draws for the kit; return the exit status."""
    root = Path(root)

    # Name a missing views folder once, ahead of a line per cell and check
    folder = Path(folder)
    if not folder.is_dir():
        print(f"check: views folder {folder} not found (annulet views writes it)", file=sys.stderr)
        return 2
    missing = [name for name in ("gds", "spice") if not (folder / name).is_dir()]
    if missing:
        print(f"check: views folder {folder} holds no {' and no '.join(missing)} folder", file=sys.stderr)
        return 2

    tech = techs.load_kit(root, kit)

    # Judge the views with the recipe they were drawn from, and refuse another one
    drawn_from = views.drawn_recipe(folder)
    if recipe_path is not None and not Path(recipe_path).is_file():
        raise InputError(recipe_path, None, "file not found")
    if recipe_path is not None and Path(recipe_path).read_bytes() != drawn_from.read_bytes():
        print(f"check: {recipe_path} is not the recipe that the views in {folder} were drawn from "
              f"({drawn_from.name}), so draw them again with annulet views", file=sys.stderr)
        return 2
    recipe = recipes.load(recipe_path or drawn_from, tech)
    failed = False
    for cell in views.cells(tech, recipe):
        lines, bad = judge_cell(tech, folder, cell.name, names)
        for line in lines:
            print(line)
        failed = failed or bad
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="annulet check",
                                     description="Run the geometry checks on every built cell of a kit.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", default=".", help="project root holding tech/ and recipes/")
    parser.add_argument("--recipe", help="block recipe, which must be the one the views were drawn from "
                                             "(default the copy that the views folder holds)")
    parser.add_argument("--views", help="folder holding gds/ and spice/ (default build/<kit>)")
    parser.add_argument("--only", action="append", choices=sorted(CHECKS), help="run only this check")
    args = parser.parse_args(argv)
    try:
        return run(args.kit, args.root, args.views or Path(args.root) / "build" / args.kit,
                   args.only or list(CHECKS), args.recipe)
    except InputError as error:
        print(f"check: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
