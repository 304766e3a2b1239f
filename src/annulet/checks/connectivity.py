"""Ring connectivity check"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from annulet import tech as techs
from annulet.inputs import InputError

# Name the conductors from tap up to metal1, with the cut between each pair
STACKS = {"sky130": ("tap", "licon", "li", "mcon", "met1")}

NET = "vss"


def reason_of(error):
    """The reason klayout gives, without the file path and the method name."""
    reason = str(error).split(":")[0].strip()
    return reason.removesuffix(" in Layout.read").removesuffix(", in file")


def region(layout, cell, tech, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def pieces_of(shapes):
    """Merge so that shapes touching only at a corner stay apart."""
    # Ask for minimum coherence, because klayout's default joins kissing corners
    return shapes.merged(True, 0)


def holes_of(polygon):
    return kdb.Region([kdb.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())])


def where(layout, x, y):
    return f"({x * layout.dbu:.3f}, {y * layout.dbu:.3f}) um"


def inspect(gds_path, tech, holes):
    """Return the cell name and the failures of one GDS; holes is the count each conductor must have."""
    if isinstance(holes, bool) or not isinstance(holes, int) or holes < 0:
        raise ValueError(f"hole count must be a whole number of 0 or more, got {holes!r}")
    path = Path(gds_path)
    name = path.stem

    # Read the file
    if tech.kit not in STACKS:
        return name, [f"no layer stack for kit {tech.kit!r}"]
    if not path.exists():
        return name, [f"{path.name} not found"]
    if not path.is_file():
        return name, [f"{path.name} is not a file"]
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return name, [f"{path.name} cannot be read by klayout ({reason_of(error)})"]

    # Find the one top cell
    tops = layout.top_cells()
    if not tops:
        return name, [f"{path.name} holds no top cell"]
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        return name, [f"{path.name} holds {len(tops)} top cells ({names})"]
    top = tops[0]
    name = top.name
    failures = []

    # Refuse layers the technology does not name
    names = {tuple(value): key for key, value in tech.layers.items()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in names:
            failures.append(f"layer {info.layer}/{info.datatype} is not in {tech.path.name}")

    # Count the pieces of each conductor
    stack = STACKS[tech.kit]
    conductors, cuts = stack[0::2], stack[1::2]
    pieces = {layer: pieces_of(region(layout, top, tech, layer)) for layer in conductors}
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
                    failures.append(f"hole in {layer} at {where(layout, centre.x, centre.y)} "
                                    f"is not a hole in {', '.join(missed)}")
                    break

    # Check each cut between its two conductors
    for lower, cut, upper in zip(conductors, cuts, conductors[1:]):
        below = region(layout, top, tech, lower)
        above = region(layout, top, tech, upper)
        placed = pieces_of(region(layout, top, tech, cut))
        if placed.is_empty():
            failures.append(f"no {cut} joins {lower} to {upper}")
        for layer, word, conductor in ((lower, "on", below), (upper, "under", above)):
            stray = [polygon for polygon in placed.each() if not (kdb.Region(polygon) - conductor).is_empty()]
            if stray:
                centre = stray[0].bbox().center()
                failures.append(f"{len(stray)} {cut} cut(s) not {word} {layer}, first at "
                                + where(layout, centre.x, centre.y))

    # Find the vss label on metal and report every other text
    label_layer = conductors[-1] + "_label"
    metal = list(pieces[conductors[-1]].each())
    found = False
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        for text in kdb.Texts(top.begin_shapes_rec(index)).each():
            spot = where(layout, text.x, text.y)
            if layer != label_layer or text.string != NET:
                failures.append(f"stray label {text.string!r} on {layer} at {spot}")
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
