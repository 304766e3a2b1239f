"""View writer"""

import argparse
import sys
from pathlib import Path

from annulet import lef
from annulet import recipe as recipes
from annulet import tech as techs
from annulet.inputs import InputError
from annulet.primitives import CxPair, DiffPair, Driver, GuardRing, TailMirror, TapRow, bias_pair, load_pair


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
    tech = techs.load(Path(root) / "tech" / f"{kit}.toml")
    recipe_path = Path(recipe_path or Path(root) / "recipes" / f"driver-{kit}.toml")
    recipe = recipes.load(recipe_path, tech)
    drawn, bias = draw_views(kit, tech, recipe, recipe_path.name)
    write(tech, drawn, bias, out)
    print(f"views: {kit} {len(drawn)} cells and bias.spice written to {out}")


def write(tech, drawn, bias, out):
    """Write views that draw_views drew, each cell's GDS, SPICE and LEF and the bench bias, into out."""
    gds_dir = Path(out) / "gds"
    spice_dir = Path(out) / "spice"
    lef_dir = Path(out) / "lef"
    for folder in (gds_dir, spice_dir, lef_dir):
        folder.mkdir(parents=True, exist_ok=True)
    for name, (layout, netlist, abstract) in drawn.items():
        layout.write_gds(tech, gds_dir / f"{name}.gds")
        (spice_dir / f"{name}.spice").write_text(netlist)
        (lef_dir / f"{name}.lef").write_text(abstract)
    (spice_dir / "bias.spice").write_text(bias)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="annulet views", description="Write GDS, SPICE and LEF of every cell.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", default=".", help="project root holding tech/ and recipes/")
    parser.add_argument("--recipe", help="block recipe (default recipes/driver-<kit>.toml)")
    parser.add_argument("--out", help="output folder (default build/<kit>)")
    args = parser.parse_args(argv)
    try:
        write_views(args.kit, args.root, args.out or Path(args.root) / "build" / args.kit, args.recipe)
    except (InputError, ValueError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
