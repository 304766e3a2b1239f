"""View writer"""

import argparse
import sys
from pathlib import Path

from annulet import lef
from annulet import recipe as recipes
from annulet import tech as techs
from annulet.inputs import InputError
from annulet.primitives import CxPair, DiffPair, Driver, GuardRing, TailMirror, TapRow, bias_pair, load_pair

RECIPE_FOLDER = "recipe"


def cells(tech, recipe):
    """Every drawn cell of the kit, in the plan's order.

    cxpair's drain lines continue the input pair's drain ports straight up, unless those lie
    closer to the axis than the crossing allows; then they stand at the crossing's least distance.
    """
    pair = DiffPair(recipe.diffpair)
    cx = CxPair(recipe.cxpair)
    cx.through = max(pair.drain_offset(tech), cx.least_through(tech))
    return [GuardRing(), TapRow(), pair, TailMirror(recipe.tailmirror),
            load_pair(recipe.loadpair), bias_pair(recipe.biaspair), cx,
            Driver(recipe, True, cx.through), Driver(recipe, False, cx.through)]


def volts(mv):
    """Write a whole number of mV as V, exactly and without trailing zeros."""
    whole, part = divmod(mv, 1000)
    return f"{whole}.{part:03d}".rstrip("0") if part else str(whole)


def bench_bias(recipe):
    """The recipe's bias for the benches: vcm in V and the reference current in A, as ngspice parameters."""
    return ("* vcm sets the input common mode through RG1 and RG2, and iref feeds ibias from vdd\n"
            f".param vcm = {volts(recipe.bias.vcm)}\n"
            f".param iref = {recipe.tailmirror.reference_current}u\n")


def draw_views(kit, tech, recipe, recipe_name, quiet=False):
    """Every view of every cell in memory: (layout, netlist, LEF) by cell name, and the bench bias."""
    drawn = {}
    for cell in cells(tech, recipe):
        layout = cell.draw(tech)

        # Put the lower left at the origin, where the LEF has it; guardring and taprow draw around their own start
        x0, y0, _, _ = layout.bbox()
        layout.move(-x0, -y0)

        netlist = (f"* {cell.name} from {recipe_name}, written by annulet views; do not edit\n"
                   + cell.netlist(tech))
        abstract = (f"# {cell.name} from {recipe_name}, written by annulet views; do not edit\n"
                    + lef.abstract(layout, tech, cell.ports, cell.directions))
        drawn[cell.name] = (layout, netlist, abstract)
        if not quiet:
            print(f"views: {kit} {cell.name}: gds, spice and lef drawn")
    bias = f"* bench bias from {recipe_name}, written by annulet views; do not edit\n" + bench_bias(recipe)
    return drawn, bias


def write_views(kit, root, out, recipe_path=None):
    """Write every view into out once all have drawn, so that a failed run leaves out untouched."""
    tech = techs.load_kit(root, kit)
    recipe_path = Path(recipe_path or Path(root) / "recipes" / f"driver-{kit}.toml")
    recipe = recipes.load(recipe_path, tech)
    source = recipe_path.read_bytes()
    drawn, bias = draw_views(kit, tech, recipe, recipe_path.name)
    write(tech, drawn, bias, out, (recipe_path.name, source))
    print(f"views: {kit} {len(drawn)} cells and bias.spice written to {out}")


def drawn_recipe(folder):
    """The copy of the recipe that a views folder was drawn from, which write keeps in its recipe/ folder."""
    copies = sorted((Path(folder) / RECIPE_FOLDER).glob("*.toml"))
    if len(copies) != 1:
        held = "no recipe" if not copies else f"{len(copies)} recipes"
        raise InputError(Path(folder) / RECIPE_FOLDER, None,
                         f"holds {held} where one is expected, so draw the views again with annulet views")
    return copies[0]


def write(tech, drawn, bias, out, recipe=None):
    """Write views that draw_views drew, each cell's GDS, SPICE and LEF and the bench bias, into out.

    recipe is (file name, bytes) of the recipe they were drawn from, kept in out/recipe/ so that the views can be
    drawn again from it. A caller that drew from a recipe changed in memory gives none, and any old copy is removed.
    """
    gds_dir = Path(out) / "gds"
    spice_dir = Path(out) / "spice"
    lef_dir = Path(out) / "lef"
    recipe_dir = Path(out) / RECIPE_FOLDER
    for folder in (gds_dir, spice_dir, lef_dir, recipe_dir):
        folder.mkdir(parents=True, exist_ok=True)
    for name, (layout, netlist, abstract) in drawn.items():
        layout.write_gds(tech, gds_dir / f"{name}.gds")
        (spice_dir / f"{name}.spice").write_text(netlist)
        (lef_dir / f"{name}.lef").write_text(abstract)
    (spice_dir / "bias.spice").write_text(bias)

    # Keep exactly one recipe copy, the one these views were drawn from
    for old in recipe_dir.glob("*.toml"):
        old.unlink()
    if recipe is not None:
        name, source = recipe
        (recipe_dir / name).write_bytes(source)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="annulet views", description="Write GDS, SPICE and LEF of every cell.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", default=".", help="project root holding tech/ and recipes/")
    parser.add_argument("--recipe", help="block recipe (default recipes/driver-<kit>.toml)")
    parser.add_argument("--out", help="output folder (default build/<kit>)")
    parser.add_argument("--again", metavar="FOLDER",
                        help="draw the views in FOLDER again from the recipe they were drawn from, which FOLDER holds")
    args = parser.parse_args(argv)
    if args.again and (args.recipe or args.out):
        parser.error("--again takes its recipe and output folder from FOLDER, so it goes without --recipe and --out")
    try:
        if args.again:
            write_views(args.kit, args.root, args.again, drawn_recipe(args.again))
        else:
            write_views(args.kit, args.root, args.out or Path(args.root) / "build" / args.kit, args.recipe)
    except (InputError, ValueError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
