"""Characterisation runs of single cells"""

import argparse
import sys
from pathlib import Path

from annulet import ngspice
from annulet import recipe as recipes
from annulet import tech as techs
from annulet.inputs import InputError
from annulet.kits import drawer
from annulet.ngspice import RunError
from annulet.primitives import CxPair, TailMirror

# Figures that the tail mirror's deck must print, in its order
TAILMIRROR = ("tail_ua", "mt_vdsat_mv", "mt_vth_mv", "mt_vgs_mv", "mt_vds_mv", "mt_gds_us", "mt_rout_kohm")

# Figures that the capacitor pair's deck must print: Cx1, Cx2, and inp to outn, which no capacitor joins
CXPAIR = ("cx_left_ff", "cx_right_ff", "cross_ff")


def header(tech, recipe, corner="ss"):
    """The kit's model section for a corner and the recipe's reference current."""
    library = drawer(tech).model_library()
    return (f'.lib "{library}" {corner}\n'
            f".param iref = {recipe.tailmirror.reference_current}u\n")


def written(name, recipe):
    """The first line of each file that this command writes, naming the command."""
    return f"* {name} from {recipe.path.name}, written by annulet characterise; do not edit\n"


def run(tech, recipe, cell, corner, deck, folder, names):
    """Run one cell's deck at a corner in its own folder and return its figures.

    The deck includes header.spice and the cell's netlist by name, and both are written beside it.
    """
    if tech.kit != "sky130":
        raise RunError(f"the {cell.name} deck is written for sky130, not {tech.kit}")
    text = Path(deck).read_text()
    files = {"header.spice": written("header", recipe) + header(tech, recipe, corner),
             f"{cell.name}.spice": written(cell.name, recipe) + cell.netlist(tech)}
    return ngspice.run(folder, text, names, files)


def tailmirror(tech, recipe, deck, folder):
    """Run the tail mirror's deck at ss in its own folder and return its figures."""
    return run(tech, recipe, TailMirror(recipe.tailmirror), "ss", deck, folder, TAILMIRROR)


def cxpair(tech, recipe, deck, folder):
    """Run the capacitor pair's deck at tt in its own folder and return its figures."""
    return run(tech, recipe, CxPair(recipe.cxpair), "tt", deck, folder, CXPAIR)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="annulet characterise",
                                     description="Run the tail mirror's deck at ss, 125 C, 1.62 V and the "
                                                 "capacitor pair's at tt.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", default=".", help="project root holding tech/, recipes/ and characterisation/")
    parser.add_argument("--recipe", help="block recipe (default recipes/driver-<kit>.toml)")
    parser.add_argument("--out", help="folder of the run folders, one per deck (default build/<kit>/characterise)")
    args = parser.parse_args(argv)
    root = Path(args.root)
    runs = {"tailmirror": tailmirror, "cxpair": cxpair}
    try:
        tech = techs.load_kit(root, args.kit)
        recipe = recipes.load(args.recipe or root / "recipes" / f"driver-{args.kit}.toml", tech)
        out = Path(args.out or root / "build" / args.kit / "characterise")
        found = {name: run_deck(tech, recipe, root / "characterisation" / f"{name}-{args.kit}.sp", out / name)
                 for name, run_deck in runs.items()}
    except (InputError, ValueError, RunError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in found["tailmirror"].items():
        print(f"characterise: tailmirror: {name} = {value:.4g}")

    # Print each side's Cx beside the figure the library reports from the technology's area and edge terms
    library = CxPair(recipe.cxpair).capacitance(tech)
    for name, value in found["cxpair"].items():
        beside = f" (library {library:.4g})" if name != "cross_ff" else ""
        print(f"characterise: cxpair: {name} = {value:.4g}{beside}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
