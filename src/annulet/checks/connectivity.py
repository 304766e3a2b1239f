"""Ring connectivity check"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from annulet import tech as techs
from annulet.checks.gds import CheckError, Drawing, pieces_of, where
from annulet.inputs import InputError

NET = "vss"


def stack(tech):
    """The ring's conductors from tap up, and the cut that joins each to the next, from the technology."""
    conductors = list(tech.rings)
    cuts = []
    for lower, upper in zip(conductors, conductors[1:]):
        joining = [cut for cut, (below, above) in tech.cuts.items() if lower in below and above == upper]
        if len(joining) != 1:
            raise CheckError(f"{tech.path.name} names {len(joining)} cuts from {lower} to {upper}, not 1")
        cuts.append(joining[0])
    return conductors, cuts


def holes_of(polygon):
    return kdb.Region([kdb.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())])


def inspect(gds_path, tech, holes):
    """Return the cell name and the failures of one GDS; holes is the count each conductor must have."""
    if isinstance(holes, bool) or not isinstance(holes, int) or holes < 0:
        raise ValueError(f"hole count must be a whole number of 0 or more, got {holes!r}")
    name = Path(gds_path).stem

    # Read the file, which must name no layer the technology lacks
    try:
        conductors, cuts = stack(tech)
        drawing = Drawing(gds_path, tech)
    except CheckError as error:
        return name, [str(error)]
    name = drawing.name
    failures = []

    # Count the pieces of each conductor
    pieces = {layer: pieces_of(drawing.region(layer)) for layer in conductors}
    for layer in conductors:
        count = pieces[layer].count()
        if count != 1:
            failures.append(f"{layer} in {count} pieces")

    # Compare each whole conductor's holes with the count that belongs
    # A ring cut once on one layer stays one piece, so only its lost hole shows the cut.
    whole = [layer for layer in conductors if pieces[layer].count() == 1]
    found = {layer: next(pieces[layer].each()).holes() for layer in whole}
    counts = f"holes: {', '.join(f'{layer} {found[layer]}' for layer in whole)}; {holes} belong"
    opened = [layer for layer in whole if found[layer] < holes]
    extra = [layer for layer in whole if found[layer] > holes]
    if opened:
        failures.append(f"ring open on {', '.join(opened)} ({counts})")
    if extra:
        failures.append(f"extra hole in {', '.join(extra)} ({counts})")

    # Match the holes across the conductors
    # Equal counts can still hide a cut ring whose lost hole reappears as a slot elsewhere.
    if not opened and not extra:
        hole_regions = {layer: holes_of(next(pieces[layer].each())) for layer in whole}
        for layer in whole:
            others = [other for other in whole if other != layer]
            for hole in hole_regions[layer].each():
                missed = [other for other in others if hole_regions[other].overlapping(kdb.Region(hole)).is_empty()]
                if missed:
                    centre = hole.bbox().center()
                    failures.append(f"hole in {layer} at {where(centre.x, centre.y)} "
                                    f"is not a hole in {', '.join(missed)}")
                    break

    # Check each cut between its two conductors
    for lower, cut, upper in zip(conductors, cuts, conductors[1:]):
        below = drawing.region(lower)
        above = drawing.region(upper)
        placed = pieces_of(drawing.region(cut))
        if placed.is_empty():
            failures.append(f"no {cut} joins {lower} to {upper}")
        for layer, word, conductor in ((lower, "on", below), (upper, "under", above)):
            stray = [polygon for polygon in placed.each() if not (kdb.Region(polygon) - conductor).is_empty()]
            if stray:
                centre = stray[0].bbox().center()
                failures.append(f"{len(stray)} {cut} cut(s) not {word} {layer}, first at "
                                + where(centre.x, centre.y))

    # Find the vss label on metal and report every other text
    label_layer = next((label for label, conductor in tech.labels.items() if conductor == conductors[-1]), None)
    metal = list(pieces[conductors[-1]].each())
    found = False
    for text in drawing.texts():
        spot = where(text.x, text.y)
        if text.layer != label_layer or text.text != NET:
            failures.append(f"stray label {text.text!r} on {text.layer} at {spot}")
            continue
        found = True
        if not any(polygon.inside(kdb.Point(text.x, text.y)) for polygon in metal):
            failures.append(f"label {NET} at {spot} is not on {conductors[-1]}")
    if not found:
        failures.append(f"no {NET} label on {label_layer}")
    return name, failures


def check(gds_path, tech, holes):
    """Return the failure messages of one GDS; an empty list is a pass."""
    name, failures = inspect(gds_path, tech, holes)
    return [f"connectivity: {name}: {reason}" for reason in failures]


def hole_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 0:
        raise argparse.ArgumentTypeError(f"{count} is below 0")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m annulet.checks.connectivity",
        description="Check that tap, li and met1 of a ring or tap row form one net labelled vss.")
    parser.add_argument("--tech", required=True, help="technology file")
    parser.add_argument("--holes", type=hole_count, required=True,
                        help="holes each layer must have (1 for a ring, 0 for a row)")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    args = parser.parse_args(argv)

    # Load the technology
    try:
        tech = techs.load(args.tech)
    except InputError as error:
        print(f"connectivity: {error}", file=sys.stderr)
        return 2

    # Check each file
    failed = False
    for path in args.gds:
        name, failures = inspect(path, tech, args.holes)
        for reason in failures or ["pass"]:
            print(f"connectivity: {name}: {reason}")
        failed = failed or bool(failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
