"""Characterisation runs of single cells"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from annulet import recipe as recipes
from annulet import tech as techs
from annulet.inputs import InputError
from annulet.kits import drawer
from annulet.primitives import TailMirror

# Figures that the tail mirror's deck must print, in its order
TAILMIRROR = ("tail_ua", "mt_vdsat_mv", "mt_vth_mv", "mt_vgs_mv", "mt_vds_mv", "mt_gds_us", "mt_rout_kohm")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|unknown parameter", re.I)


class RunError(Exception):
    """A run whose figures cannot be used."""


def figures(log, names):
    """The named figures of an ngspice log; any error line, missing, doubled or unreadable figure fails."""
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise RunError(f"ngspice reported: {errors[0]}")
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise RunError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise RunError(f"{match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{match[1]} = {match[2]} is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"no {', '.join(missing)} in the log")
    return found


def header(tech, recipe, corner="ss"):
    """The kit's model section for a corner and the recipe's reference current."""
    library = drawer(tech).model_library()
    return (f'.lib "{library}" {corner}\n'
            f".param iref = {recipe.tailmirror.reference_current}u\n")


def written(name, recipe):
    """The first line of each file that this command writes, naming the command."""
    return f"* {name} from {recipe.path.name}, written by annulet characterise; do not edit\n"


def tailmirror(tech, recipe, deck, folder):
    """Run the tail mirror's deck in its own folder and return its figures."""
    if tech.kit != "sky130":
        raise RunError(f"the tail mirror deck is written for sky130, not {tech.kit}")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(written("header", recipe) + header(tech, recipe))
    netlist = TailMirror(recipe.tailmirror).netlist(tech)
    (folder / "tailmirror.spice").write_text(written("tailmirror", recipe) + netlist)
    shutil.copy(deck, folder / "tailmirror.sp")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise RunError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "tailmirror.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / "tailmirror.log").write_text(log)
    if result.returncode:
        raise RunError(f"ngspice exited with {result.returncode}")
    return figures(log, TAILMIRROR)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="annulet characterise",
                                     description="Run the tail mirror's deck at ss, 125 C, 1.62 V.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", default=".", help="project root holding tech/, recipes/ and characterisation/")
    parser.add_argument("--recipe", help="block recipe (default recipes/driver-<kit>.toml)")
    parser.add_argument("--out", help="run folder (default build/<kit>/characterise/tailmirror)")
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        tech = techs.load(root / "tech" / f"{args.kit}.toml")
        recipe = recipes.load(args.recipe or root / "recipes" / f"driver-{args.kit}.toml", tech)
        deck = root / "characterisation" / f"tailmirror-{args.kit}.sp"
        folder = args.out or root / "build" / args.kit / "characterise" / "tailmirror"
        found = tailmirror(tech, recipe, deck, folder)
    except (InputError, ValueError, RunError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"characterise: tailmirror: {name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
